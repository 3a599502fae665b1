# KAYPUL

KAYPUL is a burst-beacon IP for a self-powered sensor tag in SKY130. A harvesting cell of 0.3 to 0.5 V behind 10 kOhm charges 1 nF of MIM storage through a four-stage Dickson multiplier whose NMOS switches are driven by a bootstrapped pre-boost multiplier. A leakage-current timer clocks both multipliers. When storage reaches the upper threshold of a latched Schmitt trigger, a gating switch lets a weak-inversion cross-coupled NMOS oscillator ring a 2.4 GHz burst into a 2 nH coil of Q 10, until storage has fallen to the lower threshold. The interval between bursts reports the harvested power.

Every block is a hand-written SPICE subcircuit on the kit's devices. The coil is the only ideal element, because the kit has no inductor model. The drawn core kp_boost (bootstrapped drivers and pre-boost) is laid out by one Magic script, and every bench simulates its extraction.

## Block diagram

```
harvester --10k--> VIN --+-- kp_decap (500 pF)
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

RESULTS_TABLE

## Commands

```
make whole    # the whole chain at the typical corner, with its figures
make check    # the tests, the drawn core, then signoff run on each configuration in signoff/
make layout   # the drawn core alone, build/layout/kp_boost.gds
```

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Magic and KLayout, and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages in a virtual environment under `build/` and runs `make check`.

## Drawn core

![kp_boost layout](doc/img/kp_boost_layout.png)

kp_boost is one row of 26 transistors over a channel of metal1 tracks, one for each net, with the twelve MIM units below it (`layout/kp_boost.tcl`, drawn from the kit's device generators). Phase 2 is the mirror image of phase 1 about the vertical axis. Each lift and stack capacitor is split into an m3_1 unit in the upper row and an m3_2 unit in the lower row, placed point-symmetric about the centre, so each capacitor shares its centroid with its partner of the other phase. The picture is made by `make doc/img/kp_boost_layout.png` (`tools/layout_png.py` in KLayout) from the built GDS. `signoff/boost.toml` holds the core's DRC (KLayout deck and Magic), LVS, and the row vst_reach.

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
| whole | benches/whole.sp | whole chain: threshold bisection, a pumping record from 5 mV below the threshold with the latch set low, and the burst record at about 9 ps steps |
| burst | benches/burst.sp | storage, Schmitt trigger, gate, oscillator and coil, preset 2 mV below VH with the latch low and charged at the chain's rate by a leakage-based charger |
| charge | benches/charge.sp | the burst blocks charged from empty storage by the same charger until they fire |
| coldstart | benches/coldstart.sp | whole chain from empty storage for 20 timer periods |
| timer | benches/timer.sp | timer and phases from power-up, run length from a measured period |
| pump | benches/pump.sp | the chain's own timer and phases driving the drawn core and the core multiplier, storage preset at 0.99 V, 20 counted timer periods, then the current into 1.25 V |
| devices | benches/devices.sp | on and off current of each device flavour at 0.3 V |

Figures that the benches take from waveforms come from two scripts of ours, each with its own tests under `tests/`: `tools/vstress.py` gives the largest voltage across any terminal pair of any kit device (bulk included), and `tools/burstmeas.py` gives fired, the oscillation start, hold, carrier and the time points per carrier period. `tools/opcheck.py` voids a run whose operating point fell back to a transient one. The planted faults are patches under `tests/faults/`, entered as `[[fault]]` in the configurations. The crossings of the specification's ranges were run once outside CI with `doc/crossings/crossings.toml` (see `doc/notes/crossings.md`).

## Departures from the plan

- The p-well and deep n-well junction diodes of the core are simulated as their capacitance only, because the kit's diode models carry a series resistance so small that ngspice loses current balance at the nanoampere level. See `doc/notes/core-well-diodes.md`.
- The timer and the Schmitt trigger's idle bias rest on subthreshold leakage of nfet_05v0_nvt at Vgs = 0, because the kit's models have gate tunnelling turned off.
- The pre-boost refills each stack top through an lvt PMOS gated from its own stack, not through NMOS gated by the other phase's pulse, because that pulse never formed at the fast corner with a low input (`doc/notes/boost-start-low-input.md`).
- A whole-chain run takes 6 to 8 CPU minutes, not the plan's 3, because the burst is integrated at about 9 ps steps with every block in the circuit.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and of the first landing's review, and what covers each.
- `doc/notes/`: one note per design failure met, with its cause and fix, the device table at 0.3 V, and the crossing runs.
