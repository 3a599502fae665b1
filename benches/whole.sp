KAYPUL whole chain fires from storage preset just below its threshold

* HARVESTER
.param harvest=1
vcell cell 0 {harvest*vdd}
rcell cell vin 10k

* IP
.include ../ip/kaypul.spice
x1 vin vst fire outp outn 0 kaypul

* THRESHOLD SEARCH
* the first run pulls storage up through rfind at 200 mV/ms while the chain pumps
.param vinit=0.95 rfind=100k
vfind find 0 pwl(0 0.95 2m 1.35)
rfind find vst {rfind}

* SEED
* 1 V step at switch closure through 4 fF puts about 1 mV across the tank
bseed seed 0 v = 1/(1+exp(-(v(x1.xgate.gate)-0.5*max(v(x1.xgate.bias),0.4))/0.005))
rseed seed seedr 1k
cseed seedr outp 4f

* STEP CONTROL
* a 2.4 GHz tone on a bench RC, faded in as the tail's gate rises, holds the step short enough
* for the 1 mV seed to grow: the seed alone is the size of reltol times the 1 V common mode
btone tone 0 v = sin(6.2832*2.4e9*time)/(1+exp(-(v(x1.xgate.gate)-0.2)/0.01))
rtone tone tonerc 1k
ctone tonerc 0 1p

.ic v(vst)={vinit} v(x1.xschmitt.state)=0

.control
set num_threads=1
set filetype=binary

* FIRST RUN
save vst fire
stop when v(fire) > 0.5
stop after 200000
tran 10n 2m 0 1u
let lastfire = fire[length(fire)-1]
if lastfire < 0.5
  echo "whole: storage reached 1.35 V without firing, so the chain is not run from a preset"
  echo "fired = 0"
  quit
else
  let vh = vst[length(vst)-1]
  echo "vh_search = $&vh"
  let vpre = vh-0.005
  set vpre = "$&vpre"
end

* SECOND RUN
* the chain pumps from 5 mV below the threshold until the tail's gate rises, then through the burst
destroy all
delete all
alterparam harvest=1
alterparam rfind=1e15
alterparam vinit=$vpre
reset
save all
stop when v(x1.xgate.gate) > 0.1
stop after 200000
tran 10n 50m 0 1u
let gatewave = v(x1.xgate.gate)
let lastgate = gatewave[length(gatewave)-1]
if lastgate > 0.1
  let tgate = time[length(time)-1]
  let tus = 1e6*tgate
  echo "t_gate_us = $&tus"
  let tend = tgate+0.9u
  delete all
  stop when time > $&tend
  resume
end
write stress.raw

* FIRED
* counts only a closure after storage rose above its preset; each measure runs only where it can succeed
let vabove = $vpre+0.001
let t_above = -1
let t_close = -1
let gatemax = 0
let vstwave = v(vst)
if vecmax(vstwave) > vabove
  meas tran t_above when v(vst)=vabove rise=1
  meas tran gatemax max v(x1.xgate.gate) from=t_above
end
* the tail conducts its burst current only with its gate above 0.3 V
if gatemax > 0.3
  let gatemid = 0.5*gatemax
  meas tran t_close when v(x1.xgate.gate)=gatemid rise=1 from=t_above
end
let fired = 0
if t_above > 0
  if t_close > t_above
    let fired = 1
  end
end
echo "fired = $&fired"

* STORAGE AT CLOSURE
if fired > 0
  let before = t_close-1p
  meas tran vst_fire find v(vst) at=before
  echo "vst_fire = $&vst_fire"
end

* INPUT DIP
if t_above > 5u
  meas tran vin_avg avg v(vin) from=5u to=t_above
  meas tran vin_min min v(vin) from=5u to=t_above
  let vin_dip_pct = 100*(vin_avg-vin_min)/vin_avg
  echo "vin_dip_pct = $&vin_dip_pct"
end
.endc
.end
