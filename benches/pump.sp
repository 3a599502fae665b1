KAYPUL pump: the chain's own timer and phases drive the boost and the core multiplier into storage

* BLOCKS
* The drawn core's own configuration lists kp_boost alone, so the deck brings the other blocks.
.include ../ip/kp_timer.spice
.include ../ip/kp_phase.spice
.include ../ip/kp_core.spice
.include ../ip/kp_decap.spice
.include ../ip/kp_storage.spice

* HARVESTER
* the cell's voltage comes up in 10 us
vcell cell 0 pwl(0 0 10u {vdd})
rcell cell vin 10k
xdecap vin 0 kp_decap

* CLOCK
xtimer vin ck 0 kp_timer
xphase vin ck p1 p2 q1 q2 0 kp_phase

* MULTIPLIERS
xboost vin q1 q2 a1 a2 0 kp_boost
xcore vin p1 p2 a1 a2 vst 0 kp_core
xstorage vst 0 kp_storage
.ic v(vst)=0.99

* WIRE ESTIMATES
* the same lines as in the top level
cwck ck 0 5f
cwp1 p1 0 40f
cwp2 p2 0 40f
cwq1 q1 0 10f
cwq2 q2 0 10f
cwa1 a1 0 20f
cwa2 a2 0 20f

* STORAGE HOLD
* Open in the first runs. The last run closes it to hold storage at 1.25 V and reads the chain's current there.
vhold hold 0 1.25
rhold hold vst 1e15

* PERIOD COUNT
* cnt3 and cnt21 rise at the 3rd and 21st rising edge of ck
bck ckcopy 0 v = v(ck)
ack [ckcopy] [ckd] adcck
.model adcck adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
acnt3 ckd cnt3d div3
.model div3 d_fdiv(div_factor=4 high_cycles=1 i_count=2)
acnt21 ckd cnt21d div21
.model div21 d_fdiv(div_factor=22 high_cycles=1 i_count=2)
adac [cnt3d cnt21d] [cnt3 cnt21] dacdiv
.model dacdiv dac_bridge(out_low=0 out_high=1)

.control
set num_threads=1
let vopen = 0
let tmax = 0
let vst_end = -1
let dv_ok = 0
let dv_cycle_mv = 0
let va_min = -1
let i_in_na = -1
let p_in_nw = -1
let vin_dip_pct = -1
let vh_ok = 0
let i_vh_na = 0

* PERIOD
* A short first run measures the timer period at this corner, which sets the step of the others.
save vin ck cnt3
* a clock that does not run ends the run after 50000 points, not at 200 ms
stop when v(cnt3) > 0.5
stop after 50000
tran 10n 200m 0 1u uic
let vfirst = v(vin)[length(time) - 1]/2
let tper = -1
meas tran tper trig v(ck) val=$&vfirst rise=2 targ v(ck) val=$&vfirst rise=3
if tper > 0
  let tmax = tper/200
end
destroy all
delete all
reset

* PUMPING FROM 0.99 V
if tmax > 0
  save vin ck vst q1 q2 a1 a2 cnt21 i(vcell)
  stop when v(cnt21) > 0.5
  stop after 30000
  tran 10n 200m 0 $&tmax uic
  let last = length(time) - 1
  let vopen = v(vin)[last]
  let half = vopen/2
  let t11 = -1
  let t21 = -1
  meas tran t11 when v(ck)=$&half rise=11
  meas tran t21 when v(ck)=$&half rise=21
  if t21 > 0
    let vst_end = v(vst)[last]
    let vst11 = -1
    meas tran vst11 find v(vst) at=$&t11
    if vst11 > 0
      let dv_cycle_mv = 100*(vst_end - vst11)
      let dv_ok = 1
    end

* pulse heights at nine tenths of each q pulse, in ten whole periods before the last
    let va_min = 100
    let k = 10
    while k < 20
      let tk = -1
      meas tran tk when v(ck)=$&half rise=$&k
      let va = -1
      let tqr = -1
      let tqf = -1
      meas tran tqr when v(q1)=$&half rise=1 from=$&tk
      meas tran tqf when v(q1)=$&half fall=1 from=$&tqr
      let tq = tqr + 0.9*(tqf - tqr)
      meas tran va find v(a1) at=$&tq
      if va < va_min
        let va_min = va
      end
      let va = -1
      let tqr = -1
      let tqf = -1
      meas tran tqr when v(q2)=$&half rise=1 from=$&tk
      meas tran tqf when v(q2)=$&half fall=1 from=$&tqr
      let tq = tqr + 0.9*(tqf - tqr)
      meas tran va find v(a2) at=$&tq
      if va < va_min
        let va_min = va
      end
      let k = k + 1
    end

    let icell = 1
    meas tran icell avg i(vcell) from=$&t11 to=$&t21
    let pin = -v(vin)*i(vcell)
    let pavg = -1
    meas tran pavg avg pin from=$&t11 to=$&t21
    let vinavg = -1
    let vinmin = -1
    meas tran vinavg avg v(vin) from=$&t11 to=$&t21
    meas tran vinmin min v(vin) from=$&t11 to=$&t21
    if icell < 0
      if pavg > 0
        if vinmin > 0
          let i_in_na = -1e9*icell
          let p_in_nw = 1e9*pavg
          let vin_dip_pct = 100*(1 - vinmin/vinavg)
        end
      end
    end
    let f_ck_khz = 1e-3*10/(t21 - t11)
    echo "f_ck_khz = $&f_ck_khz"
  end
  destroy all
  delete all
  reset

* CURRENT AT 1.25 V
  alter rhold = 1
  save ck cnt21 i(vhold)
  stop when v(cnt21) > 0.5
  stop after 30000
  tran 10n 200m 0 $&tmax uic
  let vhalf = vopen/2
  let t11 = -1
  let t21 = -1
  meas tran t11 when v(ck)=$&vhalf rise=11
  meas tran t21 when v(ck)=$&vhalf rise=21
  if t21 > 0
    let ihold = 1
    meas tran ihold avg i(vhold) from=$&t11 to=$&t21
    if ihold < 0.5
      let i_vh_na = 1e9*ihold
      let vh_ok = 1
    end
  end
end

* FIGURES
if vst_end > 0
  echo "vst_end = $&vst_end"
end
if dv_ok > 0
  echo "dv_cycle_mv = $&dv_cycle_mv"
end
if va_min > 0
  echo "va_min = $&va_min"
end
if i_in_na > 0
  echo "i_in_na = $&i_in_na"
  echo "p_in_nw = $&p_in_nw"
  echo "vin_dip_pct = $&vin_dip_pct"
end
if vh_ok > 0
  echo "i_vh_na = $&i_vh_na"
end
.endc
.end
