# Whole chain at slow: the carrier does not start

In the whole bench at slow with 0.3 V input (schematic with the extracted kp_boost, 2026-12-20, `signoff sim signoff/kaypul.toml whole --corner slow --samples 0 --at vdd=0.3`), the chain pumped storage from its preset of 1.1528 V over the threshold of 1.1578 V, fire rose at 9.245 ms, and the tail's gate settled at 0.571 V. The oscillator did not start, so fired = 0 and no t_start or t_hold is measured. The burst was integrated at 46 points per carrier period for 500 ns after the flip, so this is not the step control.

## Cause

The tail current builds up too slowly at slow. Closure (the gate at half its final value) comes 69 ns after the flip. Taken from the slope of VST on the 1.11 nF storage of the slow corner, the tail then draws about 0.1 mA, 0.23 mA at 200 ns after the flip and 0.65 mA only at 300 ns, when the gate is at 0.57 V. The 1 mV seed at closure (1.4 mVpp across the tank) dies out within 100 ns, because the pair's gm at 0.1 mA is far below the 6.5 mS that the tank needs. A carrier starts growing from the residue only about 430 ns after the flip, with storage already under 1.0 V, and reaches 0.1 mVpp before VL.

At typical the same gate gives closure 28 ns after the flip and the carrier reaches 200 mVpp 76 ns after closure.

## Fix

The limit was the tail switch. With fire high, the reference's replica node (bias) reached 0.6 V within 30 ns of fire at slow, but the tail gate trailed it by up to 0.2 V for another 150 ns. The PMOS pass device sees only VST less bias on its gate, about 0.6 V, and that is near its threshold at ss and 0 C with the body on VST. Every test below drives kp_gate, kp_osc, kp_coil and kp_storage at 1.157 V from a fire step with a 1 ns edge (plain ngspice, schematic, 2026-12-20). Closure is given from the fire step.

| Attempt | Change | Closure, slow / typical / fast (ns) | Note |
|---|---|---|---|
| 0 | as found | 57.7 / 27.9 / 17.7 | slow tail 0.22 mA at 200 ns |
| 1 | 0.8 to 1.8 pF from drive to the tail gate | 107 to 193 at slow | the kicked gate leaks into bias, the sense stops the start-up and the reference stays off |
| 2 | NMOS pass in parallel (transmission gate) | 30.5 / 20.8 / 14.1 | slow tail 0.47 mA 60 ns after fire |
| 3 | as 2, start-up devices at w = 2 | 17.6 / 12.6 / 9.2 | typical gate peaks at 0.65 V |
| 4 | as 2, start-up devices at w = 4 | 12.2 at slow | slow tail reaches 2 mA while the reference settles |
| 5 | as 3, lvt sense inverter at l = 0.5 (kept) | 17.6 / 12.7 / 9.2 | gate peaks 0.60 / 0.63 / 0.63 V |
| 6 | as 5, np held at VST while waiting | 25.0 / 15.5 at slow and typical | no smaller peak, not kept |

With the kept version the slow tail carries 0.48 mA 40 ns after fire and 1.0 mA at 90 ns. The gate overshoots by about 60 mV at typical and 0.15 V at fast for the first 50 ns, because the reference itself overshoots once the gate follows bias closely, so the early tail current at typical and fast is higher than before. The gate's final value in this test falls with the droop of storage, so these peaks are upper bounds of the overshoot.

The whole bench has not been run at slow with this version. A run with an earlier cut of the Schmitt blanking was started and stopped unfinished to free the cores.

## Burst bench with the faster switch

The burst bench was run with the kept switch and with the one it replaced, both with the blanked Schmitt release (`signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0`, schematic, 2026-12-21).

| Corner | Switch | Fire to closure (ns) | t_start (ns) | t_hold (ns) | Tail, highest (mA) |
|---|---|---|---|---|---|
| slow | kept | 18 | 133 | 126 | 0.97 |
| slow | replaced | 52 | none | 0 | none |
| typical | kept | 12.4 | 17.9 | 322 | 3.11 |
| typical | replaced | 27.4 | 79.3 | 367 | 1.32 |
| fast | kept | 9.5 | 9.0 | 245 | 4.56 |
| fast | replaced | 17.9 | 33.9 | 314 | 1.90 |

The faster switch gives the only carrier at slow, but slow still misses osc_start and osc_hold, and the early overshoot breaks the tail ceiling further at typical and fast. The next step is a reference that does not overshoot, so that the start-up can stay strong.

## Replica bias without the pass gate

The tail switch and the reference were reworked (see the note on the tail bias). The tail gate now hangs on the replica through about 2 kOhm, the reference settles within about 30 ns, and the pair is 300 um a side. In the fire-step test the slow tail averages 0.71 mA from 20 to 30 ns after fire and 0.88 mA from 90 ns on, and the carrier passes 200 mVpp in the window 90 to 100 ns after fire.

On the burst bench at slow (`signoff sim signoff/kaypul.toml burst --corner slow --samples 0`, schematic, 2026-12-21) the first cut of this version, with an n-diffusion resistor and a 400 um pair, gave t_start 76.3 ns and t_hold 397 ns. The kept version gives t_start 77.4 ns and t_hold 390 ns, with fire to closure 15 ns. The whole bench has not been run at slow with it.

