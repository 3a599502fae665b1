.subckt kp_bootdrv vin q1 q2 b1 b2 q1n q2n vss
* INVERTED PHASES
* Every PMOS here is l = 0.5 or longer, because a short lvt PMOS at the fast corner leaks more
* with Vsg = 0 than the NMOS beside it conducts at 0.3 V.
xm1 q1n q1 vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at fast and 0.3 V its off current is a fifth of the NMOS drive
xm2 q1n q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 q2n q2 vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 q2n q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LIFT DRIVERS
* the reservoir is lifted one gate after q, once the output switch is already on
xm5 q1d q1n vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 q1d q1n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um: drops the reservoir well inside the rest time at slow
xm7 q2d q2n vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 q2d q2n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LIFT CAPACITORS
* 1 pF over two MIM layers, ten times the load on b
xc1a t1 q1d sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1b t1 q1d sky130_fd_pr__cap_mim_m3_2 w=15.7 l=15.7
xc2a t2 q2d sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2b t2 q2d sky130_fd_pr__cap_mim_m3_2 w=15.7 l=15.7

* RESERVOIR PRECHARGE
* off once b has followed t up, which it does before the lift
xm9 t1 b1 vin t1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 t2 b2 vin t2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xm11 b1 q1n t1 t1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 b1 q1n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short and wide: b must fall inside the gap at slow
xm13 b2 q2n t2 t2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 b2 q2n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends kp_bootdrv
