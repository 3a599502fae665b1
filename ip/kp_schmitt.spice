.subckt kp_schmitt vst fire ref vss

* REFERENCE
* three stacked native-over-diode cells; each diode carries the cells above it, so the widths step 3:2:1
xnat1 vst vss r1 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio1 r1 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xnat2 vst r1 r2 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio2 r2 r2 r1 r1 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnat3 vst r2 ref vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio3 ref ref r2 r2 sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhold ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* DIVIDER
* fourteen identical diodes, each in its own p-well: VH is 14/3 of ref and VL 14/5
* W/L = 64 keeps the string near 30 pA at the slow corner, far above the simulator's 1 pA/V gmin, and the
* area (36 um2 a diode) holds the string's share of the VH spread under mismatch to about 7 mV
xdiv1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv2 n2 n2 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv3 n3 n3 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv4 n4 n4 n3 n3 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv5 n5 n5 n4 n4 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv6 n6 n6 n5 n5 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv7 n7 n7 n6 n6 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv8 n8 n8 n7 n7 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv9 n9 n9 n8 n8 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv10 n10 n10 n9 n9 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv11 n11 n11 n10 n10 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv12 n12 n12 n11 n11 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv13 n13 n13 n12 n12 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdiv14 vst vst n13 n13 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.75 ad=13.92 as=13.92 pd=96.58 ps=96.58
* capacitive splits in the same ratios carry both taps through the burst droop, which the diodes can't follow
xtop3 vst n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3 mult=3
xbot3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=11 mult=11
xtop5 vst n5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5
xbot5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=9 mult=9

* RELEASE TAP
* n5 through two switches, one keyed from fire_n while waiting and one from state once fired, so the release
* comparator already says "keep" when fire rises. The state-keyed gate falls with storage through the burst
* and its coupling pulls the tap along. Without it the release came 15 to 60 mV later.
* Both switches sit in a p-well on the tap, so no junction loads the string
xsel5_wait n5 fire_n tap tap sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel5 n5 state tap tap sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS
* native leakage sets the idle bias, about 0.2 nA at typical, so it falls and rises with the timer's current
xleak pb vss vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias pb pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* microamperes into the same diode while fire is high, for a quick release at VL; keyed from fire, which rises
* only after the latch has flipped, because a stronger bias any earlier lifts state_n against the flip
xfired pb fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* THRESHOLD COMPARATOR
* n3 against ref sets VH, and an input offset appears 14/3 times larger there, so the pair and the loads are
* large. The gain device stays small, because on high_d2 a large one made the flip lag the chain's rise by
* 10 mV at slow. Two bias units in the tail hold the fast corner's VH within 20 mV of typical.
* The pair's gate charge would drag ref down with storage through the burst and delay the release, so the
* pair is cut from ref while fire is high; the switch sits in a p-well on ref, so no junction loads it
xhigh_ref high_ref fire_n ref ref sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_tail high_common pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xhigh_inref high_d1 high_ref high_common high_common sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_intap high_d2 n3 high_common high_common sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_load1 high_d1 high_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xhigh_load2 high_d2 high_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xhigh_gain high_decide high_d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhigh_gain_p high_decide pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_decide_p high_decide_n pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_decide_n high_decide_n high_decide vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE COMPARATOR
* the tap against ref ends the burst; small devices keep it quick at the fired bias
xtail common pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xinref d1 ref common vst sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintap d2 tap common vst sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain decide d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain_p decide pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecide_p decide_n pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecide_n decide_n decide vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
* the decision nodes and state_n have bias copies for pull-ups, so each sits at a rail while waiting and moves
* only once its input has swung past a full NMOS threshold; state is a full inverter of state_n whose keeper
* closes the loop through xkeep_n, so the flip completes in nanoseconds once state_n reaches its trip point.
* The threshold comparator sets the latch and holds it low while waiting, and the release comparator clears it
xstate_n_p state_n pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset state_n high_decide set_enable vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_enable set_enable pg vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_n state_n state vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstate_p state state_n vst vst sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_low state high_decide_n hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwait hold fire_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset state decide_n release vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm release armed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep state state_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear state pg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER GOOD
* a regular NMOS over an lvt diode against native leakage trips between 0.36 and 0.49 V over the corners,
* because the two currents track; the pull-up must not come from pb, which the fired bias would lift
xpg_leak vst pg_n pg_n vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_sense pg_n vst pg_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_diode pg_stack pg_stack vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg_p pg pb vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_n pg pg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE BLANKING
* the reset path is cut for about 30 ns after fire rises, because the fired bias lifts decide_n before decide
* has settled and at the slow corner that cleared the latch right after the flip
* driven from its own inverter, because charge coming back from the delay held fire up after the release
xarm_drive_p arm_drive fire_n vst vst sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_drive_n arm_drive fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay arm_drive armed vss sky130_fd_pr__res_high_po w=0.35 l=150
xarm_cap armed vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* OUTPUT
* fire follows state, which the release pulls down hard; the lvt pull-up holds fire_n at VST and the
* regular one on fire is dead below about 0.5 V, so fire stays low while storage charges from empty
xbuf_p fire_n state vst vst sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n fire_n state vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p fire fire_n vst vst sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n fire fire_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
cw1 r1 vss 2f
cw2 r2 vss 2f
cw3 tap vss 2f
cw4 common vss 2f
cw5 d1 vss 2f
cw6 d2 vss 2f
cw7 decide vss 2f
cw8 decide_n vss 2f
cw9 state vss 2f
cw10 state_n vss 2f
cw11 pb vst 2f
cw12 pg vss 2f
cw13 pg_n vss 2f
cw14 set_enable vss 1f
cw15 pg_stack vss 1f
cw16 fire_n vss 2f
cw17 release vss 1f
cw18 arm_drive vss 1f
cw19 high_common vss 2f
cw20 high_d1 vss 2f
cw21 high_d2 vss 2f
cw22 high_decide vss 2f
cw23 high_decide_n vss 2f
cw24 hold vss 1f
cw25 high_ref vss 2f
.ends kp_schmitt
