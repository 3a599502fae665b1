# Boost start at low input

The boost only pumps if b and a form inside every q pulse, so the timer has to slow down where the drivers do. A leakage timer hardly slows as VIN falls, while the lvt NMOS that drive the boost lose about three times from 0.35 to 0.30 V. Two places failed on that: typical at 0.30 V in the first landing, and the fast corner (ff, 70 C) at 0.30 and 0.35 V afterwards.

## Typical at 0.30 V

The first landing did not pump at 0.30 V typical (coldstart gave 0.31 mV in 20 periods). The timer ran at 18 kHz, but q2 was only 2.4 us of a 27 us half period. Each kp_phase delay stage took 9 us instead of 5.6 us, because every tap was pulled down by a w = 1 lvt NMOS into about 90 fF of next-stage gates, and ck fell 3 us early through a w = 2 NMOS. With q2 that short, b2 and a2 never formed, and the pre-boost settled in its low state.

We fixed it as follows:

- The latch NMOS of the three kp_phase stages went from w = 1 to w = 4, and the NMOS of the ck inverter in kp_phase and of the ck buffer in kp_timer from w = 2 to w = 4.
- The p1_short and p2_short sense PMOS are l = 1.
- The timer waits on an lvt pull-down in every half period (see below).

## Fast corner at 0.30 and 0.35 V

At ff and 70 C a short lvt PMOS leaks more with Vsg = 0 than an lvt NMOS conducts with 0.3 V on its gate. Per um at 0.30 V, a pfet_01v8_lvt at l = 0.35 leaks 74 nA and an nfet_01v8_lvt at l = 0.5 conducts 16 nA. The same PMOS at ss and 0 C conducts only 15 nA when fully on. A PMOS that is strong enough at slow is therefore weak enough at fast only against an NMOS about four times wider. This broke three blocks.

- **kp_bootdrv.** The first inverter (PMOS w = 8, l = 0.35 against NMOS w = 4) left q1n at 0.26 V, so b1 reached 0.16 V. The lift drivers and output switches leaked in the same way.
- **kp_timer.** The sharpener of each ramp tripped only 25 mV below VIN (0.245 V at 0.27 V input), so the ramp swing collapsed and the timer ran at 236 to 248 kHz. The ck low time was also 1.5 us against 2.5 us high, and the three phase stages (about 0.7 us each) filled it, so q2 never rose.
- **kp_preboost.** The stack tops were refilled by NMOS gated by the other phase's a pulse. With no a2, x1 and y1 were never refilled, the off stack switches drained them, and the pre-boost stayed in its low state. This is a start-up hazard at every corner.

The fix has three parts.

- In kp_bootdrv every PMOS is now l = 0.5 or longer. The first inverter is a w = 4, l = 0.5 PMOS against a w = 16 NMOS, the lift driver PMOS are l = 0.5, and the output switches and reservoir precharge are l = 1.
- In kp_timer the ramp-side PMOS of both sharpeners is l = 2. Its threshold then sits well below VIN at fast, so the ramp keeps its swing. The 110 fF delay capacitors now sit on q_ramp and qb_ramp, where a w = 1 lvt pull-down must discharge them before the next ramp can start. That wait scales with NMOS drive and not with leakage. Moving the capacitors there lengthened the half period by 1.3 us at fast and 0.30 V, and by only 0.2 us at typical and 0.35 V. The ramp capacitors were trimmed to 2.6 um and 2.3 um squares to keep typical near 16 kHz.
- In kp_preboost each stack top is refilled by an lvt PMOS (w = 2, l = 1) whose gate is the node that its own stack lifts with it: s1 for x1 and a1 for y1 (s2 and a2 in phase 2). It is fully on at rest and off during the pulse, and needs nothing from the other phase. The stack switches are l = 1 as well. This changes the drawn core's connections but not its device count, so the row table of layout/kp_boost.tcl changed in the type, gate and body of p1 to p4 besides the sizes.

Note that the PMOS precharge must be long. At l = 0.5 it leaks y1 back into vin during the pulse at fast, and a1 sagged from 0.65 V to 0.51 V over a 2.8 us q pulse.

## Results

Runs of 2026-12-20, `signoff sim signoff/kaypul.toml BENCH --corner CORNER --samples 0 --at vdd=V`, with kp_boost from its Magic extraction (DRC and LVS pass) and every other block from its schematic. f_ck_khz and gap_pct are from the timer bench, the other figures from pump and coldstart. The pump bench starts from storage at 0.99 V, and i_vh_na is the chain's current into storage held at 1.25 V.

| Corner | Input | f_ck_khz | gap_pct | vst_gain (mV) | vst_end (V) | dv_cycle_mv | va_min (V) | vin_dip_pct | i_vh_na |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.30 V | 12.1 | 8.4 | 68.0 | 1.005 | 1.34 | 0.80 | 2.6 | 7.26 |
| typical | 0.35 V | 15.6 | 11.5 | 80.7 | 1.017 | 2.00 | 0.93 | 3.9 | 19.2 |
| typical | 0.50 V | 14.9 | 15.3 | 115.9 | 1.054 | 3.59 | 1.30 | 5.7 | 46.2 |
| slow | 0.30 V | 0.89 | 15.1 | 69.8 | 1.006 | 1.34 | 0.84 | 0.5 | 0.59 |
| slow | 0.35 V | | | | 1.018 | 2.00 | 0.97 | 1.5 | 1.55 |
| slow | 0.50 V | 1.12 | 15.8 | 116.6 | 1.052 | 3.69 | 1.37 | 5.0 | 3.92 |
| fast | 0.30 V | 117 | 8.3 | 56.7 | 1.000 | 0.96 | 0.66 | 1.4 | 34.1 |
| fast | 0.35 V | 160 | 8.7 | 63.5 | 1.009 | 1.50 | 0.79 | 2.1 | 138 |
| fast | 0.50 V | 171 | 12.5 | 100.8 | 1.043 | 3.47 | 1.12 | 4.1 | 401 |

The fast vst_end at 0.30 V is 0.9997 V. Storage first falls by 2.7 mV while the core nodes charge up from zero, and then gains 0.96 mV a period. The timer starts within 1.3 periods at every point, and the timer and phase logic draws 28.7 nA at 0.35 V typical. `signoff sim signoff/boost.toml pump` gives vst_end of 1.017, 1.006 and 1.043 V at typical, slow and fast. Before this change the fast corner gave 0.07 mV (0.30 V) and 0.16 mV (0.35 V) of coldstart gain, and the pump bench found no a pulse. At typical and 0.25 V coldstart now gives 53.4 mV (0.08 mV before), and the pump bench gains 0.61 mV a period from 0.99 V but cannot push current into 1.25 V (i_vh_na is -1.1). The whole bench and the stress figure were not run.

## Attempts at the fast corner

The attempts below ran in scratch decks at ff, 70 C and 0.30 V with the pump bench's circuit. The boost was the extraction of the previous layout with the changed devices edited in its netlist, and the timer and phases were schematic. Attempts 14 to 16 started from the extraction of the new layout. The timer lines are the timer bench at 0.30 V fast and 0.35 V typical.

| Attempt | Change | Result |
|---|---|---|
| 1 | kp_bootdrv PMOS lengthened as above, first inverter w = 2, l = 0.5 against w = 16, stack switches l = 1 | b1 0.50 V, a1 0.08 V, no pumping (q2 0.33 us) |
| 2 | as 1, NMOS precharge w = 8 | a1 0.11 V, no pumping |
| 3 | as 1, PMOS precharge at l = 0.5 | a1 0.57 V, a2 0.24 V, no pumping (q2 too short for b2) |
| 4 | timer: slow-inverter PMOS l = 1 | 240 kHz, q1 and q2 both missing |
| 5 | timer: sharpener PMOS l = 2 | 119 kHz fast, 9.98 kHz typical, gap 8.3 % |
| 6 | as 5, slow-inverter NMOS w = 0.42 | no change, so that edge is not on the critical path |
| 7 | as 5, 110 fF moved to q_ramp and qb_ramp | 90.6 kHz fast, 9.94 kHz typical |
| 8 | as 7, ramp capacitors 2.6 and 2.3 um | 116 kHz fast, 15.6 kHz typical, gap 8.4 % |
| 9 | timer 8 with attempt 1 and the first inverter at w = 4 (NMOS precharge) | a1 0.36 V, no pumping |
| 10 | as 9, PMOS precharge at l = 0.5 | pumps, dv_cycle_mv 0.70, vst_end 0.9958 |
| 11 | as 10, output switches m11 and m13 at l = 0.5 | dv_cycle_mv 0.52 |
| 12 | as 11, lift driver PMOS w = 2 | dv_cycle_mv 0.65 |
| 13 | as 10, PMOS precharge at l = 1 (chosen) | a1 0.71 V, dv_cycle_mv 0.96, vst_end 0.9997 |
| 14 | as 13, stack switches p5 and p7 at l = 0.5 | a1 0.66 V, dv_cycle_mv 0.93 |
| 15 | as 14, output switches p9 and p11 at l = 0.5 | a1 0.69 V, dv_cycle_mv 0.95 |
| 16 | as 15, s pull-downs p6 and p8 at w = 4 | a1 0.74 V, dv_cycle_mv 0.96, vst_end 1.0001 |

## Still open

- At the fast corner and 0.30 V the chain delivered 34 nA into 1.25 V, against a storage load of up to 30 nA there, so the ratio of three was not met at that crossing. The input sags to 0.285 V, so the reach (five times the input) is only about 1.43 V, and a higher pre-boost pulse (0.66 V now, attempts 14 to 16) gains little. Narrower phase drivers and 15 pF flying capacitors have since raised it to 49.8 nA (`core-hot-low-input.md`).
- The pre-boost pulse at 0.30 V slow is 0.84 V against the 0.9 V budget. In a scratch deck with the extracted core, stack capacitors of 17 um and lift capacitors of 19 um squares (from 14 and 15.7) raised the lowest pulse peak at slow from 0.86 V to 0.94 V and left the storage gain unchanged. That needs a change in the capacitor rows of the layout, which was not made.
- At the fast corner with a low input the p edges take 32 % of the half period (timer bench edge_pct), against 7 % at 0.50 V.
- At typical and 0.50 V the input dips 5.7 % at the clock edges, against 5 % at the corners themselves (6.1 % with the larger flying capacitors and decap, see `decap-input-dip.md`).
- At typical and 0.25 V the chain's reach (five times the input, less its losses) stays under 1.25 V, so i_vh_na is negative there.
