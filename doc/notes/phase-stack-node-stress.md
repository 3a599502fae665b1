# Phase logic stack nodes below ground at 0.5 V input

In the whole bench at typical with 0.5 V input (runs of 2026-12-20, schematic), the largest voltage across any device was 2.30 V, against the 1.95 V that the specification allows. It sat across the gate and source of xlatch_qb1p2 in kp_phase, because the node between the two series PMOS of that latch branch (latch_qb1_m1) swung from 0.51 V down to -1.8 V. Other stack nodes of the latches and of the decode gates dipped to between -0.2 and -1.7 V.

These stack nodes were the only nets of the timer and phase logic without a wire estimate, so each was held by little more than two small drain junctions while both PMOS were off. We gave every one of them 1 fF. The worst figure then fell only to 2.15 V (drain to source of xlatch_qb2p1), so the missing capacitance was not the whole cause.

We have not found the cause yet. A floating node between two PMOS whose gates swing by 0.5 V cannot be pushed 1.7 V below ground by charge sharing, and once it is below ground the PMOS above it turns on and pulls it back. The whole bench takes steps of up to 1 us while the chain pumps, so the next step is to rerun the stress row with a much shorter maximum step and see whether the excursion is the simulator's or the circuit's.
