.subckt kp_schmitt vst fire ref vss

* REFERENCE
* four stacked native-over-diode cells; each diode carries the cells above it, so the widths step 4:3:2:1
* long native keeps each cell near 0.03 nA
xnat1 vst vss r1 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio1 r1 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xnat2 vst r1 r2 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio2 r2 r2 r1 r1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
xnat3 vst r2 r3 vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio3 r3 r3 r2 r2 sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnat4 vst r3 ref vss sky130_fd_pr__nfet_05v0_nvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio4 ref ref r3 r3 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* holds ref while VST droops in a burst and absorbs the kick of the comparator bias step
xhold ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DIVIDER
* seven identical diodes, each in its own p-well, split VST in sevenths at every corner
xdiv1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv2 n2 n2 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv3 n3 n3 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv4 n4 n4 n3 n3 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv5 n5 n5 n4 n4 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv6 n6 n6 n5 n5 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiv7 vst vst n6 n6 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* capacitive 3:4 split on n3 tracks the burst droop, which the diodes are far too slow to follow
xtop vst n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6 mult=6
xbot n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8 mult=8

* TAP SELECT
* n2 (two sevenths of VST) while waiting, n3 (three sevenths) once fired
xsel2 n2 state_n tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3 n3 state tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR
* leakage bias while waiting
xidle vst common common vss sky130_fd_pr__nfet_05v0_nvt w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
* microamperes once fired, for a fast release
xboost common state_n vst vst sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinref d1 ref common common sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xintap d2 tap common common sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
* the pull-down is far stronger than the load diode, so it wins quickly once d2 rises at VL
xgain state d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about the idle tail, and still on at VST = 0.3 V
xhold_up vst state state vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfast_up state state_n vst vst sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
* state_n trips low so the weak idle pull-up can set it; fire's own stage is skewed toward low for cold start
xstb_p state_n state vst vst sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstb_n state_n state vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n fire state_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p fire state_n vst vst sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATE
cw1 r1 vss 2f
cw2 r2 vss 2f
cw3 n1 vss 2f
cw4 n2 vss 2f
cw5 n4 vss 2f
cw6 n5 vss 2f
cw7 n6 vss 2f
cw8 r3 vss 2f
cw9 tap vss 2f
cw10 common vss 2f
cw11 d1 vss 2f
cw12 d2 vss 2f
cw13 state vss 2f
cw14 state_n vss 2f
.ends kp_schmitt
