# Burst bench: threshold, pacing and step control

The burst bench presets storage 2 mV below the static VH with the latch low and charges it with a bench copy of the timer's leakage element, scaled to 19 nA at 1.15 V at typical. Closure is the tail's gate crossing half its final value, and storage just before it is printed as vst_close beside vh. Everything below was run on the schematic on 2026-12-20, with `signoff sim signoff/kaypul.toml burst --corner CORNER --samples 0` or the same deck in plain ngspice.

## Static thresholds

- Under signoff's `ngbehavior=hsa`, `meas dc` reported the wrong sweep value (0.6985 V for a crossing at 1.1665 V). The sweep points themselves did not follow a branch either: in a 50 mV sweep of the trigger alone at fast, fire was high at 0.75, 0.85 and 0.9 V and low at 0.8 and 0.95 to 1.1 V. A DC sweep therefore can't show the hysteresis under signoff.
- VH now comes from a second copy of the trigger on its own source. It climbs from 1.10 to 1.25 V at 0.5 mV/ms, half the chain's rate at slow, and is parked at 0 V for the burst run. A first climb at 20 mV/ms read 9 mV high at slow, so the preset landed above the threshold and the trigger fired at once.
- A falling ramp on the same copy released at 0.60 to 0.78 V inside the bench, depending on the run, while the trigger alone releases at 0.69 V on the same waveform. The cause is not found, so the bench prints no static VL. It prints vl, the storage voltage where fire falls.

## Pacing by a repeated run

The plan paces the burst's steps with breakpoints in a second run from just before the first run's closure. We tried this with edges every 25 ps from 100 ns before the first run's flip. The second run flipped 317 ns later than the first, because the latch's regeneration starts at nanoamperes and magnifies the small differences that the new steps make. Each edge also costs about four steps, because ngspice restarts at a tenth of the gap after a breakpoint, so the burst took 160 steps a carrier period and 99 s at typical.

## Step control in one run

The bench now uses the whole bench's scheme within a single run. An XSPICE square source lays 8 ps breakpoints from the flip of fire until the tail's gate passes 0.15 V, and a 7.9 GHz tone on an isolated 100 Ohm and 10 nF fades in on the gate and holds the step from there on. Two faults were met on the way:

- With 1 Ohm and 1 pF the step control ignored the tone entirely once it faded in, and with 1 kOhm and 1 pF it caught it only after 15 ns. Without the pacing breakpoints a tone is found only if the step is already short when it starts.
- The tone's fade is a sigmoid of the gate, which leaves about 1 mV of tone with the gate low. That alone held the steps near a picosecond through the probe's 26 ms ramp, and the run did not end. The fade is now clipped to zero below 0.1 % of full.

The run ends 50 ns after fire falls. A bench integrator that only rises records that fire has been high, and a 1 V/us ramp then starts once fire is low again. The whole bench's latch with feedback (1.5 MOhm on 10 fF) was tried first. At the slow corner's 40 us steps trapezoidal integration rang on that node, the latch set itself, and the run stopped at 3.15 ms with fire still low. burstmeas gives t_start, t_hold, f_carrier and steps_per_cycle from the written record. At typical it found 54 steps per carrier period at the fewest.
