# Phase latch stack node below ground at 0.5 V input

In the whole bench at typical with 0.5 V input (run of 2026-12-20, schematic), the largest voltage across any device was 2.30 V, against the 1.95 V that the specification allows. It sits across the gate and source of xlatch_qb1p2 in kp_phase, because the node between the two series PMOS of that latch branch (latch_qb1_m1) swings from 0.51 V down to -1.8 V. The sibling nodes latch_qb2_m1 and sharp_set3_m1 dip to about -0.2 V.

We have not confirmed the cause. The stack nodes are the only nets in kp_phase without a wire estimate, so each is held by little more than two small drain junctions while both PMOS are off, and the gate edges of the pair couple into it. A swing of 2.3 V from 0.5 V edges is more than charge sharing can give, so the operating point of that node and its junction model need a closer look before the fix is chosen. The first step is to give every stack node its wire estimate and rerun the stress row at the three corners.
