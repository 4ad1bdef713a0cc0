# Bias: the flipped follower on VSWH doubled the power-down current

**Seen.** wakeup at ff_85C_1v98 (`signoff sim`, first schematic of the loop that holds VSWH):
i_pd_ua 2.963 against 1.347 before the change (tr_pd_current, at most 2 uA). The bias alone in
power-down (a design-aid operating point at ff_85C_1v98): 1.86 uA from VDDA.

**Cause.** Three leaks, all from power-down nodes that the new circuit holds at opposite rails.
To keep the shunt MSH off, DF is pulled to VDDA (MUD) while VSWH is at VSSA (MSWP), so the lvt
follower MPF (64 um, gate GF at VDDA) had 1.98 V across it: 0.92 uA. MPF's well switch MWS
(W=4 L=0.15) had WF at VDDA on one side and VSWH on the other: 0.14 uA. And the level shift MPL,
now W=52 lvt for its 20 uA, sat between GF (pulled to VDDA by MUG) and A (at VSSA): ~0.5 uA more
than the W=13 device.

**Fix.** DF rests a diode below VDDA in power-down: MUD now pulls it up through MDU (W=0.5 L=0.25,
diode-connected), so DF sits ~0.24 V under VDDA (ff 85 C). MSH (L=0.25, ~0.9 V of V_SG at its
current) stays off, and MPF, gate GF at VDDA, is held 0.24 V beyond off: 1 nA. MWS is L=0.25
(2 pA; 0.14 uA with L=0.15). The bias alone in power-down then draws 0.80 uA at ff_85C_1v98
(0.22 uA before the change); most of the rest is MPL's leakage between GF (VDDA) and A (VSSA),
now W=52 lvt for its 20 uA.

Tried first: an NMOS switch (MSF, W=12 L=0.15, gate PDB) between MPF's drain and DF, open in
power-down, with GF then left low (no MUG): the bias drew 0.054 uA and the macro 1.153 uA (wakeup,
ff_85C_1v98), but the switch's drop, on top of MPF's small V_SD at ff (VDDA - VSWH is 0.65 V there
and MSH's V_SG takes most of it), cost loop gain: VSWH moved 5.18 mV over the sine at ff_85C_1v98
(4.32 mV without it), over the 5 mV of tr_vswh_ripple. A W=4 L=0.5 switch could not pass DF's
~1.0 V at ff at all (body effect) and the loop lost VSWH (1.65-1.87 V, bias alone); a CMOS pair
(W=12 each) recovered only a third of the loss.
