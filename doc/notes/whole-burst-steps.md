# Whole-chain burst stepped over by the simulator

The first whole-chain runs fired at typical, but the oscillator never started: storage fell from VH to VL through the pair as a plain 1 mA load and the differential drain voltage stayed below 0.1 mV. The transient was taking 0.5 to 1 ns steps through the burst, longer than a carrier period. The 1 mV seed is the size of reltol times the 1 V common mode, so the step control saw nothing worth resolving and the seed decayed numerically.

We now run the chain three times in the whole bench. The second run finds when the tail's gate starts to rise. The third run repeats the second with a bench pulse source whose edges every 50 ps start 100 ns before that moment, which holds the step short enough for the seed to grow. Once the carrier is a few tens of mV, the step control follows it unaided.

Two simulator traps were met on the way:

- A transient that is stopped with `stop when` and continued with `resume` loses the breakpoints of every source, so the pulse source did nothing after a resume. The third run therefore goes straight to its end time in one `tran`.
- Pulse edges of 1 ps put two breakpoints 1 ps apart, and the simulator restarts from a tiny step after each one. With 1 ps edges the third run had not finished after 8 minutes, with 50 ps edges it takes about a minute and a half on the whole chain.
