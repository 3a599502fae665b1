# Phase driver device bins

The per-micron figures of a 1 um device do not carry over to the 100 um final drivers, because the wide bins of pfet_01v8_lvt are modelled differently.
At l = 0.45 and 0.35 V a 1 um device gives 269 nA on and 0.21 nA off per micron, while at 10 um and above it gives 105 nA on and 0.032 nA off.
Our first driver, sized from the narrow figures, delivered less than half the planned current.
We size the final PMOS from the wide bin (110 um at l = 0.45), which also has the best on to off ratio of the lengths we tried.
At ff and 70 C that device leaks 0.49 uA, which sags the input, so it is now 55 um, about as narrow as the edges at slow allow (`core-hot-low-input.md`).
