# Phase logic stack nodes below ground at 0.5 V input

In the whole bench at typical with 0.5 V input (runs of 2026-12-20, schematic), the largest voltage across any device was 2.30 V, against the 1.95 V that the specification allows. It sat across the gate and source of xlatch_qb1p2 in kp_phase, because the node between the two series PMOS of that latch branch (latch_qb1_m1) swung from 0.51 V down to -1.8 V. Other stack nodes of the latches and of the decode gates dipped to between -0.2 and -1.7 V.

These stack nodes were the only nets of the timer and phase logic without a wire estimate, so each was held by little more than two small drain junctions while both PMOS were off. We gave every one of them 1 fF. The worst figure then fell only to 2.15 V (drain to source of xlatch_qb2p1, `signoff sim signoff/kaypul.toml whole --corner typical --samples 0`), so the missing capacitance was not the whole cause.

## Cause

The excursion is made by the integration, not by the circuit. In the 2.15 V run, latch_qb2_m1 went from 0.50 V to -1.66 V within a single 1 us trapezoidal step while ck sat still at 0.5 V, and then crept back over the next microseconds. A floating node between two PMOS whose gates swing by 0.5 V cannot be pushed 1.7 V below ground by charge sharing, and this is the ringing of trapezoidal integration on a node of a few fF between two devices that are both off.

We reran the same stretch from the same preset (storage at 1.032 V, typical, 0.5 V input, schematic of 2026-12-20) as scratch decks built from the run folder of that command:

| Run | Steps | Phase stack nodes | Worst device voltage |
|---|---|---|---|
| trapezoidal, 900 us, 10 timer cycles | at most 20 ns | -0.06 to 0.54 V | 1.46 V (pre-boost xm2) |
| trapezoidal, first 130 us | at most 1 us | -0.10 to 0.51 V | 1.37 V |
| gear, 900 us | at most 1 us | no swing | 1.03 V |

With steps of at most 20 ns every stack node of kp_phase stays within 63 mV of the rails over ten timer cycles, and the worst device voltage is 1.46 V, across a pre-boost device. Gear with 1 us steps is not a check here, because it damps the timer so hard that it never completes a cycle in 900 us. No change to kp_phase is needed.

## Fix

The whole bench now takes its stress figure from two records. The pumping record holds every node with steps of at most 100 ns, from 5 mV below the threshold to the flip or for 15 000 points. The burst record holds the nets of the Schmitt trigger, gate, oscillator, storage and core through the burst at about 9 ps steps (see `whole-burst-steps.md`), and `tools/vstress.py --cover` fails the run if any device of those blocks lacks a net in it.

With the extracted kp_boost and the reworked Schmitt trigger of 2026-12-20, stress_0v5 reads 1.365 V at typical (kp_boost x16, in the pumping record, phase stack nodes no lower than -0.12 V), 1.348 V at fast (the oscillator pair during the burst) and 1.405 V at slow (kp_boost x37, in the pumping record), from `signoff sim signoff/kaypul.toml whole --corner CORNER --samples 0 --at vdd=0.5`.
