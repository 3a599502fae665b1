# Charge bench: charger and the slow corner

The charge bench used to choose the chain's current by temperature, so a crossing such as ss at 70 C took the fast corner's 440 nA. Its charger now scales the off current of a bench nfet_05v0_nvt at Vgs = 0 and Vds = VIN, the element that sets the timer. The same current also sets the packet rate. Both were calibrated once at typical, to 19 nA at 1.15 V (80 % of the pump bench's 23.7 nA) and 17.2 kHz.

| Corner | Charger at VH (nA) | Pump bench (nA) | Packet rate (kHz) | Timer (kHz) |
|---|---|---|---|---|
| typical | 18.6 | 23.7 | 17.2 | 17.2 |
| slow | 0.98 | 0.58 | 1.5 | 1.02 |
| fast | 463 | 548 | 188 | 178 |

At slow the charger delivers about 1.7 times the pump bench's figure, because the multiplier's switches lose more drive at 0.3 V than the leakage element loses current.

## Slow corner

Charged from empty at slow, storage reached 1.362 V without firing (`signoff sim signoff/kaypul.toml charge --corner slow --samples 0`, schematic, 2026-12-20). At the end of that run n3, and with it the tap, sat at 0.088 V where the divider gives 0.292 V, so the comparator still saw the tap below ref (0.242 V).

The cause is in the bench. It runs `op` to find the packet rate and then starts the transient with `uic`. After that operating point the divider's inner nodes did not start from zero with the rest, and at the slow corner the string carries too little current to correct them. In plain ngspice on the same deck with only the trigger and storage, n7 read 0.010 V and n13 0.061 V at VST = 0.1 V, against 0.050 and 0.093 V for an even split. The divider alone, and the whole trigger on a voltage ramp, split evenly. Without the `op`, or with a `reset` between it and the transient, the trigger alone split evenly as well.

The bench now resets the circuit after the operating point. With it the slow corner fires at 1.157 V after 0.635 s, and the tail gate stays at 36 uV before firing (same command, 2026-12-20).
