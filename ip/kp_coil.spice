.subckt kp_coil outp outn ct

* LOOP HALVES
* 1 nH and 1.53 Ohm each side give Q 10 at 2.44 GHz
rp outp midp 1.53
lp midp ct 1n
rn outn midn 1.53
ln midn ct 1n
.ends kp_coil
