# Tail gate at low storage voltage, fast corner

At the fast corner the charge bench read a tail gate of 0.112 V before firing, against the 0.1 V row (`signoff sim signoff/kaypul.toml charge --corner fast --samples 0`, schematic, 2026-12-20). The gate passed 0.1 V 142 us into the run, with storage at only 0.13 V. At that level every lvt device in kp_gate is half on, so the pass devices leave the gate near storage's own voltage.

A native device at Vgs = 0 (w = 1, l = 1) from the gate to ground now holds it down. It carries nothing while the gate rests at 0 V, and about 0.1 uA from the replica while fire is high. With it the fast run reads 0.012 V, and typical reads 0.0004 V. The storage load at fast is unchanged at 61.5 nA.

With the reworked tail bias (replica under a cascode, the gate tied to bias through about 2 kOhm, see the note on the tail bias) the keeper and the lvt pull-down are unchanged. The charge bench at fast reads 0.021 V before firing and a load ratio of 6.1, and storage fires at 1.151 V (`signoff sim signoff/kaypul.toml charge --corner fast --samples 0`, schematic, 2026-12-21).
