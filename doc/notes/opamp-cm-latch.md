# Op-amp: a latched operating point (outputs and summing nodes near VDDA)

**Seen.** With the CMFB steering part of the input tail and fixed NMOS loads (an interim topology),
the operating point of the stand-in I-V deck settled with both outputs at 1.80 V, the summing nodes at
1.80 V, TAIL at VDDA and the stage-1 outputs at 0 V. Later, with the CMFB on the loads and its sense
attenuated towards VOCM, the loops bench with the real bias and array found the same state at code 32
(summing node 1.68 V; PACEL notes, op-amp CMN pole).

**Cause.** The feedback network carries the output common mode to the summing nodes (R_f into high-
impedance nodes), that is to the input pair's common mode. Above ~1.15 V the tail runs out of V_SD,
the pair stops, the loads pull X low, the drivers turn off and the PMOS sources hold the outputs high:
a positive common-mode loop with gain above 1 at DC (the CMFB path's return ratio alone reads -180 deg
at DC; PACEL notes, op-amp common-mode loop) that holds itself once the CMFB has no way to lift X.

**Fix.** (1) In power-down the outputs are clamped to VSSA, so wake-up starts from the low side, where
the CMFB recovers. (2) An anti-latch path that is off in operation: MCM mirrors 3/16 of the CMFB's
reference half (3.75 uA) against one 5 uA unit (MTH); when the output common mode is ~0.2 V above VOCM
the reference half takes > 27 uA, PCI falls and MIP/MIN (8/2 um, ~60 uA) lift X, the drivers pull the
outputs down. A first clamp from the summing nodes (NMOS from VDDA to X, gate at the input) only moved
the latch to outputs at 1.70 V, and was removed.

**Run.** opamp_latch (schematic, tt_27C_1v80): from outputs at 1.75 V, summing nodes at 1.70 V, X at
0.3 V, both outputs settle within 10 mV in 232 ns. The same start without MIP/MIN (netlist copy, quick
deck, tt 27 C 1.8 V) stayed at 1.80 V. Not run at other corners.
