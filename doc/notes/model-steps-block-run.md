# Model: the element steps' block run saved little time and moved the skews

**Seen.** The model bench's element steps were taken from a block run instead of the settle deck:
the same circuit and data, with the transistor op-amp replaced by a behavioural single-pole
stand-in of the fitted I-V stage (DC gain, fitted GBW, slew and output resistance, output common
mode at VOCM) around the kit's pacel_fbnet. At tt_27C_1v80 (2026-12-23, both decks by hand on the
same header and netlist, signoff's start-up file, side by side) the settle deck took 495 CPU-s and
the block run 428; both wrote 39,105 time points. In the model benches at ss_n40C_1v62 and
ff_85C_1v98 the block run took 386 and 399 s against the settle deck's 515 and 542. The block run's
effective delays (delay + tau) came out 5.6-8.0 ps later than the settle deck's, every element both
ways, and the worst on-off skew 4.59 ps instead of 3.64 (element 11; element 17 moved by 1.9 ps).

**Cause.** Two. The time: the 20 ps largest step binds at nearly every point of both decks, and
most of a point's cost lies in the latches, the clock driver and the extracted array, not in the
op-amp's ~50 transistors; taking the op-amp out leaves the same points at 15-25% less cost. The
skews, most likely (the GBW trial below supports it; the summing nodes' transients were not
compared): each element's effective delay is the charge its step loses over the clock, and part of
it is the array's output capacitance recharged as the summing node moves after the step, over the
~15 ns to the next edge. That movement follows the I-V stage's input impedance at 10-100 MHz, where
the single pole does not match pacel_opamp: with the fitted GBW (29.6 MHz) the delays came out
5.6-8.0 ps late, with the open-loop GBW (36.3 MHz) 1.6-5.3 ps early, and the segment B elements'
two directions moved by different amounts in both (skews up to 5.01 ps). The DC point is not the
cause: the summing nodes sat 0.13 mV apart and the element currents agreed within 1 nA.

**Fix.** None adopted: the model's steps come from the settle deck with pacel_opamp, as before;
70-140 CPU-s a model run did not pay for skews 0.5-1.6 ps high at the three corners. A step pacer
on the block run (fine steps only near the falling edges, 200 ps elsewhere) took 300-318 CPU-s but
moved the effective delays by a further 2.2-3.4 ps against the block run at 20 ps. The attempts at
CI time record the figures (Attempt 7: the model's element steps from a block run).
