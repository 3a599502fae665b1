# Timer ramp precharge

Our first timer precharged each ramp node from the complement latch output instead of from VIN, so that no PMOS leakage would fight the 0.2 nA ramp current.
At slow it never started: the latch came up with q and qb both low, the ramp node's precharge source was then low as well, and the leak device held the node at ground.
At fast it ran 12.5 times faster than typical instead of the 8 times the leakage predicts, because the precharge PMOS was still on while the complement output fell and dragged the ramp node down about 60 mV at every flip.
We now precharge from VIN through a long PMOS (w = 0.84, l = 2).
Its off leakage costs about 1 % of the ramp current at typical and about 20 % at fast, which we use as a brake that keeps fast near 180 kHz.
The set sharpener is a NOR with the reset signal as its second input, so the latch is reset-dominant and q = qb = 0 cannot persist.
The first ck rise comes a few microseconds after VIN settles, and every half period after it is a full ramp.
