# Whole bench: run time against the CI budget

CI aims at 30 minutes on 8 cores. Two earlier sign-off runs of 2026-12-21 with the same blocks and benches took 73 minutes and 465 CPU minutes with one other simulation on the machine, and 55 minutes and 384 CPU minutes on an idle machine. The clean-clone runs of commits f49a197 and 1dfddb8 took 67 and 65 minutes and 435 and 428 CPU minutes, with other simulations on the machine for their first half hour and first 15 minutes. In the idle run the whole bench's 27 runs (three corners, three at 0.5 V input, 20 mismatch samples and the 0.25 V stretch) took about 300 of the 384 CPU minutes. The plan budgeted 3 CPU minutes a whole run. Ours take 6 to 11.

## Where the time goes

A copy of the typical run's burst record (storage preset 2 mV under VH, every other step of the deck unchanged, plain ngspice on one thread, 2026-12-21) ended after 349 s with `rusage all` reading:

| Quantity | Value |
|---|---|
| Accepted time points | 66 636 (2 947 of them before the flip) |
| Rejected time points | 24 255 |
| Newton iterations | 252 889, about 2.8 a time point |

The 2 900 points of pumping at 100 ns steps cost well under a minute. The burst's 63 000 points at 7 to 9 ps cost the rest, with every block of the chain in the matrix. At slow the pumping stretch before the flip is longer (about 45 000 points, 1.5 minutes), so the slow runs and the 20 mismatch samples cost most.

## Attempts

| Attempt | Change in the copy | CPU | Steps per carrier period | Kept |
|---|---|---|---|---|
| 1 | none (reference) | 345 s | 46.1 | |
| 2 | tone at 6.0 GHz in place of 6.7 GHz | 321 s | 41.2 | no, 3 % over the row's 40 |
| 3 | reltol = 2e-3 | 280 s | 35.1 | no, under the row's 40 |

t_start, t_hold and the carrier moved by less than 0.5 ns, 0.4 ns and 0.12 % in attempts 2 and 3. Neither saves enough to matter against the budget, and both take the steps per period towards the row that guards the integration of the burst.

The burst record now stops after 150 000 points, not 300 000, which halves the record of the 0.25 V stretch run, where the chain never fires. That run still took 17 minutes of wall time in the first of the two earlier sign-off runs above, on a fully loaded machine, against 19 minutes in the run of commit f713b71.

## Second round

The copies below were run on 2026-12-21 beside up to seven other simulations, so their CPU times are loose and the point counts (`rusage all`) are the measure. The typical reference, attempt 1 run again there, took 66 636 accepted and 24 255 rejected time points.

| Attempt | Change in the copy | Accepted and rejected points | Figures | Kept |
|---|---|---|---|---|
| 4 | `.option bypass=1` | 80 816 and 26 735 | closure at 1.206 ms instead of 0.252 ms, storage 1.1939 V at closure, 28 mV over VH | no |
| 5 | three tones 120 degrees apart at 5.0 GHz | 64 106 and 25 434 | | no |
| 6 | no tone (square source alone) | 8 086 and 702 | the carrier at about four points a period | no |
| 7 | tone at 12.8 GHz, burst run at trtol = 7 | 56 014 and 19 919 | 39.4 steps per carrier period, t_start 1.7 ns later | no |
| 8 | slow corner: burst run by Gear's method with 1 us steps on the pumping stretch, tone at 6.7 GHz | 96 857 and 39 556 | 73.5 steps per carrier period | led to 9 |
| 9 | as 8 with the tone at 4.5 GHz, in the deck, at all three corners | see below | see below | no, carrier 0.86 % under the burst bench's |

Bypass skips a device whose terminals have moved less than the tolerances, and the comparator waits on sub-nA currents that stay under them, so it decided a millisecond late. The three tones left the rejected points where they were, so those do not come from the tone's own phase. Attempt 6 shows that the tone sets the step, and by attempt 7 a tone at trtol = 7 fast enough to hold 40 points a carrier period (about 13.6 GHz) would save about a tenth.

The slow runs cost most. At slow the burst record pumped 45 325 points at its 100 ns step limit from the preset to the flip at 4.53 ms, about 40 % of the run, before the burst's 63 500. Gear's method does not ring at long steps as the trapezoidal rule did on the stack nodes and the latch, so attempts 8 and 9 integrated the burst record by Gear with steps of up to 1 us, while the pumping record kept the trapezoidal rule and 100 ns.

Attempt 9 ran as `signoff sim signoff/kaypul.toml whole --corner typical,slow,fast --samples 0` on 2026-12-21 (schematic, extracted kp_boost), against the trapezoidal runs of the same day:

| Corner | Points before the flip | Points after | f_carrier | t_start | t_hold | steps_per_cycle |
|---|---|---|---|---|---|---|
| typical, trapezoidal | 2 947 | 63 689 | 2.4303 GHz | 27.2 ns | 458.8 ns | 46.1 |
| typical, Gear | 1 914 | 65 195 | 2.4164 GHz | 28.1 ns | 454.0 ns | 47.0 |
| slow, trapezoidal | 45 324 | 63 524 | 2.3135 GHz | 41.9 ns | 423.2 ns | 48.5 |
| slow, Gear | 4 854 | 63 117 | 2.3008 GHz | 43.5 ns | 418.1 ns | 48.8 |
| fast, Gear | 4 103 | 63 251 | 2.5404 GHz | 32.3 ns | 413.3 ns | 44.7 |

Storage at closure and the flip time did not move by more than 0.1 mV and 3 us, and the slow run took 38 % fewer accepted points, typical about the same. At this step, though, Gear's method reads the carrier 0.55 % lower than the trapezoidal rule and the hold about 1 % shorter. The burst bench, which keeps the trapezoidal rule, read 2.4374 GHz, 29.5 ns and 456.2 ns at typical on the same day, so the whole chain's carrier would sit 0.86 % under it, against the 1 % within which the two must agree, where the trapezoidal record sits 0.29 % under. By the square law of its error, holding Gear's method to the trapezoidal rule's carrier would need about 70 points a carrier period, which gives back the saving at slow and costs half as much again at typical. The deck keeps the trapezoidal rule.

## Still open

Meeting 30 minutes would need about half the CPU time of each whole run. The burst must keep 40 points a carrier period over about 500 ns, so the rest of the saving must come from the cost of a point, and we have not found a way to get it with ngspice. The figure stands in `signoff/pending`.

## Third round: one run for both records

The deck now integrates the pumping stretch once. A single transient starts 2 mV under the bisected threshold with every node saved except the devices' internal ones (`save nointernals`). It pauses at the flip or after 15 000 points, writes the pumping record there, and resumes through the burst, after which the burst record is written with the same nets as before. Until now the burst record ran the same stretch from the preset a second time. A run that pauses on its point count is also ended there when the chain cannot fire (the no-gain end below). The threshold search, the 100 ns step limit before the flip, the tone, the trapezoidal rule, the 150 000-point limit, the sink and the seed are unchanged.

We measured on 2026-12-21 with `signoff sim` and a scratch configuration under `build/wholecost/` that points at copies of `ip/` and of the extracted kp_boost taken at commit 60ef68e, because kp_timer and kp_phase were being changed in the tree at the time. Before is the deck of 60ef68e and after the new deck, each with `rusage all` added after its records. Each corner ran as a pair, before and after at the same time, and the five pairs ran twice (A and B). The mismatch run below and up to seven simulations of other people shared the 8 cores, at a mean load average of 4.5 in A and 6.0 in B (highest 8.6).

### Attempts

| Attempt | Change | Runs | Points, accepted and rejected | Kept |
|---|---|---|---|---|
| 10 | one run for both records, paused at the flip or after 15 000 points, xtrtol = 1 from its start | all corners | see the cost table | yes |
| 11 | as 10 with xtrtol = 7 up to the pause and 1 from the resume | typical, plain ngspice | 63 581 and 24 069 | no |
| 12 | as 10 with 13 bisection steps (0.06 mV) and the preset 1.1 mV under the bisected threshold | slow, plain ngspice | 100 696 and 24 913, against 106 000 and 24 770 for 10 | no |
| 13 | no-gain end | typical, 0.25 V | 15 000 and 175, against 165 000 and 1 729 | yes |
| 14 | as 10 with the cell held at 0 V during the threshold search | fast, plain ngspice | 60 199 and 23 341 | no |

An option given at the pause does take effect at the resume for xtrtol, so attempt 11 integrated the pumping stretch as the old pumping record did and the burst as before. It read v_stress 1.3508 V at typical, on the trigger's hold device (xhold_low) at the flip, against 1.3260 V. The deck holds xtrtol = 1 for the whole run instead. That also resolves the pumping record's peaks better (see Figures), and it costs about 14 % more points before the flip at typical (2 948 against 2 595) and none at slow, where the 100 ns limit sets every step.

Attempt 12 moved the slow preset up by 0.41 mV and the flip from 4.50 to 3.96 ms, 5 % of the run's points. We did not keep it, because the pumping record would get shorter where it is already short. It holds one full timer period at slow at 0.3 V (15 000 points are 1.5 ms against a period of about 1.1 ms), one at slow at 0.5 V before the flip (about 0.9 ms), two at typical at 0.5 V, three at typical and eight at fast. The slow stress_0v5 figure comes from inside its one period (kp_boost x20 at 642 us). The old comment's "about 25 timer cycles at typical" held only for a record that reaches its 15 000 points, and at typical the flip comes first.

Attempt 14 mends a fault of the threshold search, which stays in the deck (see the last subsection).

After the resume the pacer's breakpoints still hold the step at 16 ps, but the step is no longer cut to a small fraction after each breakpoint. That saves about 2 600 points in the first 20 ns after the flip (2 855 against 5 653 at typical) and moves no burst figure by more than the noise below.

### No-gain end

When the run pauses on its point count and not at the flip, the deck reads storage at the rising edges of the timer's ck (through half the input) in the pumping record. If storage at the last edge is not above storage four edges before, and storage has never been 1 mV above its preset, the run ends with the pumping record. That 1 mV is the rise that `tools/burstmeas.py` needs before it counts a burst as fired, and a chain whose net charge per cycle has fallen to zero under that level cannot reach it later. At least seven edges are needed, so the timer's first two edges, which belong to its start, are never compared.

The 0.25 V stretch run holds eleven edges in its 15 000 points, and storage falls by about 65 uV a cycle there (1.16016 V four edges before the last, 1.15989 V at the last). The slow runs hold three edges at the pause and every other CI run reaches the flip first, so in CI the rule is read only at 0.25 V. At slow with 0.25 V input, which CI does not run, the pause holds three edges as well, and the run still goes to 150 000 points.

### Cost

CPU is user plus system time of the whole `signoff sim` command, post scripts included. Typical at 0.5 V ran in pair A only.

| Corner | Points, before | Points, after | CPU before, A and B | CPU after, A and B | Change |
|---|---|---|---|---|---|
| slow, 0.3 V | 123 848 and 24 798 | 106 314 and 24 872 | 197.0 and 191.4 s | 177.4 and 169.0 s | -11 % |
| typical, 0.35 V | 69 231 and 24 302 | 63 910 and 24 326 | 146.6 and 138.9 s | 138.2 and 130.3 s | -6 % |
| fast, 0.5 V | 66 179 and 24 655 | 62 238 and 24 362 | 162.0 and 165.9 s | 151.0 and 159.8 s | -5 % |
| slow, 0.5 V | 90 891 and 25 259 | 74 972 and 25 074 | 157.4 and 174.0 s | 141.7 and 146.6 s | -13 % |
| typical, 0.5 V | 68 399 and 24 734 | 63 842 and 24 705 | 140.2 s | 133.5 s | -5 % |
| typical, 0.25 V | 165 000 and 1 729 | 15 000 and 175 | 221.8 and 238.7 s | 25.3 and 25.1 s | -89 % |

The point counts of A and B agree exactly, and the CPU time of one run differs by up to 10 % between A and B with the machine's load. The fast runs keep their 32 s of threshold search, where the chain pumps through each 50 us step. The pumping record at slow is now 21 MB against 117 MB, because the internal nodes and branch currents are no longer written. If the 20 mismatch samples cost what the slow run costs, the 27 runs of CI save about 12 of about 85 CPU minutes on this machine.

### Figures

| Corner | vh_search | vin_dip_pct | v_stress | fired | vst_fire | f_carrier | t_start | t_hold | steps_per_cycle |
|---|---|---|---|---|---|---|---|---|---|
| slow, 0.3 V, before | 1.15488 | 0.51267 | 1.2990 | 1 | 1.1545 | 2.3135 | 41.929 | 423.175 | 48.5 |
| slow, 0.3 V, after | 1.15488 | 0.51267 | 1.2990 | 1 | 1.1545 | 2.3134 | 41.929 | 423.179 | 48.7 |
| typical, 0.35 V, before | 1.1627 | 2.9805 | 1.3260 | 1 | 1.1656 | 2.4303 | 27.157 | 458.797 | 46.1 |
| typical, 0.35 V, after | 1.1627 | 2.97675 | 1.3259 | 1 | 1.1656 | 2.4301 | 27.160 | 458.831 | 46.1 |
| fast, 0.5 V, before | 1.12363 | | 1.2715 | 1 | 1.1493 | 2.5574 | 28.154 | 423.483 | 43.6 |
| fast, 0.5 V, after | 1.12363 | | 1.2715 | 1 | 1.1493 | 2.5569 | 27.768 | 423.949 | 43.6 |
| slow, 0.5 V, before | 1.15488 | 3.97557 | 1.4468 | 1 | 1.1602 | 2.3136 | 40.197 | 429.633 | 48.6 |
| slow, 0.5 V, after | 1.15488 | 3.97484 | 1.4577 | 1 | 1.1602 | 2.3136 | 40.197 | 429.634 | 48.5 |
| typical, 0.5 V, before | 1.1627 | 5.96418 | 1.3673 | 1 | 1.1707 | 2.4306 | 26.331 | 463.675 | 45.9 |
| typical, 0.5 V, after | 1.1627 | 5.96356 | 1.3935 | 1 | 1.1707 | 2.4303 | 26.334 | 463.719 | 46.0 |
| typical, 0.25 V, before | 1.1627 | 0.303701 | 1.1607 | 0 | | | | | |
| typical, 0.25 V, after | 1.1627 | 0.303262 | 1.1607 | 0 | | | | | |

Units are V, %, GHz and ns as the bench prints them. For the noise we reran the old deck with the preset moved by 0.1 mV (plain ngspice on copies of the run decks). At typical that gave v_stress 1.3216 V, vin_dip_pct 2.96758, t_start 27.156 ns, t_hold 458.765 ns and 46.3 steps, and at slow t_start 42.361 ns and t_hold 422.748 ns. t_start and t_hold move by one carrier period (0.43 ns at slow, 0.39 ns at fast), and the changes at fast are of that size.

v_stress at 0.5 V input moved further, at slow by 10.9 mV and at typical by 26.2 mV, and both new figures come from kp_boost x20 (a1 to ground) in the pumping record, which is now integrated at trtol = 1 instead of 7. Reruns of those stretches with steps of at most 10 ns (plain ngspice) show that the old record read that peak low:

| Corner | Old record, trtol 7, 100 ns | New record, trtol 1, 100 ns | Rerun, trtol 1, 10 ns |
|---|---|---|---|
| slow, 0.5 V, near 640 us | 1.4468 V | 1.4577 V | 1.4622 V |
| typical, 0.5 V, near 44 us | 1.3253 V | 1.3935 V | 1.3878 V |

The old typical figure, 1.3673 V, came from the trigger's hold device at the flip instead (see Stress at the flip). The stress_0v5 limit is 1.95 V.

### Mismatch samples

The new deck ran the 20 slow samples with `signoff sim ... whole --corner slow --samples 20 -j 1` on the same copies, and they compare with the CI run of commit 60ef68e, which used the same netlists. Every sample fires, vst_fire is the same to 0.1 mV in all 20, f_carrier to 0.1 MHz, t_start to 2 ps and t_hold to within one carrier period (0.44 ns). mc_osc_start spans 33.727 to 69.686 ns and mc_osc_hold 395.17 to 450.13 ns, as before. v_stress is the same to 0.1 mV in 14 samples and moved in 6 (-49 to +110 mV), each time because the trigger's hold device at the flip rose above or fell below the device that sets the figure otherwise, kp_gate's sense inverter (xsense_n).

### Stress at the flip

The node between the trigger's hold device and its partner (x1.xschmitt.hold) falls under ground at the flip, by 13 to 256 mV over the 20 samples of the new deck and by 9 to 201 mV in CI, and by up to 0.22 V within one 0.7 ns step while state rises. A node that falls while its neighbour rises through a small capacitance, with both devices off, is the trapezoidal ringing that the tool notes describe. It sets the largest device voltage at the flip (state to hold across xhold_low), 1.04 to 1.36 V in CI and 1.04 to 1.40 V now, and it changes from run to run with the steps taken there. The new deck's hold node was more negative in 13 samples and less in 6. At slow the flip comes after the resume, and at typical a pause at 1 000 points, before the flip, moved the hold node from -0.210 to -0.221 V. We have not rerun the flip with short steps or Gear's method, so the figure is not believed either way. It sets v_stress in 5 of the 20 slow samples now and in 2 in CI, and it set the old typical stress_0v5 figure.

### Threshold search at fast

The search leaves the cell ramping up as every run does, although its comment said it ran with no charging. At fast the chain pumps about 25 mV in a 50 us step, so the search finds the level from which pumping fires the trigger. With the cell held at 0 V (attempt 14) it finds 1.14512 V against 1.12363 V, the search and the netlist load take 9 s against 34 s, and the flip comes after 867 points at 1.1504 V. The run from the old search's preset stands on an edge. With the preset 0.1 mV higher the trigger fired at 1.1278 V after the first charge transfer, and vst_fire read 1.1264 V, t_start 30.5 ns and t_hold 404 ns, against 1.1494 V, 27.8 ns and 430 ns with the preset 0.1 mV lower. Plain ngspice also gives 1.12754 V for the same search where `signoff sim` gives 1.12363 V, which we have not explained.

We did not keep the fix, because it changes vh_search and the fast preset, and because the pumping record at fast would then hold one timer period before the flip instead of eight. Over those eight periods the largest device voltage in the record climbs from 1.17 to 1.24 V, so a record of one period would not show it. A fix needs a pumping record that holds several timer periods at every corner whatever the flip does, which none of these attempts gives.

### What was not run

Typical at 0.5 V ran once (pair A). The tree's own configuration ran the new deck only at typical with 0.35 V and 0.25 V input, on the kp_phase then in the tree, and both ran to their end (v_stress 1.3002 V at 0.35 V, no burst at 0.25 V after 15 000 points). No whole `signoff run` and no CI were run. Attempts 11, 12 and 14, the noise runs and the 10 ns reruns are plain ngspice on copies of the run decks, which at fast gives another search result than `signoff sim`.
