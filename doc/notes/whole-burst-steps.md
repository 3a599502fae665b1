# Whole-chain burst stepped over by the simulator

The first whole-chain runs fired at typical, but the oscillator never started. Storage fell from VH to VL through the pair as a plain 1 mA load, and the differential drain voltage stayed below 0.1 mV. The transient was taking 0.5 to 1 ns steps through the burst, longer than a carrier period. The 1 mV seed is the size of reltol times the 1 V common mode, so the step control saw nothing worth resolving and the seed decayed numerically.

We first forced short steps with a bench pulse source whose edges began just before the burst, in a third run that repeated the second. That failed twice over:

- A transient that is stopped with `stop when` and continued with `resume` loses the breakpoints of every source, so the pulse source did nothing after a resume.
- The repeated run did not fire where the first one had. The Schmitt trigger flips at sub-nA bias after a slow drift of its output stage, and the moment of the flip follows the step sequence, which the extra breakpoints changed.

The whole bench now forces the steps from inside the one run. A 2.4 GHz tone on an isolated bench RC (1 kOhm, 1 pF) is faded in by a sigmoid of the tail's gate voltage, so the step control resolves the carrier from the moment the tail turns on, and nothing before the flip changes. On the burst blocks alone this took 11 000 points for 600 ns, against 53 000 with pulse edges every 50 ps, and gave the same 0.41 V differential swing 200 ns after closure.

This is not settled yet. In the whole chain at typical the carrier reached 200 mVpp 125 ns after closure in one run, and in the next run, after wire estimates were added to the phase logic, it did not reach 200 mVpp before storage fell to VL. The burst bench, which paces the steps with pulse edges in a second run from the firing time, starts the same blocks in 61 ns. Whether the whole chain's start-up is lost to the step control or to the chain's own loading of VST is the next thing to find.
