# Whole chain at slow: the carrier does not start

In the whole bench at slow with 0.3 V input (schematic with the extracted kp_boost, 2026-12-20, `signoff sim signoff/kaypul.toml whole --corner slow --samples 0 --at vdd=0.3`), the chain pumped storage from its preset of 1.1528 V over the threshold of 1.1578 V, fire rose at 9.245 ms, and the tail's gate settled at 0.571 V. The oscillator did not start, so fired = 0 and no t_start or t_hold is measured. The burst was integrated at 46 points per carrier period for 500 ns after the flip, so this is not the step control.

## Cause

The tail current builds up too slowly at slow. Closure (the gate at half its final value) comes 69 ns after the flip. Taken from the slope of VST on the 1.11 nF storage of the slow corner, the tail then draws about 0.1 mA, 0.23 mA at 200 ns after the flip and 0.65 mA only at 300 ns, when the gate is at 0.57 V. The 1 mV seed at closure (1.4 mVpp across the tank) dies out within 100 ns, because the pair's gm at 0.1 mA is far below the 6.5 mS that the tank needs. A carrier starts growing from the residue only about 430 ns after the flip, with storage already under 1.0 V, and reaches 0.1 mVpp before VL.

At typical the same gate gives closure 28 ns after the flip and the carrier reaches 200 mVpp 76 ns after closure.

## Fix

Not made here, because kp_gate and kp_osc are owned elsewhere. The tail's bias reference must reach most of its current within a few tens of ns at slow, for example with a start-up path that drives the replica gate harder while bias is low, or a tail gate that is first pulled to VST and then handed to the reference. The whole bench shows the result at every corner, and the rows mc_fires, mc_osc_start and mc_osc_hold stay open until then.
