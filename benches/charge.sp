KAYPUL storage charged from empty by no more than the chain's current until the Schmitt trigger fires

* CHARGER
* packets once a timer period, 40 % of it wide, as the last switch of the multiplier delivers them
* at VH the average is 80 % of what the pump bench gives into storage at the corner's timer rate
* (typical 23.7 nA at 17.2 kHz, slow 0.58 nA at 1.02 kHz, fast 548 nA at 178 kHz), and below VH it
* grows as the gap to the multiplier's reach of 5 VIN, as the chain's own current does
.param duty=0.4 reach={5*vdd}
bcharge 0 vst i = (temper < 13 ? 0.46n : (temper < 48 ? 19n : 440n))/{duty}
+ * max({reach}-v(vst),0)/({reach}-1.15)
+ * (time*v(rate)-floor(time*v(rate)) < {duty} ? 1 : 0)
xstore vst 0 kp_storage

* CORNER RATE
btimer rate 0 v = temper < 13 ? 1.02k : (temper < 48 ? 17.2k : 178k)
rrate rate 0 1meg

* BLOCKS
xschmitt vst fire ref 0 kp_schmitt
xgate vst fire ref tail 0 kp_gate
xosc outp outn tail 0 kp_osc
xcoil outp outn vst kp_coil

.control
set num_threads=1
op
let tmax = 0.05/v(rate)
save vst fire xgate.gate
stop when v(fire) > 0.5
tran 10u 5 0 $&tmax uic
let lastfire = fire[length(fire)-1]
meas tran t_fire when v(fire)=0.5 rise=1
if lastfire > 0.5
  let before = t_fire-1u
  meas tran vst_fire find v(vst) at=before
  meas tran gate_max_pre max v(xgate.gate) from=0 to=before
  echo "fired = 1"
  echo "vst_fire = $&vst_fire"
  echo "gate_max_pre = $&gate_max_pre"
  let tms = 1e3*t_fire
  echo "t_fire_ms = $&tms"
else
  let vend = vst[length(vst)-1]
  echo "charge: storage stalled at $&vend V without firing"
  echo "fired = 0"
end
.endc
.end
