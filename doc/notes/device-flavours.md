# Device flavours at 0.3 V

The deck `benches/devices.sp` (bench `devices`) biases one device of each flavour at |Vgs| = |Vds| = 0.3 V (on) and at Vgs = 0 with |Vds| = 0.3 V (off), with gmin lowered to 1e-15 S so that the floor does not hide the leakage. Sizes are W/L = 1/0.5 um, except nfet_05v0_nvt at 1/0.9 um. The table was made with `signoff sim signoff/kaypul.toml devices --corner CORNER` at the three corners of the specification (typical tt 27 C, slow ss 0 C, fast ff 70 C). Currents are in nA for one um of width.

| Device | On, typical | On, slow | On, fast | Off, typical | Off, slow | Off, fast |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.20 | 0.030 | 1.66 | 9e-5 | 6e-6 | 2e-3 |
| nfet_01v8_lvt | 2.1 | 0.30 | 15.7 | 5e-4 | 3e-5 | 0.012 |
| nfet_03v3_nvt | 44000 | 35000 | 52000 | 9200 | 3500 | 19000 |
| nfet_05v0_nvt | 5500 | 3200 | 7900 | 13.8 | 1.7 | 114 |
| nfet_g5v0d10v5 | 0.11 | 0.008 | 1.8 | 9e-4 | 4e-5 | 0.026 |
| pfet_01v8 | 2e-4 | 7e-6 | 8e-3 | 1e-6 | 3e-7 | 1e-4 |
| pfet_01v8_lvt | 84 | 2.9 | 920 | 0.12 | 6e-4 | 13.8 |
| pfet_01v8_hvt | 8e-6 | 4e-7 | 9e-4 | 1e-6 | 3e-7 | 1e-4 |
| pfet_g5v0d10v5 | 1e-3 | 2e-5 | 0.08 | 2e-6 | 3e-7 | 2e-4 |

What we take from it:

- pfet_01v8_lvt is the only PMOS that conducts at 0.3 V. The standard and high-threshold PMOS are off, so a gate built on them at VIN does not switch.
- nfet_01v8_lvt conducts 40 times less than pfet_01v8_lvt of the same size at typical (10 times at slow, 60 times at fast), so an inverter at VIN needs a much wider NMOS. A ratio set at typical moves the trip point but keeps the gate switching at both extremes.
- nfet_05v0_nvt at Vgs = 0 is a leakage element of about 14 nA/um that falls 8 times to the slow corner and rises 8 times to the fast one. That spread is far smaller than the 200-fold fall of pfet_01v8_lvt's leakage, so the timer and the Schmitt trigger's idle bias rest on it.
- nfet_03v3_nvt is on at Vgs = 0 and is useless as a leakage element.
