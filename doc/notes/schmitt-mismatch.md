# Schmitt trigger: threshold spread under mismatch

In the sign-off run of 2026-12-20 (whole bench, slow corner, 20 mismatch samples, seeds 1 to 20), the static VH that the whole bench found ranged from 0.972 to 1.295 V with a sigma of about 85 mV, against 1.158 V nominal. The high samples were out of the pump's reach at 0.3 V input, and the low ones left too little energy for a burst. The plan allows VH to move by 0.10 V over corners and 3 sigma.

## Cause

VH is 14/3 of ref, so every offset at the comparator's input appears 4.7 times larger at VH. The single comparator used small devices to keep the release at VL quick: a w = 8, l = 0.5 lvt PMOS pair and w = 0.5, l = 0.5 lvt NMOS mirror loads. The kit's Vth mismatch is 10.9 mV um for the lvt PMOS and 5.5 mV um for the lvt NMOS, so the loads alone gave about 15 mV of offset between them.

We found each group's share by turning the mismatch off in all other devices. The kit's mismatch term divides by sqrt(l w mult), and mult enters nothing else, so mult = 1e12 on an instance removes its draw without changing the device. Each row is 20 seeds of the trigger alone at slow.

| Group with mismatch | Sigma of VH (mV) |
|---|---|
| all devices | 106 |
| mirror loads (xload1, xload2) | 72 |
| input pair (xinref, xintap) | 37 |
| divider (fourteen lvt diodes, w = 16, l = 0.25) | 21 |
| reference cells | 3.4 |
| all others | 3.7 |

## Fix

The comparator was split in two.

- A threshold comparator compares n3 with ref. It sets the latch and holds it low while waiting. Its pair is w = 16, l = 5 with the n-wells on its own common source, its loads are w = 4.5, l = 4.5, and its tail has two bias units.
- A release comparator with the old small devices compares the tap with ref and clears the latch once armed is high. The tap is now always n5, through a switch keyed from fire_n while waiting and the old state-keyed switch once fired.
- The divider diodes are w = 48, l = 0.75, which keeps W/L = 64.

The threshold pair's gate charge pulled ref down with storage through the burst, which delayed the release. A switch keyed from fire_n (xhigh_ref, in a p-well on ref) now cuts the pair from ref while fire is high. The pair's gate (high_ref) then floats with the common node, and it gives its charge back when it reconnects after the burst.

Several other points came up on the way.

- Large loads in the shared comparator slowed the release. With the loads alone at w = 4.5, l = 4.5, the forced release test did not clear the latch by 0.4 V at typical. A larger pair alone moved the release from 0.65 to 0.58 V.
- The old release depended on the state-keyed tap switch. Its gate falls with storage through the burst and pulls the tap down through its gate capacitance. A release comparator on n5 directly released 15 to 60 mV later, so both tap switches were kept.
- With the release comparator on n3 while waiting, as before, seed 19 at slow cleared the latch at once after the flip. Its offset left it saying "release" at VH, and it could not turn round within the 30 ns blanking.
- A gain device matched to the loads (w = 4.5, l = 4.5) put its gate on high_d2. On one bias unit the flip then lagged the rise, and VH read 11 mV higher at 1.1 mV/ms than at 0.28 mV/ms at slow. In the burst bench at slow (`signoff sim signoff/kaypul.toml burst --corner slow --samples 0`), the probe then found 1.1655 V, and the preset 2 mV below it fired at once. The kept version has a small gain device and a two-unit tail. Its lag is 2.4 mV, and fast sits 19 mV below typical. With a one-unit tail and the small gain device, fast sat 52 mV below typical.

## Attempts

Each attempt was run on the trigger alone in plain ngspice (schematic, 2026-12-21), with the kit's models as signoff includes them and `.option seed` set to 1 to 20. Storage rose from 0.9 to 1.45 V in 500 ms, and VH was read where fire crossed 0.6 V. It then fell to 0.5 V, and VL was read where fire crossed 0.3 V. For the forced release test, storage was held at 1.2 V in the fired state for 300 ns and then ramped down at 1 mV/ns. The release is the storage voltage where state falls through 0.3 V.

| Attempt | Change | Sigma of VH at slow (mV) | Forced release, typical (V) |
|---|---|---|---|
| 0 | as landed | 106 (0.913 to 1.367 V) | 0.657 |
| 1 | one comparator, loads w = 4.5, l = 4.5, pair w = 40, l = 2.5, divider w = 48, l = 0.75 | 19.9 (1.112 to 1.195 V) | no release by 0.4 V |
| 2 | two comparators, release comparator powered through a regular PMOS keyed from fire_n | not run | no release by 0.4 V, 0.16 V lost across the switch |
| 3 | two comparators, release comparator on n5, threshold pair's n-well on its common node | not run | 0.577 |
| 4 | as 3, threshold pair cut from ref while fired | not run | 0.656 |
| 4a | as 4, release comparator's bias copies held off while waiting | not run | 0.659, but 0.611 at fast, and 23.6 nA idle at fast from the held-off lvt tail |
| 5 | as 4, tap switches kept (n3 while waiting), one-unit threshold tail, gain device matched to the loads | 16.2 (1.151 to 1.210 V), seed 19 cleared at once | 0.661 |
| 6 | as 5, tap on n5 while waiting | 16.1 (1.152 to 1.210 V) | 0.661 |
| 7 | as 6, small gain device, two-unit threshold tail (kept) | 15.9 (1.136 to 1.191 V) | 0.661 |
| 8 | as 7, release comparator's decide_n pull-up at a quarter unit | not run | 0.620 |

## Result

The kept version (attempt 7) gives these static figures for the trigger alone. The idle current is read with storage between 0.92 and 0.97 V.

| Corner | VH (V) | VL (V) | VH - VL (V) | Idle (nA) | Forced release (V) |
|---|---|---|---|---|---|
| typical | 1.163 | 0.693 | 0.47 | 1.46 | 0.661 (was 0.657) |
| slow | 1.158 | 0.684 | 0.47 | 0.146 | 0.569 (was 0.579) |
| fast | 1.144 | 0.685 | 0.46 | 27.5 | 0.648 (was 0.643) |

Over seeds 1 to 20, VH spans 1.136 to 1.191 V at slow (sigma 15.9 mV) and 1.141 to 1.196 V at typical (sigma 16.0 mV). Every seed is within 22 mV below and 33 mV above its nominal.

The idle current is 50 to 70 % higher than before (0.91, 0.098 and 16.2 nA), because the threshold comparator's tail and gain stage come on top of the release comparator. VL still rests on the small release comparator. At slow its sigma fell only from 60 to 44 mV (0.580 to 0.774 V), mostly through the divider, and it is 47 mV at typical. The sigma of VH - VL fell from 46 to 40 mV at slow. The narrowest window over the 20 seeds is 0.39 V (seed 19 at both corners), against 0.35 V in the landed version, so the 0.40 V floor is not yet held under mismatch.

The burst and charge benches were run with this version on 2026-12-21 (`signoff sim signoff/kaypul.toml burst|charge --corner CORNER --samples 0`, schematic). kp_gate and kp_osc changed in the tree during these runs, so the table gives the kp_gate that each burst column ran with. The charge rows ran with the one-header kp_gate.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| kp_gate | one header | two headers | landed (CI of 2026-12-20) |
| burst vh (V) | 1.1628 | 1.1560 | 1.1442 |
| closure_at_vh (mV) | 1.47 | -2.15 | 0.67 |
| burst_load_ratio | 9.16 | 5.47 | 6.13 |
| burst vl (V) | 0.659 | 0.654 | 0.635 |
| osc_start, osc_hold (ns) | 34.5, 466 | 76.1, 359 | 9.4, 243 |
| charge_vst_fire (V) | 1.167 | 1.156 | 1.151 |
| charge_gate_off (V) | 0.00095 | 0.00008 | 0.021 |
| charge_load_ratio | 9.08 | 5.44 | 6.08 |

The fast burst column is a copy of the sign-off run's deck with the landed kp_gate and kp_osc and this trigger, run in plain ngspice with `ngbehavior=hsa` and `ng_nomodcheck`. With the kp_gate and kp_osc of the tree at the time, the fast burst run twice did not get past the probe's climb in 15 minutes. A later typical run with the two-header kp_gate was voided because its operating point fell back to a transient one. Both happen with the landed trigger as well (copies of the two decks with the landed kp_schmitt, plain ngspice).

With the landed kp_gate at slow, the release came at 0.657 V, against 0.664 V with the landed trigger. The forced release test shows the same at slow (0.569 against 0.579 V). We have not found the cause. Neither the threshold pair's gate on ref, the larger divider nor xhold_low accounts for more than 4 mV of it.
