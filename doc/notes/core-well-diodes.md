# Core p-well diodes break the current balance

We placed one sky130_fd_pr__model__parasitic__diode_pw2dn per switch p-well and one ps2dn from vss to the deep n-well (tied to vst). With them in, the pump bench drew about 1.3 uA from VIN that left the core through no port, and the chain nodes sat near 0 V.
An operating point on a single diode shows the cause: the anode source reports 0 A while the cathode source reports the full diode current.
The kit's level 3 diode models carry rs = 900e-12, which after area scaling is about 2e-11 ohm, and a conductance of 5e10 S resolves currents only to the microampere in double precision.
A scratch copy of the model with rs = 0 balances exactly, so the series resistance is the culprit, not the junction.
We therefore took the well diodes out of kp_core.
The first cut keeps the junctions as plain capacitors in kp_core, sized from an AC run of the two kit diodes at 1 V reverse bias (21 fF per p-well of 48 um2, 128 fF for the deep n-well of 720 um2 to the substrate). Their reverse leakage is not simulated. An operating point of each diode alone at the fast corner (70 C, 1.3 V reverse) reads 1.5 pA for a p-well and 32 pA for the deep n-well, against hundreds of nA that the chain delivers there. The deep n-well bias therefore rests on the layout until a diode model that balances at nanoamperes is found.
