# Boost reservoirs leaked back while lifting

Our first drivers precharged each lift reservoir through a device gated by the other phase or by the driver's own output, and the pulses settled far too low (b near vin, a near 2 vin at 0.35 V).
With cross-coupled NMOS precharge the overdrive was only vin, so the reservoir never refilled and the loop settled at a low fixed point.
With a PMOS gated by the output, the reservoir rose with q before the output switch was on, and the PMOS returned its charge to vin.
We now lift the reservoir one inverter after q, so the output switch closes first and the PMOS sees no gate drive while the reservoir rises.
In the pre-boost, the stack tops were then refilled by NMOS devices gated by the other phase's a pulse, which are firmly off while their own stack rises. That refill needs the other phase's pulse to have formed, and at the fast corner with a low input it never did (boost-start-low-input.md). Each stack top is now refilled by an lvt PMOS gated from the node that its own stack lifts with it (s for x, a for y), so it is on at rest and off during the pulse.
At slow the pulse ends were late: the output PMOS lets go of a near vin plus a threshold, and a narrow pull-down then needed more than the 10 us gap, so the core switches were still on at the p edge and storage fell.
Wide short pull-downs on a and b and an 8 um inverter pull-up fixed this (storage now rises at slow).
