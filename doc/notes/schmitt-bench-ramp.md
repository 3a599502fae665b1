# Schmitt trigger: response to a fast bench ramp

While waiting, the comparator runs on a fraction of a nanoampere, so its output slews a few mV/us. The first burst bench charged storage through 20 kOhm (about 2 mV/us near VH), and fire rose only at 1.199 V with a static VH of 1.148 V. At the slow corner the bench never fired within 200 us. The chain itself rises about 0.03 mV/us at typical and 0.6 mV/ms at slow, so that ramp was measuring the lag rather than the threshold.

The burst bench now takes vh from a separate run in which storage rises at about 40 mV/ms through 2.5 MOhm, and reports vh_static (3.5 times ref just before the trip) beside it. The burst itself still uses the 20 kOhm charge, because the flip then takes nanoseconds.

At 40 mV/ms the flip itself is slow, because the regeneration runs on the idle bias. A second run paced from the firing time of the first no longer fired at the same time (the two runs diverged by more than 100 ns), so the pacing is not applied to the slow trip run.

A first attempt put a p-well diode (diode_pw2dn) on every isolated well of the divider and the reference. ngspice adds gmin in parallel with each diode, which at 1 pA/V is comparable to the stack current, and the operating point failed. The true junction leakage is femtoamperes, so the diodes were left out.
