* The cells of bench model
* kp_boost, extracted by Magic
.subckt kp_boost vin q1 q2 a1 a2 vss
.ends
.subckt kp_timer vin ck vss
.ends
