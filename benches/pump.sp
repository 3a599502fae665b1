KAYPUL pump: bootstrapped drivers, pre-boost and core multiplier into the storage

* TIMING
* 20 kHz at 0.35 V, 2.5 kHz at 0.3 V, 160 kHz at 0.5 V
.param freq={vdd<0.32 ? 2.5e3 : (vdd<0.4 ? 20e3 : 160e3)}
.param period={1/freq}
.param half={period/2}
.param gap={0.05*half}
.param edge={min(1u, 0.02*period)}
.param pwidth={half-gap-2*edge}
.param qdelay={edge+gap}
.param qwidth={pwidth-2*gap-2*edge}
.param cycles=30
.param window=10

* HARVESTER
vharv harv 0 {vdd}
rharv harv vin 10k
xdecap vin 0 kp_decap

* PHASES
* p through 3 kOhm like the phase driver, q nested inside p with 5 % gaps
vp1 p1src 0 pulse(0 {vdd} 0 {edge} {edge} {pwidth} {period})
vp2 p2src 0 pulse(0 {vdd} {half} {edge} {edge} {pwidth} {period})
vq1 q1src 0 pulse(0 {vdd} {qdelay} {edge} {edge} {qwidth} {period})
vq2 q2src 0 pulse(0 {vdd} {half+qdelay} {edge} {edge} {qwidth} {period})
rp1 p1src p1 3k
rp2 p2src p2 3k
rq1 q1src q1 3k
rq2 q2src q2 3k

* DEVICES UNDER TEST
xboost vin q1 q2 a1 a2 0 kp_boost
xcore vin p1 p2 a1 a2 vst 0 kp_core
xstore vst 0 kp_storage
.ic v(vst)=1.15

* TIMING READBACK
vtper tper 0 {period}
vtq1 tq1 0 {qdelay+edge+qwidth}
vthalf thalf 0 {half}

.tran {period/400} {cycles*period}

.control
set num_threads=1
save harv vin vst a1 a2 p1src p2src q1src q2src
+ i(vharv) i(vp1) i(vp2) i(vq1) i(vq2)
+ xcore.g0 xcore.g1 xcore.g2 xcore.g3 xcore.g4 xcore.n1 xcore.n2 xcore.n3 xcore.n4
+ tper tq1 thalf
run

let per = v(tper)[0]
let qend = v(tq1)[0]
let halfper = v(thalf)[0]
let ncyc = 30
let nwin = 10

* PULSE HEIGHTS
* a1 and a2 sampled at the end of every pulse after the first cycle, when their charge is delivered
let va_min = 100
let k = 1
while k < ncyc
  let t1 = k*per + qend - 0.01*per
  let t2 = t1 + halfper
  let va = -1
  meas tran va find v(a1) at=$&t1
  if va > -1
    if va < va_min
      let va_min = va
    end
  else
    let va_min = -1
  end
  let va = -1
  meas tran va find v(a2) at=$&t2
  if va > -1
    if va < va_min
      let va_min = va
    end
  else
    let va_min = -1
  end
  let k = k + 1
end

* STORAGE GAIN
let tstart = (ncyc - nwin)*per
let tstop = ncyc*per - 0.002*per
let vst_start = -1
let vst_stop = -1
meas tran vst_start find v(vst) at=$&tstart
meas tran vst_stop find v(vst) at=$&tstop
let dv_cycle_mv = (vst_stop - vst_start)/nwin*1e3

* INPUT
let iharv = -1
meas tran iharv avg i(vharv) from=$&tstart to=$&tstop
let i_in_na = -iharv*1e9
let pharv = -1
let pclock = 0
let pwharv = -v(harv)*i(vharv)
meas tran pharv avg pwharv from=$&tstart to=$&tstop
let pw = -1
let pwp1 = -v(p1src)*i(vp1)
meas tran pw avg pwp1 from=$&tstart to=$&tstop
let pclock = pclock + pw
let pw = -1
let pwp2 = -v(p2src)*i(vp2)
meas tran pw avg pwp2 from=$&tstart to=$&tstop
let pclock = pclock + pw
let pw = -1
let pwq1 = -v(q1src)*i(vq1)
meas tran pw avg pwq1 from=$&tstart to=$&tstop
let pclock = pclock + pw
let pw = -1
let pwq2 = -v(q2src)*i(vq2)
meas tran pw avg pwq2 from=$&tstart to=$&tstop
let pclock = pclock + pw
let p_in_nw = (pharv + pclock)*1e9

* SWITCH GATES
* largest gate excursion against either channel node, the body being the input node
let v_gs_max = 0
let vg = vecmax(abs(v(xcore.g0) - v(vin)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g0) - v(xcore.n1)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g1) - v(xcore.n1)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g1) - v(xcore.n2)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g2) - v(xcore.n2)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g2) - v(xcore.n3)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g3) - v(xcore.n3)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g3) - v(xcore.n4)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g4) - v(xcore.n4)))
if vg > v_gs_max
  let v_gs_max = vg
end
let vg = vecmax(abs(v(xcore.g4) - v(vst)))
if vg > v_gs_max
  let v_gs_max = vg
end

* FIGURES
if va_min > 0
  echo va_min = $&va_min
end
if vst_start > 0
  if vst_stop > 0
    echo dv_cycle_mv = $&dv_cycle_mv
  end
end
if iharv > -1
  echo i_in_na = $&i_in_na
end
if pharv > -1
  echo p_in_nw = $&p_in_nw
end
echo v_gs_max = $&v_gs_max
.endc
.end
