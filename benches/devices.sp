KAYPUL device flavours at 0.3 V
* on current at |Vgs| = |Vds| = 0.3 V and off current at Vgs = 0, in nA for one um of width

.option gmin=1e-15
.param vdd=0.3
.param vx=0.3

* BIASES
vgate gon 0 {vx}
vdrain dd 0 {vx}
vneg gneg 0 0

* NMOS ON
vn1 dd dn1 0
xn1 dn1 gon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn2 dd dn2 0
xn2 dn2 gon 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn3 dd dn3 0
xn3 dn3 gon 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn4 dd dn4 0
xn4 dn4 gon 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn5 dd dn5 0
xn5 dn5 gon 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS OFF
vf1 dd df1 0
xf1 df1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vf2 dd df2 0
xf2 df2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vf3 dd df3 0
xf3 df3 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vf4 dd df4 0
xf4 df4 0 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
vf5 dd df5 0
xf5 df5 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS ON
vp1 sp1 dd 0
xp1 0 0 sp1 sp1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp2 sp2 dd 0
xp2 0 0 sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp3 sp3 dd 0
xp3 0 0 sp3 sp3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp5 sp5 dd 0
xp5 0 0 sp5 sp5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS OFF
vq1 sq1 dd 0
xq1 0 dd sq1 sq1 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vq2 sq2 dd 0
xq2 0 dd sq2 sq2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vq3 sq3 dd 0
xq3 0 dd sq3 sq3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vq5 sq5 dd 0
xq5 0 dd sq5 sq5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let n01v8_on_na = i(vn1)*1e9
echo "n01v8_on_na = $&n01v8_on_na"
let n01v8lvt_on_na = i(vn2)*1e9
echo "n01v8lvt_on_na = $&n01v8lvt_on_na"
let n03v3nvt_on_na = i(vn3)*1e9
echo "n03v3nvt_on_na = $&n03v3nvt_on_na"
let n05v0nvt_on_na = i(vn4)*1e9
echo "n05v0nvt_on_na = $&n05v0nvt_on_na"
let n5v0_on_na = i(vn5)*1e9
echo "n5v0_on_na = $&n5v0_on_na"
let n01v8_off_na = i(vf1)*1e9
echo "n01v8_off_na = $&n01v8_off_na"
let n01v8lvt_off_na = i(vf2)*1e9
echo "n01v8lvt_off_na = $&n01v8lvt_off_na"
let n03v3nvt_off_na = i(vf3)*1e9
echo "n03v3nvt_off_na = $&n03v3nvt_off_na"
let n05v0nvt_off_na = i(vf4)*1e9
echo "n05v0nvt_off_na = $&n05v0nvt_off_na"
let n5v0_off_na = i(vf5)*1e9
echo "n5v0_off_na = $&n5v0_off_na"
let p01v8_on_na = -i(vp1)*1e9
echo "p01v8_on_na = $&p01v8_on_na"
let p01v8lvt_on_na = -i(vp2)*1e9
echo "p01v8lvt_on_na = $&p01v8lvt_on_na"
let p01v8hvt_on_na = -i(vp3)*1e9
echo "p01v8hvt_on_na = $&p01v8hvt_on_na"
let p5v0_on_na = -i(vp5)*1e9
echo "p5v0_on_na = $&p5v0_on_na"
let p01v8_off_na = -i(vq1)*1e9
echo "p01v8_off_na = $&p01v8_off_na"
let p01v8lvt_off_na = -i(vq2)*1e9
echo "p01v8lvt_off_na = $&p01v8lvt_off_na"
let p01v8hvt_off_na = -i(vq3)*1e9
echo "p01v8hvt_off_na = $&p01v8hvt_off_na"
let p5v0_off_na = -i(vq5)*1e9
echo "p5v0_off_na = $&p5v0_off_na"
.endc
.end
