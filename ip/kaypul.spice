.subckt kaypul vin vst fire outp outn vss

* CLOCK
xtimer vin ck vss kp_timer
xphase vin ck p1 p2 q1 q2 vss kp_phase

* MULTIPLIERS
xboost vin q1 q2 a1 a2 vss kp_boost
xcore vin p1 p2 a1 a2 vst vss kp_core
xdecap vin vss kp_decap
xstorage vst vss kp_storage

* BURST
xschmitt vst fire ref vss kp_schmitt
xgate vst fire ref tail vss kp_gate
xosc outp outn tail vss kp_osc
xcoil outp outn vst kp_coil

* WIRE ESTIMATES
* the phase lines run the length of the flying-capacitor array
cwck ck vss 5f
cwp1 p1 vss 40f
cwp2 p2 vss 40f
cwq1 q1 vss 10f
cwq2 q2 vss 10f
cwa1 a1 vss 20f
cwa2 a2 vss 20f
cwref ref vss 5f
cwfire fire vss 5f
cwtail tail vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends kaypul
