# Burst: tail bias during the droop

The tail gate is driven from a replica of the tail fed by a self-biased (beta-multiplier) reference that is powered only while fire is high. Two earlier versions failed in ways worth remembering.

- A capacitor from the buffer to the PMOS gate node (np) kicked the reference out of its zero state reliably. Once running, np has to follow VST down at about 1 mV/ns, and the kick capacitor then drew about 2 uA from the 6 uA branch. The tail current fell by half over the droop. We replaced it with a start-up path that conducts only until the replica gate (bias) rises.
- With the header and the mirror in pfet_01v8, the header dropped 0.18 V near VL and the output mirror left saturation.

In the first cut the tail current still fell below VST = 0.85 V (0.60 mA at VL against 1.28 mA at VH, typical). The reference itself was the limit: its PMOS diode (w = 8, l = 1) sat at Vsg = 0.65 V, so at VL the mirror branch into nb ran out of headroom. The mirrors are now three to six times wider at l = 2, and the tail and replica are lvt, which moves the tail gate from 0.66 V to 0.56 V. Statically, with fire held high, the tail gives 1.17 mA at VH and 0.86 mA at VL (typical), 0.91 to 0.55 mA (slow) and 1.58 to 1.23 mA (fast). The lvt tail leaks about 9 nA at fast while waiting, against 1.2 nA for the regular one.

## Over the burst

The burst bench averages the tail current over 10 ns windows in which the carrier is at least 200 mVpp (`signoff sim signoff/kaypul.toml burst`, schematic, 2026-12-20). Typical runs from 1.30 mA down to 0.75 mA, and fast from 1.91 mA down to 0.87 mA. Fast breaks the 1.3 mA ceiling, yet it still holds 312 ns above 200 mVpp. The reference's resistor and the lvt tail both move the current up at fast, and the corner spread has to come down before the ceiling can hold.

## Tail switch

The tail gate is now fed from bias through a transmission gate, and the start-up devices are twice as wide with an lvt sense inverter. The PMOS pass alone left the tail gate at slow about 60 ns behind the flip (see the note on the whole chain at slow). The faster gate lets the reference's own overshoot through to the tail for the first 50 ns, by about 60 mV on the gate at typical and 0.15 V at fast in a fire-step test, which adds to the ceiling problem above.
