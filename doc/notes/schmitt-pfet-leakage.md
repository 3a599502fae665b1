# Schmitt trigger and tail bias: PMOS leakage at the fast corner

At the fast corner (ff, 70 C, 1.1 V across the device) the off current of a PMOS depends far more on its length than the per-um figures at 0.3 V suggest. We measured, per um of width with Vgs = 0:

| device | l (um) | off current |
|---|---|---|
| pfet_01v8 | 0.15 | 5.2 nA |
| pfet_01v8 | 0.25 | 0.44 pA |
| pfet_01v8 | 0.35 | 0.02 pA |
| pfet_01v8_lvt | 0.35 | 168 nA |
| pfet_01v8_lvt | 1 | 2.5 nA |

The short regular devices in the first-cut buffers (fire pull-up, inverters) accounted for about a third of the 99 nA idle current at fast. Every regular PMOS that is off while waiting is now at l = 0.35, and the kp_gate header is lvt at l = 1. The header still leaks about 40 nA at fast, most of it into the replica through the output mirror. Blocking it with a regular device would need hundreds of um of width to pass 50 uA at VL at the slow corner, so the reference current has to come down, or the branches have to be cut at the NMOS side, before kp_gate can reach 2 nA at fast.
