# KAYPUL datasheet

KAYPUL is a burst beacon for a self-powered sensor tag in SKY130. A harvesting cell of 0.3 to 0.5 V behind 10 kOhm charges 1 nF of MIM storage through a four-stage multiplier whose switches are driven by a bootstrapped pre-boost multiplier, clocked by a leakage-current timer. When storage reaches the upper threshold VH of a latched Schmitt trigger, a gating switch lets a cross-coupled NMOS oscillator ring a 2.4 GHz burst into a 2 nH coil of Q 10 until storage has fallen to the lower threshold VL. Storage then charges again, so the interval between bursts falls as the harvested power rises and reports it.

```
harvester --10k--> vin --+-- kp_decap (700 pF)
                         +-- kp_timer --ck--> kp_phase --p1,p2----------------------> kp_core --+
                         |                        +--q1,q2--> kp_boost --a1,a2------>            |
                         |                                    (drivers, pre-boost; drawn)       |
                         +------------------------------------------------------------> kp_core |
                                                                                                 |
                                                            vst --+-- kp_storage (1 nF) <--------+
                                                                  +-- kp_schmitt --fire--> kp_gate --tail--> kp_osc
                                                                  +-- kp_coil (centre tap) ------------------ outp, outn
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vin | input | 0.3 to 0.5 V | harvesting cell through its 10 kOhm, decoupled on chip by 700 pF |
| vst | inout | 0 to about 1.2 V | storage, 1 nF of stacked MIM (m3_1 over m3_2) |
| fire | output | 0 or VST | high from VH until VL during a burst |
| outp, outn | output | VST plus the carrier | oscillator drains, the two ends of the coil, whose centre tap is on vst |
| vss | supply | 0 V | ground and substrate |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Cell open-circuit voltage | 0.30 V | 0.35 V | 0.50 V |
| Cell source resistance | | 10 kOhm | |
| Junction temperature | 0 C | 27 C | 70 C |
| Process | ss, resistors and MIM high | tt | ff, resistors and MIM low |

The three corners of the sign-off are typical (tt, 0.35 V, 27 C), slow (ss, 0.30 V, 0 C, resistors and MIM high) and fast (ff, 0.50 V, 70 C, resistors and MIM low). Mismatch is run in 20 fixed-seed samples at slow, and for the timer and phases also at fast. To simulate KAYPUL, find the operating point at 0 V input and ramp the cell up afterwards, as the benches here that run the multiplier do, so that ngspice does not fall back to source stepping (Open items).

The kit has five process corners: tt, ss and ff, and the skewed sf and fs, where the lvt NMOS and PMOS move in opposite directions (in this kit sf has the faster NMOS and the slower PMOS). CI runs the clock and the chain's start at sf, 0 C and fs, 70 C as well, each with 0.3 and 0.5 V input. KAYPUL does not yet work there: at fs the timer completes no cycle, and at sf with 0.3 V input the phases do not form, so no boost pulse reaches the multiplier (note "Clock at the skewed process corners"). At sf with 0.5 V input the clock and phases work.

Timer rate at each process corner (schematic, timer bench, except where the model bench's charge runs are named):

| Process | Temperature | 0.30 V input | 0.35 V input | 0.50 V input |
|---|---|---|---|---|
| tt | 27 C | 12.3 kHz (model bench) | 15.6 kHz | 14.9 kHz (model bench) |
| ss | 0 C | 0.89 kHz | | 1.12 kHz (model bench) |
| ff | 70 C | 115 kHz | | 176 kHz |
| sf | 0 C | 1.27 kHz, no phases | | 13.4 kHz |
| fs | 70 C | no cycle | | no cycle |

The timer rests on subthreshold leakage, so its rate, and with it the interval, moves with temperature. At typical and 0.35 V input (model, with parameters simulated from the schematics and the extracted core, `make temperature`, note "Timer rate and burst interval against temperature"):

| Temperature | Timer rate | Interval | Input power |
|---|---|---|---|
| 0 C | 4.57 kHz | 39.5 ms | 28.9 nW |
| 27 C | 15.6 kHz | 11.7 ms | 97.1 nW |
| 70 C | 66.6 kHz | 3.15 ms | 400 nW |

The specification binds the interval and the power at 27 C only.

## Operation

The timer's ramp capacitors are charged by the subthreshold leakage of a native NMOS at zero gate drive, so its rate follows the corner by the same mechanism as the trigger's idle bias and the storage load. kp_phase decodes the timer into the non-overlapping phases p1 and p2 and the boost pulses q1 and q2 inside them. kp_boost lifts q1 and q2 into the pulses a1 and a2, which drive the gates of the core's switches through small coupling capacitors. kp_core is a four-stage multiplier with 15 pF flying capacitors, whose ideal reach is five times the input.

kp_schmitt takes VH and VL from one reference through a matched divider. A large comparator sets a latch at VH and a small one clears it at VL. A power-good stage holds fire low below about 0.5 V, so a cold start never closes the switch. While fire is high kp_gate drives the tail device to a bias that holds the tail near 1 mA from VH down to VL, and the carrier reaches 200 mVpp about 30 ns after closure from the benches' 1 mV seed. The multiplier keeps pumping through the burst.

## Figures

The figures below come from the sign-off run of 2026-12-21 at commit af237f6 (`.ci/run` on a clean clone, fixed seeds), which ends SIGNOFF PASS on the two sign-off configurations and SIGNOFF OPEN on the range configuration. Every block is simulated from its schematic and the drawn core kp_boost from its extraction (capacitance only), which the Source column calls "schematic, extracted core". Model figures come from the burst model, whose parameters the model bench simulates in the same way at each corner. Mismatch is 20 samples at slow, and the mismatch column gives their least and greatest values.

| Figure | Bench | Source | Slow | Typical | Fast | Mismatch (slow) | Limit |
|---|---|---|---|---|---|---|---|
| Burst interval at 0.35 V | model | model | 168 ms | 11.7 ms | 1.73 ms | | 5 to 20 ms at typical |
| Burst interval at 0.30 / 0.50 V | model | model | 336 / 85.8 ms | 23.1 / 6.18 ms | 6.53 / 0.683 ms | | falls with input at typical |
| Average input power at 0.35 V | model | model | 8.2 nW | 97.1 nW | 854 nW | | at most 200 nW at typical |
| Energy per burst | model | model | 0.543 nJ | 0.469 nJ | 0.403 nJ | | |
| Energy per burst, model against transistors | model | model and schematic | 0.23 % | 0.59 % | 0.73 % | | at most 15 % |
| Storage capacitance | model | schematic | 1122 pF | 1000 pF | 884 pF | | |
| Timer rate at 0.35 V | model | schematic, extracted core | 1.13 kHz | 15.6 kHz | 160 kHz | | |
| Upper threshold VH (static) | burst; mismatch from the whole bench's bisection | schematic | 1.156 V | 1.163 V | 1.144 V | 1.129 to 1.173 V | |
| Storage at release (VL) | burst | schematic | 0.628 V | 0.657 V | 0.639 V | | |
| Storage at tail off (V_end) | burst | schematic | 0.606 V | 0.643 V | 0.630 V | | |
| Storage just before closure | whole | schematic, extracted core | 1.155 V | 1.166 V | 1.149 V | | at least 1.0 V |
| Storage at closure less VH | burst | schematic | -0.9 mV | 2.4 mV | 2.7 mV | | -10 to 10 mV |
| Oscillation start (closure to 200 mVpp) | burst | schematic | 46.1 ns | 29.5 ns | 28.5 ns | | at most 100 ns |
| Oscillation hold above 200 mVpp | burst | schematic | 420 ns | 457 ns | 423 ns | | at least 200 ns |
| Start, whole chain | whole | schematic, extracted core | 41.9 ns | 27.2 ns | 28.2 ns | 33.7 to 69.7 ns | at most 100 ns |
| Hold, whole chain | whole | schematic, extracted core | 423 ns | 459 ns | 423 ns | 395 to 450 ns | at least 200 ns |
| Bursts fired, whole chain | whole | schematic, extracted core | 1 | 1 | 1 | 20 of 20 | |
| Carrier | burst | schematic | 2.320 GHz | 2.437 GHz | 2.566 GHz | | 2.400 to 2.4835 GHz at typical (stretch) |
| Tail current over the hold | burst | schematic | 0.75 to 1.09 mA | 0.73 to 1.08 mA | 0.80 to 1.08 mA | | 0.6 to 1.3 mA |
| Waiting load of the burst blocks near VH | burst | schematic | 0.247 nA | 2.57 nA | 87.2 nA | | |
| Charger current over waiting load | burst | schematic | 3.97 | 7.27 | 5.40 | | at least 3 |
| Largest terminal voltage at 0.5 V input | whole | schematic, extracted core | 1.46 V | 1.39 V | 1.27 V | | at most 1.95 V |
| Storage rise in the first 20 timer periods | coldstart | schematic, extracted core | 86.3 mV | 117 mV | 143 mV | | at least 20 mV |
| Storage after 20 periods from 0.99 V | pump | schematic, extracted core | 1.014 V | 1.029 V | 1.064 V | | at least 1.0 V |
| Input dip at the clock edges | pump | schematic, extracted core | 0.6 % | 3.5 % | | | at most 5 % |

Input power is taken at the IP's vin pin, after the harvesting cell's 10 kOhm. The slow and fast columns of the model rows are printed for reference, because the specification binds the interval and power at typical only. At the fast corner the timer runs ten times faster than at typical and the interval is far below 5 ms.

The full charging interval was also run on transistors at typical with `make interval` (whole chain through two bursts and the recharge between them, schematic with the extracted core, 2026-12-21). The model agrees with it within 3 %:

| Input | Interval, transistors | Interval, model | Input power, transistors | Input power, model | Energy per burst, transistors | Energy per burst, model |
|---|---|---|---|---|---|---|
| 0.30 V | 23.66 ms | 23.15 ms | 47.1 nW | 47.5 nW | 0.471 nJ | 0.469 nJ |
| 0.35 V | 12.05 ms | 11.71 ms | 96.3 nW | 97.4 nW | 0.474 nJ | 0.469 nJ |
| 0.50 V | 6.40 ms | 6.18 ms | 238.8 nW | 240.6 nW | 0.479 nJ | 0.469 nJ |

## Plots

The plots are made by `make plots` (`tools/datasheet_plots.py`) from the model bench's and the burst bench's typical runs of the sign-off run above and from the runs of `make interval`.

Interval and input power against the cell's voltage at typical, from the model, with the full-interval runs on transistors:

![Interval and input power](img/interval_power.png)

One burst at typical from the burst bench (schematic): storage, fire, the tail current and the differential carrier, from 50 ns before closure to the tail's turn-off:

![Burst](img/burst.png)

Storage over one charging interval at typical and 0.35 V input, from the model and from the full-interval run on transistors:

![Charging](img/charging.png)

The drawn core kp_boost (`make doc/img/kp_boost_layout.png`):

![kp_boost layout](img/kp_boost_layout.png)

## Departures from the original

KAYPUL follows the architecture of the nanoradio ("Matching the power density and potentials of biological systems: a 3.1-nW, 130-mV, 0.023-mm3 pulsed 33-GHz radio transmitter in 32-nm SOI CMOS", Sections III.A and III.B). We changed the following.

- Input voltage. The original runs from 100 to 190 mV (130 mV nominal), where its 32-nm devices still switch. SKY130's lvt devices have thresholds near 0.4 V and an on/off ratio far too low at 130 mV, so KAYPUL takes 0.3 to 0.5 V from a harvesting cell behind 10 kOhm.
- Storage technology and size. The original stores 13.7 nF in deep-trench capacitors of 250 fF/um2. SKY130 has none, and two stacked MIM layers give about 4 fF/um2, so KAYPUL stores 1 nF. That still holds a burst of about 1 mA for the 200 ns that the carrier must last, because storage is allowed to droop from about 1.16 V to 0.64 V.
- The timer's leakage mechanism. The original times itself with gate leakage. The kit's models have gate tunnelling turned off, so the timer's ramps are charged by the subthreshold leakage of a native NMOS at zero gate drive. The timer then runs at about 1 kHz at slow, 16 kHz at typical and 160 kHz at fast, and the trigger's idle bias and the benches' chargers are taken from the same kind of device so that they follow it.
- Pre-boost and drivers. The original needs three stages of boosting (bootstrapped drivers and pre-boost multipliers of ten and nine capacitors) to lift 130 mV to the 850 and 900 mV that its switches need. From 0.3 V one pre-boost stage of two stacked capacitors per phase is enough to drive the core's switches through their coupling capacitors.
- Carrier frequency and coil. The original rings its 300 um loop antenna at 33 GHz with the pair's own capacitance as the tank, where the start-up current has its minimum (Section II). KAYPUL rings 2.4 GHz, in the ISM band, into a lumped 2 nH coil of Q 10 with MIM tank capacitors. The tank resistance of about 300 Ohm needs about 0.5 mA a device, which the 1 nF storage can supply. The coil is the one ideal element, because the kit has no inductor model.
- What triggers a burst. The original fires at each falling edge of its timer, and the pulse lasts until the core's capacitance has discharged. KAYPUL fires when storage reaches the Schmitt trigger's VH and stops at VL, so each burst spends the same energy and the interval is the time to harvest it.
- Interval and power. The original pulses about once a second at 3.1 nW. KAYPUL's interval at typical falls from 23 ms at 0.30 V input to 6.2 ms at 0.50 V, while the input power rises from 47 to 240 nW, and each burst holds the carrier above 200 mVpp for about 450 ns.

## Estimates and omissions

- The p-well and deep n-well junctions of the core are simulated as capacitors only. Their leakage is estimated from an operating point of each kit diode alone, 1.5 pA for a p-well and 32 pA for the deep n-well at 70 C, against the chain's hundreds of nA there.
- No noise analysis was run. ngspice's devices are silent in transient, and the benches seed the oscillator with a stated 1 mV imbalance at closure.
- The model leaves out the energy that the chain draws from the input during the burst itself (about 0.5 us of a 5 to 20 ms interval).

## Open items

These stand in `signoff/pending` and are printed by CI.

| Item | Status |
|---|---|
| ff, 70 C, 0.3 V crossing | the burst blocks' waiting load (about 82 nA through the trigger and gate, more with the pair's share) exceeds the chain's 50 nA into 1.25 V, so storage would stall under VH |
| ff, 70 C, 0.5 V with resistors and MIM high | the tail carries 0.72 mA and the carrier does not start. Three attempts on the tail start it there but miss elsewhere (note "Tail current at the passives crossings") |
| ss, 0 C, 0.3 V with resistors and MIM low | the tail peaks at 1.40 mA against the 1.3 mA ceiling. The best attempt holds it to 1.12 mA, but its floor reads 0.590 mA |
| Closure on the chain's own recharge at 0.5 V | storage closes 13.8 mV above VH against the plan's 10 mV. The best of three attempts, a slope capacitor into the comparator, closes 2.1 mV above VH on a stand-in but is not in the tree (note "Closure at the 0.5 V recharge rate: attempts") |
| Operating point by source stepping | when ngspice finds the operating point by source stepping, the transient keeps about gmin from every node to ground. The trigger's divider runs on about 30 pA at slow and sags under it, so VH rises and at slow the trigger can fail to fire. A behavioural source that reads storage does not cause it. Which benches' runs fall back to it is in `signoff/pending` |
| Skewed process corners | at fs, 70 C the timer completes no cycle and at sf, 0 C with 0.3 V input no phase forms; eight attempts are recorded (note "Clock at the skewed process corners") |
| Whole bench | its threshold search at fast lands about 20 mV under the static threshold, and the device stress at the flip comes from a node that rings; neither has been mended |

The stretch row burst_0v25 is missed: at 0.25 V input storage falls from just under VH, because near VH the chain delivers less than the burst blocks draw, and it stands in `signoff/pending` too.
