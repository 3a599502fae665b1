KAYPUL burst from Schmitt trigger to oscillator

* CHARGER
* 20 us time constant toward 1.20 V: VST passes VH about 50 us after the start at about 2 mV/us
vcharge charge 0 1.20
rcharge charge vst 20k
xstore vst 0 kp_storage
vsense vst vblock 0

* BLOCKS
xschmitt vblock fire ref 0 kp_schmitt
xgate vblock fire ref tail 0 kp_gate
vtail tail tailo 0
xosc outp outn tailo 0 kp_osc
xcoil outp outn vst kp_coil

* SEED
* 1 V step at switch closure through 4 fF puts about 1 mV across the tank
bseed seed 0 v = 1/(1+exp(-(v(xgate.gate)-0.5*v(xgate.bias))/0.005))
rseed seed seedr 1k
cseed seedr outp 4f

* STEP CONTROL
* a first run finds the firing time, then edges of this unloaded pulse source hold the step near 25 ps through the burst
vpace pace 0 pulse(0 1 1 10p 10p 40p 100p 1)
rpace pace 0 1meg

.ic v(vst)=0.75 v(xschmitt.state)=0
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

* BURST
tran 5n 200u 0 5n
let half = 0.5*v(vst)
let overfire = v(fire)-half
let t_fire = -1
meas tran t_fire when overfire=0 rise=1
if t_fire > 0
  let t_pace = t_fire-20n
  alter @vpace[pulse] = [ 0 1 $&t_pace 10p 10p 40p 100p 6500 ]
  tran 5n 200u 0 5n
  let half = 0.5*v(vst)
  let overfire = v(fire)-half
  meas tran t_fire when overfire=0 rise=1
end
let t_drop = -1
meas tran t_drop when overfire=0 fall=1
if t_drop > t_fire
  meas tran vh find v(vst) at=t_fire
  meas tran vl find v(vst) at=t_drop
  echo "vh = $&vh"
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
  let closing = v(xgate.gate)-0.5*v(xgate.bias)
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
