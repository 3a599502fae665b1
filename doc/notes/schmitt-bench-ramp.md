# Schmitt trigger: response to a fast bench ramp

While waiting, the comparator and its second stage run on native leakage devices of a fraction of a nanoampere, so the comparator output (d2) slews a few mV/us and the state node rises slower still. On the burst bench, where VST climbs about 2 mV/us near VH, fire rose only at 1.199 V with the reference at 0.328 V (static VH 1.148 V). At the slow corner the currents are ten times smaller and the bench never fired within 200 us.

The second-stage pull-up is an nfet_05v0_nvt with its source on the state node, so body effect cuts its current by more than ten once state passes 0.3 V. At first state stalled near 0.4 V and never reached the next inverter's threshold. We lowered the threshold of the state_n inverter (strong lvt NMOS, weak lvt PMOS), which lets the regenerative loop close.

The real chain rises about 0.03 mV/us, 70 times slower, so the lag is expected to be a few mV there. The bench ramp (or the idle bias) still has to change before vh from this bench can be trusted.

A first attempt put a p-well diode (diode_pw2dn) on every isolated well of the divider and the reference. ngspice adds gmin in parallel with each diode, which at 1 pA/V is comparable to the stack current, and the operating point failed. The true junction leakage is femtoamperes, so the diodes were left out.
