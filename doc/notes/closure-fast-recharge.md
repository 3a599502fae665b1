# Closure at the 0.5 V recharge rate: attempts

The threshold comparator of the Schmitt trigger decides 230 to 320 us after storage passes VH, so on the chain's fast recharge at 0.5 V input storage closes 13.8 mV above VH (note "Closure above the static threshold on the chain's own recharge"). The best attempt below (2b) feeds a share of storage's slope into the comparator. A 128 fF MIM capacitor (8 x 8 um) from storage to high_d1, the diode side of the comparator's NMOS mirror, pushes 128 fF times the slope into the mirror while storage climbs, which pulls high_d2 towards firing as a positive input would. That offset grows with the climb rate, as the lag does, and the capacitor carries no current at rest, so the storage load is unchanged. It is not in the tree, for the reasons at the end of this note.

All figures below come from the schematic (ngspice, 2026-12-21). The signoff runs are `signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0 --out DIR`, each in its own clone with one version of ip/kp_schmitt.spice.

## Stand-in for the chain's rate

The interval bench takes most of an hour for each input (note "Closure above the static threshold on the chain's own recharge"), so we used a scratch copy of the burst bench, not kept in the tree. It was run with plain ngspice in a folder holding the burst run's `.spiceinit`, the corner header of the signoff burst run at typical, and the five cells concatenated from ip/. It differs from the burst bench as follows:

- The charger is a plain current source, set after the operating point to the burst bench's charger current at VH times a factor. A factor of 5 gives 93.4 nA, about 89 mV/ms near VH at typical, and 1.89 gives 35.3 nA, about 31 mV/ms.
- Storage starts 100 mV under the probe's VH, so it has climbed for about 1.1 ms when it passes VH.
- The storage-load run is left out, and the burst run stops 300 ns after fire rises. Closure is measured as in the burst bench, where the tail's gate passes half its level 200 ns after fire.

The preset matters, because both the divider and the comparator take hundreds of microseconds to settle into a ramp.

| Charger | Preset under VH | Slope near VH (mV/ms) | Closure less VH (mV) |
|---|---|---|---|
| burst bench's B source, times 5 | 2 mV | 88.2 | +8.7 |
| burst bench's B source, times 5 | 20 mV | 87.7 | +12.1 |
| burst bench's B source, times 5 | 50 mV | 87.5 | +13.2 |
| burst bench's B source, times 5 | 100 mV | 85.5 | +23.5 |
| plain source, 93.4 nA | 20 mV | 89.1 | +12.2 |
| plain source, 93.4 nA (kept) | 100 mV | 89.1 | +14.5 |
| plain source, 35.3 nA (kept) | 100 mV | 31.3 | +6.2 |
| plain source, 18.7 nA | 2 mV | 14.5 | +1.6 |

The kept settings give +14.5 mV at 89 mV/ms and +6.2 mV at 31 mV/ms, against +13.8 mV and +7.2 mV in the interval bench at 0.50 and 0.35 V input. The last row repeats the burst bench's own conditions with a plain source and agrees with its +1.62 mV.

## Divider drift after a source-stepping operating point

When ngspice finds the operating point by source stepping, the transient keeps about gmin from every node to ground, and the trigger's divider, which runs on about 30 pA at slow, sags under it, so VH rises; a behavioural source that reads storage does not cause it.

With the B-source charger the closure kept growing with the preset, to +23.5 mV from 100 mV under VH. In short runs of the stand-in without the probe's climb, the runs with a B source that read v(vst) pulled the divider's middle nodes off their share (n7 5.6 mV under half of storage within 100 us) and let n3 fall behind its share at 2.8 mV/ms. They did so even with a plain source charging storage and a second B source that only drove a 1 Ohm dummy load from v(vst). A plain current source, 6.29 MOhm from a 1.75 V source, or an ideal voltage ramp showed none of it. reltol = 1e-5, steps from 0.1 to 2 us, gear integration and a run without `ngbehavior=hsa` changed nothing. We put the drift down to the B source then. The stand-in's logs were not kept, so which of its runs found their operating point by source stepping is not known.

The cause was found later, in runs outside this tree (ngspice 45 with default options, schematic blocks with the extracted kp_boost), reported with the request to correct these documents and not repeated here:

- The whole chain at slow (ss, 0.3 V input, 0 C, resistors and MIM high), storage preset to 1.14 V with the latch waiting and the cell live from the operating point on, failed dynamic and true gmin stepping and was solved by source stepping. n7 fell 21 mV under half of storage within 100 us and 49 mV within 1 ms, n3 fell about 1 mV/ms under 3/14 of storage, and storage did not close in 70 ms, although it passed the static VH at about 20 ms. At typical the same preset left n3 4.6 mV under its share 2 ms in.
- The trigger alone, with storage on a DC current source and no behavioural source, drifted by the same amounts when its operating point was forced to source stepping (`.option noopiter gminsteps=0`), and not with gmin at 1e-15 or when gmin stepping converged. A B source that read storage into a 1 Ohm load left the divider exact when the operating point came from gmin stepping.
- `.option rshunt=1e12`, 1 pS from every node to ground, sagged n3 by 68 mV from a correct operating point. reltol 1e-5, KLU, Gear integration and abstol 1e-15 changed nothing.
- With the operating point found at 0 V input and the cell ramped up over 5 us afterwards, as the whole and interval benches do, the same slow case closed at 19.3 ms with storage at 1.157 V just before closure, and n3 stayed within 0.04 mV of its share.

So a simulation of KAYPUL finds its operating point at 0 V input and ramps the cell up afterwards. `tools/opcheck.py` voids a run only on a transient fallback, not on source stepping. In the logs of the clean-clone CI run of 633688c (2026-12-22), one of 526 operating points in 137 ngspice runs came from source stepping: the ninth and last step of the whole bench's threshold bisection in slow mismatch sample 8 (storage preset 1.151 V, cell at 0 V). That step fired, and the drift works against firing. The burst bench at slow converged without stepping from its 20 mV preset; from its former 2 mV preset it had needed source stepping (section "Slow burst runs voided" below). The interval bench (`make interval`) and the crossing runs are outside CI and were not checked.

## Cause of the lag

We ran the trigger alone on an ideal ramp at 88 mV/ms from 1.06 V (plain ngspice, typical). It fired 15.5 mV above its static VH of 1.1629 V, found on a 0.5 mV/ms ramp. Two parts add up:

- The divider and the reference lag storage. n3 - ref was 0.7 mV lower on the ramp than in the static run at the same storage voltage, which is 3.3 mV at storage.
- The first stage lags its input. In the static run the comparator trips with n3 - ref at -0.94 mV, and on the ramp it trips at +1.47 mV. high_d2 has to fall about 80 mV to the gain device's trip point, on a few tenths of a nA. The 2.4 mV difference is 11.2 mV at storage.

## Attempts

The storage-load ratio at slow is the burst bench's charge_ratio (row burst_load_ratio, at least 3), and the closure at 19 nA is the burst bench's vst_close_less_vh_mv at typical.

| Attempt | Change | Closure at 89 mV/ms (mV) | Closure at 31 mV/ms (mV) | Closure at 19 nA (mV) | charge_ratio at slow | Kept |
|---|---|---|---|---|---|---|
| 0 | as landed | +14.5 | +6.2 | +1.6 | 3.97 | |
| 1 | threshold comparator's tail at six bias units in place of two | +9.6 | +3.9 | +0.6 | 3.16 | no |
| 2 | 98 fF MIM (7 x 7 um) from storage to high_d1 | +4.8 | +2.7 | +0.3 | 3.98 | no, see 2b |
| 2b | as 2, 128 fF (8 x 8 um) | +2.1 | +2.0 | 0.0 | 3.98 | candidate |
| 3 | 98 fF MIM added from storage to n3, beside the 3:11 split | +8.3 | +2.7 | +1.3 | 3.98 | no |

Attempt 1 raises VH by 3.6 mV at typical (1.1662 V) and 2.9 mV at slow, because the tail shifts the comparator's balance. It uses most of the load margin at slow, and the ratio at typical falls from 7.27 to 5.73. Attempt 3 gives n3 a lead over its share on a fast climb, but that lead is too small to cover the first stage. Attempt 2b leaves VH where it was (1.1626 V at typical) and the storage load unchanged.

| Attempt 2b, burst bench | Typical | Slow | Fast |
|---|---|---|---|
| vh (V) | 1.1626 | 1.1552 | 1.1441 |
| closure_at_vh (mV) | -0.02 (was +1.62) | voided, -1.8 on a copy | -0.18 (was +1.88) |
| burst_load_ratio | 7.27 (was 7.27) | 3.98 (was 3.97) | 5.40 (was 5.40) |
| vl (V) | 0.656 (was 0.656) | 0.626 on a copy (was 0.631) | 0.639 (was 0.639) |

The closure with attempts 1 and 3 at slow was -1.7 mV and -0.9 mV (landed -3.1 mV).

## Trigger alone

The same ramps on the trigger alone (ideal storage ramp from 1.06 V, static VH from a 0.5 mV/ms ramp, plain ngspice) give the trip without the gate's start-up draw, which lowers storage by about 1.3 mV before closure. The second trip follows a drop from the first trip to 0.62 V at 1 mV/ns and a new climb at 88 mV/ms, which stands in for the interval bench's second closure.

| Trip less static VH (mV) | Landed | Attempt 2b |
|---|---|---|
| 88 mV/ms | +15.5 | +3.5 |
| 31 mV/ms | +7.3 | +3.2 |
| 18 mV/ms | +4.8 | +2.5 |
| 1 mV/ms, slow corner | +1.5 | +0.7 |
| second trip at 88 mV/ms | +17.8 | +5.8 |
| release on the drop | 0.675 V | 0.673 V |

On the same ramp at 88 mV/ms, attempt 1 trips at +10.9 mV (+9.7 mV with ten units in the tail), attempt 2 at +6.5 mV and attempt 3 at +9.4 mV. With attempt 2b, high_d1 falls to -0.13 V on the drop.

The charge bench (`signoff sim signoff/kaypul.toml charge --corner CORNER --samples 0`) fires from empty storage at every corner with attempt 2b.

| Attempt 2b, charge bench | Typical | Slow | Fast |
|---|---|---|---|
| charge_vst_fire (V) | 1.1648 (was 1.167) | 1.1554 (was 1.156) | 1.147 (was 1.150) |
| charge_gate_off (V) | 0.00096 (was 0.001) | 0.00008 (was 0.0001) | 0.021 (was 0.021) |
| charge_load_ratio | 6.76 (was 6.75) | 3.76 (was 3.75) | 5.11 (was 5.11) |

The landed figures are those of the README.

## Slow burst runs voided

At slow the burst run of both attempt 2 and attempt 2b ended with "burst: no burst that starts and ends within the run". The operating point of that run fails both kinds of gmin stepping at slow, with the landed trigger too, and is then found by source stepping. With attempts 2 and 2b, source stepping settled in a state in which high_d2 rose away from its trip while storage climbed 16 mV past VH. Storage also climbed at 0.45 mV/ms in place of about 0.75 mV/ms, so the blocks drew about 0.3 nA more than while waiting, and fire never rose in the 40 ms of the run. The capacitor is open at DC, so the DC problem differs only through VH (0.4 and 0.7 mV lower, which moves the preset) and through what the earlier runs of the deck left behind.

A copy of the slow deck that skips the probe's climb and the load run, with VH set to the value that the signoff run had found, solves the burst run's operating point by gmin stepping with attempts 2 and 2b and fires normally. Closure is -1.8 mV for both. The same copy with the landed trigger needs source stepping, as its signoff run does, and repeats its figures (-3.13 mV, release at 0.6305 V). Attempt 2b releases at 0.626 V in the copy, 4.7 mV lower than the landed trigger, while typical and fast are unchanged. Which state the run starts in depends on the simulator's path to it, as in the note "Burst bench: storage load at slow read at two levels", and a fix belongs in the bench. The burst run now starts 20 mV under VH, where a copy with attempt 2b converges by gmin stepping and closes 0.87 mV under VH at slow (note "Burst bench: start of the burst run").

## Result

Attempt 2b meets the 10 mV budget at the 0.5 V rate with 8 mV to spare on the stand-in, keeps charge_ratio at 3.98 at slow, and closes within 0.2 mV of VH at typical and fast in the burst bench. It was not landed, for two open points:

- The signoff burst run at slow was voided by the bench's start, as described above, so closure_at_vh at slow rests on copies. The bench's start has since been mended but was not rerun with attempt 2b in the tree.
- The whole chain, the interval bench, the model, mismatch samples and the corner crossings were not run with it.
