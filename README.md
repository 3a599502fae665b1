# KAYPUL

KAYPUL is a burst-beacon IP for a self-powered sensor tag in SKY130. A harvesting cell of 0.3 to 0.5 V behind 10 kOhm charges 1 nF of MIM storage through a four-stage Dickson multiplier whose NMOS switches are driven by a bootstrapped pre-boost multiplier. A leakage-current timer clocks both multipliers. When storage reaches the upper threshold of a Schmitt trigger, a gating switch lets a weak-inversion cross-coupled NMOS oscillator ring a 2.4 GHz burst into a 2 nH coil of Q 10, until storage has fallen to the lower threshold. The interval between bursts reports the harvested power.

Every block is a hand-written SPICE subcircuit on the kit's devices. The coil is the only ideal element, because the kit has no inductor model.

## Block diagram

```
harvester --10k--> VIN --+-- kp_decap (500 pF)
                         |
                         +-- kp_timer --ck--> kp_phase --p1,p2--------------------------+
                         |                        |                                     |
                         |                        +--q1,q2--> kp_boost                  |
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

All figures come from the schematic (every block as SPICE transistors, no layout extracted), in the `signoff run signoff/kaypul.toml` of 2026-12-20 that CI repeats. Typical is tt, 0.35 V, 27 C, slow is ss, 0.3 V, 0 C, and fast is ff, 0.5 V, 70 C. The verdict is SIGNOFF OPEN, with every unmet row in `signoff/pending`.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| bursts_typical | whole.fired | at least 1 | 1 | | | met |
| bursts | whole.fired | at least 1 | 1 | 0 | void | open |
| vst_at_fire | whole.vst_fire | at least 1.0 V | 1.039 V | none | void | open |
| osc_start | burst.t_start | at most 100 ns | 60.7 ns | no burst | none | open |
| osc_hold | burst.t_hold | at least 200 ns | 519 ns | no burst | none | open |
| stress_0v5 | whole.v_stress at 0.5 V | at most 1.95 V | 2.15 V | 1.33 V | void | open |
| mc_fires, mc_osc_start, mc_osc_hold | whole, 20 samples | as above | | 0 of 20 fire | | open |
| timer_start | timer.start_periods | at most 3 | 0.26 | 0.01 | 1.46 | met |
| chain_start | coldstart.vst_gain | at least 20 mV | 79.2 mV | 65.3 mV | 90.9 mV | met |
| chain_start_off | coldstart.gate_max | at most 0.1 V | 0.034 V | 0.007 V | 0.075 V | met |
| charge_fires | charge.fired | at least 1 | 1 | 1 | 1 | met |
| charge_vst_fire | charge.vst_fire | at least 1.0 V | 1.131 V | 1.140 V | 0.536 V | open |
| charge_gate_off | charge.gate_max_pre | at most 0.1 V | 0.048 V | 0.014 V | 0.112 V | open |
| interval_0v35, interval_monotonic, power_0v35, energy_agreement | model | | | | | not written |
| carrier_band (stretch) | burst.f_carrier | 2.400 to 2.4835 GHz | 2.452 GHz | | | met |
| start_0v25 (stretch) | coldstart.vst_gain at 0.25 V | at least 20 mV | 0.02 mV | | | missed |
| burst_0v25 (stretch) | whole.fired at 0.25 V | at least 1 | 0 | | | missed |

"Void" means that the run's operating point fell back to a transient one, which the whole bench refuses. The rows charge_fires, charge_vst_fire and charge_gate_off are the project's own. Other figures of the same run at typical: timer 17.1 kHz, 28.7 nA for the timer and phase logic, VH 1.137 V and VL 0.664 V on the burst bench, 0.99 mA average tail current, and an input dip of 3.0 % at the clock edges in the whole chain. The pump bench, which no row uses and which `signoff run` therefore skips, gave a storage gain of 1.38 mV per cycle near VH at typical with bench phases at 20 kHz (`make bench BENCH=pump`, schematic, 2026-12-20).

In the whole chain at typical the burst fired from 1.039 V, but in this run the carrier did not reach 200 mVpp before storage fell to VL. No row binds the whole chain's carrier at typical, and the burst bench at typical reaches 200 mVpp 61 ns after closure. What stops the slow and fast corners is the Schmitt trigger. At slow its output stage creeps over at sub-nA bias and flips before storage reaches its threshold (`doc/notes/schmitt-idle-drift.md`). At fast its lvt input pair conducts with no gate drive and fires at 0.54 V (`doc/notes/schmitt-low-vst-reset.md`).

## Commands

```
make whole    # the whole chain at the typical corner, with its figures
make check    # the tests, then signoff run on each configuration in signoff/
```

`make check` needs `signoff`, the sign-off command installed on this machine, and ngspice 45. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages in a virtual environment under `build/` and runs `make check`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | harvester node behind the cell's 10 kOhm, decoupled by 500 pF |
| vst | inout | storage, 1 nF of stacked MIM |
| fire | output | high during a burst, at VST level |
| outp, outn | output | oscillator drains, the coil's two ends |
| vss | supply | ground |

Block ports are those of the plan, with one change: kp_bootdrv also gives the inverted phases q1n and q2n, which kp_preboost takes in place of q1 and q2 (ports `vin b1 b2 q1n q2n a1 a2 vss`), so both share one pair of inverters. Only kp_boost sees the change.

## Benches

| Bench | Deck | What it runs |
|---|---|---|
| whole | benches/whole.sp | whole chain: threshold search, then storage preset 5 mV below it, the last timer cycles and the burst |
| burst | benches/burst.sp | storage, Schmitt trigger, gate, oscillator and coil, charged through a bench resistor until it fires |
| charge | benches/charge.sp | the burst blocks charged from empty storage with no more than the chain's current |
| coldstart | benches/coldstart.sp | whole chain from empty storage for 20 timer periods |
| timer | benches/timer.sp | timer and phases from power-up |
| pump | benches/pump.sp | drivers, pre-boost and core from bench phases, storage preset near VH |
| devices | benches/devices.sp | on and off current of each device flavour at 0.3 V |

Figures that the benches take from waveforms come from two scripts of ours, each with its own tests under `tests/`: `tools/vstress.py` gives the largest voltage across any terminal pair of any kit device (bulk included), and `tools/burstmeas.py` gives the oscillation start, hold and carrier. `tools/opcheck.py` voids a run whose operating point fell back to a transient one.

## Departures from the plan

- The p-well and deep n-well junction diodes of the core are simulated as their capacitance only, because the kit's diode models carry a series resistance so small that ngspice loses current balance at the nanoampere level. See `doc/notes/core-well-diodes.md`.
- The timer and the Schmitt trigger's idle bias rest on subthreshold leakage of nfet_05v0_nvt at Vgs = 0, because the kit's models have gate tunnelling turned off.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and what covers each.
- `doc/notes/`: one note per design failure met, with its cause and fix, and the device table at 0.3 V.
