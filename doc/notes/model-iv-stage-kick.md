# Model: the I-V stage kicks its output the wrong way after a large step

**Seen.** model_vs_tr at tt_27C_1v80 (`signoff sim`, 2026-12-22): in the whole circuit's ramp,
where D jumps from 32 to 0, OUTP - OUTN rises from 7.7 mV to 58.7 mV within 2 ns of the latch edge
before it turns and falls at the R_f C_f slope (about 6.3 mV/ns), and it passes 8.0 mV at the next
rising edge. A one-pole op-amp around R_f || C_f, as the model first had it, falls from the edge on;
worked by hand it reads near -46 mV there, some 5% of full scale from the circuit against the 0.5%
row. (That version of the model was not run against the ramp.)

**Cause.** The step of current reaches the output through C_f before the Miller op-amp answers:
its output resistance at high frequency (about 1/gm of the second stage) carries the whole step
for a few ns, and the output then recovers at a slew rate well below the open-loop one, because it
also has to make up the kick.

**Fix.** In the model the op-amp is a slew-limited integrator at its GBW behind an output
resistance. The model bench fits the three to the closed stage's step from code 32 to 0 and back
(model/decks/stage_step.sp): in the model_vs_tr run at tt 169 Ohm, 29.6 MHz and 3.58 V/us a side,
against 36.3 MHz open loop and 6.57 V/us overdriven open loop. With it model_vs_tr reads err_pct_fs = 0.2796 at tt_27C_1v80 (largest at edge
44, the first sample after the jump; rms 1.04 mV over 135 edges; `signoff sim`, 2026-12-22).
