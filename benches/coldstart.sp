KAYPUL cold start from empty storage for 20 timer periods

* HARVESTER
* the cell's voltage comes up in 10 us
vcell cell 0 pwl(0 0 10u {vdd})
rcell cell vin 10k

* IP
.include ../ip/kaypul.spice
x1 vin vst fire outp outn 0 kaypul

* PERIOD COUNT
* stops the run at the 20th rising edge of the timer clock
bck ckcopy 0 v = v(x1.ck)
ack [ckcopy] [ckd] adcck
.model adcck adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
acount ckd countd divcount
.model divcount d_fdiv(div_factor=21 high_cycles=1 i_count=2)
adone [countd] [count] daccount
.model daccount dac_bridge(out_low=0 out_high=1)

.control
set num_threads=1
save vst fire count x1.ck x1.xgate.gate
* a clock that does not run ends the run after 80000 points, not at 100 ms
stop when v(count) > 0.5
stop after 80000
tran 10n 100m 0 1u uic
let counted = count[length(count)-1]
if counted > 0.5
  let vst_gain = 1000*vst[length(vst)-1]
  echo "vst_gain = $&vst_gain"
  let t20 = 1e3*time[length(time)-1]
  echo "t20_ms = $&t20"
else
  echo "coldstart: fewer than 20 timer periods in 100 ms"
end
meas tran gatemax max v(x1.xgate.gate)
echo "gate_max = $&gatemax"
meas tran firemax max v(fire)
echo "fire_max = $&firemax"
.endc
.end
