# Input dip at the transfers

The input dips when a boost pulse opens the core switches, not at the p edges. At the rise of a2, S0 refills C1 straight from the input while the transfers from C2 to C3 and from C4 to storage are fed from the input through the p2 driver. The transfer is over within about a microsecond at typical, well inside the input's time constant of 10 kOhm and the decap (5 us), so the dip is the charge of one transfer over the decap. That charge grows with the flying capacitors and with the current that the chain delivers, so it is largest at 0.5 V input and at a low storage voltage.

## The whole bench's 6.2 %

The whole bench reported 6.2 % at typical (`signoff sim signoff/kaypul.toml whole --corner typical --samples 0`, schematic, 2026-12-21, before the changes below). Its minimum lies at 10.08 us, the first point of its window, where the input is still settling from the 5 us ramp of the cell. The dips at the a2 edges of the same record reach 0.3373 V against a mean of 0.3482 V, or 3.1 %. With 0.5 V input the bench printed 7.2 % at 10.00 us, and the edge dips from 50 us on are 5.9 %. The bench's window would have to start about ten time constants after the ramp (70 us with the present decap) to read the edge dips alone.

## Fix

The flying capacitors grew from 10 to 15 pF (see `core-hot-low-input.md`), which raised the pump bench's dip at fast and 0.5 V from 4.05 % to 5.05 %. kp_decap therefore grew from 138 to 192 units of 30 x 30 um over both MIM layers (698 pF instead of 502 pF). Its footprint grows from 62,100 to 86,400 um2, against 247,500 um2 for storage.

Softer edges in the phase drivers were tried first. Halving the final PMOS moved the dip at typical from 3.93 % to 3.55 % at 0.35 V and from 5.71 % to 5.67 % at 0.5 V, because even the halved driver restores p2 within about a microsecond of the transfer. A transfer slow enough to spread over 5 us at typical would not settle inside a q pulse at fast, where the timer runs eight times faster.

## Results

Pump bench (storage from 0.99 V), scratch decks from the bench's run folder of 2026-12-21 with the extracted kp_boost:

| Corner | Input | Before | 15 pF, 502 pF decap | 15 pF, 698 pF decap |
|---|---|---|---|---|
| typical | 0.35 V | 3.93 % | 4.40 % | 3.54 % |
| typical | 0.50 V | 5.71 % | | 6.06 % |
| slow | 0.30 V | 0.51 % | 0.69 % | 0.64 % |
| fast | 0.50 V | 4.05 % | 5.05 % | 4.01 % |

The dip is under 5 % at the input of each corner. At typical with 0.5 V input it stays above 5 %, and about 850 pF of decap would be needed there.

In the whole bench at typical after the change, the dips at the a2 edges from 50 us on are 3.0 % at 0.35 V and 6.0 % at 0.5 V, but the bench prints 12.2 % and 13.3 %. A scratch copy of the same deck at slow gives 0.5 % from 50 us on (15.5 % printed). The fast copy stopped in its pumping record without a raw file, so fast rests on the pump bench. The larger decap lengthens the input's time constant to 7 us, so the bench's window, which starts at 10 us, now opens with the input at 87 % of its final value.

The whole bench's window now starts at 70 us, ten time constants after the ramp, and it prints the dip only for a pumping record that runs past 100 us. The project's row input_dip judges the pump bench's figure at typical and slow, where the plan budgets it.
