KAYPUL whole chain fires from storage preset just below its threshold

* HARVESTER
* the cell ramps up after the operating point, which is found with every input at 0 V
.param harvest=1
vcell cell 0 pwl(0 0 5u {harvest*vdd})
rcell cell vin 10k

* IP
.include ../ip/kaypul.spice
x1 vin vst fire outp outn 0 kaypul

* PRESET
.param vinit=0.95 vpre=0.95

* SEED
* 1 V step at switch closure through 4 fF puts about 1 mV across the tank. The step takes 50 uV
* of gate travel, so it stays a step when the gate rises slowly (4 mV/ns at slow).
bseed seed 0 v = 1/(1+exp(-(v(x1.xgate.gate)-0.5*max(v(x1.xgate.bias),0.4))/5e-5))
rseed seed seedr 1k
cseed seedr outp 4f

* STEP CONTROL
* The tone holds the step near 9 ps through the burst, because at trtol = 1 the step control keeps
* about fifteen points in each of its periods. It finds a tone only if the step is already short
* when the tone starts, so the square source lays breakpoints every 16 ps from the flip of fire
* for 8 ns of the bench clock below, and the tone fades in 4 ns into that window. The tone stays
* on for the first 500 ns and then while the carrier's rectified mean is above 40 mV (about
* 125 mVpp), so the steps lengthen once the hold is over. The bench latch keeps it off before
* the flip, because the step control follows a tone of any amplitude whose current is above abstol.
* An XSPICE device sets trtol = 1 for the whole deck, so xtrtol keeps the default of 7 for the
* threshold search, and the pumping and burst run sets it to 1 before it starts.
.param ftone=6.7e9
bwindow window 0 v = 1/(1+exp(-(v(fire)-0.5)/0.02))*(1-1/(1+exp(-(v(elapsed)-0.008)/0.0005)))
apace window pace pacer
.model pacer square(cntl_array=[0 0.5 1] freq_array=[1 1 15.625e9] out_low=0 out_high=1
+ duty_cycle=0.5 rise_time=16e-12 fall_time=16e-12)
rpace pace 0 1meg
.option xtrtol=7
* KLU gives the default solver's figures in about four fifths of the time
.options klu
* 1 us on the tone's RC keeps trapezoidal integration from ringing on it at long steps
btone tone 0 v = sin(2*pi*ftone*time)/(1+exp(-(v(latched)-0.75)/0.02))/(1+exp(-(v(elapsed)-0.004)/0.0005))
+ *max(1/(1+exp((v(elapsed)-0.5)/0.002)),1/(1+exp(-(v(swing)-0.04)/0.004)))
rtone tone tonerc 100
ctone tonerc 0 10n
* rectified mean of the drain difference over 2 ns
bswing 0 swing i = 1m*abs(v(outp)-v(outn))
rswing swing 0 1k
cswing swing 0 2p

* BENCH CLOCK
* fire sets a bench latch, which starts a 1 V/us ramp, and the burst run stops at 1.2 V
blatch 0 latched i = 1u*(1/(1+exp(-(v(fire)-0.5)/0.02))+1/(1+exp(-(v(latched)-0.75)/0.02)))
rlatch latched 0 1.5meg
clatch latched 0 10f
bclock 0 elapsed i = 1u/(1+exp(-(v(latched)-0.75)/0.02))
cclock elapsed 0 1p
rclock elapsed 0 1e12
* high while storage has sunk 20 mV under its preset before any flip, so a chain that does not
* pump ends its burst run there and not after 50 ms
bsink sink 0 v = 1/(1+exp((v(latched)-0.75)/0.02))/(1+exp(-({vpre}-0.02-v(vst))/0.002))

.ic v(vst)={vinit} v(x1.xschmitt.state)=0 v(latched)=0 v(elapsed)=0

.control
set num_threads=1
set filetype=binary
* a resumed run prints its time point every quarter second otherwise
set norefvalue

* THRESHOLD SEARCH
* Storage is preset with the latch low and left for 50 us at each step of a bisection from 0.9 to
* 1.4 V. A ramp is no use here, because the comparator decides so late at any ramp that a run can
* afford that the crossing lands up to 25 mV above the static threshold at slow. The cell ramps up
* here as in every run, so at fast, where the chain pumps about 25 mV in 50 us, the search finds
* the level from which pumping fires the trigger, about 20 mV under its static threshold.
* the bisection's own vectors live in the const plot, which destroy all keeps
setplot const
let lo = 0.9
let hi = 1.4
let step = 0
while step < 9
  let mid = 0.5*(lo+hi)
  set mid = "$&mid"
  destroy all
  delete all
  alterparam vinit=$mid
  reset
  save fire
  stop when v(fire) > 0.5
  tran 10n 50u 0 1u
  let lastfire = fire[length(fire)-1]
  set flipped = "$&lastfire"
  setplot const
  if $flipped > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let step = step+1
end
if hi > 1.39
  echo "whole: the Schmitt trigger does not fire below 1.4 V, so the chain is not run from a preset"
  echo "fired = 0"
  quit
end
let vh = hi
echo "vh_search = $&vh"
let vpre = vh-0.002
set vpre = "$&vpre"

* PUMPING AND BURST RUN
* One run from 2 mV below the threshold through the burst, with steps of at most 100 ns, because
* 1 us trapezoidal steps ring on the stack nodes of the phase logic and threw the latch half over
* just under its threshold. It saves every node but the devices' internal ones. The run pauses at
* the flip or after 15000 points to write the pumping record, which gives the stress of every
* device, and then resumes for the burst. 15000 points are 1.5 ms, about one timer period at slow.
* xtrtol = 1 holds from the start. At 7 the pumping record read the peak across kp_boost x20 62 mV
* under a rerun at 10 ns steps (typical, 0.5 V input), and at 1 it reads 6 mV over it.
destroy all
delete all
alterparam vinit=$vpre
alterparam vpre=$vpre
reset
option xtrtol=1
save nointernals
stop when v(fire) > 0.5
stop after 15000
tran 10n 50m 0 100n
write pump.raw

* INPUT DIP
* from 70 us, ten time constants of the cell's 10 kOhm into the decap, so the ramp's tail is not read as a dip
let t_last = time[length(time)-1]
if t_last > 100u
  meas tran vin_avg avg v(vin) from=70u to=t_last
  meas tran vin_min min v(vin) from=70u to=t_last
  let vin_dip_pct = 100*(vin_avg-vin_min)/vin_avg
  echo "vin_dip_pct = $&vin_dip_pct"
end

* NO-GAIN END
* A run that paused on its point count ends here when storage, read at the timer's rising edges
* (ck through half the input), has gained nothing over the last 4 timer cycles and has never been
* 1 mV above its preset, the rise that burstmeas.py needs for fired. Such a chain has met its load
* below that level, so it can't fire, and the 0.25 V stretch run stops after 15000 points and not
* 150000. The first two edges are the timer's start and are never compared.
let resuming = 1
let firewave = v(fire)
let points = length(firewave)
if firewave[points-1] < 0.5
  let ckwave = v(x1.ck)
  let stwave = v(vst)
  let vinwave = v(vin)
  let above = ckwave ge 0.5*vinwave[points-1]
  let rising = above[1,points-1] gt above[0,points-2]
  let edges = mean(rising)*(points-1)
  if edges > 6.5
    let edgecount = avg(rising)*(vector(points-1)+1)
    let stlater = stwave[1,points-1]
    let st_last = mean(stlater*rising*(abs(edgecount-edges) lt 0.5))*(points-1)
    let st_early = mean(stlater*rising*(abs(edgecount-edges+4) lt 0.5))*(points-1)
    if st_last le st_early
      if vecmax(stwave) lt $vpre+0.001
        let resuming = 0
        echo "whole: storage gained nothing over 4 timer cycles and never rose 1 mV above its preset, so the chain can't fire"
      end
    end
  end
end

* BURST RECORD
* The nets of the burst blocks and the core, from the preset through the burst. The list must
* follow the nets of kp_schmitt and kp_gate, which vstress --cover checks. 150000 points from the
* preset leave 87000 for pumping besides the burst's 63000, half as much again as the slowest flip
* of the mismatch samples (55700 points at slow). After the resume the pacer's breakpoints still
* hold the step at 16 ps but no longer cut it short after each one, which saves about 2600 points
* in the first 20 ns and leaves the burst's figures where they were.
if resuming > 0.5
  delete all
  stop when v(elapsed) > 1.2
  stop when v(sink) > 0.5
  stop after 150000
  resume
end
let preset = v(vst)*0+$vpre
set burstnets = ( vin vst fire outp outn x1.ref x1.tail x1.p1 x1.p2 x1.a1 x1.a2 elapsed sink )
set burstnets = ( $burstnets x1.xgate.bias x1.xgate.deg x1.xgate.drive x1.xgate.drive_n x1.xgate.fire_n )
set burstnets = ( $burstnets x1.xgate.gate x1.xgate.kick x1.xgate.nb x1.xgate.np x1.xgate.sense )
set burstnets = ( $burstnets x1.xgate.supply x1.xgate.foot )
set burstnets = ( $burstnets x1.xschmitt.common x1.xschmitt.d1 x1.xschmitt.d2 x1.xschmitt.decide )
set burstnets = ( $burstnets x1.xschmitt.decide_n x1.xschmitt.fire_n x1.xschmitt.n1 x1.xschmitt.n2 )
set burstnets = ( $burstnets x1.xschmitt.n3 x1.xschmitt.n4 x1.xschmitt.n5 x1.xschmitt.n6 x1.xschmitt.n7 )
set burstnets = ( $burstnets x1.xschmitt.n8 x1.xschmitt.n9 x1.xschmitt.n10 x1.xschmitt.n11 x1.xschmitt.n12 )
set burstnets = ( $burstnets x1.xschmitt.n13 x1.xschmitt.pb x1.xschmitt.pg x1.xschmitt.pg_n )
set burstnets = ( $burstnets x1.xschmitt.pg_stack x1.xschmitt.r1 x1.xschmitt.r2 x1.xschmitt.set_enable )
set burstnets = ( $burstnets x1.xschmitt.state x1.xschmitt.state_n x1.xschmitt.tap x1.xschmitt.release )
set burstnets = ( $burstnets x1.xschmitt.armed x1.xschmitt.arm_drive x1.xschmitt.high_ref )
set burstnets = ( $burstnets x1.xschmitt.high_common x1.xschmitt.high_d1 x1.xschmitt.high_d2 )
set burstnets = ( $burstnets x1.xschmitt.high_decide x1.xschmitt.high_decide_n x1.xschmitt.hold )
set burstnets = ( $burstnets x1.xcore.g0 x1.xcore.g1 x1.xcore.g2 x1.xcore.g3 x1.xcore.g4 )
set burstnets = ( $burstnets x1.xcore.n1 x1.xcore.n2 x1.xcore.n3 x1.xcore.n4 )
write burst.raw $burstnets preset

.endc
.end
