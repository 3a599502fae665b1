KAYPUL timer and phases from power-up

* HARVESTER
vsrc src 0 pwl(0 0 10u {vdd})
rsrc src vin 10k
xdecap vin 0 kp_decap

* TIMER AND PHASES
xtimer vin ck 0 kp_timer
xphase vin ck p1 p2 q1 q2 0 kp_phase

* PERIOD COUNT
* cnt3 and cnt7 rise at the 3rd and 7th rising edge of ck
bck ckcopy 0 v = v(ck)
ack [ckcopy] [ckd] adcck
.model adcck adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
acnt3 ckd cnt3d div3
.model div3 d_fdiv(div_factor=4 high_cycles=1 i_count=2)
acnt7 ckd cnt7d div7
.model div7 d_fdiv(div_factor=8 high_cycles=1 i_count=2)
adac [cnt3d cnt7d] [cnt3 cnt7] dacdiv
.model dacdiv dac_bridge(out_low=0 out_high=1)

* LOADS
* 30 pF of flying capacitors and 2 pF of their bottom plates on each phase
xfly1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=18 mult=18
xplate1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.43 m=2 mult=2
xfly2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=18 mult=18
xplate2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.43 m=2 mult=2
* 0.5 pF standing for the bootstrapped driver inputs
xdriver1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdriver2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
set num_threads=1

* STEP
* A short first run measures the period at this corner, and the second run takes 400 steps a period.
let tmax = -1
save vin ck cnt3
* a clock that does not run ends the run after 50000 points, not at 200 ms
stop when v(cnt3) > 0.5
stop after 50000
tran 10n 200m 0 1u
let vfirst = v(vin)[length(time) - 1]/2
let tper = -1
meas tran tper trig v(ck) val=$&vfirst rise=2 targ v(ck) val=$&vfirst rise=3
if tper > 0
  let tmax = tper/400
end
destroy all
delete all
reset

if tmax > 0
save v(vin) v(ck) v(p1) v(p2) v(q1) v(q2) i(vsrc) cnt7
stop when v(cnt7) > 0.5
stop after 20000
tran 10n 200m 0 $&tmax

* LEVELS
let last = length(time) - 1
let vtop = v(vin)[last]
let half = vtop / 2
let low = 0.1 * vtop
let high = 0.9 * vtop

* PERIOD
let tfirst = -1
let t3 = -1
let t4 = -1
let t6 = -1
meas tran tfirst when v(ck)=$&half rise=1
meas tran t3 when v(ck)=$&half rise=3
meas tran t4 when v(ck)=$&half rise=4
meas tran t6 when v(ck)=$&half rise=6
if t6 > 0
  let period = (t6 - t3) / 3
  let halfper = period / 2
  let start_periods = tfirst / period
  let f_ck_khz = 1e-3 / period
  echo "start_periods = $&start_periods"
  echo "f_ck_khz = $&f_ck_khz"

* GAPS
* The period from the fourth ck rise holds, in order: q2 fall, p2 fall, p1 rise, q1 rise,
* q1 fall, p1 fall, p2 rise, q2 rise.
  let q2f = -1
  let p2f = -1
  let p1r = -1
  let q1r = -1
  let q1f = -1
  let p1f = -1
  let p2r = -1
  let q2r = -1
  meas tran q2f when v(q2)=$&half fall=1 from=$&t4
  meas tran p2f when v(p2)=$&half fall=1 from=$&t4
  meas tran p1r when v(p1)=$&half rise=1 from=$&t4
  meas tran q1r when v(q1)=$&half rise=1 from=$&t4
  meas tran q1f when v(q1)=$&half fall=1 from=$&t4
  meas tran p1f when v(p1)=$&half fall=1 from=$&t4
  meas tran p2r when v(p2)=$&half rise=1 from=$&t4
  meas tran q2r when v(q2)=$&half rise=1 from=$&t4
  let found = vector(8)
  let found[0] = q2f
  let found[1] = p2f
  let found[2] = p1r
  let found[3] = q1r
  let found[4] = q1f
  let found[5] = p1f
  let found[6] = p2r
  let found[7] = q2r
  if minimum(found) < 0
    echo "timer: a phase edge is missing in the period after the fourth ck rise"
  else
    let gaps = vector(6)
    let gaps[0] = p2f - q2f
    let gaps[1] = p1r - p2f
    let gaps[2] = q1r - p1r
    let gaps[3] = p1f - q1f
    let gaps[4] = p2r - p1f
    let gaps[5] = q2r - p2r
    let gap_pct = 100 * minimum(gaps) / halfper
    if q2f > q2r
      let gap_pct = -100
    end
    echo "gap_pct = $&gap_pct"
  end

* EDGES
  let r1a = -1
  let r1b = -1
  let f1a = -1
  let f1b = -1
  let r2a = -1
  let r2b = -1
  let f2a = -1
  let f2b = -1
  meas tran r1a when v(p1)=$&low rise=1 from=$&t4
  meas tran r1b when v(p1)=$&high rise=1 from=$&t4
  meas tran f1a when v(p1)=$&high fall=1 from=$&t4
  meas tran f1b when v(p1)=$&low fall=1 from=$&t4
  meas tran r2a when v(p2)=$&low rise=1 from=$&t4
  meas tran r2b when v(p2)=$&high rise=1 from=$&t4
  meas tran f2a when v(p2)=$&high fall=1 from=$&t4
  meas tran f2b when v(p2)=$&low fall=1 from=$&t4
  let found = vector(8)
  let found[0] = r1a
  let found[1] = r1b
  let found[2] = f1a
  let found[3] = f1b
  let found[4] = r2a
  let found[5] = r2b
  let found[6] = f2a
  let found[7] = f2b
  if minimum(found) > 0
    let edges = vector(4)
    let edges[0] = r1b - r1a
    let edges[1] = f1b - f1a
    let edges[2] = r2b - r2a
    let edges[3] = f2b - f2a
    let edge_pct = 100 * maximum(edges) / halfper
    echo "edge_pct = $&edge_pct"
  end

* CURRENT
* Three whole periods; the loads take C V f from VIN on every rising edge of p1 and p2.
  let iavg = 0
  let vavg = 0
  meas tran iavg avg i(vsrc) from=$&t3 to=$&t6
  meas tran vavg avg v(vin) from=$&t3 to=$&t6
  let i_in_na = -1e9 * iavg
  let i_logic_na = i_in_na - 1e9 * 2 * 32e-12 * vavg / period
  echo "i_in_na = $&i_in_na"
  echo "i_logic_na = $&i_logic_na"
end
end
.endc
.end
