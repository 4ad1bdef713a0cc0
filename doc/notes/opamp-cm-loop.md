# Op-amp: how the common-mode loop is measured

**Seen.** Three first ways to read the common-mode loop disagreed. (1) Injecting at VOCM and taking
V(VCMS)/(V(VOCM) - V(VCMS)): 49.6 dB at 1 kHz and -109 deg at 17.8 MHz. (2) Tian's injection inside a
netlist copy at the sense resistors' output ends: 32.4 dB with -180 deg at DC, -115 deg at 17.8 MHz.
(3) With a second CMFB path (an interim injection into X), gate ratios taken at CMR gave a wrong sign.

**Cause.** (1) The CMFB pair also answers its input common mode through the tail node's conductance and
capacitance, so the pair is no ideal subtractor: 17 dB off at DC, ~5 deg near unity gain. (2) The
feedback network's own common-mode path is positive with gain > 1 at DC (PACEL notes, op-amp latch), so
the CMFB path's return ratio alone has a right-half-plane pole and no plain margin. (3) CMR feeds back
to CMN through the pair's output conductance, and the strong CMN path amplifies it.

**Method now (loops, opamp_loops).** The loop broken where both paths leave the output: R1, the CMFB
path's return ratio at the sense device's gate (V(CMN)/V(VCMS) with a current into VCMS, times
V(VCMS)/V(CMN) with a current into CMN; both transfers pass gates only), R2, Tian at the op-amp's input
pins in common mode; T = Q/(1-Q), Q = R1/(1+R1) + R2/(1+R2). Against Tian at a direct break of the
stage-2 drains in a netlist copy (quick deck, stand-in sources, tt 27 C 1.8 V, codes 0/32/63): within
0.2 deg at unity gain and 0.1 dB at 1 kHz. The method needs the CMFB to have one path; a change of
topology needs the check again.
