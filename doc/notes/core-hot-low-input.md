# Core current at ff, 70 C and 0.3 V input

At the ff, 70 C, 0.3 V crossing (resistors and MIM low) the chain delivered 34 nA into storage held at 1.25 V, against a storage load of about 64 nA from the burst blocks, and storage preset at 0.99 V ended 20 periods at 0.9997 V (`signoff sim doc/crossings/crossings.toml pump --corner ff_hot_0v3 --samples 0`, schematic with kp_boost extracted, 2026-12-21).

## Cause

The core itself works as an ideal Dickson chain there. In a scratch deck with the pump bench's circuit and storage held at 1.25 V, every transfer settles within about 0.6 us of its q pulse, which lasts about 2.2 us at 120 kHz. Nodes n1 and n2 end the q1 pulse within 3 mV of each other, and each node steps by the full swing of its p phase. A slower timer would therefore only lower f C. Gate leakage back from storage and reverse conduction in steady state are too small to see.

The current is set by f C and a small headroom instead. With the input sagged to 0.288 V and p swinging from 9 mV to 0.288 V, the open-circuit reach is 0.288 + 4 x 0.279 = 1.40 V, so only 0.15 V is left at 1.25 V, and 10 mV of input costs about a third of the current.

The sag and the raised low level of p both came from the final PMOS of the phase drivers. At ff and 70 C a 110 um pfet_01v8_lvt at l = 0.45 leaks 0.49 uA with Vsg = 0 and the input at 0.3 V, and one of the two is always off, so kp_phase drew 0.95 uA of the 1.2 uA that the whole clock and pump took from the input. The same device leaks 3.6 nA at typical, which is why it went unnoticed.

The shortfall of vst_end has a second cause that only the bench's start shows. The boost pulses form from about the fifth period, when n4 is still far below storage. S4 is then boosted with its drain on storage, and the restore device (w = 0.42, l = 1) is too weak to hold g4 at n4, so storage charges C4 backward and gives up 2.7 mV before the chain takes over.

## Fix

- The final PMOS of each phase driver is 55 um instead of 110 um. That is about as narrow as the slow corner allows. With the flying capacitors below, p rises in 41 % of the half period at slow and 0.3 V (timer bench with 30 pF loads), against 14 % before.
- The flying capacitors are 15 pF (four 30 x 31 um units on each MIM layer) instead of 10 pF, and the bottom-plate estimates on p1 and p2 rise to 225 fF. This adds about 5,000 um2 of MIM.
- The lvt pull-down of each phase driver is 60 um instead of 40 um, so the fall at fast keeps its speed with the larger load.
- kp_decap grows for the larger charge per transfer (see `decap-input-dip.md`).

No internal net of kp_core was added or renamed.

## Attempts

All at ff, 70 C, 0.3 V input with resistors and MIM low, in scratch decks built from the pump bench's run folder of 2026-12-21 (same deck, extracted kp_boost, schematic of the other blocks). The settled current is the mean from 200 to 400 us (timer periods 24 to 48) with storage held at 1.25 V from the start, while the bench's i_vh_na averages periods 11 to 21, before the chain has fully settled.

| Attempt | Change | vst_end (V) | dv_cycle_mv | i_vh_na | settled current (nA) |
|---|---|---|---|---|---|
| 0 | as before | 0.9996 | 0.956 | 34.1 | 39.9 |
| 1 | restore devices w = 2, l = 0.5 | 1.0000 | 0.951 | 32.6 | 41.0 |
| 2 | phase driver PMOS 55 um | 1.0007 | 1.023 | 44.2 | 49.4 |
| 3 | as 2, flying capacitors 15 pF | 1.0037 | 1.414 | 48.7 | 67.1 |
| 4 | as 3, pull-down 60 um, plate estimates 225 fF, decap 698 pF (chosen) | 1.0040 | 1.427 | 49.8 | 67.9 |
| 5 | as 4, phase driver PMOS 75 um | 1.0035 | 1.394 | 43.9 | |
| 6 | as 4, phase driver PMOS 30 um | 1.0045 | 1.458 | 55.9 | |
| 7 | as 4, flying capacitors 20 pF, plate estimates 300 fF, phase driver PMOS 70 um | 1.0043 | 1.665 | 17.5 | |

Attempt 6 was rejected because at slow and 0.3 V p2 never reached 90 % of the input and q2 never rose in the timer bench with 30 pF loads. In attempt 7 the bench's current into 1.25 V over periods 11 to 21 falls to 17.5 nA, which was not traced further, and the dip at fast and 0.5 V rises to 4.6 %. Attempt 1 gains 0.4 mV of vst_end but loses current in the bench's settling window, so the restore devices were left as they were. At slow and 0.3 V attempts 2, 4 and 5 give i_vh_na of 0.57, 0.87 and 0.87 nA (0.59 before).

## Results

Runs of 2026-12-21 on the changed tree, `signoff sim CONFIG BENCH --corner CORNER --samples 0` (kp_boost extracted, the other blocks schematic). The crossings come from `doc/crossings/crossings.toml`, vst_reach from `signoff/boost.toml`, and the rest from `signoff/kaypul.toml`. Figures before the change are in brackets.

| Corner | Input | vst_end (V) | dv_cycle_mv | i_vh_na | vin_dip_pct |
|---|---|---|---|---|---|
| ff_hot_0v3 | 0.30 V | 1.0040 (0.9997) | 1.43 (0.96) | 49.8 (34.1) | 1.2 |
| ff_passives_high | 0.30 V | 1.0050 (0.9999) | 1.48 (0.97) | 67.7 (40) | 1.5 |
| ff_passives_high | 0.50 V | 1.064 (1.042) | 4.90 (3.44) | 630 (428) | 3.9 |
| ss_cold_0v5 | 0.50 V | 1.085 (1.052) | 5.82 (3.69) | 5.9 (3.9) | 4.0 |
| ss_passives_low | 0.30 V | 1.012 (1.005) | 1.79 (1.22) | 0.82 (0.55) | 0.5 |
| typical | 0.35 V | 1.029 (1.017) | 2.95 (2.00) | 28.7 (19.2) | 3.5 |
| typical | 0.30 V | 1.013 (1.005) | 1.99 (1.34) | 11.0 (7.3) | 2.2 |
| slow | 0.30 V | 1.014 (1.006) | 1.97 (1.34) | 0.87 (0.59) | 0.6 |
| fast | 0.50 V | 1.064 (1.043) | 4.95 (3.47) | 591 (401) | 4.0 |

At ff_hot_0v3 the input averages 0.285 V over periods 11 to 21 and p now falls to 4 mV. The ratio of three against the storage load needs a load under about 17 nA there.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| timer gap_pct | 12.9 % (11.5) | 17.0 % (15.1) | 14.1 % (12.5) |
| timer gap_pct at 0.30 V | 10.6 % (8.4) | 17.0 % (15.1) | 9.8 % (8.3) |
| timer start_periods | 0.17 | 0.016 | 1.39 |
| timer f_ck_khz at 0.30 and 0.50 V | | | 118 and 172 |
| timer and phase current at 0.35 V | 26.4 nA (28.7) | | |
| coldstart vst_gain | 117 mV (80.7) | 85.5 mV (69.8) | 143 mV (101) |
| coldstart vst_gain at 0.30 V | 99.3 mV (68.0) | 85.5 mV (69.8) | 78.9 mV (56.7) |
| coldstart gate_max | 0.001 V | 0.0001 V | 0.020 V |
| coldstart vst_gain at 0.25 V | 57.1 mV (53.4) | 37.0 mV | no value |

The timer bench still loads each phase with 20 pF of flying capacitors. With 30 pF in a scratch copy of it, the gaps are 13.0 % at typical, 17.2 % at slow and 10.2 % at fast and 0.3 V, and p rises in 41 % of the half period at slow. At fast and 0.25 V the timer does not complete 20 periods in the coldstart bench's 100 ms, as before the change (scratch run of the old blocks), so that point has no value.
