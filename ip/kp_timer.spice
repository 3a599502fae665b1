.subckt kp_timer vin ck vss

* SET RAMP
xcharge_set ramp_set qb_ramp vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off leakage brakes the ramp by about 20 % at fast and 1 % at typical, keeping fast under 200 kHz
xleak_set ramp_set q_ramp q_ramp vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.22 nA at typical, gate and source on the complement so it also recharges the node
xcap_set ramp_set vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ sets the half period
xsharp_setp1 sharp_set_m1 ramp_set vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, as in the reset inverter
xsharp_setp2 set reset sharp_set_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsharp_setn1 set ramp_set vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsharp_setn2 set reset vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET RAMP
xcharge_reset ramp_reset q_ramp vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xleak_reset ramp_reset qb_ramp qb_ramp vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_reset ramp_reset vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ smaller than the set side to square the duty cycle
xsharp_resetp reset ramp_reset vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l = 2 keeps the threshold clear of VIN where the lvt PMOS is strong (fast, low input)
xsharp_resetn reset ramp_reset vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
xlatch_qp1 latch_q_m1 reset vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qp2 q qb latch_q_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qn1 q reset vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_qn2 q qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_qbp1 latch_qb_m1 set vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qbp2 qb q latch_qb_m1 vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_qbn1 qb set vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_qbn2 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP DRIVE
* Each ramp starts only after a w = 1 lvt pull-down has discharged 110 fF on q_ramp or qb_ramp.
* That wait depends on NMOS drive and not on leakage, so it is a larger share of the half period
* where the leakage is fast but the input is low (fast corner at 0.30 V), as in the boost drivers.
xslow_qp q_slow q vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_qn q_slow q vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_qc q_ramp vss sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xramp_qp q_ramp q_slow vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xramp_qn q_ramp q_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_qbp qb_slow qb vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow_qbn qb_slow qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_qbc qb_ramp vss sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xramp_qbp qb_ramp qb_slow vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xramp_qbn qb_ramp qb_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xbuffer_ap ck_bar q vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_an ck_bar q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuffer_bp ck ck_bar vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the first delay stage and the decode
xbuffer_bn ck ck_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
cw_ramp_set ramp_set vss 2f
cw_ramp_reset ramp_reset vss 2f
cw_set set vss 2f
cw_reset reset vss 2f
cw_q q vss 2f
cw_qb qb vss 2f
cw_ck_bar ck_bar vss 2f
cw_q_slow q_slow vss 2f
cw_qb_slow qb_slow vss 2f
cw_q_ramp q_ramp vss 2f
cw_qb_ramp qb_ramp vss 2f
* stack nodes between series devices
cw_latch_q_m1 latch_q_m1 vss 1f
cw_latch_qb_m1 latch_qb_m1 vss 1f
cw_sharp_set_m1 sharp_set_m1 vss 1f
.ends kp_timer
