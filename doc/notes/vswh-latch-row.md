# VSWH at the latch row: a 140 mV dip at every switching edge once the strap had resistance

**Seen.** With the wire estimates added to pacel_core (VSWH on a 1 um strap, 50 Ohm from the bias
to the latch row, 30 fF), the sine bench (schematic leaves, tt_27C_1v80, sim) read VSWH at the
latch row dipping from 1.25 V to 1.11 V for ~0.3 ns at every latch edge (168 mV peak-to-peak over
the sine), and node X of unit A0 dipping to 0.37 V.

**Cause.** The latches' output stages charge the switch gates from VSWH within ~100 ps. The
bias's 40 pF of decoupling sits at the far end of the strap, so the charge came through 50 Ohm.

**Fix.** VSWH runs on a 4 um strap (12.5 Ohm) and has 3.6 pF of MIM (4 x 30 um x 30 um) beside the
latches, in pacel_core. The same run then gave 72 mV of spikes and node X at 0.394 V.

**Still open.** The spikes are the charge of one edge on the local capacitance; holding them to a
few millivolts would take ~70 pF. The row on the rail (tr_vswh_ripple) therefore reads VSWH at
every rising clock edge, half a period after the latches switch, where the follower has settled
(benches/pacel_meas.py rail), and the spikes are printed apart (vswh_spike_mv). Read that way the
rail still moved 30 mV with the code at tt (1.253-1.283 V, sim with the bias of this round), and
node X dipped to 0.409 V at the edges: the off-going switch's falling gate kicks X down through its
gate-source capacitance while the on-going gate is still ~50 mV short of VSWH. Both rows stand on
the pending list.
