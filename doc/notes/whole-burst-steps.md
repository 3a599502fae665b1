# Whole-chain burst stepped over by the simulator

The first whole-chain runs fired at typical, but the oscillator never started. Storage fell from VH to VL through the pair as a plain 1 mA load, and the differential drain voltage stayed below 0.1 mV. In the 0.9 us after closure the transient took 37 time points at 5 to 30 ns, and outp - outn changed sign at every step by a few uV, which is integration ringing and not a carrier. The bench still printed fired = 1, because it counted the closure alone.

## Cause

The step control ignores a charge below chgtol or reltol times the charge on the node, and the 1 mV seed on a 4 pF tank at 1 V common mode is under both. Two earlier fixes failed:

- Pulse edges in a repeated run lose their breakpoints after `stop when` and `resume`, and the repeated run did not fire where the first had, because the Schmitt trigger of that time flipped on a slow creep that followed the step sequence.
- A 2.4 GHz tone on a bench RC (1 kOhm, 1 pF), faded in on the tail's gate, was switched on inside one long step. The step control only estimates the error of a waveform from its own samples, so a tone that is already aliased looks smooth to it. In the typical run the tone came on in the 31 ns step that also took the gate from 0.06 to 0.33 V. At 0.5 V input the tone did take hold, at 55 ps steps, which read the carrier 5 % low (2.31 GHz). The 1 ns RC also rang under trapezoidal integration at long steps, which widened the tolerance that the step control applied to it.

## Fix

The burst is integrated in a run of its own with steps set from inside that run, so nothing depends on the flip happening at the same time twice.

- An XSPICE square source, whose frequency follows a bench window voltage, lays breakpoints every 16 ps from the flip of fire for the first 8 ns of a bench clock that fire starts. XSPICE breakpoints are set as the run goes, so they need neither a known firing time nor a resume.
- Inside that window a 6.7 GHz tone fades in on a bench RC of 100 Ohm and 10 nF. The steps are already short when it starts, so the step control resolves it and then keeps about fifteen points in each tone period, which is about 9 ps, through the burst. The tone stays on for 500 ns and then while the rectified mean of outp - outn is above 40 mV, so the steps lengthen once the hold is over. The 1 us RC does not ring at long steps.
- The tone is also gated by the bench latch. Before that, a tone of 0.3 mV left on through the pumping held the steps at 1.8 ns, because the step control follows a tone of any amplitude whose current is above abstol.
- An XSPICE device sets trtol to 1 for the whole deck, and the tone needs it there (at trtol = 7 it keeps only six points in a tone period and can lose the tone). `.option xtrtol=7` keeps the default for the threshold search and the pumping record, and the burst run sets `option xtrtol=1` before its transient.
- The seed's sigmoid now spans 50 uV of gate travel instead of 5 mV. At slow the gate rises at about 4 mV/ns, so the old seed took several ns to rise and put only about 1.5 uV on the tank instead of 1 mV.

fired is printed by `tools/burstmeas.py` from the burst record. It is 1 only when storage rose more than 1 mV above its preset, the tail's gate then crossed half its final value, and the carrier then reached 200 mVpp. The script also prints t_start, t_hold and steps_per_cycle, the fewest time points per carrier period in any ten-period window from closure to the end of the hold.

## Agreement with the burst blocks alone

At typical the whole chain and the burst blocks alone fire from the same storage voltage and give the same burst. The blocks alone ran in a scratch deck with storage, Schmitt trigger, gate, oscillator and coil, the same wire estimates and step control, storage preset at 1.160 V and charged at 20 nA (2026-12-20, schematic, with the model header of the whole-chain run named below).

| Figure | Whole chain | Blocks alone | Difference |
|---|---|---|---|
| vst_fire | 1.1642 V | 1.1644 V | 0.2 mV |
| f_carrier | 2.4389 GHz | 2.4389 GHz | below 0.01 % |
| t_start | 76.26 ns | 76.26 ns | below 0.01 ns |
| t_hold | 368.2 ns | 368.2 ns | below 0.01 ns |
| steps_per_cycle | 46.5 | 46.2 | |

The whole chain's figures come from `signoff sim signoff/kaypul.toml whole --corner typical --samples 0 --at vdd=0.35`, run with the same burst blocks as the scratch deck. A later run, after other blocks had changed, gave 76.67 ns and 367.8 ns. The multiplier's nanoampere current and the timer's edges do not reach the tank, so the chain's loading of VST makes no difference that the burst can show. With the old 5 mV seed both gave 84 ns for t_start (83.66 and 84.49 ns) and 361 ns for t_hold. The burst bench (`benches/burst.sp`) was being reworked at the time and was not compared.

## Results

Runs of `signoff sim signoff/kaypul.toml whole --corner CORNER --samples 0 --at vdd=V` on 2026-12-20, schematic with the extracted kp_boost.

| Corner | vh_search | vst_fire | f_carrier | t_start | t_hold | steps_per_cycle | fired |
|---|---|---|---|---|---|---|---|
| typical, 0.35 V | 1.1666 V | 1.1642 V | 2.4391 GHz | 76.7 ns | 367.8 ns | 46.3 | 1 |
| typical, 0.25 V | 1.1666 V | | | | | | 0 |
| typical, 0.5 V | 1.1666 V | 1.1646 V | 2.4388 GHz | 76.7 ns | 368.2 ns | 46.1 | 1 |
| slow, 0.3 V | 1.1578 V | 1.1517 V | no carrier | | | | 0 |
| slow, 0.5 V | 1.1578 V | 1.1548 V | no carrier | | | | 0 |
| fast, 0.5 V | 1.1441 V | 1.1569 V | 2.5860 GHz | 29.8 ns | 316.7 ns | 43.4 | 1 |

At slow the carrier does not start (see `whole-slow-start.md`). At 0.25 V the chain does not pump, and the burst run ends when storage has sunk 20 mV under its preset.

## Run time

A run takes 6 to 8 CPU minutes (typical 6.0 at 0.35 V and 6.3 at 0.5 V, fast 7.6, slow 5.7 at 0.3 V, and 4.2 at 0.25 V, where nothing fires), against the 3 minutes that the plan allows. Most of it is the burst: about 60 000 points at 9 ps, each of which solves the whole chain (about 850 unknowns) in about 4 ms. KLU saved 7 % in a scratch comparison. The bisection of the threshold takes under a minute, and at slow the pump from the preset to the flip (9 ms of chain at up to 1 us steps) about two.
