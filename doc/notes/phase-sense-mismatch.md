# Phase sense under mismatch at slow

The timer bench now runs 20 fixed-seed mismatch samples at fast and at slow (row `phase_gap_mc`). In the first run, with the landed kp_phase, 19 slow samples gave gaps of 10.4 to 20.9 % and the fast ones 9.4 to 14.1 %, but slow sample 13 formed no q1 at all.

## Cause

q1 rises only once p1 has passed the high threshold of its sense inverter (p1_short). At slow the p1 edge is PMOS-driven and long, and in sample 13 the timer ran 20 % faster than the other samples (1.04 against 0.77 to 0.97 kHz) while p1 started late in the half period. p1 crossed the sense threshold, near 90 % of VIN, only as ck fell, so q1_drive gave a spike of 80 mV and q1 never rose. A pump driven that way gets no boost pulse in that phase.

## Fix

The sense inverters' pull-downs are now twice as wide (xsense_p1_shortn and xsense_p2_shortn, 2/1 in place of 1/1), which lowers the threshold enough for q1 to follow p1 in every sample. With `signoff sim signoff/kaypul.toml timer --corner typical,fast,slow --samples 20` the least gaps are now 10.4 to 21.2 % at slow, 9.4 to 14.1 % at fast and 10.5 to 14.2 % at typical over the 20 samples, and the nominal gaps are unchanged (13.0, 12.5 and 17.2 %). A pull-down four times as wide also formed q1 in every sample but took the slow gap at 0.3 V input from 17.2 to 16.0 %.

The bench itself printed a gap of -209457 % for that sample, because a failed measure keeps its initial value of -1. It now prints the gap and the edge times only when every edge it needs was found, and says which is missing otherwise, so the row reads such a sample as unmeasured.
