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
* 3.6 pF: the gates of both pairs kick ref by a few mV when the quick pair switches on
xhold ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2

* DIVIDER
* seven identical diodes, each in its own p-well, split VST in sevenths at every corner
xdiv1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv2 n2 n2 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv3 n3 n3 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv4 n4 n4 n3 n3 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv5 n5 n5 n4 n4 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv6 n6 n6 n5 n5 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv7 vst vst n6 n6 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* capacitive 3:4 split on n3 tracks the burst droop, which the diodes are far too slow to follow
xtop vst n3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=6 mult=6
xbot n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8 mult=8

* TAP SELECT
* n2 (two sevenths of VST) while waiting, n3 (three sevenths) once fired
xsel2 n2 state_n tap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel3 n3 state tap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS
* native leakage sets the idle bias, about 0.1 nA at typical; it falls and rises with the harvester's own current
xleak pb vss vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias pb pb vst vst sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* microamperes through the same diode once fired
xfired pb state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail common pb vst vst sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* regular flavour and l = 0.35 so it leaks nothing while waiting
xboost quick state_n vst vst sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPARATOR
* each pair has a double-width copy of its ref device as the second-stage load, and xgain is
* twice a load diode, so the second stage trips where the pair balances
xinref d1 ref common common sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xintap d2 tap common common sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy state ref common common sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* short pair on its own well, tied to VST only once fired, for a fast release at VL
xquick_ref d1 ref quick quick sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquick_tap d2 tap quick quick sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquick_copy state ref quick quick sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xload1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgain state d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* OUTPUT
* state_n pull-up is a copy of the bias, so the stage draws no crowbar current while state creeps up
xstb_p state_n pb vst vst sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* defines state_n when VST is too low to bias anything
xstb_hold vst state_n state_n vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstb_n state_n state vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* strong pull-up for the release, enabled by fire_b only after the flip has settled
xrelease_en lift fire_b vst vst sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease state_n state lift vst sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regular pull-up is dead below about 0.5 V, so fire stays low while storage charges from empty
xout_n fire state_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p fire state_n vst vst sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE ENABLE
* slow fall of fire_b (long pull-down into 57 fF) keeps the release path off through the flip
xfire_bn fire_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfire_bp fire_b fire vst vst sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfire_delay fire_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
cw15 pb vst 2f
cw16 quick vss 2f
cw17 fire_b vss 1f
cw18 lift vss 1f
.ends kp_schmitt
