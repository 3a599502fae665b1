# Whole bench operating point at the fast corner

In the whole bench at fast (schematic, 2026-12-20, `signoff sim signoff/kaypul.toml whole --corner fast --samples 0`), both operating points of the run fell back to transient ones, so `tools/opcheck.py` voided the run. The operating point was solved with the harvester at its full voltage, so it held the timer, which is a relaxation oscillator and has no stable point, together with the latches of the phase logic. Newton, gmin stepping and source stepping all failed on it at fast. A transient fallback leaves such latches wherever the ramp happens to put them.

## Fix

The harvester cell now ramps from 0 V to its voltage over the first 5 us of every transient, so the operating point is solved with VIN at 0 V. There the timer, the phase logic and both multipliers are off, and only the burst blocks are biased, from the preset storage voltage. The timer then starts as it does at power-up, which the timer bench's start_periods already covers.

We also tried to find the Schmitt trigger's static threshold with a DC sweep of storage at zero input. Under the settings that `signoff sim` runs with, every sweep point restarted with gmin stepping, and the latch landed in either state from one point to the next (fire high at 0.830 V and 0.840 V, low at 0.835 V and 0.845 V, at typical). The same sweep without those settings climbed the waiting branch to 1.167 V. A DC sweep can't follow a latch here.

## Threshold search

The search that pulled storage up at 200 mV/ms found the crossing far above the static threshold, because the comparator decides late at that rate: 1.173 to 1.184 V against 1.167 V at typical, and 1.240 V at slow, where a preset of 1.215 V fired at once. A preset 5 mV under such a crossing is above the threshold, so the burst fired before the chain had pumped at all. The search is now a bisection of short transients from 0.9 to 1.4 V. Each one presets storage with the latch low and waits 50 us without charging, and nine of them give the threshold to 1 mV (1.1666 V at typical, 1.1578 V at slow, 1.1441 V at fast). The chain then pumps storage from 5 mV below that value into the threshold.

## Runs

Every run below is `signoff sim signoff/kaypul.toml whole --corner CORNER --samples 0 --at vdd=V` of 2026-12-20, schematic with the extracted kp_boost, checked by `tools/opcheck.py`.

| Run | Operating points |
|---|---|
| fast, 0.5 V, before the fix (the first landing) | two transient fallbacks, run void |
| fast, 0.5 V, input ramped | every one by gmin stepping, no fallback |
| typical, 0.35 V and 0.5 V, input ramped | every one by gmin stepping, no fallback |
| slow, 0.3 V, input ramped | every one by gmin stepping, no fallback |
