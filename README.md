# KAYPUL

KAYPUL is a burst-beacon IP for a self-powered sensor tag in SKY130. A harvesting cell of 0.3 to 0.5 V behind 10 kOhm charges 1 nF of MIM storage through a four-stage Dickson multiplier whose NMOS switches are driven by a bootstrapped pre-boost multiplier. A leakage-current timer clocks both multipliers. When storage reaches the upper threshold of a latched Schmitt trigger, a gating switch lets a weak-inversion cross-coupled NMOS oscillator ring a 2.4 GHz burst into a 2 nH coil of Q 10, until storage has fallen to the lower threshold. The interval between bursts reports the harvested power.

Every block is a hand-written SPICE subcircuit on the kit's devices. The coil is the only ideal element, because the kit has no inductor model. The drawn core kp_boost (bootstrapped drivers and pre-boost) is laid out by one Magic script, and every bench simulates its extraction.

## Block diagram

```
harvester --10k--> VIN --+-- kp_decap (700 pF)
                         |
                         +-- kp_timer --ck--> kp_phase --p1,p2--------------------------+
                         |                        |                                     |
                         |                        +--q1,q2--> kp_boost (drawn)          |
                         |                                    kp_bootdrv --b1,b2,q1n,q2n|
                         |                                    kp_preboost --a1,a2--+    |
                         |                                                         |    |
                         +----------------------------------------------------> kp_core
                                                                                   |
                                                                      VST ---------+--- kp_storage (1 nF)
                                                                       |
                                kp_schmitt --fire,ref--> kp_gate --tail--+
                                                                         |
                                            kp_coil (centre tap on VST) -- kp_osc
```

## Results

All figures come from the `signoff run` of 2026-12-21 on each configuration at commit af237f6 (`.ci/run` on a clean clone with an empty HOME, fixed seeds, nothing else running on the machine). Every block is simulated from its schematic, except the drawn core kp_boost, which every bench simulates from its Magic extraction (capacitance only). The model rows come from the burst model, whose parameters the model bench simulates in the same way at each corner. Typical is tt, 0.35 V, 27 C, slow is ss, 0.3 V, 0 C with resistors and MIM high, and fast is ff, 0.5 V, 70 C with resistors and MIM low. `signoff/boost.toml` and `signoff/kaypul.toml` both end SIGNOFF PASS, and `signoff/range.toml` ends SIGNOFF OPEN with its five rows in `signoff/pending` (see The skewed process corners below). The datasheet (`doc/datasheet.md`) gives the figures with their plots.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| bursts_typical, bursts | whole.fired | at least 1 | 1 | 1 | 1 | met |
| vst_at_fire | whole.vst_fire | at least 1.0 V | 1.166 V | 1.155 V | 1.149 V | met |
| osc_start | burst.t_start | at most 100 ns | 29.5 ns | 46.1 ns | 28.5 ns | met |
| osc_hold | burst.t_hold | at least 200 ns | 457 ns | 420 ns | 423 ns | met |
| stress_0v5 | whole.v_stress at 0.5 V | at most 1.95 V | 1.39 V | 1.46 V | 1.27 V | met |
| mc_fires | whole.fired, 20 samples at slow | at least 1 | | 20 of 20 fire | | met |
| mc_osc_start | whole.t_start, 20 samples | at most 100 ns | | 33.7 to 69.7 ns | | met |
| mc_osc_hold | whole.t_hold, 20 samples | at least 200 ns | | 395 to 450 ns | | met |
| timer_start | timer.start_periods | at most 3 | 0.16 | 0.016 | 1.43 | met |
| chain_start | coldstart.vst_gain | at least 20 mV | 117 mV | 86.3 mV | 143 mV | met |
| chain_start_off | coldstart.gate_max | at most 0.1 V | 0.001 V | 0.0001 V | 0.020 V | met |
| vst_reach (drawn core) | pump.vst_end | at least 1.0 V | 1.029 V | 1.014 V | 1.064 V | met |
| interval_0v35 | model.interval at 0.35 V | 5 to 20 ms | 11.7 ms | | | met |
| interval_monotonic | model.rises, 0.30 to 0.50 V | at most 0 | 0 | | | met |
| power_0v35 | model.power at 0.35 V | at most 200 nW | 97.1 nW | | | met |
| energy_agreement | model.energy_err | at most 15 % | 0.59 % | 0.23 % | 0.73 % | met |
| carrier_band (stretch) | burst.f_carrier | 2.400 to 2.4835 GHz | 2.437 GHz | | | met |
| start_0v25 (stretch) | coldstart.vst_gain at 0.25 V | at least 20 mV | 56.5 mV | | | met |
| burst_0v25 (stretch) | whole.fired at 0.25 V | at least 1 | 0 | | | missed |

The project's own rows:

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| whole_osc_start | whole.t_start | at most 100 ns | 27.2 ns | 41.9 ns | 27.8 ns | met |
| whole_osc_hold | whole.t_hold | at least 200 ns | 459 ns | 424 ns | 424 ns | met |
| whole_burst_steps | whole.steps_per_cycle | at least 40 | 46.1 | 48.6 | 43.6 | met |
| burst_steps | burst.steps_per_cycle | at least 40 | 54.3 | 57.2 | 51.6 | met |
| closure_at_vh | burst.vst_close_less_vh_mv | -10 to 10 mV | 2.36 mV | -0.95 mV | 2.71 mV | met |
| tail_ceiling | burst.i_tail_max_ma | at most 1.3 mA | 1.08 mA | 1.09 mA | 1.08 mA | met |
| tail_floor | burst.i_tail_min_ma | at least 0.6 mA | 0.73 mA | 0.75 mA | 0.80 mA | met |
| burst_load_ratio | burst.charge_ratio | at least 3 | 7.27 | 3.97 | 5.40 | met |
| charge_fires | charge.fired | at least 1 | 1 | 1 | 1 | met |
| charge_vst_fire | charge.vst_fire | at least 1.0 V | 1.167 V | 1.156 V | 1.150 V | met |
| charge_gate_off | charge.gate_max_pre | at most 0.1 V | 0.001 V | 0.0001 V | 0.021 V | met |
| charge_load_ratio | charge.charge_ratio | at least 3 | 6.75 | 3.75 | 5.11 | met |
| chain_start_0v30 | coldstart.vst_gain at 0.30 V | at least 20 mV | 99.2 mV | 86.3 mV | 78.9 mV | met |
| pump_gain_0v30 | pump.dv_cycle_mv at 0.30 V | at least 0.5 mV | 1.99 mV | 1.97 mV | 1.43 mV | met |
| input_dip | pump.vin_dip_pct | at most 5 % | 3.5 % | 0.6 % | | met |
| phase_gap | timer.gap_pct | at least 5 % | 13.0 % | 17.2 % | 12.5 % | met |
| phase_gap_0v30 | timer.gap_pct at 0.30 V | at least 5 % | 12.8 % | 17.2 % | 10.2 % | met |
| phase_gap_mc | timer.gap_pct, 20 samples at fast and at slow | at least 5 % | | 10.4 to 21.2 % | 9.4 to 14.1 % | met |
| timer_rate_fast | timer.f_ck_khz at 0.30 and 0.50 V | at most 200 kHz | | | 115 and 176 kHz | met |

Every row of the three corners is met, and so are the model's. The storage load rows divide the charger's current by the whole waiting load of the burst blocks, read with storage held 20 mV under VH, where the trigger waits. That load counts the pair's and tail's current through the coil's centre tap (note "Burst bench: tail turn-off and the storage it leaves"), so the ratios are 3.97 and 3.75 at slow. Under mismatch the trigger's VH spans 1.129 to 1.173 V over the 20 slow samples.

The crossings, run once outside CI, are in the note "Crossings of the specification's ranges". At ff, 70 C, 0.3 V the burst blocks' load exceeds the chain's current, at ff with resistors and MIM high the carrier does not start, and at ss with them low the tail peaks at 1.40 mA. On the chain's own recharge at 0.5 V input storage closes 13.8 mV above VH, against the plan's 10 mV. Each of these misses has three or more recorded attempts (notes "Tail current at the passives crossings", "Closure at the 0.5 V recharge rate: attempts" and "Burst: tail bias during the droop"), and the best of them stand beside each row in `signoff/pending`. That list also holds two findings on the whole bench (its threshold search at fast and the device stress at the flip, third round of the note "Whole bench: run time against the CI budget"), and a drift of the trigger's divider in ngspice after an operating point found by source stepping: the transient then keeps about gmin from every node to ground, which the divider's 30 pA at slow can't carry, so VH rises. Finding the operating point at 0 V input and ramping the cell up afterwards avoids it. In the logs of the clean-clone CI run of 633688c, one of 526 operating points came from source stepping, the last step of the whole bench's threshold search in slow mismatch sample 8, and that step fired. The interval bench and the crossing runs, outside CI, were not checked. The burst bench's start, which two netlists of those attempts showed to be fragile, is mended (note "Burst bench: start of the burst run").

The model agrees with the full charging interval on transistors (`make interval`, typical, outside CI) within 3 %:

| Input | Interval, transistors | Interval, model | Input power, transistors | Input power, model | Energy per burst, transistors | Energy per burst, model |
|---|---|---|---|---|---|---|
| 0.30 V | 23.66 ms | 23.15 ms | 47.1 nW | 47.5 nW | 0.471 nJ | 0.469 nJ |
| 0.35 V | 12.05 ms | 11.71 ms | 96.3 nW | 97.4 nW | 0.474 nJ | 0.469 nJ |
| 0.50 V | 6.40 ms | 6.18 ms | 238.8 nW | 240.6 nW | 0.479 nJ | 0.469 nJ |

### The skewed process corners

`signoff/range.toml` runs the timer, the cold start and the pump at the kit's sf and fs process corners, where the lvt PMOS and NMOS move in opposite directions, each at the temperature that stresses the clock most (sf at 0 C, fs at 70 C) with 0.3 and 0.5 V input. The clock does not work there yet. At fs the timer's ramp precharge leaks more than its native ramp current, so the timer completes no cycle, and at sf with 0.3 V input the phase pre-drivers' native pull-downs hold p1 near 0.1 V, so no boost pulse forms. All five rows stand in `signoff/pending`:

| Row | Figure | Limit | sf, 0 C, 0.3 V | sf, 0 C, 0.5 V | fs, 70 C, 0.3 V | fs, 70 C, 0.5 V |
|---|---|---|---|---|---|---|
| range_timer_start | timer.start_periods | at most 3 | 0.039 | 0.19 | no cycle | no cycle |
| range_phase_gap | timer.gap_pct | at least 5 % | no phases | 11.8 % | no cycle | no cycle |
| range_timer_rate | timer.f_ck_khz | at most 200 kHz | 1.27 kHz | 13.4 kHz | no cycle | no cycle |
| range_chain_start_0v30 | coldstart.vst_gain | at least 20 mV | 0.06 mV | | no cycle | |
| range_pump_gain_0v30 | pump.dv_cycle_mv | at least 0.5 mV | no value (no boost edges; the bench prints -0.002 mV) | | no cycle | |

Eight attempts at a timer and phases for all five process corners are recorded in the note "Clock at the skewed process corners". The best of them met the phase gap at all five corners with 0.3 and 0.5 V input, but it slowed the slow corner's clock by a third or more, which cuts the chain's current against the trigger's load, and it lost phase edges in most of the slow mismatch samples, so none is in the tree. The note gives the device figures that bound such a clock. The timer bench's 20 mismatch samples at fast and at slow (row `phase_gap_mc`) lost q1 in one slow sample of the landed kp_phase, which is mended (note "Phase sense under mismatch at slow").

### CI time

The clean-clone `.ci/run` of commit af237f6 took 19 minutes 58 seconds and 137 CPU minutes (user plus system) on this 8-core machine with nothing else running. The landed commit 60ef68e took 25 minutes 49 seconds and 177 CPU minutes there on the same day, also alone. The range configuration and the timer's mismatch samples add about 8 CPU minutes, and the whole bench now integrates the stretch before the flip once and ends a run that cannot fire early, which saves more than that (third round of the note "Whole bench: run time against the CI budget"). A second clean-clone run, of commit 3d0cf52, which after af237f6 changes only a text helper of the temperature report, the documents and `signoff/pending`, took 19 minutes 36 seconds and 135 CPU minutes on the same machine, also alone, and every row's figure was the same. On 2026-12-22, on the same machine and alone each time, the landed commit 633688c took 18 minutes 48 seconds and 130 CPU minutes, and commit b6b1da1, which after it changes only the documents and `signoff/pending`, took 21 minutes 36 seconds and 148 CPU minutes (a clean clone beside the shared lock), with every figure of the three configurations the same. The same circuits thus vary by about 14 % in CPU time from run to run. Other machines and loads have taken up to four times as long for the same CI.

Other figures of the same run: the timer runs at 15.6 kHz at typical and 0.35 V, the whole chain's carrier is 2.431 GHz at typical (2.313 GHz at slow, 2.557 GHz at fast), and the drawn core covers 20,900 um2. The input dips 3.0 % at the clock edges in the whole chain at typical. The timer rate and the model's interval move with temperature: at typical and 0.35 V input the timer runs at 4.57, 15.6 and 66.6 kHz at 0, 27 and 70 C, and the interval is 39.5, 11.7 and 3.15 ms (note "Timer rate and burst interval against temperature", `make temperature`, model).

## Commands

```
make whole    # the whole chain at the typical corner, with its figures
make test     # the tests of our scripts and of the model
make check    # the tests, the drawn core, then signoff run on each configuration in signoff/
make layout   # the drawn core alone, build/layout/kp_boost.gds
make interval # full charging intervals on transistors at typical, outside CI, and their note
make temperature # timer rate, interval and input power at 0, 27 and 70 C at typical, outside CI, and their note
make plots    # the datasheet's plots from the runs under build/
```

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Magic and KLayout, and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest) in a virtual environment under `build/` and runs `make check` with it first on the PATH, which the model bench needs, because the machine's own Python has no scipy.

## Drawn core

![kp_boost layout](doc/img/kp_boost_layout.png)

kp_boost is one row of 26 transistors over a channel of metal1 tracks, one for each net, with the twelve MIM units below it (`layout/kp_boost.tcl`, drawn from the kit's device generators). Phase 2 is the mirror image of phase 1 about the vertical axis. Each lift and stack capacitor is split into an m3_1 unit in the upper row and an m3_2 unit in the lower row, placed point-symmetric about the centre, so each capacitor shares its centroid with its partner of the other phase. The picture is made by `make doc/img/kp_boost_layout.png` (`tools/layout_png.py` in KLayout) from the built GDS. `signoff/boost.toml` holds the core's DRC (KLayout deck and Magic), LVS, and the row vst_reach.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | harvester node behind the cell's 10 kOhm, decoupled by 700 pF |
| vst | inout | storage, 1 nF of stacked MIM |
| fire | output | high during a burst, at VST level |
| outp, outn | output | oscillator drains, the coil's two ends |
| vss | supply | ground |

Block ports are those of the plan, with one change: kp_bootdrv also gives the inverted phases q1n and q2n, which kp_preboost takes in place of q1 and q2 (ports `vin b1 b2 q1n q2n a1 a2 vss`), so both share one pair of inverters. Only kp_boost sees the change.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| whole | benches/whole.sp | whole chain: threshold bisection, then one run from 2 mV below the threshold with the latch set low that writes the pumping record at the flip and goes on through the burst at about 9 ps steps |
| burst | benches/burst.sp | storage, Schmitt trigger, gate, oscillator and coil, preset 20 mV below VH with the latch low and charged at the chain's rate by a leakage-based charger |
| charge | benches/charge.sp | the burst blocks charged from empty storage by the same charger until they fire |
| coldstart | benches/coldstart.sp | whole chain from empty storage for 20 timer periods |
| timer | benches/timer.sp | timer and phases from power-up, run length from a measured period, with 20 mismatch samples at fast and at slow |
| pump | benches/pump.sp | the chain's own timer and phases driving the drawn core and the core multiplier, storage preset at 0.99 V, 20 counted timer periods, then the current into 1.25 V |
| model | model/bench.py | command bench: charge into storage and energy at the input pin per timer cycle, storage held at 0.60 to 1.30 V, for inputs of 0.30 to 0.50 V (benches/model_charge.sp), one burst (benches/burst.sp) and the storage capacitance (benches/model_storage.sp), then the burst model |
| interval | benches/interval.sp | whole chain from 2 mV under VH through two bursts and the full recharge between them, at typical for 0.30, 0.35 and 0.50 V input, outside CI (`make interval`) |
| devices | benches/devices.sp | on and off current of each device flavour at 0.3 V |

Figures that the benches take from waveforms come from two scripts of ours, each with its own tests under `tests/`: `tools/vstress.py` gives the largest voltage across any terminal pair of any kit device (bulk included), and `tools/burstmeas.py` gives fired, the oscillation start, hold, carrier and the time points per carrier period. `tools/opcheck.py` voids a run whose operating point fell back to a transient one. The planted faults are patches under `tests/faults/`, entered as `[[fault]]` in the configurations. `signoff/range.toml` runs the timer, cold start and pump benches at the sf and fs process corners. The crossings of the specification's ranges were run once outside CI with `doc/crossings/crossings.toml` (see the note "Crossings of the specification's ranges").

## Departures from the plan

- The p-well and deep n-well junction diodes of the core are simulated as their capacitance only, because the kit's diode models carry a series resistance so small that ngspice loses current balance at the nanoampere level. See the note "Core p-well diodes break the current balance".
- The timer and the Schmitt trigger's idle bias rest on subthreshold leakage of nfet_05v0_nvt at Vgs = 0, because the kit's models have gate tunnelling turned off.
- The pre-boost refills each stack top through an lvt PMOS gated from its own stack, not through NMOS gated by the other phase's pulse, because that pulse never formed at the fast corner with a low input (note "Boost start at low input").
- The flying capacitors of kp_core are 15 pF, not 10 pF, and kp_decap is 700 pF, not 500 pF. At ff, 70 C and 0.3 V input the chain's reach is so close to VH that its current there rests on the flying capacitors alone, and the larger decap holds the larger transfers to the input dip's budget (notes "Core current at ff, 70 C and 0.3 V input" and "Input dip at the transfers").
- The Schmitt trigger has two comparators on its one reference and divider: a large one sets the latch at VH, because an offset there appears 14/3 times larger at VH, and a small one clears it at VL quickly (note "Schmitt trigger: threshold spread under mismatch").
- The model bench's charge runs hold storage with a bench source at eight levels and integrate with Gear's method, because with the trapezoidal rule the core's well capacitance between the held storage and ground rang and corrupted the charge per cycle (note "Model charge bench: ringing in the held storage"). Each level settles for four and a half timer cycles, so a run is 60 cycles and not the 45 first budgeted.
- The model bench takes about 9 CPU minutes a corner on this machine (26 for the three temperatures of `make temperature`) against the plan's 10 at typical and 2 elsewhere, because every corner simulates the full input grid and one burst.

## Model

The burst model (`model/kaypul_model.py`) charges storage from V_end to VH with the charge that the multiplier delivers per timer cycle, less the burst blocks' waiting load, and adds the burst. Its energy per burst is 0.5 C (VH^2 - V_end^2), and its input power is the energy taken at the vin pin over one interval divided by the interval. The model bench (`model/bench.py`) simulates every parameter at the corner in its own run folders and then prints interval, rises, power and energy_err. A planted fault (`tests/faults/model_timer_cap_decimal.patch`, a timer capacitor drawn ten times too wide) moves the interval at 0.35 V to 35.8 ms, out of its row.

## Documents

- `doc/datasheet.md`: pins, operating conditions, the figures at the three corners and under mismatch, the plots, and the departures from the original design.

- `doc/design_review.rst`: the findings of the plan's reviews and of the reviews of the first and second landings, and what covers each.
- `doc/notes/`: one note per design failure met, with its cause and fix, the device table at 0.3 V, and the crossing runs.
