.include kp_bootdrv.spice
.include kp_preboost.spice

.subckt kp_boost vin q1 q2 a1 a2 vss
xdrive vin q1 q2 b1 b2 q1n q2n vss kp_bootdrv
xpre vin b1 b2 q1n q2n a1 a2 vss kp_preboost
.ends kp_boost
