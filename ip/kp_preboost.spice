.subckt kp_preboost vin b1 b2 q1n q2n a1 a2 vss
* STACK CAPACITORS
* two 0.8 pF capacitors charged to vin in parallel at rest and stacked on b during the pulse
xc1a x1 b1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1b x1 b1 sky130_fd_pr__cap_mim_m3_2 w=14 l=14
xc2a y1 s1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2b y1 s1 sky130_fd_pr__cap_mim_m3_2 w=14 l=14
xc3a x2 b2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3b x2 b2 sky130_fd_pr__cap_mim_m3_2 w=14 l=14
xc4a y2 s2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc4b y2 s2 sky130_fd_pr__cap_mim_m3_2 w=14 l=14

* PRECHARGE
* Each top is refilled by a PMOS gated from the node that its own stack lifts with it (s for x,
* a for y), so it is on at rest and off during the pulse. It does not wait for the other phase's
* pulse, which at the fast corner with a low input never formed.
xm1 vin s1 x1 x1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vin a1 y1 y1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 vin s2 x2 x2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vin a2 y2 y2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STACK SWITCHES
xm5 s1 q1n x1 x1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 s1 q1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 s2 q2n x2 x2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 s2 q2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
xm9 a1 q1n y1 y1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 a1 q1n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the output switch lets go near vin, so this device alone ends the pulse inside the gap at slow
xm11 a2 q2n y2 y2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 a2 q2n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends kp_preboost
