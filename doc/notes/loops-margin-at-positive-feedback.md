# Loops bench: a common-mode loop turned positive printed a 300 deg margin

**Seen.** Second full sign-off run (schematic, 2026-12-21), loops at ss_n40C_1v62: pm_cm_deg = 300.7
at every code (0 dB crossing at 92-414 kHz with the phase at +120 deg); tr_pm_cm counted it as met
(at least 45 deg).

**Cause.** The bench took the margin as 180 deg plus the phase at the 0 dB crossing, and nothing
checked that the result is a margin at all. At that corner the input tail is starved and the
common-mode loop has changed character (PACEL notes, op-amp latched after power-up).

**First fix, withdrawn.** Taking the sign from the phase at 10 Hz (beyond +-90 deg: margin 360 deg
lower) failed a healthy loop: the composite common-mode figure T = Q/(1 - Q) has ~80 dB of gain at
DC, so 1 - Q is ~1e-4 and its sign there is not meaningful; the phase at 10 Hz read -178 deg at tt
(margin 62.5 deg, sine and power-up healthy) and -0.7 deg at ff (75 deg, healthy). Third full run:
tr_pm_cm read -297.5 deg at tt with that rule.

**Fix.** A margin outside 0-180 deg at any code counts as undecided (undecided_dm, undecided_cm);
the loop's worst figure is then not printed and its row fails for want of a value, instead of
passing. Checked: tt prints pm_dm_deg 83.9 and pm_cm_deg 62.5 (`signoff sim`); the ss copy of the
third run's deck prints undecided_cm = 3 and pm_dm_deg = 91.0 only. Reading the common-mode loop at
that corner needs another method (a direct break at the stage-2 drains, as the op-amp notes'
check did at tt); not done.
