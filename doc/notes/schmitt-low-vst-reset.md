# Schmitt trigger: reset at low storage voltage

With storage charged from 0 V, the first cut sat with fire, state and the tail gate all at VST between 0.1 and 0.3 V. The second-stage pull-up was a native device, which still conducts at VST = 0.2 V, while the NMOS pull-down on state had almost no gate drive. The tail and kp_gate then drew 150 nA at 0.3 V and storage stalled at 0.218 V.

We now rely on two things that need no bias. The second-stage pull-up is a copy of the pair's ref device with its gate on ref, and ref follows VST below 0.35 V, so the copy is off while the divider tap is far below ref. The fire pull-up is a regular-flavour PMOS, which is dead below about 0.5 V, and in kp_gate the pull-ups that are on while waiting are lvt, so fire_n and drive_n sit at VST even at VST = 0.1 V.

The charge bench then fires at 1.131 V (typical) and 1.140 V (slow). At the fast corner it still fires at 0.53 V. There the lvt pair conducts at Vsg near zero, so the common node sits near 0.2 V, state rests near 0.17 V and the lvt state_n inverter is half on. A regular-flavour state_n inverter cures the false fire, but the copy load cannot lift state above the common node (about 0.3 V at fast), so the trigger then never fires at VH. The copy load has to be replaced by a load that can swing to VST before the fast corner can pass.
