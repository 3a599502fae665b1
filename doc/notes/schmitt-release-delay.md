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

In the burst bench at slow (`signoff sim signoff/kaypul.toml burst --corner slow --samples 0`, schematic, 2026-12-20), fire rose at 3.15 ms with storage 5.2 mV below VH and fell again at once, so the carrier never reached 200 mVpp and osc_start and osc_hold were not met at slow.

A copy of the burst bench with the trigger's inner nodes saved (plain ngspice, same date, the faster tail switch of the whole-chain note in place) showed the sequence. The latch flips on the set path while decide is still near 0.21 V. Once fire rises, the fired boost pulls pb from 1.0 V to 0.46 V within 8 ns, and decide_n climbs to 0.63 V while decide is only at 0.41 V. xreset then pulls state down to 0.66 V, and fire drops for about 4 ns before the comparator's decision catches up and the latch sets again. The bench measures that glitch as the release, and the tail gate falls back to zero and starts again 20 ns later.

The reset path is now blanked after the flip. xreset reaches ground through one of two parallel NMOS devices: xwait, on while fire_n is high, so the waiting state is held exactly as before, and xarm, on once armed is high. armed is a copy of fire from its own small inverter on fire_n, through a res_high_po (w = 0.35, l = 150) into a 15 x 15 um MIM, with a time constant of 55 ns (fast) to 86 ns (slow). armed reaches 0.4 V 24, 30 and 37 ns after fire at fast, typical and slow, and until then neither device conducts, so the latch can't be cleared while the comparator's bias settles. The release at VL comes hundreds of ns later and is not delayed by it.

Since the split into a threshold comparator and a release comparator (`schmitt-mismatch.md`), xwait sits under its own device xhold_low, whose gate is the threshold comparator's high_decide_n, and only xarm is under xreset.

The first cut took the delay straight from fire. In a forced test of the trigger alone (storage held at 1.2 V for 300 ns, then ramped down at 1 mV/ns, plain ngspice, 2026-12-20), its state fell at the release but fire did not fall below 0.3 V by 0.5 V at typical, because the delay's capacitor fed charge back into fire against the weak pull-down at low VST. Burst runs with that cut ran on with fire high and were stopped after 30 minutes at typical. With the separate inverter the same test releases at 0.646 V at typical and 0.639 V at fast, as the trigger without blanking did (0.647 and 0.639 V). At slow neither version released by 0.5 V in this test.

In the burst bench with the blanked release and the faster tail switch (`signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0`, schematic, 2026-12-21), fire now stays high through the burst at slow and falls with storage at 0.664 V, 0.9 us after it rose. Typical falls at 0.664 V and fast at 0.636 V. The oscillation rows at slow are still open, for the reasons in the note on the whole chain at slow.

