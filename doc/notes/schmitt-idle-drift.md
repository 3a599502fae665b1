# Schmitt trigger fires on a slow drift while waiting

In the whole bench at typical (run of 2026-12-20, schematic), the chain started 5 mV below the threshold that its own search had found, with the Schmitt trigger's state set low by `.ic`. It fired 224 us later at VST = 1.117 V, while the divider tap still sat 10 mV below ref, which puts VST 35 mV below the static threshold of 1.148 V. Over the 200 us before the flip, VST, the tap and ref did not move, but state_n fell by about 0.4 mV/us until the output stage flipped in one step.

The cause was the output stage's hold at sub-nA bias. With state resting at 0.15 V, the lvt pull-down on state_n was not fully off, and its leakage outran the current-limited pull-up, so state_n crept down towards the inverter's threshold. How long the creep took depended on where the operating point left state_n, and the exact moment of the flip changed with the simulator's step sequence.

## Fix

The decision stage was rebuilt around a latch.

- The comparator has two high-gain stages on long devices, so its output (decide) sits at a rail unless the tap is within a fraction of a millivolt of ref.
- decide_n and state_n have bias copies for pull-ups and full-swing NMOS pull-downs, so every waiting node rests at a rail and no pull-down is left half on.
- state is a full inverter of state_n, and xkeep_n (gate on state) pulls state_n down, so the latch completes the flip once state_n reaches its trip point.
- fire follows state through two inverters, and the fired bias boost is keyed from fire, after the tap has moved to n5.

With storage charged at the chain's rate from 2 mV below the static VH, the burst bench now closes the switch with storage 2.6 mV below VH at typical and 0.05 mV below it at fast. Storage ends up below VH because the flip itself and the start of kp_gate draw a few pC (`signoff sim signoff/kaypul.toml burst`, schematic, 2026-12-20).
