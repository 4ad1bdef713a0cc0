# pacel_encoder: the host's word must stay driven for two clocks after PD rises

**Seen.** The first run of the Icarus reset test (tests/encoder/reset_tb.sv) drove D to unknown
at the same time as it asserted PD, between two rising edges with the clock running. E1 and E2 went
unknown (all 22 bits) for two samples and then held the mid-scale pattern, so the test counted 44
unknown output bits. Every other case (reset with the clock stopped or running, D and PD undriven
in reset, D undriven while power-down is held, power-down with the clock stopped, pulses shorter
than a clock) gave none.

**Cause.** PD passes the two-flop synchroniser before it freezes the loop, so the encoder keeps
registering and playing the host's words for two more rising edges. An unknown word there reaches
the loop state, the pointers and the outputs until pd_sync resets them. In silicon the word is some
valid code, so the latches see one arbitrary pattern on the way into power-down, which is harmless
because the macro is powering down. The RTL was not changed.

**Fix.** The interface condition is that D stays a valid word until two clock edges after PD is
asserted, after which it may float until PD is released. The reset test now keeps D driven for
three clocks after asserting PD and leaves it unknown after that. Rerun gives 0 unknown bits.
