# Whole bench at 0.5 V input: burst record ends on the sink

In the sign-off run of 2026-12-20 the whole bench at typical with 0.5 V input (`signoff sim signoff/kaypul.toml whole --corner typical --samples 0 --at vdd=0.5`, schematic with the extracted kp_boost) printed fired = 0. The pumping record reached the flip at 173 us, but the burst record, which repeats the same start, ended on the bench's sink condition at 130 us. The pending list gave a convergence failure as the reason. That was wrong: the line "Too many iterations without convergence" follows every `stop when` in ngspice's log, and the sink stop had been taken for a failure.

## Cause

The burst record integrated the pumping stretch at steps of up to 1 us, the pumping record at 100 ns. Its saved nets show the sequence. At 125.64 us, with storage at 1.1661 V (the bisection found VH = 1.1666 V), the latch's state rose to 0.27 V in one step while state_n was thrown to -0.26 V, below ground, with decide still low. state_n has only the sub-nA bias copy to pull it back, so it crept up from -0.05 V over microseconds. Meanwhile xstate_p was fully on and xreset, with decide_n high, held state near 0.07 V against it. That pair drew about 9 uA from storage, which sank 20 mV under its preset within 3 us and ended the run. Fire stayed low throughout.

A node thrown below ground in one long step with both its devices off is the trapezoidal ringing that the tool notes describe. A trigger alone on a 0.75 mV/ms climb at 10 us steps (plain ngspice, typical, 2026-12-21) drew 0.93 nA up to the flip at 1.1663 V and flipped cleanly.

## Fix

The burst record now keeps 100 ns steps up to the flip, as the pumping record does, and both start 2 mV under the bisected threshold instead of 5 mV. The bisection's last step is 1 mV, so the preset still lies under the lowest level that did not flip. The deck also uses KLU, which gave the same figures at typical (t_hold 325.2 against 325.5 ns, v_stress 1.4719 against 1.4718 V) in 309 s against 382 s.

| Run (2026-12-21, schematic, extracted kp_boost) | fired | closure | t_start | t_hold | steps per period | CPU |
|---|---|---|---|---|---|---|
| typical, 0.5 V input | 1 | 117.0 us, storage 1.1666 V | 15.9 ns | 323 ns | 45.3 | 5.6 min |
| slow, 0.3 V input | 1 | 3.85 ms, storage 1.1553 V | 128 ns | 128 ns | 48.4 | 6.6 min |

Both were run as `signoff sim signoff/kaypul.toml whole --corner CORNER --samples 0 --at vdd=V` on a loaded machine. A try with 1 us steps and a pacer laying breakpoints every 100 ns only within 1.5 mV of the threshold cost more than 10 CPU minutes at slow, because the step control restarts small after each breakpoint, and was dropped.
