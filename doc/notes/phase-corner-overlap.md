# Phase overlap at the slow and fast corners

With the phases decoded from the delay taps alone, typical had gaps of 12 % but both outer corners failed.
At fast the nfet_05v0_nvt pull-down gains only 2.6 times over typical while the timer runs ten times faster, so the p fall ended in a 0.9 us tail and the partner phase crossed VIN/2 about 2 % of a half period later.
At slow the pfet_01v8_lvt pull-up loses about 100 times, so p took 67 us to rise and q crossed VIN/2 before its own p did (gap of -17 %).
We now hold each p off until the other phase has dropped below a low-threshold sense, and hold each q off until its own p has passed a high-threshold sense.
A 40 um nfet_01v8_lvt in parallel with each final pull-down carries most of the fall current at fast and only 0.5 uA at typical. It is now 60 um, for the 15 pF flying capacitors of `core-hot-low-input.md`.
The gaps are now 12 to 17 % at every corner, but the p edges stay outside 5 % at slow (16 %) and fast (8 %).
Meeting them would need more driver width, and the leakage of that width breaks the 30 nA budget at typical.
