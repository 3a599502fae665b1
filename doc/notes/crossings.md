# Crossings of the specification's ranges

The shortest bench of each block was run once, outside CI, at the four crossings that the specification's ranges allow. The corners are defined in `doc/crossings/crossings.toml`, which includes the project's configuration, and each run was `signoff sim doc/crossings/crossings.toml BENCH --corner NAME --samples 0` on 2026-12-20 (schematic, with the drawn core extracted where the bench holds it). The pump bench was also run with `--at vdd=0.5` at the two crossings whose input is 0.5 V, because its only row in the project's configuration is taken at 0.30 V.

| Crossing | Process | Temperature | Input | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_0v5 | ss | 0 C | 0.5 V | high |
| ff_hot_0v3 | ff | 70 C | 0.3 V | low |
| ss_passives_low | ss | 0 C | 0.3 V | low |
| ff_passives_high | ff | 70 C | 0.5 V | high |

## Timer

| Crossing | f_ck at its input (kHz) | gap_pct | start_periods | at the other input |
|---|---|---|---|---|
| ss_cold_0v5 | 1.12 | 15.8 % | 0.013 | 0.89 kHz, 15.1 % at 0.3 V |
| ff_hot_0v3 | 117 | 8.3 % | 0.88 | 171 kHz, 12.5 % at 0.5 V |
| ss_passives_low | 1.07 | 15.3 % | 0.014 | 1.37 kHz, 16.3 % at 0.5 V |
| ff_passives_high | 145 | 11.6 % | 1.15 | 95 kHz, 7.0 % at 0.3 V |

Every timer row holds at every crossing.

## Pump

| Crossing | Input | vst_end (V) | dv_cycle_mv | va_min (V) | current into 1.25 V (nA) |
|---|---|---|---|---|---|
| ss_cold_0v5 | 0.5 V | 1.052 | 3.69 | 1.37 | 3.9 |
| ss_cold_0v5 | 0.3 V | 1.006 | 1.34 | 0.84 | 0.59 |
| ff_hot_0v3 | 0.3 V | 0.9997 | 0.96 | 0.66 | 34 |
| ss_passives_low | 0.3 V | 1.005 | 1.22 | 0.78 | 0.55 |
| ff_passives_high | 0.5 V | 1.042 | 3.44 | 1.19 | 428 |
| ff_passives_high | 0.3 V | 0.9999 | 0.97 | 0.71 | 40 |

The pump gains at every crossing. At ff and 0.3 V input storage ended 0.3 mV and 0.1 mV under 1.0 V after 20 periods, because it first gave up 2.7 mV while the core's nodes charged from zero and the input sagged to 0.285 V.

The phase drivers' final PMOS leaked about 0.5 uA each at ff and 70 C and took that sag from the input, and the reach there is so close to VH that the current rests on the flying capacitors alone (`core-hot-low-input.md`). With the drivers halved and the flying capacitors at 15 pF, the same runs on 2026-12-21 gave:

| Crossing | Input | vst_end (V) | dv_cycle_mv | current into 1.25 V (nA) | input dip |
|---|---|---|---|---|---|
| ss_cold_0v5 | 0.5 V | 1.085 | 5.82 | 5.9 | 4.0 % |
| ff_hot_0v3 | 0.3 V | 1.0040 | 1.43 | 49.8 | 1.2 % |
| ss_passives_low | 0.3 V | 1.012 | 1.79 | 0.82 | 0.5 % |
| ff_passives_high | 0.5 V | 1.064 | 4.90 | 630 | 3.9 % |
| ff_passives_high | 0.3 V | 1.0050 | 1.48 | 67.7 | 1.5 % |

vst_reach now holds at every crossing.

## Charge and burst

| Crossing | charge: fires at (V) | charger over load | burst: t_start (ns) | t_hold (ns) | tail range (mA) | carrier (GHz) |
|---|---|---|---|---|---|---|
| ss_cold_0v5 | 1.156 | 33 | 130 | 129 | 0.78 to 0.99 | 2.311 |
| ff_hot_0v3 | 1.157 | 1.8 | 9.0 | 245 | 0.86 to 4.53 | 2.559 |
| ss_passives_low | 1.157 | 8.4 | 82.9 | 290 | 0.59 to 1.31 | 2.593 |
| ff_passives_high | 1.157 | 7.5 | 10.4 | 221 | 0.96 to 4.56 | 2.303 |

What misses, each standing in `signoff/pending`:

- ss_cold_0v5 shares the slow corner's late start (130 ns against 100 ns) and short hold (129 ns against 200 ns). ss_passives_low, with the low MIM, starts in 83 ns, so the high MIM's lower carrier and slower tail settle together set the slow corner's miss.
- ff_hot_0v3 is the crossing that the plan's review named. The burst blocks draw 64 to 67 nA from storage while waiting, mostly the leakage of kp_gate's header, and the chain itself delivers only 34 nA into 1.25 V there (pump bench above). The bench charger, which follows the timer's leakage element, still fires the trigger, but with a ratio of 1.8 against the 3 that the plan asks, and the real chain would stall below VH.
- The tail's reference overshoots to 4.5 mA at both ff crossings, as it does at the fast corner.
- The carrier lies outside the 2.4 GHz band at every crossing. Only the typical corner's carrier is held to the band, by a stretch row.
