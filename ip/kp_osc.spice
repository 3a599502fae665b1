.subckt kp_osc outp outn tail vss

* PAIR
* 200 um each: 10 mS at 0.5 mA in moderate inversion, 1.5 times the 6.5 mS start-up need
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=4 mult=4
xpairn outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=4 mult=4

* TANK
xtankp outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20.7 m=3 mult=3
xtankn outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20.7 m=3 mult=3

* WIRE ESTIMATE
cwp outp vss 5f
cwn outn vss 5f
.ends kp_osc
