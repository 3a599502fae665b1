KAYPUL burst from Schmitt trigger to oscillator

* CHARGER
* the multiplier's open-circuit reach of 5 VIN through 15 MOhm puts 25 to 90 nA into storage near VH,
* about the chain's own rate; the control section lowers the resistor for the burst
vcharge charge 0 {5*vdd}
rcharge charge vst 15meg
xstore vst 0 kp_storage
vsense vst vblock 0

* BLOCKS
xschmitt vblock fire ref 0 kp_schmitt
xgate vblock fire ref tail 0 kp_gate
vtail tail tailo 0
xosc outp outn tailo 0 kp_osc
xcoil outp outn vst kp_coil

* SEED
* 1 V step as the tail gate passes 0.25 V, through 4 fF: about 1 mV across the tank
bseed seed 0 v = 1/(1+exp(-(v(xgate.gate)-0.25)/0.005))
rseed seed seedr 1k
cseed seedr outp 4f

* STEP CONTROL
* a first run finds the firing time, then edges of this unloaded pulse source hold the step near 25 ps through the burst
vpace pace 0 pulse(0 1 1 10p 10p 40p 100p 1)
rpace pace 0 1meg

.ic v(vst)=1.10 v(xschmitt.state)=0
.nodeset v(xschmitt.state)=0

.control
set num_threads=1
save v(vst) v(fire) v(ref) v(outp) v(outn) v(xgate.gate) v(xgate.bias) i(vtail) i(vsense)

* IDLE CURRENT
dc vcharge 1.0 1.0 0.1
let firelevel = v(fire)
let iidle = i(vsense)*1e9
if firelevel < 0.1
  echo "i_idle_na = $&iidle"
else
  echo "idle point fired, no i_idle_na"
end

* TRIP POINT
* storage rises at about 40 mV/ms through the upper threshold, near the chain's own rate
let t_trip = -1
stop when v(fire) > 0.9
tran 1u 3m 0 1u
let half = 0.5*v(vst)
let overfire = v(fire)-half
meas tran t_trip when overfire=0 rise=1
delete all
if t_trip > 0
  meas tran vh find v(vst) at=t_trip
  let t_before = t_trip-1u
  meas tran ref_trip find v(ref) at=t_before
  let vh_static = 3.5*ref_trip
  echo "vh = $&vh"
  echo "vh_static = $&vh_static"
else
  echo "no trip"
end

* BURST
* a faster charge through 100 kOhm for the burst itself, so the comparator flips within nanoseconds
* and the second run can pace the steps from just before the flip
alter rcharge 100k
let t_fire = -1
stop when v(fire) > 0.9
tran 5n 200u 0 5n
meas tran t_fire when v(fire)=0.6 rise=1
delete all
if t_fire > 0
  let t_pace = t_fire-20n
  let t_end = t_fire+1u
  alter @vpace[pulse] = [ 0 1 $&t_pace 10p 10p 40p 100p 10200 ]
  tran 5n $&t_end 0 5n
  let half = 0.5*v(vst)
  let overfire = v(fire)-half
  meas tran t_fire when overfire=0 rise=1
end
let t_drop = -1
meas tran t_drop when overfire=0 fall=1
if t_drop > t_fire
  meas tran vl find v(vst) at=t_drop
  echo "vl = $&vl"
  let thr = v(vst)-7/3*v(ref)
  meas tran t_low when thr=0 fall=1 from=t_fire
  let cut = (t_drop-t_low)*1e9
  echo "t_cut_ns = $&cut"
else
  echo "no burst"
end

let t_close = -1
if t_drop > t_fire
  let t_settled = t_fire+200n
  meas tran bias_on find v(xgate.bias) at=t_settled
  let closing = v(xgate.gate)-0.5*bias_on
  meas tran t_close when closing=0 rise=1 from=t_fire
end
if t_close > 0
  let burst = -i(vtail)*1e3
  meas tran iavg avg burst from=t_close to=t_drop
  echo "i_burst_ma = $&iavg"
end

* CARRIER
let vd = v(outp)-v(outn)
let period = 1/2.44e9
let t0 = t_close
let ncycle = 0
if t_close > 0
  let ncycle = floor((t_drop-t_close)/period)
end
let k = 0
let t_up = -1
let t_down = -1
while k < ncycle
  let ta = t0+k*period
  let tb = ta+period
  meas tran vmax max vd from=ta to=tb
  meas tran vmin min vd from=ta to=tb
  let pp = vmax-vmin
  if t_up < 0
    if pp >= 0.2
      let t_up = tb
    end
  else
    if pp < 0.2
      let t_down = ta
      break
    end
  end
  let k = k+1
end
if t_up > 0
  let start = (t_up-t_close)*1e9
  echo "t_start = $&start"
  if t_down < 0
    let t_down = t_drop
  end
  let hold = (t_down-t_up)*1e9
  echo "t_hold = $&hold"
  let tc = t_up+10n
  meas tran z1 when vd=0 rise=1 from=tc
  meas tran z2 when vd=0 rise=101 from=tc
  let fc = 100/(z2-z1)/1e9
  echo "f_carrier = $&fc"
else
  echo "no oscillation above 200 mVpp"
end
.endc
.end
