# Burst bench: storage load at slow reads one of two levels

The burst bench measures the storage load of the burst blocks while storage climbs its last 2 mV to VH at the chain's rate, and the project's row burst_load_ratio divides the charger's current by it. At slow that load reads either about 0.18 nA or about 0.36 nA, and the ratio either 5.5 or 2.75 against the row's 3.

| Run (slow, schematic, 2026-12-21) | Tail | Bench | Storage load (nA) | Ratio |
|---|---|---|---|---|
| `signoff sim` from the working tree before commit 8f10c97 | 12 units, replica l = 0.18 | storage at 0.5 V for the climb | 0.355 | 2.77 |
| sign-off run of commit 8f10c97 | 12 units, replica l = 0.18 | storage at 0 V for the climb | 0.179 | 5.49 |
| copy of the first run's deck with the new tail | 13 units, replica l = 0.17 | as the first run | 0.179 | 5.48 |
| sign-off run of commit f713b71 | 13 units, replica l = 0.17 | as commit 8f10c97 | 0.358 | 2.75 |

The two versions of the bench differ only in the voltage at which storage is held through the threshold climb, which comes before the charging-rate operating point and the burst run's own operating point. Each tail gave both levels, one on each version, and the order is reversed between the two tails. The burst run's operating point therefore seems to have two solutions at slow, and the one it finds depends on what the simulator solved before it. The charger's current was the same 0.98 nA in every run, and the charge bench, which charges the same blocks from empty, read a ratio of 5.45 in the last run. The difference is close to one unit of the trigger's idle bias at slow, so the waiting state of the trigger or of kp_gate's reference seems to settle in one of two states. Which node differs has not been found, because the bench saves only storage, the drains and the tail gate.

The row stands in `signoff/pending` with the lower figure until the node is found and the waiting state is made single-valued.
