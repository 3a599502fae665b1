# Burst bench: storage load at slow read at two levels

The burst bench measures the storage load of the burst blocks while storage climbs its last 2 mV to VH at the chain's rate, and the project's row burst_load_ratio divides the charger's current by it. At slow that load reads either about 0.18 nA or about 0.36 nA, and the ratio either 5.5 or 2.75 against the row's 3.

| Run (slow, schematic, 2026-12-21) | Tail | Bench | Storage load (nA) | Ratio |
|---|---|---|---|---|
| `signoff sim` from the working tree before commit 8f10c97 | 12 units, replica l = 0.18 | storage at 0.5 V for the climb | 0.355 | 2.77 |
| sign-off run of commit 8f10c97 | 12 units, replica l = 0.18 | storage at 0 V for the climb | 0.179 | 5.49 |
| copy of the first run's deck with the new tail | 13 units, replica l = 0.17 | as the first run | 0.179 | 5.48 |
| sign-off run of commit f713b71 | 13 units, replica l = 0.17 | as commit 8f10c97 | 0.358 | 2.75 |

The two versions of the bench differ only in the voltage at which storage is held through the threshold climb, which comes before the burst run's own operating point. The operating points differ in one node. In every run that read 0.18 nA the burst run's initial solution put the trigger's pg node at 1.5 V, above storage at 1.154 V, and in every run that read 0.36 nA it put pg at 1.127 V, where the power-good stage holds it. A pg node above storage has only sub-nA devices to pull it back, and while it relaxes it feeds storage, which hides half of the load. The lower level is therefore an artefact of the operating point, and the load at slow is about 0.36 nA.

That load misses the row. The bench's charger gives 0.98 nA, and the chain itself gives 0.87 nA into 1.25 V at slow (pump bench), so the ratio is 2.75 on the bench and about 2.4 against the chain, under the plan's 3. The two-comparator trigger raised its own idle current at slow by about half (note "Schmitt trigger: threshold spread under mismatch"). The charge bench, which reads 5.45 at slow, has not been checked for the same artefact.

## Next steps

- Start pg at its waiting level in the burst bench's initial conditions, so the operating point can't land above storage.
- Bring the trigger's idle current at slow back near the plan's 0.1 nA, or raise the chain's current near VH at slow.
