stress netlist for the nodes of ruled.sp
.subckt probe p n
xd p n sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
.ends probe
x1 top mid probe
.end
