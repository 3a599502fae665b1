.subckt kp_core vin p1 p2 a1 a2 vst vss
* FLYING CAPACITORS
* 15 pF each, half on each MIM layer
* At ff, 70 C and 0.3 V input the reach is only about 1.43 V, so the current into storage near VH
* rests on f C alone.
xc1a n1 p1 sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=4 mult=4
xc1b n1 p1 sky130_fd_pr__cap_mim_m3_2 w=30 l=31 m=4 mult=4
xc2a n2 p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=4 mult=4
xc2b n2 p2 sky130_fd_pr__cap_mim_m3_2 w=30 l=31 m=4 mult=4
xc3a n3 p1 sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=4 mult=4
xc3b n3 p1 sky130_fd_pr__cap_mim_m3_2 w=30 l=31 m=4 mult=4
xc4a n4 p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=4 mult=4
xc4b n4 p2 sky130_fd_pr__cap_mim_m3_2 w=30 l=31 m=4 mult=4

* SWITCHES
* each sits in its own p-well, body on its input node, inside one deep n-well tied to vst
xs0 n1 g0 vin vin sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1 n2 g1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 n3 g2 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 n4 g3 n3 n3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 vst g4 n4 n4 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE RESTORE
* returns each gate to the input node while the output node is the higher one
xr0 g0 n1 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1 g1 n2 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 g2 n3 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 g3 n4 n3 n3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 g4 vst n4 n4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BOOST CAPACITORS
* 100 fF against about 25 fF on the gate passes 80 % of the a pulse
xb0 g0 a2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb1 g1 a1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb2 g2 a2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb3 g3 a1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb4 g4 a2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* WELL JUNCTIONS
* the kit's well diodes upset the current balance at nA, so only their capacitance at 1 V is kept
cj0 vin vst 21f $ p-well of S0 to deep n-well
cj1 n1 vst 21f $ p-well of S1
cj2 n2 vst 21f $ p-well of S2
cj3 n3 vst 21f $ p-well of S3
cj4 n4 vst 21f $ p-well of S4
cj5 vss vst 128f $ deep n-well to substrate

* PARASITIC ESTIMATES
c1 p1 vss 225f $ MIM bottom plates of C1 and C3 over substrate
c2 p2 vss 225f $ MIM bottom plates of C2 and C4 over substrate
c3 n1 vss 5f $ wire estimate
c4 n2 vss 5f $ wire estimate
c5 n3 vss 5f $ wire estimate
c6 n4 vss 5f $ wire estimate
c7 g0 vss 2f $ wire estimate
c8 g1 vss 2f $ wire estimate
c9 g2 vss 2f $ wire estimate
c10 g3 vss 2f $ wire estimate
c11 g4 vss 2f $ wire estimate
.ends kp_core
