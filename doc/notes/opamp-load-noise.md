# Op-amp: input noise 29.5 nV/rtHz at 100 kHz

**Seen.** .noise estimate (open-loop deck as benches/opamp_ol.sp, schematic, tt 27 C 1.8 V): 29.5 nV/rtHz
at 100 kHz against 20 nV/rtHz. Per device: each NMOS load (16/2 um, gm/Id ~10, gm 0.40 mS) gave
~20 nV/rtHz input-referred, mostly flicker; the input pair 5.3 nV/rtHz thermal and 3.6 flicker.

**Cause.** Load flicker referred to the input scales as (gm_load/gm_in)^2/(W L): the loads had nearly
the input pair's gm on a third of its area.

**Fix.** Loads 16/6 um at gm/Id 5.5 (gm 0.21 mS, 96 um2). Their V_dsat rose to 0.31 V, so the NMOS
cascode's gate went up (bias diode 1/4 -> 1/8 um: VNC 1.20 V, load V_DS 0.41 V). Now 15.8 nV/rtHz at
100 kHz (opamp_ol, schematic, tt_27C_1v80, .noise estimate).

**Left.** The 1/f corner is 71 kHz (opamp_ol corner_1f_khz), above the 20 kHz the PACEL architecture
(Analog blocks) asks; larger loads would slow the CMN node (PACEL notes, op-amp CMN pole). Not fixed.
