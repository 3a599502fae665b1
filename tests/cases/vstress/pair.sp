stress case with two levels of hierarchy and a bench device outside the instance
.subckt cell a b c vss
xm1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire a vss 1f
.ends cell
.subckt block in out vss
xa in mid out vss cell
xb mid in out vss cell
.ends block
x1 in out 0 block
xbench in far sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.end
