# Drawn core: pulse height lost to wiring

The drawn kp_boost is one row of transistors over a channel of metal1 tracks, one per net, with the
capacitor array below it. Every terminal drops to its track in metal2. The stack and lift capacitors
are split into an m3_1 unit in the upper row and an m3_2 unit in the lower row, placed point
symmetric about the centre, so each capacitor and its partner of the other phase share a centroid.

The first placement put the lift capacitors in the centre columns and the pre-boost transistors at
the ends of the row, and ran every port track to the right-hand edge. Extracted, a1 carried 41 fF
(10.7 fF of it to a2, which swings the other way) and each stack top plate about 35 fF besides its
own capacitor. In the pump bench with bench phases (the deck of the first landing, typical, 0.35 V,
2026-12-20) the lowest pre-boost pulse fell from 1.074 V on the schematic to 0.814 V on the
extraction, although the storage gain per cycle stayed at 1.377 mV.

We moved the pre-boost transistors next to the axis, put the output stack capacitors in the centre
columns and the lift capacitors outside, cut each track to the span of its drops, and put the ground
track between a1 and a2. a1 now carries 14.8 fF and a2 16.3 fF, and the same run gives 0.936 V
(0.677 V at 0.30 V input, against 0.757 V on the schematic). The remaining loss is mostly the long
metal2 drops from the lower capacitor row, which the point-symmetric placement needs.

The schematic no longer carries wire estimates on the nets inside kp_boost, because every bench now
simulates its extraction.
