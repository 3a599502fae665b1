.subckt kp_gate vst fire ref tail vss

* BUFFER
* the pull-ups that are on while waiting are lvt, so fire_n and drive_n sit at VST even when storage is
* far too low to bias anything; the one that is off while waiting is regular flavour at l = 0.35 and leaks nothing
xinv1_n fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1_p fire_n fire vst vst sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n drive fire_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinv2_p drive fire_n vst vst sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv3_n drive_n drive vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinv3_p drive_n drive vst vst sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* BIAS
* self-biased current reference, powered only while fire is high
* l = 1 header leaks a sixtieth of an l = 0.35 one at the fast corner, and stacks with the mirror
xheader supply drive_n vst vst sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xref_a nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xref_b np nb deg vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 m=2 mult=2
xdeg deg vss vss sky130_fd_pr__res_high_po w=1 l=45
* l = 1 keeps np light, so the reference settles within about 30 ns of fire
xmir_a np np supply supply sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmir_b nb np supply supply sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmir_out bias np supply supply sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4 mult=4

* REPLICA
* The replica is l = 0.17 against the tail's l = 0.35. The short device gains on the long one from ss and 0 C
* to ff and 70 C, which cancels the reference's rise over the corners, so keep the two lengths together.
* The cascode runs near the pair's current density with its gate on VST, so the replica sees the tail's drain voltage.
xreplica foot bias vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.17 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascode bias vst foot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* holds the reference in its zero state while waiting
xreset nb fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* START-UP
* Pulls np down until the replica carries current. Its width sets the first 20 ns of the tail: w = 1 gave 1.86 mA
* at fast, and w = 0.5 kept the slow carrier under 200 mVpp until 160 ns after fire.
xsense_p sense bias vst vst sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n sense bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_a np drive kick vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xstart_b kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* TAIL
* the tail gate hangs on the replica through about 2 kOhm, so the mirror output charges both at once
xfilter bias gate vss sky130_fd_pr__res_high_po w=0.35 l=1
* lvt, so the gate is held low even at VST = 0.2 V
xpass_n gate drive_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* native leakage holds the gate down below VST = 0.2 V, where at the fast corner every lvt device here is half on
* and the gate would follow storage; it takes about 0.1 uA from the replica while fire is high
xgate_leak gate vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 13 units, because with 12 the weakest mismatch samples at slow started late (135 ns)
xsource tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=13 mult=13

* WIRE ESTIMATE
cw1 fire_n vss 2f
cw2 drive vss 2f
cw3 drive_n vss 5f
cw4 supply vss 3f
cw5 nb vss 2f
cw6 np vss 2f
cw7 deg vss 2f
cw8 bias vss 3f
cw9 gate vss 5f
cw10 sense vss 2f
cw11 kick vss 1f
cw12 foot vss 2f
.ends kp_gate
