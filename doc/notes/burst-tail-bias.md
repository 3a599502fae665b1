# Burst: tail bias during the droop

The tail gate is driven from a replica of the tail fed by a self-biased (beta-multiplier) reference that is powered only while fire is high. Two earlier versions failed in ways worth remembering.

- A capacitor from the buffer to the PMOS gate node (np) kicked the reference out of its zero state reliably. Once running, np has to follow VST down at about 1 mV/ns, and the kick capacitor then drew about 2 uA from the 6 uA branch. The tail current fell by half over the droop. We replaced it with a start-up path that conducts only until the replica gate (bias) rises.
- With the header and the mirror in pfet_01v8, the header dropped 0.18 V near VL and the output mirror left saturation. The lvt header fixes the headroom but leaks tens of nA at the fast corner (see the report figures).

The tail is 600 um of nfet_01v8 at L = 0.5 so its gate sits near 0.66 V, which leaves the output mirror about 0.1 V at VL. Below about 0.85 V the tail current still falls with VST.
