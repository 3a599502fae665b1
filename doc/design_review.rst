Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. The reviewers worked concrete cases through the plan by hand. Nothing was simulated in either review. Each finding below states the failing case, how serious it was, what the plan or the design does about it, and which row, bench figure or run covers it now. A finding with no test yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, 0 C, 0.3 V. The timer and so the chain's output conductance fall by about 30 from typical, and a Schmitt trigger biased at 1 to 2 nA holds storage near 0.7 to 0.9 V, below VH.
     - high
     - The Schmitt trigger's idle bias comes from the same leakage element as the timer (nfet_05v0_nvt at Vgs = 0), so both fall together. The chain's current at VH must be at least three times the storage load at every corner.
     - Row ``bursts`` (whole chain fires at every corner) and ``mc_fires``. The project's own row ``charge_fires`` charges storage from 0 V with no more than the chain's current.
   * - R2
     - Fast corner, low MIM, VH and VL each inside tolerance but 0.22 V apart. The burst lasts about 205 ns, and a tail gated at VST gives too little current near VL to hold 200 mVpp.
     - high
     - VH and VL come from one reference through a matched divider, so their difference holds. The tail is a current source biased from that reference, not from VST.
     - Rows ``osc_hold`` and ``mc_osc_hold``. Bench figures ``burst.vh``, ``burst.vl`` and ``burst.i_burst_ma``.
   * - R3
     - Typical, near VH. A boost pulse that ends only with its phase lets C4 take back charge from storage as the phase falls.
     - high
     - kp_phase makes q1 inside p1 and q2 inside p2, and the drivers and pre-boost run from q, with every q-to-p gap at least 5 % of the half period.
     - Bench figure ``timer.gap_pct``. The storage gain per cycle in ``pump.dv_cycle_mv`` and row ``chain_start``.
   * - R4
     - Every corner. The tank rings down in 1.3 ns, so a seed set at time zero is gone long before the switch closes.
     - high
     - The burst and whole benches inject the 1 mV seed at closure, through a 4 fF bench capacitor driven by a step that follows the tail's gate.
     - Benches ``burst`` and ``whole`` (rows ``osc_start``, ``mc_osc_start``).
   * - R5
     - Every corner. A storage preset inside the hysteresis window lets an operating point settle with fire high, so fired passes even when VH is out of reach.
     - medium
     - The whole bench sets the Schmitt trigger's state low with ``.ic``, counts fired only after storage rose 1 mV above its preset and the tail's gate then rose, and fails a run whose operating point fell back to a transient one.
     - Row ``bursts_typical`` and ``bursts``. The run log check in the whole bench's post step.
   * - R6
     - Typical, 0.35 V. A timer anywhere in the old tolerance puts the interval or the power outside the specification.
     - medium
     - The timer is budgeted at 20 kHz, from 14 to 28 kHz at typical.
     - Bench figure ``timer.f_ck_khz``, and rows ``interval_0v35`` and ``power_0v35`` of the model at typical.
   * - R7
     - Typical near VL and slow. On the p2 edge VIN supplies three flying-capacitor charges at once, a dip of 10 to 19 % on 200 pF.
     - medium
     - kp_decap is 500 pF of MIM, and the dip is budgeted at 5 % at typical and slow.
     - Bench figure ``whole.vin_dip_pct``.
   * - R8
     - Slow corner. With a nominal storage capacitance the model's energy is off by 11.5 % from the MIM corner alone.
     - medium
     - The model bench simulates kp_storage alone at the corner between V_end and VH, and takes V_end where the tail has turned off, after the cut-off droop.
     - Row ``energy_agreement`` at every corner: 0.59, 0.23 and 0.73 % at typical, slow and fast in the sign-off run of commit 1dfddb8, with 1000, 1122 and 884 pF of storage and V_end of 0.643, 0.606 and 0.630 V.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Typical, storage from 0 V. The cold-start bench ends after 20 periods below 90 mV, so a fire that is wrongly high between 0.3 and 0.6 V would stall the chain unseen, and the tail's gate stays low because kp_gate runs from VST.
     - high
     - The case held for the first cut: charged from 0 V at typical, storage stalled at 0.22 V with fire high and 150 nA in the tail and gate. The Schmitt trigger's output and kp_gate's buffer now hold fire and the tail's gate low while VST is too low to bias anything. A bench charges storage from 0 V to VH through the Schmitt trigger, gate and oscillator with no more than the chain's current, and requires a burst.
     - The project's own rows ``charge_fires``, ``charge_vst_fire`` and ``charge_gate_off`` at every corner, met at all three since the trigger's power-good stage (L3).
   * - S2
     - Any corner. The plan's amplitude formula counted the full tail current through the tank resistance, twice the real (2/pi) I Rp, so 0.8 mA gives about 150 mVpp at its lower limit.
     - high
     - The case held for the plan. The tail current is raised to about 1 mA and the amplitude is taken as (2/pi) I Rp, so 1 mA gives at most about 195 mV differential peak for a fully switched pair. kp_gate's tail gives 1.17 mA at VH and 0.86 mA at VL at typical.
     - Rows ``osc_start`` and ``osc_hold``, and bench figure ``burst.i_burst_ma``.

Review of the first landing
---------------------------

The landed design was read as a designer reads it, from the netlists, the bench decks and the waveforms of the CI runs. Each finding below was repaired in the next round of work, and the notes named in the table give the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Whole chain at typical. The 0.9 us after closure held 37 time points at 5 to 30 ns steps, outp - outn changed sign at every step by a few uV, storage ran down as a plain 1 mA load, and fired was still 1.
     - high
     - The burst is integrated in a run of its own. An XSPICE pacer lays 16 ps breakpoints from the flip of fire, and a 6.7 GHz bench tone then holds the steps near 9 ps through the hold. fired counts only a carrier that reaches 200 mVpp. From the same storage voltage the whole chain and the burst blocks alone gave the same carrier, start and hold (whole-burst-steps.md).
     - Project rows ``whole_osc_start``, ``whole_osc_hold`` and ``whole_burst_steps`` at every corner, and rows ``bursts`` and ``mc_fires`` through the new fired.
   * - L2
     - Burst bench at typical. Charged through 100 kOhm from 5 VIN, the burst started from 1.36 V against a threshold of 1.137 V, with a 2.2 mA tail peak.
     - high
     - The bench finds VH with a slow climb of a second trigger copy, presets storage 20 mV below it with the latch low, and charges it with a leakage-based charger at the chain's rate. It prints storage at closure less VH.
     - Project row ``closure_at_vh`` at every corner, rows ``osc_start`` and ``osc_hold``.
   * - L3
     - Whole chain. The Schmitt trigger fired 35 mV below its static threshold at a time set by the steps, never at slow, and at 0.54 to 0.60 V at fast.
     - high
     - The decision is held by a latch that only the comparator's full decision flips, and a power-good detector holds the latch low below 0.36 to 0.49 V (schmitt-latch.md).
     - Project rows ``charge_fires``, ``charge_vst_fire``, ``charge_gate_off`` and ``closure_at_vh`` at every corner.
   * - L4
     - Whole chain at 0.5 V input, typical. 2.15 V across a kp_phase PMOS whose stack node read -1.8 V in a run with 1 us trapezoidal steps.
     - high
     - A rerun of the same stretch with steps of at most 20 ns kept every stack node within 63 mV of the rails, so the excursion was the integration's. The stress figure now comes from a pumping record at steps of at most 100 ns and the burst record (phase-stack-node-stress.md).
     - Row ``stress_0v5`` at every corner.
   * - L5
     - Whole chain at fast. Both operating points fell back to transient ones and the run was void.
     - medium
     - The harvester ramps from 0 V over the first 5 us, so the operating point is solved with the timer and the logic unpowered (whole-operating-point.md).
     - Rows ``bursts``, ``vst_at_fire`` and ``stress_0v5`` at fast. The post step still voids a run that falls back.
   * - L6
     - Charge bench at a crossing such as ss at 70 C. The charger's current was picked by temperature.
     - medium
     - The charger mirrors the off current of a bench nfet_05v0_nvt, the element that sets the timer, calibrated once at typical (charge-bench-charger.md).
     - Project rows ``charge_fires``, ``charge_vst_fire``, ``charge_gate_off`` and ``charge_load_ratio``, and the crossing runs.
   * - L7
     - Whole chain at 0.30 V input, typical. The q pulses were 8.4 and 2.4 us of a 27 us half period, so the pre-boost settled in its low state and storage did not rise.
     - high
     - Wider pull-downs in the delay stages of kp_phase and a timer whose half period stretches as VIN falls (boost-start-low-input.md).
     - Project rows ``chain_start_0v30`` and ``pump_gain_0v30`` at typical, and row ``vst_reach`` of the drawn core at every corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Any bench that charges before its burst. One maximum step for the whole run, and default tolerances give about 14 points a carrier period, which reads the carrier 1.6 % low.
     - high
     - Breakpoints laid from the flip of fire by an XSPICE pacer, then a bench tone, in both burst benches.
     - Project rows ``whole_burst_steps`` and ``burst_steps`` (at least 40 points a period).
   * - R10
     - Fast corner, low MIM. A tail of 1.2 mA and a window of 0.32 V gave a hold under 200 ns.
     - medium
     - VH - VL is at least 0.46 V at every corner from the new divider taps. The tail follows a cascoded replica that is shorter than the tail, which cancels most of the reference's rise from slow to fast, and the tail gate hangs on the replica through 2 kOhm, so it settles without the reference's overshoot (note "Burst: tail bias during the droop"). The burst bench prints the tail's range over the hold.
     - Project rows ``tail_ceiling`` and ``tail_floor``, rows ``osc_hold`` and ``whole_osc_hold``.
   * - R11
     - Timer bench. A gap measured to the nearest p edge passes a swapped decode.
     - medium
     - gap_pct pairs each q with its own p by name and includes the non-overlap of p1 and p2.
     - Project row ``phase_gap`` at every corner, and the planted logic fault.
   * - R12
     - ff, 70 C, 0.3 V input. The storage load tracks the hot timer while the input sags.
     - medium
     - The charge and burst benches print the chain's current near VH over the storage load.
     - Project rows ``charge_load_ratio`` and ``burst_load_ratio``, and the crossing runs.

Status after an earlier signoff run of 2026-12-21 (schematic, drawn core extracted), before the model landed: the rows that cover L1 to L7 and R9 to R12 are met at every corner, and the three mismatch rows are met in all 20 samples at slow. The trigger's VH spreads over 45 mV (1.129 to 1.173 V) under mismatch (note "Schmitt trigger: threshold spread under mismatch"), and the tail stays between 0.73 and 1.09 mA over the hold at the three corners. The burst bench now reads the storage load with storage held 20 mV under VH, because read from the burst run it had come out at 0.18 or 0.36 nA at slow by the operating point (note "Burst bench: storage load at slow read at two levels"). R12's ``charge_load_ratio`` reads 9.08, 5.45 and 6.08 and ``burst_load_ratio`` 9.37, 5.62 and 6.23 at typical, slow and fast. Both miss at the ff, 70 C, 0.3 V crossing, where the chain's 50 nA into 1.25 V falls short of the burst blocks' 82 nA of load. The crossings with the passives at their other extremes also miss: at ff with resistors and MIM high the carrier does not start, and at ss with them low the tail peaks at 1.40 mA. Every open item stands in ``signoff/pending``.

Status after the signoff run of 2026-12-21 at commit 1dfddb8 (schematic, drawn core extracted): both configurations end SIGNOFF PASS. The model rows are met at typical (interval 11.7 ms at 0.35 V, no rise over the input grid, 97.4 nW) and the energy agreement at every corner. The storage load rows now count the pair's and tail's current through the coil's centre tap, which the sense source of the trigger and gate had left out (note "Burst bench: tail turn-off and the storage it leaves"), and read 7.27, 3.97 and 5.40 (burst bench) and 6.75, 3.75 and 5.11 (charge bench). The full-interval runs of ``make interval`` agree with the model within 3 % (note "Charging interval on transistors"), and show storage closing 13.8 mV above VH on the chain's own recharge at 0.5 V input (note "Closure above the static threshold on the chain's own recharge"), which stands in ``signoff/pending``.

The misses outside CI now carry three or more recorded attempts each. At the passives crossings three changes to the tail's reference and pair start the carrier at ff with resistors and MIM high, but none holds the tail between 0.6 and 1.3 mA at both crossings and the three corners (note "Tail current at the passives crossings"). At the 0.5 V recharge rate a 128 fF capacitor that feeds storage's slope into the threshold comparator closes 2.1 mV above VH on a stand-in without adding load, but the slow burst bench's run is void with it, so it is not in the tree (note "Closure at the 0.5 V recharge rate: attempts"). Those attempts also found two weak points of the burst bench's start, now mended (note "Burst bench: start of the burst run"), and a drift of the trigger's divider in ngspice (cause in M14), which stands in ``signoff/pending`` with the CI time, 55 minutes on an idle machine against the aim of 30 (note "Whole bench: run time against the CI budget").

Review of the second landing
----------------------------

The design that signs off at typical, slow and fast was read again as a designer reads it, and runs on a scratch copy added the kit's skewed corners. M7, M10, M11 and M12 belong to the clock's step and are answered below. The other findings are for the steps that follow, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Model, every corner. The energy per burst takes its end point from the same burst it is compared with, so ``energy_err`` can only fail at a closure some 60 mV off.
     - high
     - None yet. It belongs to the keyed mode's step, which gives the model a static VL of its own.
     - Not covered yet.
   * - M2
     - Every CI bench stops within about 1 us of fire, so no CI run sees the trigger re-arm or a second burst.
     - high
     - None yet (the burst blocks' step).
     - Not covered yet; ``make interval`` runs two bursts at typical outside CI.
   * - M3, M4, M5, M6, M9, M13
     - The tail rows' windows, the load ratio read from a bench charger, the trigger's isolated wells without junctions, a resistor width the kit can't draw, the three failing crossings, and the late closure on a steady climb.
     - high and medium
     - None yet (the burst blocks' step).
     - The crossings and the closure stand in ``signoff/pending`` with their attempts.
   * - M7
     - Timer and phases. The gaps rest on single native leak devices and were never run under mismatch.
     - medium
     - The timer bench runs 20 fixed-seed samples at fast and at slow. The first run lost q1 in slow sample 13, because p1 reached its sense threshold only as ck fell, and the sense inverters' pull-downs are now twice as wide (note "Phase sense under mismatch at slow").
     - Project row ``phase_gap_mc`` (at least 5 % in every sample at fast and slow).
   * - M8
     - kp_boost. The m3_2 units sit in a row of their own and the second phase is mirrored in placement only, so the drawn pulse is 13 % under the schematic's and a1 and a2 differ.
     - medium
     - None yet (the drawn blocks' step).
     - Not covered yet.
   * - M10
     - The ``ci_time`` row stated 55 to 65 minutes, while the same commit took 15 minutes 28 seconds on an idle machine.
     - medium
     - CI is timed with ``time`` over ``.ci/run`` on a clean clone with nothing else running, once on the landed commit and once on the new one, on the same machine, and the README states both.
     - The README's section on CI time.
   * - M11
     - The stretch row ``burst_0v25`` reads 0 and gates nothing, but stood nowhere in the list of unmet figures.
     - low
     - It stands in ``signoff/pending`` under a key of the project's own, with its figure.
     - ``signoff/pending`` (``stretch_burst_0v25``).
   * - M12
     - The timer has a stable dead state at fs, and at sf with 0.3 V input kp_phase forms no phases.
     - high
     - Not fixed. Eight attempts at a clock for the five process corners are recorded (note "Clock at the skewed process corners"). The best met the gap row at all five corners with 0.3 and 0.5 V input, but it slowed the slow corner's clock by a third or more and lost phase edges in most of the slow mismatch samples, so none is in the tree. The note gives the device limits that a clock for these corners must work around. No planted fault for a new timer is added, because no new timer is in the tree; the logic fault on kp_phase's decode keeps its row, and its patch still applies to kp_phase with the wider sense pull-downs (caught in the CI run of af237f6).
     - ``signoff/range.toml`` runs the timer, cold start and pump at sf, 0 C and fs, 70 C with 0.3 and 0.5 V input in CI, and its five rows stand in ``signoff/pending``.
   * - M14
     - Trigger's divider drifts in ngspice; put down to a behavioural source.
     - low
     - None in the circuit. Cause: a source-stepping operating point leaves about gmin on every node. Solve it at 0 V input.
     - ``signoff/pending`` (``source_stepping_drift``).
