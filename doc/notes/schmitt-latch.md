# Schmitt trigger: faults met while building the latch

The decision stage was rebuilt on 2026-12-20 (schematic). Each fault below was found with static sweeps and short transients of the trigger alone at the three corners, or with the burst bench (`signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0`).

## Thresholds and divider

The old seven-diode divider with taps at 2/7 and 3/7 gives VH - VL = VH/3, 0.38 V at 1.15 V, which is under the 0.40 V budget. We now use fourteen diodes with taps at 3/14 (waiting) and 5/14 (fired), so VL = 0.6 VH. The reference lost one cell (ref about 0.25 V), which also leaves the comparator's tail more headroom at VL.

| Corner | VH (V) | VL (V) | VH - VL (V) | Idle (nA) |
|---|---|---|---|---|
| typical | 1.167 | 0.695 | 0.47 | 0.91 |
| slow | 1.157 | 0.693 | 0.46 | 0.096 |
| fast | 1.157 | 0.687 | 0.47 | 16.3 |

These are static sweeps of the trigger alone, run in plain ngspice without the project's `ngbehavior=hsa` (see the burst bench note), with the idle current read at 1.1 V.

## Faults

- The first string of w = 8, l = 0.5 diodes carried only 3.5 pA at slow. The simulator's gmin of 1 pA/V at each tap-switch junction then pulled n3 8 % low, so VH read 1.29 V and VL 0.84 V. Widening the string to w = 16, l = 0.25 and putting both tap switches in a p-well on the tap moved slow to 1.157 V and 0.693 V.
- The state pull-up was first a w = 0.5, l = 4 copy of a w = 2, l = 1 bias diode. These fall in different model bins, so the copy gave almost nothing and state never rose after state_n fell. The pull-up is now a full regular PMOS driven by state_n.
- When the operating point was forced only through `.ic` on state, it settled with state_n low as well. Both tap switches were then off and the floating tap sat 70 mV above ref, so the trigger fired 2 mV below VH. The n3 switch now takes its gate from fire_n, so presetting state alone also selects n3. Since the comparator was split in two (`schmitt-mismatch.md`), n3 goes straight to the threshold comparator and the fire_n-keyed switch connects n5 to the tap, so a preset of state alone still leaves the tap defined.
- With the fired bias boost keyed from state, the stronger bias lifted decide_n and state_n against the flip while decide was still rising. state climbed to 0.28 V, fell back to 0.09 V, and the flip took 56 us. The boost is now keyed from fire, which rises only after the tap has moved to n5.
- The capacitive splits were first drawn with the larger capacitor from VST to the tap. n5 then followed 9/14 of the burst droop in place of 5/14, and the trigger released at 0.86 to 0.93 V in place of 0.69 V. Each split now has the tap's share of capacitance from VST (3:11 on n3, 5:9 on n5).
