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

RESULTS_TABLE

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
