# Burst: tail bias during the droop

The tail gate is biased from a replica of the tail fed by a self-biased (beta-multiplier) reference that is powered only while fire is high. The tail must carry 0.6 to 1.3 mA from VH down to VL at every corner, reach it within a few ns of closure so that the 1 mV seed is not lost, and never overshoot the ceiling on the way.

## Present design

| Part | Devices | Why |
|---|---|---|
| Header | lvt PMOS w = 100, l = 1, off while waiting | as before |
| Reference | lvt NMOS pair w = 15 and 2 x 60 at l = 1, lvt PMOS mirrors w = 24 at l = 1, res_high_po w = 1, l = 45 (15 kOhm) | about 5 uA a branch, and np carries 240 um2 of gate, so the reference settles within about 30 ns of fire |
| Output mirror | 4 x 48 at l = 1 | about 40 uA into the replica at typical |
| Replica | lvt w = 48, l = 0.18, under a cascode (lvt w = 32, l = 0.15) whose gate is on VST | the replica sees about the tail's own drain voltage |
| Tail | lvt 12 x 50 at l = 0.35 | 210 um2 of gate against 300 um2 before |
| Gate | res_high_po w = 0.35, l = 1 (about 2 kOhm) from bias, lvt pull-down and native keeper as before | the mirror output charges replica and tail gate together |
| Start-up | regular NMOS w = 0.75, l = 0.15 pulling np, released by the lvt sense inverter on bias | see the attempts below |

The replica and the tail have different lengths on purpose. In a DC test with a fixed 80 uA into the replica (VST = 1.0 V, pair and coil in place), the ratio of tail current to replica current falls by 0.78 from slow to fast for l = 0.18 against l = 0.35, and stays within 2 % for equal lengths. The short replica gains on the long tail from ss and 0 C to ff and 70 C, which cancels most of the reference's own rise over the corners (the branch current is PTAT over a poly resistor), so the two lengths must be changed together. The effect rests on the kit's short-channel models, and l = 0.18 is the lower edge of a model bin. Against a tail at l = 0.25, the ratio fell by 0.60 from slow to fast with the replica at l = 0.17 and by 0.83 at l = 0.18, so the compensation should be read as a model property until a second model set or silicon confirms it.

The cascode carries the reference current at about the pair's current density, so its source sits where the tail's drain sits. The mirror ratio then holds when the tail's drain is low near VL, and DIBL in the short tail is tracked as well.

The oscillator pair is now 300 um a side (it was 200 um). At ss and 0 C the 200 um pair sat in moderate inversion with its source near 0.45 V and gave only 230 mVpp at 0.8 mA in the fire-step test below. Each tank capacitor is trimmed from 30 x 20.7 to 30 x 19.5 um to keep the carrier near 2.44 GHz at typical.

## Burst bench

`signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0`, schematic, 2026-12-21 (slow also with `--at vdd=0.5`). The trigger changed between these runs, and the typical row is from its latest cut.

| Corner | Closure after fire (ns) | t_start (ns) | t_hold (ns) | Tail, highest (mA) | Tail, lowest (mA) | Carrier (GHz) |
|---|---|---|---|---|---|---|
| typical | 9.6 | 34.5 | 466 | 0.96 | 0.72 | 2.434 |
| slow | 15 | 77.4 | 390 | 0.89 | 0.76 | 2.312 |
| slow, 0.5 V | 15 | 75.7 | 394 | 0.89 | 0.76 | 2.312 |
| fast, copy of the bench | 6.8 | 23.4 | 396 | 1.20 | 0.83 | 2.569 |
| fast, 0.3 V, copy of the bench | 6.9 | 23.7 | 394 | 1.19 | 0.85 | 2.569 |

The fast run did not finish. Its first step, the probe trigger's climb to VH, ran for 23 minutes without reaching the burst, and two runs with later cuts of the trigger stalled the same way (11 minutes or more each). In a copy of the bench the climb takes 2.4 s with the previous kp_gate. With the trigger's inner nodes saved, the probe's state_n and fire_n alternate in sign at every step after it fires at 99.8 ms, with steps near 8 ns, which is trapezoidal ringing in the probe trigger. kp_gate does not connect to the probe, so it changes only the step sequence that leads there (a version with the transmission gate back in place went through the same climb in 2.5 s). A copy of the bench that skips the climb (VH = 1.1498 V from the previous blocks) gave no burst at fast, because its operating point fell back to a transient one and left the latch undefined. The fast row comes from a copy of the bench instead (plain ngspice, 2026-12-21), with VH = 1.1442 V from the probe climb run with the previous kp_gate and kp_osc and the latest trigger, and with fire and five kp_gate nodes (gate, bias, supply, np, nb) added to the bench's .ic at 0 V, which lets the operating point converge. It was read with tools/burstmeas.py and gave 51.6 steps a period and storage 1.8 mV above VH at closure. The same copy at 0.3 V input gave storage 1.4 mV under VH at closure and a storage load of 78.2 nA against 122.9 nA of charger current, so burst_load_ratio reads 1.57 at that crossing.

The burst's operating point is the weak spot of these runs. The bench presets storage 2 mV under VH with only the trigger's state given, and the operating point then converges or falls back to a transient one depending on small changes in blocks that share nothing with the trigger but storage. In a copy of the bench's burst run (plain ngspice, the bench's .ic, 2026-12-21) it converged at typical and fast without the trigger, and with the trigger it failed for an n-diffusion resistor in the reference, for a 400 um pair, for two stacked headers and, with the latest trigger, for this version at fast, while each of these converged in another combination. The previous kp_gate and kp_osc converge at both corners with the latest trigger, but the trigger alone, with kp_gate replaced by three 1 MOhm resistors and kp_osc left out, fails at typical, so the fragility belongs to the trigger's preset state and not to these blocks. The first cut of this design (n-diffusion resistor res_generic_nd w = 1, l = 115, 400 um pair with 30 x 18.25 um tanks) met every burst row at slow (t_start 76.3 ns, t_hold 397 ns, tail 0.95 to 0.73 mA), but its typical run was void for this reason.

## Attempts

Every test below drives kp_gate, kp_osc, kp_coil and kp_storage from VST = 1.16 V with a fire step (1 ns edge, at 10 ns) and the bench's seed, with 8 ps steps (plain ngspice, schematic, 2026-12-21). Currents are 10 ns averages of the tail, and times are simulation time with fire rising at 10 ns. "200 mVpp" gives the start of the first window whose swing reaches it.

| Attempt | Change | Result |
|---|---|---|
| 0 | as found (transmission-gate switch, mirrors l = 2) | typical 3.06 mA at 40 ns, still 1.50 mA at 100 ns. The gate overshoots to 0.63 V and settles over about 150 ns |
| 1 | cascode over the replica | no change in DC, because the reference's own output falls below VST = 0.8 V |
| 2 | mirrors at l = 1 and half width, n-diffusion resistor | DC at VH 1.07, 1.25 and 1.50 mA at slow, typical and fast (was 0.96, 1.20 and 1.60). Peak 1.86 mA at typical and 3.73 mA at fast |
| 3 | as 2, start-up w = 1 or 0.5 | typical peak 1.22 or 1.00 mA, but slow has only 0.49 or 0.33 mA at 100 ns and no carrier by 300 ns. The pass gate trails bias by 70 mV at slow for 50 ns |
| 4 | gate tied to bias through 1 kOhm, tail l = 0.25, replica ratio doubled | the slow gate follows bias, 1.34 mA at 30 ns, then 0.63 mA. 200 mVpp only at 110 ns, with 0.23 Vpp at 0.8 mA |
| 5 | as 4, pair 400 um a side | 200 mVpp 20 ns sooner at slow, 0.26 Vpp at 0.81 mA |
| 6 | as 5, replica l = 0.18, tail l = 0.3 | at 100 ns 1.10, 1.09 and 1.14 mA at typical, slow and fast (was 1.12, 0.88 and 1.37). The first window reaches 1.37 and 1.86 mA at typical and fast |
| 7 | as 6, about 11 kOhm between bias and gate | the sense inverter lets go before the reference is up, 0.2 mA at 40 ns at typical and no carrier before 160 ns |
| 8 | as 6, start-up w = 0.5, 0.6 or 0.75 | fast peak 1.00, 1.03 or 1.15 mA. Slow 200 mVpp at 160, 130 or 90 ns. w = 0.75 was kept |
| 9 | as 8, poly resistor (l = 45), tail l = 0.35, pair 300 um | 1.00, 0.89 and 1.21 mA highest at typical, slow and fast. 200 mVpp at 50, 100 and 40 ns. Kept |
| 10 | as 9, np pulled to VST while waiting | fast idle of kp_gate at VST = 1.25 V 31 nA against 48 nA, but slow 200 mVpp at 140 ns. Not kept |
| 11 | as 9, regular-flavour header (w = 100, l = 1) | no header leakage, but the slow reference loses its supply under VST = 1.1 V and the tail falls to 0.55 mA. Not kept |
| 12 | as 9, transmission gate (w = 40) in place of the resistor | the fast probe climb is quick again, but fast peaks at 1.95 mA in the first window. Not kept |
| 13 | as 12, the resistor in series with the transmission gate | fast 1.22 mA highest, but slow has 0.33 mA at 50 ns and no 200 mVpp by 150 ns. Not kept |
| 14 | as 13, sense inverter on the tail gate instead of bias | the start-up holds too long: 1.74, 2.04 and 2.40 mA at slow, typical and fast. Not kept |
| 15 | as 9, two headers (w = 100, l = 1) in series | fast idle of kp_gate 17 nA against 46 nA. Burst bench at slow: t_start 76.1 ns, t_hold 359 ns, tail 0.88 to 0.76 mA. The typical burst run was void (operating point), and a copy of the bench's burst run fails the operating point at typical and fast with the latest trigger. Not kept for now |

## Storage load while waiting

At ff and 70 C with VST = 1.14 V and fire low (plain ngspice, 2026-12-21), kp_gate draws 46 nA and the tail device 11 nA, against 45 and 10 nA for the version before this one. Nearly all of kp_gate's share is the lvt header (w = 100, l = 1), whose leakage flows through the output mirror into bias and out through the gate pull-down. Two headers in series leave 17 nA and keep the slow burst within its rows (attempt 15), at the cost of a drop near VL at slow of 69 mV against 39 mV, which lowers the static tail there from 0.47 to 0.35 mA at VST = 0.70 V. They are held back only for the operating point of the burst bench. Holding np at VST cuts the header path only to 31 nA and costs the slow start (attempt 10), and a regular-flavour header starves the slow reference (attempt 11).

The charge bench at the ff, 70 C, 0.3 V crossing (`signoff sim signoff/kaypul.toml charge --corner fast --at vdd=0.3 --samples 0`, schematic, 2026-12-21) read 81.8 nA of load against 122.8 nA of charger current, a ratio of 1.50. About 57 nA of that is kp_gate and the tail, so the trigger drew about 25 nA. The stacked header would take about 29 nA off, which leaves the ratio near 2.3 by that count. A ratio of 3 needs the tail device's 11 nA cut as well, for example with a regular-flavour tail, which the slow corner's headroom at VL does not allow with this reference.

## Mismatch at slow

The sign-off run of commit 8f10c97 (`.ci/run` on a clean clone, 2026-12-21, schematic with the extracted kp_boost) fired all 20 mismatch samples of the whole bench at slow, but four started later than 100 ns (samples 3, 8, 18 and 20 at 135, 103, 105 and 123 ns), and sample 3 held only 141 ns. In sample 3 the tail carried 0.79 mA against 0.91 mA at the nominal slow corner, and the carrier peaked at 220 mVpp, so it crossed 200 mVpp late and fell under it early. Most of that spread is the reference's PMOS mirrors, which run in weak inversion, where a threshold offset of a few millivolts moves the current by several per cent.

The attempts below were run on copies of that run's folders (plain ngspice with the run's own netlist and seed, 2026-12-21). Burst bench figures are t_start / t_hold and the tail's highest current.

| Attempt | Change | Samples 3 and 8 (start / hold, ns) | Fast burst bench | Kept |
|---|---|---|---|---|
| 16 | tail 13 units (was 12) | 95 / 325 and 83 / 398 | 21.4 / 373 ns, 1.33 mA | no, the ceiling is missed at fast |
| 17 | as 16, replica l = 0.17 (was 0.18) | 65 / 414 and 64 / 401 | 28.8 / 423 ns, 1.08 mA | yes |

With attempt 17, samples 18 and 20 gave 61 / 395 and 70 / 403 ns, and samples 10 and 12, which held the shortest bursts that started in time (284 and 282 ns), gave 42 / 440 and 51 / 415 ns. On the burst bench typical gives 29.5 / 456 ns with the tail from 1.08 to 0.73 mA, and slow 46.6 / 419 ns with 1.09 to 0.75 mA. The shorter replica flattens the corners further, so the tail's highest current is now 1.08 to 1.09 mA at all three corners.
