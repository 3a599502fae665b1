# Schmitt trigger: reset at low storage voltage

With storage charged from 0 V, the first cut sat with fire, state and the tail gate all at VST between 0.1 and 0.3 V. The second-stage pull-up was a native device, which still conducts at VST = 0.2 V, while the NMOS pull-down on state had almost no gate drive. The tail and kp_gate then drew 150 nA at 0.3 V and storage stalled at 0.218 V.

The second cut relied on devices that need no bias. It fired at 1.131 V (typical) and 1.140 V (slow), but at the fast corner it fired at 0.53 V. There the lvt pair conducts at Vsg near zero, so the common node sat near 0.2 V, state rested near 0.17 V and the lvt state_n inverter was half on.

## Power good

The redesigned trigger has a power-good detector, and fire is held low beneath its level at every corner.

- A regular NMOS with its gate on VST, over an lvt diode, pulls pg_n down against native leakage. Both currents move together over the corners, so the trip stays near 0.4 V.
- While pg_n is high, xclear holds state low and xset_enable opens the set path.
- The pull-up on pg_n must not come from the bias line, because the fired boost lifts that line and would clear the latch in the middle of a burst.

From static sweeps of the trigger alone (ngspice, schematic, 2026-12-20), pg rises at 0.47 V (typical), 0.36 V (slow) and 0.49 V (fast), below VL less 0.1 V (0.59 V) at each. Above about 0.25 V the comparator already says "wait" at every corner, so fire stays below 1 mV from 0.25 V up to VH.
