.subckt kp_decap vin vss
* 138 units of 30 x 30 um over both MIM layers: 502 pF, holds a p2 edge to a 4 % dip at 0.35 V
xc1 vin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=69 m=69
xc2 vin vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=69 m=69
.ends kp_decap
