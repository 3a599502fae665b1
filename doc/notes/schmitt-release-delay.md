# Schmitt trigger: late release at VL

This is still open. While fire is high the comparator's bias is raised to microamperes, but storage falls at about 1 mV/ns during the burst and the comparator still releases late.

In a test with storage forced down at 1 mV/ns from the fired state (trigger alone, ngspice, schematic, 2026-12-20), the first cut's fire had not fallen by 0.5 V at typical and slow, and fell 98 ns late at fast. The first stage is slew-limited. d2 carries about 25 fF, mostly the gain device's gate, and the pair's tail has little headroom at VL (common sits near ref plus 0.36 V, against VST of 0.65 V), so d2 moves by about 1 mV/ns.

| Attempt | Change | Release delay, typical / slow / fast |
|---|---|---|
| 1 | first cut, boost l = 8 | none by 0.5 V / none / 98 ns |
| 2 | loads and gain device at w = 0.5, l = 0.5 | none / none / 55 ns |
| 3 | as 2, pair at w = 8, l = 0.5 | 86 ns / none / 77 ns |
| 4 | as 3, boost l = 4 (kept) | 50 ns / none / 49 ns |
| 5 | as 3, boost l = 2 | 38 ns / none / 39 ns, 34 uA while fired |

In the burst bench with the kept version (`signoff sim signoff/kaypul.toml burst`, schematic, 2026-12-20), fire fell with storage at 0.665 V at typical and 0.637 V at fast. The static VL is 0.695 V and 0.687 V, so the release came 30 and 50 mV late, about 30 and 50 ns at the burst's droop rate. At slow the fired comparator's mirrors run with pb near ground, yet the pair can carry only tens of nA at VL. In the forced test it released only near 0.55 to 0.6 V. The oscillation rows are not affected, because the carrier falls under 200 mVpp near VL anyway. The cost is storage drawn below VL, which lengthens the next charging interval and enters the model's energy per burst.

A fix needs a release path that does not ride on the sub-nA comparator, for example a separate short pair or a capacitive trip on the n5 split that is armed only while fire is high.

## Release right after the flip at slow

In the burst bench at slow (`signoff sim signoff/kaypul.toml burst --corner slow --samples 0`, schematic, 2026-12-20), fire rose at 3.15 ms with storage 5.2 mV below VH and fell again at once. The tail's gate still reached 0.51 V, but the run ended 50 ns after fire fell, and the carrier never reached 200 mVpp, so osc_start and osc_hold are not met at slow. The likely cause is the fired boost. At slow it drives pb almost to ground and the mirrors out of saturation in the moment after the flip, and decide dips long enough for xreset to clear the latch.
