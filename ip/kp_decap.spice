.subckt kp_decap vin vss
* 192 units of 30 x 30 um over both MIM layers: 698 pF, holds the transfer at an a2 edge to a 4 % dip
* at 0.35 V typical and 0.5 V fast
xc1 vin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=96 m=96
xc2 vin vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=96 m=96
.ends kp_decap
