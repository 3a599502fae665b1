# Boost start at low input

At 0.30 V input and the typical corner the first landing did not pump (coldstart gave 0.31 mV in 20 periods). The timer ran at 18 kHz, but the q pulses were far narrower than at 0.35 V: q1 was 8.4 us and q2 only 2.4 us of a 27 us half period. The delay stages of kp_phase took 9 us each instead of 5.6 us at 0.35 V, because every tap is pulled down by a w = 1 lvt NMOS into about 90 fF of next-stage gates. That delay is set by the NMOS drive, which falls about three times from 0.35 to 0.30 V, while the leakage ramps barely move. The ck low time was also 3 us shorter than the high time, because ck fell through a w = 2 NMOS. With q2 that short, b2 and a2 never formed. The pre-boost stack tops are refilled by NMOS devices gated by the other phase's pulse, so they were never refilled either, and the pre-boost settled in its low state (a1 and a2 near 0.2 V, stack tops below ground).

The fix has three parts.

- The delay stages are now set by their ramps. The latch NMOS of all three kp_phase stages went from w = 1 to w = 4, and the NMOS of the ck inverter in kp_phase and of the ck buffer in kp_timer from w = 2 to w = 4.
- At the fast corner and 0.30 V the p1_short and p2_short senses only fell to 0.19 V with their p phase high, because the lvt PMOS (l = 0.5) leaked more than the weak NMOS conducted, so q2 never rose. Both PMOS are now l = 1.
- The timer now slows as VIN falls. Its ramps follow q and qb through an inverter whose w = 1 lvt pull-down discharges 110 fF, so each half period waits on the same kind of device that drives the boost. This adds about 1 us a half period at 0.35 V typical, 4 us at 0.30 V and almost nothing at 0.50 V fast. The ramp capacitors were trimmed by 5 % to keep the typical rate.

A first try put the 110 fF directly on q and qb. At the fast corner and 0.5 V the slow qb edge then turned on the set ramp's precharge PMOS before q had flipped, and the timer stalled in a 1 MHz relaxation around the trip point. The delay therefore sits after the latch, where both outputs have already flipped.

## Results

Runs of 2026-12-20, `signoff sim signoff/kaypul.toml BENCH --corner CORNER --samples 0 --at vdd=V`, with kp_boost from its Magic extraction and every other block from its schematic. The pump bench starts from storage at 0.99 V, and i_vh_na is the chain's current into storage held at 1.25 V.

| Corner | Input | f_ck_khz | gap_pct | vst_gain (mV) | vst_end (V) | dv_cycle_mv | va_min (V) | vin_dip_pct | i_vh_na |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.30 V | 15.2 | 10.6 | 65.8 | 1.002 | 1.19 | 0.57 | 1.5 | 2.34 |
| typical | 0.35 V | 16.3 | 12.0 | 79.0 | 1.016 | 1.82 | 0.88 | 3.9 | 20.1 |
| typical | 0.50 V | 12.3 | 12.7 | 106.9 | 1.052 | 3.60 | 1.25 | 6.0 | 38.3 |
| slow | 0.30 V | 0.88 | 14.9 | 68.5 | 1.006 | 1.34 | 0.83 | 0.9 | 0.59 |
| slow | 0.35 V | | | 81.0 | 1.017 | 2.00 | 0.96 | 1.7 | 1.35 |
| slow | 0.50 V | 0.85 | 11.9 | 115.5 | 1.053 | 3.60 | 1.33 | 4.9 | 2.96 |
| fast | 0.30 V | 236 | none | 0.07 | 0.990 | 0.00 | 0.00 | 0.4 | -0.05 |
| fast | 0.35 V | | | 0.16 | 0.990 | 0.00 | 0.00 | 0.4 | -0.04 |
| fast | 0.50 V | 171 | 12.4 | 92.6 | 1.037 | 3.05 | 0.94 | 4.0 | 388 |
| typical | 0.25 V | | | 0.08 | | | | | |

Before the fix, coldstart gave 0.31 mV at 0.30 V typical. The pump bench under `signoff sim signoff/boost.toml pump` gives the same vst_end at the three corners (1.016, 1.006 and 1.037 V). The timer and phase logic draws 29.9 nA at 0.35 V typical. At the fast corner with 0.30 V the timer bench finds no q2 pulse, because three stage delays fill the whole ck low time.

## Still open

- Fast corner at 0.30 and 0.35 V. The first inverter of kp_bootdrv (xm1 and xm3, lvt PMOS at w = 8, l = 0.35) leaks more at Vsg = 0 than its w = 4 NMOS conducts at 0.3 V, so q1n only falls to 0.26 V and b1 reaches 0.17 V. With l = 1 on both PMOS, b1 reaches 0.44 V at 0.30 V and 0.53 V at 0.35 V, but the pre-boost then stays in its low state (a near 0.1 V at 0.30 V and 0.47 V at 0.35 V). Its stack tops lose their charge through the off stack PMOS (xm5, xm7, xm9, xm11 at l = 0.35) within about one half period. With those PMOS at l = 1 and the four precharge NMOS at w = 8, a1 reached 0.5 V at 0.30 V, and storage still did not rise. These are runs of the schematic in scratch decks.
- The timer runs at 230 to 250 kHz at the fast corner with 0.30 and 0.35 V input, above the fast budget, because a lower input shortens the ramp swing. The delay after the latch is too short there. Making it long enough at fast would take the typical rate below 14 kHz, because an lvt NMOS gains only about 7 times from typical to fast while the leakage gains about 14 times.
- At the fast corner and 0.30 V the three phase stages also take the whole ck low time, so q2 does not rise even with the senses mended. Latch NMOS of w = 8 did not change that and raised the typical logic current to 30.7 nA.
- At typical and 0.30 V the chain's current into 1.25 V is 2.3 nA, near the Schmitt trigger's 2 nA idle current, against the ratio of three that the plan asks for.
- At typical and 0.50 V the input dips 6.0 % at the clock edges, against 5 % at the corners themselves.
- Typical at 0.25 V still does not start.
