.subckt kp_storage vst vss
* two stacked MIM layers, 275 units of 30 x 30 um each: 1.00 nF at nominal
xc1 vst vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=275 m=275
xc2 vst vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=275 m=275
.ends kp_storage
