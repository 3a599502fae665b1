# Schmitt trigger fires on a slow drift while waiting

In the whole bench at typical (run of 2026-12-20, schematic), the chain started 5 mV below the threshold that its own search had found, with the Schmitt trigger's state set low by `.ic`. It fired 224 us later at VST = 1.117 V, while the divider tap still sat 10 mV below ref, which puts VST 35 mV below the static threshold of 1.148 V. Over the 200 us before the flip, VST, the tap and ref did not move, but state_n fell by about 0.4 mV/us until the output stage flipped in one step.

The cause is the output stage's hold at sub-nA bias. With state resting at 0.15 V, the lvt pull-down on state_n is not fully off, and its leakage outruns the current-limited pull-up, so state_n creeps down towards the inverter's threshold. How long the creep takes depends on where the operating point left state_n, and the exact moment of the flip changes with the simulator's step sequence. The threshold search of the same bench therefore gives between 1.03 and 1.12 V from run to run, and a repeated run with extra breakpoints did not fire at the same time.

This is still open. The output stage needs a hold state that does not creep, for example a pull-down on state_n that is switched fully off by state being low, or a pull-up on state_n whose current exceeds the pull-down's leakage at every corner. Until then the whole bench measures the chain as it fires, with whatever threshold the drift gives, and the rows that depend on the threshold are judged on that.
