# Charge bench: charger and the slow corner

The charge bench used to choose the chain's current by temperature, so a crossing such as ss at 70 C took the fast corner's 440 nA. Its charger now scales the off current of a bench nfet_05v0_nvt at Vgs = 0 and Vds = VIN, the element that sets the timer. The same current also sets the packet rate. Both were calibrated once at typical, to 19 nA at 1.15 V (80 % of the pump bench's 23.7 nA) and 17.2 kHz.

| Corner | Charger at VH (nA) | Pump bench (nA) | Packet rate (kHz) | Timer (kHz) |
|---|---|---|---|---|
| typical | 18.6 | 23.7 | 17.2 | 17.2 |
| slow | 0.98 | 0.58 | 1.5 | 1.02 |
| fast | 463 | 548 | 188 | 178 |

At slow the charger delivers about 1.7 times the pump bench's figure, because the multiplier's switches lose more drive at 0.3 V than the leakage element loses current.

## Slow corner

Charged from empty at slow, storage reached 1.362 V without firing (`signoff sim signoff/kaypul.toml charge --corner slow --samples 0`, schematic, 2026-12-20). At the end of that run n3, and with it the tap, sat at 0.088 V where the divider gives 0.292 V, so the comparator still saw the tap below ref (0.242 V). The same trigger finds VH = 1.158 V at slow in the burst bench, whose probe starts from an operating point at 1.1 V. The difference is the start from `uic`, and the cause is not found yet.
