.subckt kp_phase vin ck p1 p2 q1 q2 vss

* CLOCK COMPLEMENT
xck_invertp ck_bar ck vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_invertn ck_bar ck vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 1 SET RAMP
xcharge_set1 ramp_set1 ck vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5 $ off leakage brakes the ramp by about 20 % at fast and 1 % at typical, keeping fast under 200 kHz
xleak_set1 ramp_set1 ck_bar ck_bar vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5 $ five times the timer leak for a delay near 0.15 of its half period
xcap_set1 ramp_set1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ sets the stage delay
xsharp_set1p1 sharp_set1_m1 ramp_set1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same threshold as the reset inverter
xsharp_set1p2 set1 reset1 sharp_set1_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_set1n1 set1 ramp_set1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp_set1n2 set1 reset1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 1 RESET RAMP
xcharge_reset1 ramp_reset1 ck_bar vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5
xleak_reset1 ramp_reset1 ck ck vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xcap_reset1 ramp_reset1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsharp_reset1p reset1 ramp_reset1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp_reset1n reset1 ramp_reset1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 1 LATCH
xlatch_q1p1 latch_q1_m1 reset1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q1p2 tap1 tap_bar1 latch_q1_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q1n1 tap1 reset1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_q1n2 tap1 tap_bar1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb1p1 latch_qb1_m1 set1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb1p2 tap_bar1 tap1 latch_qb1_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb1n1 tap_bar1 set1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb1n2 tap_bar1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 2 SET RAMP
xcharge_set2 ramp_set2 tap1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5
xleak_set2 ramp_set2 tap_bar1 tap_bar1 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xcap_set2 ramp_set2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsharp_set2p1 sharp_set2_m1 ramp_set2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_set2p2 set2 reset2 sharp_set2_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_set2n1 set2 ramp_set2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp_set2n2 set2 reset2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 2 RESET RAMP
xcharge_reset2 ramp_reset2 tap_bar1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5
xleak_reset2 ramp_reset2 tap1 tap1 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xcap_reset2 ramp_reset2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsharp_reset2p reset2 ramp_reset2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp_reset2n reset2 ramp_reset2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 2 LATCH
xlatch_q2p1 latch_q2_m1 reset2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q2p2 tap2 tap_bar2 latch_q2_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q2n1 tap2 reset2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_q2n2 tap2 tap_bar2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb2p1 latch_qb2_m1 set2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb2p2 tap_bar2 tap2 latch_qb2_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb2n1 tap_bar2 set2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb2n2 tap_bar2 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGE 3 SET RAMP
xcharge_set3 ramp_set3 tap2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5
xleak_set3 ramp_set3 tap_bar2 tap_bar2 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xcap_set3 ramp_set3 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsharp_set3p1 sharp_set3_m1 ramp_set3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_set3p2 set3 reset3 sharp_set3_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_set3n1 set3 ramp_set3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp_set3n2 set3 reset3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 3 RESET RAMP
xcharge_reset3 ramp_reset3 tap_bar2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=5 mult=5
xleak_reset3 ramp_reset3 tap2 tap2 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xcap_reset3 ramp_reset3 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsharp_reset3p reset3 ramp_reset3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsharp_reset3n reset3 ramp_reset3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 3 LATCH
xlatch_q3p1 latch_q3_m1 reset3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q3p2 tap3 tap_bar3 latch_q3_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_q3n1 tap3 reset3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_q3n2 tap3 tap_bar3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb3p1 latch_qb3_m1 set3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb3p2 tap_bar3 tap3 latch_qb3_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qb3n1 tap_bar3 set3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_qb3n2 tap_bar3 tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECODE
xdecode_q1p1 decode_q1_m1 ck_bar vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p1_short holds q1 off until p1 is nearly up
xdecode_q1p2 decode_q1_m2 tap_bar3 decode_q1_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_q1p3 q1_drive p1_short decode_q1_m2 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_q1n1 q1_drive ck_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_q1n2 q1_drive tap_bar3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_q1n3 q1_drive p1_short vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p1p1 decode_p1_m1 tap_bar1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p2_busy holds p1 off until p2 is nearly down
xdecode_p1p2 decode_p1_m2 tap_bar2 decode_p1_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_p1p3 p1_drive p2_busy decode_p1_m2 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_p1n1 p1_drive tap_bar1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p1n2 p1_drive tap_bar2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p1n3 p1_drive p2_busy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p2p1 decode_p2_m1 tap1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_p2p2 decode_p2_m2 tap2 decode_p2_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_p2p3 p2_drive p1_busy decode_p2_m2 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_p2n1 p2_drive tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p2n2 p2_drive tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_p2n3 p2_drive p1_busy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_q2p1 decode_q2_m1 ck vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_q2p2 decode_q2_m2 tap3 decode_q2_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_q2p3 q2_drive p2_short decode_q2_m2 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecode_q2n1 q2_drive ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_q2n2 q2_drive tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecode_q2n3 q2_drive p2_short vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE SENSE
xsense_p1_downp p1_down p1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up puts the threshold well below VIN/2
xsense_p1_downn p1_down p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_p1_busyp p1_busy p1_down vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p1_busyn p1_busy p1_down vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p1_shortp p1_short p1 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down twice its width sets a threshold that a slow p1 edge reaches inside its half period
xsense_p1_shortn p1_short p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p2_downp p2_down p2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p2_downn p2_down p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_p2_busyp p2_busy p2_down vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_p2_busyn p2_busy p2_down vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_p2_shortp p2_short p2 vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p2_shortn p2_short p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P1 DRIVER
xpre_p1p p1_gate p1_drive vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ under 0.5 us edges on the final gates at typical
xpre_p1n p1_gate p1_drive vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfinal_p1_p p1 p1_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=55 l=0.45 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ no wider than slow edges need, because at ff and 70 C its 0.24 uA of off leakage sags the input
xfinal_p1_n p1 p1_gate vss vss sky130_fd_pr__nfet_05v0_nvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.9 uA at typical, 1100 on/off
xfinal_p1_fast p1 p1_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ adds 0.75 uA at typical and most of the fall current at fast

* P2 DRIVER
xpre_p2p p2_gate p2_drive vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre_p2n p2_gate p2_drive vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfinal_p2_p p2 p2_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=55 l=0.45 ad=15.95 as=15.95 pd=110.58 ps=110.58
xfinal_p2_n p2 p2_gate vss vss sky130_fd_pr__nfet_05v0_nvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfinal_p2_fast p2 p2_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Q1 BUFFER
xpre_q1p q1_bar q1_drive vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_q1n q1_bar q1_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfinal_q1p q1 q1_bar vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ under 1 us edges into 0.5 pF at typical
xfinal_q1n q1 q1_bar vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q2 BUFFER
xpre_q2p q2_bar q2_drive vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_q2n q2_bar q2_drive vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfinal_q2p q2 q2_bar vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfinal_q2n q2 q2_bar vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw_ck_bar ck_bar vss 2f
cw_ramp_set1 ramp_set1 vss 2f
cw_ramp_reset1 ramp_reset1 vss 2f
cw_set1 set1 vss 2f
cw_reset1 reset1 vss 2f
cw_tap1 tap1 vss 2f
cw_tap_bar1 tap_bar1 vss 2f
cw_ramp_set2 ramp_set2 vss 2f
cw_ramp_reset2 ramp_reset2 vss 2f
cw_set2 set2 vss 2f
cw_reset2 reset2 vss 2f
cw_tap2 tap2 vss 2f
cw_tap_bar2 tap_bar2 vss 2f
cw_ramp_set3 ramp_set3 vss 2f
cw_ramp_reset3 ramp_reset3 vss 2f
cw_set3 set3 vss 2f
cw_reset3 reset3 vss 2f
cw_tap3 tap3 vss 2f
cw_tap_bar3 tap_bar3 vss 2f
cw_q1_drive q1_drive vss 2f
cw_p1_drive p1_drive vss 2f
cw_p2_drive p2_drive vss 2f
cw_q2_drive q2_drive vss 2f
cw_p1_down p1_down vss 2f
cw_p1_busy p1_busy vss 2f
cw_p1_short p1_short vss 2f
cw_p2_down p2_down vss 2f
cw_p2_busy p2_busy vss 2f
cw_p2_short p2_short vss 2f
cw_p1_gate p1_gate vss 2f
cw_p2_gate p2_gate vss 2f
cw_q1_bar q1_bar vss 2f
cw_q2_bar q2_bar vss 2f
* stack nodes between series devices
cw_decode_p1_m1 decode_p1_m1 vss 1f
cw_decode_p2_m1 decode_p2_m1 vss 1f
cw_decode_q1_m1 decode_q1_m1 vss 1f
cw_decode_q2_m1 decode_q2_m1 vss 1f
cw_latch_q1_m1 latch_q1_m1 vss 1f
cw_latch_q2_m1 latch_q2_m1 vss 1f
cw_latch_q3_m1 latch_q3_m1 vss 1f
cw_latch_qb1_m1 latch_qb1_m1 vss 1f
cw_latch_qb2_m1 latch_qb2_m1 vss 1f
cw_latch_qb3_m1 latch_qb3_m1 vss 1f
cw_sharp_set1_m1 sharp_set1_m1 vss 1f
cw_sharp_set2_m1 sharp_set2_m1 vss 1f
cw_sharp_set3_m1 sharp_set3_m1 vss 1f
cw_decode_p1_m2 decode_p1_m2 vss 1f
cw_decode_p2_m2 decode_p2_m2 vss 1f
cw_decode_q1_m2 decode_q1_m2 vss 1f
cw_decode_q2_m2 decode_q2_m2 vss 1f
.ends kp_phase
