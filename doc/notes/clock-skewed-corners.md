# Clock at the skewed process corners

The timer and kp_phase of the landed design fail at the kit's sf and fs corners. At fs (0 and 70 C, 0.3 and 0.5 V input) the timer never completes a cycle, and at sf with 0.3 V input it runs (1.27 kHz at 0 C) but kp_phase forms no phases. Both stand as the rows of `signoff/range.toml` in `signoff/pending`. This note gives the device figures behind the failures and eight attempts at a clock that works at all five process corners, none of which is in the tree.

In this kit's combined library sf moves the lvt NMOS threshold down 27 mV and the lvt PMOS threshold up 149 mV, and fs does the reverse (+27 mV and -155 mV). The native devices follow the NMOS.

## Device currents at 0.3 V

Scratch decks through `signoff sim` with scratch corners (typical at 0.35 V), 2026-12-21. Currents in nA, at |Vds| = VIN.

| Device | tt 27 C | ss 0 C | sf 0 C | sf 70 C | fs 0 C | fs 70 C | ff 70 C, 0.5 V |
|---|---|---|---|---|---|---|---|
| pfet_01v8_lvt 10/0.45 on, per um | 105 | 1.05 | 0.22 | 12.5 | 218 | 1091 | 4015 |
| pfet_01v8_lvt 10/0.45 off, per um | 0.032 | 1.5e-4 | 2.9e-5 | 0.014 | 0.33 | 14.6 | 5.9 |
| pfet_01v8_lvt 0.42/0.5 off, per um | 0.07 | 2.2e-4 | 2.4e-5 | 0.009 | 2.6 | 45 | 16 |
| nfet_01v8_lvt 1/0.5 on | 8.2 | 0.29 | 2.5 | 20.1 | 0.21 | 3.0 | 1066 |
| nfet_05v0_nvt 0.42/4 at Vgs = 0 | 0.22 | 0.020 | 0.32 | 3.6 | 0.011 | 0.29 | 2.4 |

- At fs the landed timer's ramp precharge (pfet_01v8_lvt 0.84/2, off) leaks 1.34 nA at 70 C and 0.030 nA at 0 C against the native ramp leak of 0.29 and 0.011 nA, so the ramps stay at VIN and set and reset never assert.
- At sf and 0 C the phase drivers' PMOS passes 0.22 nA/um against 0.32 nA of native leak (482 at typical). The native pull-downs of kp_phase's pre-drivers (nfet_05v0_nvt 0.42/2) leak at zero gate drive as much as the pre-driver PMOS passes, so in a run of the landed kp_phase (driven by a scratch timer at 0.36 kHz) p1_gate rose only to 45 mV and p1 to 0.1 V. q1 waits for p1 and never rose.
- At fs and 70 C an off lvt PMOS leaks more per um than an lvt NMOS conducts at full gate drive, so every CMOS gate needs a pull-down some 20 times wider than its pull-up, and the switching threshold of an inverter lies within 30 mV of VIN.
- For one final p driver the two ends conflict. A 55 um PMOS gives 12 nA at sf and 0 C and leaks 0.8 uA at fs and 70 C. A stack of two 3/2 natives leaks 4.7 nA at sf and 0 C, over a third of that drive, and in attempt 4 a stack of 5/2 natives held p no lower than 49 mV against the 1.15 uA that a 16/0.35 PMOS leaks at fs and 70 C.

## Attempts

Each attempt ran the timer bench or a scratch copy of it (timer, kp_phase, their loads) at tt, ss 0 C, ff 70 C (0.5 V) and sf and fs at 0 and 70 C, all at 0.3 V input unless stated. Gaps are the timer bench's gap_pct, the least of the six q-to-p and p1-to-p2 gaps in a half period. "none" means a phase edge is missing.

| Attempt | Change | Result |
|---|---|---|
| 1 | landed timer without its ramp precharge PMOS, the native leak device precharging the ramp from the complement | fs, 0 and 70 C: still no ck edge in 20 ms; ff 70 C: 280 kHz |
| 2 | new timer: two ramps charged by a native leak from VIN through an lvt PMOS limiter, cleared by lvt NMOS from q alone, NOR latch | runs at all seven corners: 16.4 kHz at typical, 0.79 kHz at ss 0 C, 0.45 and 22.6 kHz at sf, 1.60 and 33.1 kHz at fs, 120 kHz at ff; no stopped state |
| 3 | attempt 2 with kp_phase rebuilt from the same ramp cell (three delays a half period), lvt-only logic pull-downs, stacked native final pull-downs | gaps 14.1 % (tt), 7.8 % (ss), 19.2 % (ff), 18.9 % (fs 0 C); sf 70 C -14.5 %, fs 70 C 3.5 %, and at sf 0 C p stops short of 90 % of VIN |
| 4 | unequal delays, three-device PMOS stacks in the logic, a 16/0.35 final PMOS (more sf drive per fs leakage) and wider stacked natives | at 0.3 V: 12.4 % (tt), 14.9 % (ss), 16.7 and 9.4 % (sf), 14.2 and 5.9 % (fs), but -12.0 % at ff with 0.3 V; at 0.5 V fs 0 C loses the q2 order (-100); the typical rate falls from 11.2 kHz at 0.3 V to 8.5 kHz at 0.5 V, and ss 0 C runs at 0.57 kHz against the landed 0.89 |
| 5 | delay ramps started together from ck and held off by the partner phase's level, so each gap is at least one delay | 10.7 % (tt), 7.5 % (ss), 12.8 % (ff), 18.8 % (fs 0 C); 0.2 % at sf 0 C, and at sf and fs 70 C the chain does not finish inside a half period, so q never rises |
| 6 | attempt 5 with NMOS-referenced ramp thresholds (lvt NMOS against a native load) and q pulled down directly by the clock | 13.3 % (tt), 8.9 % (ss), 16.4 % (ff, at 193 kHz), 23.5 % (fs 0 C); sf and fs 70 C still fail |
| 7 | attempt 4's chained delays with NMOS-referenced ramp thresholds, the delays also held off by the partner phase's level, an NMOS-drive wait before each timer ramp, a stronger ck complement and a 120 um lvt final pull-down | gap at least 5.2 % at all seven corners at both 0.3 and 0.5 V input (least at ss 0 C with 0.5 V), 12.6 kHz at typical; but ss 0 C runs at 0.48 kHz |
| 8 | attempt 7 with the PMOS limiter 1.7 times wider for a faster slow corner | ss 0 C at 0.62 kHz; sf 70 C with 0.3 V loses q again; the pump gains 1.8, 2.7 and 1.4 mV a cycle and the cold start 101, 117 and 78 mV at slow, typical and fast with 0.3 V, and the whole chain fires at slow; but 16 of 20 slow mismatch samples lose a phase edge and 2 of 20 fast ones do not complete the period count |

Attempts 7 and 8 came closest. They are not in the tree, because the slow corner then runs at 0.48 to 0.62 kHz against the landed 0.89 kHz, which cuts the chain's current into 1.25 V at slow from 0.87 to 0.62 nA against the trigger's 0.25 nA of waiting load, and because under mismatch the phases fail in most slow samples. The pump, cold start and whole-chain runs of attempt 8 were made at the three sign-off corners only, and the model was not run with either.

## What it needs

The attempts show two limits of the devices, not of the sizing:

- The clock must slow where the drivers' PMOS is weak relative to the native leak (sf, above all sf 0 C), while the chain's current must keep three times the trigger's idle load, which rests on the same native leak. At sf and 70 C the native leaks 16 times its typical current while the drivers' PMOS drives a tenth of its typical current. A PMOS limiter that holds sf and 70 C near 10 kHz also limits ss and 0 C, whose PMOS is only 12 times weaker than at sf and 70 C while its native leak is 180 times smaller, so the slow corner loses a third of its pumping current. A clock that follows the drivers at sf needs the trigger's bias to follow the same limited reference, which is the trigger work of the next step (K1 of the plan's review), and a slow corner that keeps its rate needs stronger drivers there.
- The final p drivers need their PMOS turned off harder than VIN at fs and 70 C (a bootstrapped gate, as kp_bootdrv does for b1 and b2), so that a pull-down that stays weak at sf and 0 C can still pull p low against it.
