.subckt kp_osc outp outn tail vss

* PAIR
* 300 um each keeps the pair near weak inversion at ss and 0 C, where 200 um each reached only 230 mVpp at 0.8 mA
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=6 mult=6
xpairn outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=6 mult=6

* TANK
* trimmed to 19.5 um for the pair's added capacitance, which keeps the carrier near 2.44 GHz at typical
xtankp outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=19.5 m=3 mult=3
xtankn outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=19.5 m=3 mult=3

* WIRE ESTIMATE
cwp outp vss 5f
cwn outn vss 5f
.ends kp_osc
