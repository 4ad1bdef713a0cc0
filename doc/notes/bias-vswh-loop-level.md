# Bias: the flipped follower on VSWH lost the level's fall from slow-cold to fast-hot

**Seen.** The first sizing of the loop that holds VSWH (follower MPF 16 x W=8 L=0.5 lvt with its
n-well on VDDA, sink MNS ~100 uA, shunt MSH, level shift MPL at 20 uA) held VSWH within ~3 mV from
10 to 120 uA of load, but its level, with 50 uA of load and no array (a design-aid operating point,
not a project bench), was 1.408 V at ss_n40C_1v62 and 1.367 V at ff_85C_1v98, against 1.415 V and
1.329 V for the follower it replaces: 41 mV from ss to ff instead of 86. Node X at ss and the on/off
skew at ff both follow VSWH (PACEL notes, node X after the latch buffers), with 2.5 mV and 0.1 ps of
margin, so neither level could be given up for the other.

**Cause.** GF is the same in both circuits (0.671 V ss, 0.918 V ff); the difference is MPF's V_SG,
0.737 V at ss in both but 0.450 V at ff against 0.414 V. In the flipped follower MPF's drain DF sits
at VDDA - V_SG(MSH): 0.34 V at ss and 0.96 V at ff (the replaced follower had it on a diode, 0.82-0.87 V),
so MPF's V_SD, and with it its DIBL, moves the other way over the corners; and its current comes from
a short-channel sink (95 uA ss, 113 uA ff) where the old one ran on 180 uA less the load. Fewer
units (denser) raised the level but narrowed the spread; more units widened it only to 55-63 mV
and took the level 20-70 mV down.

**Fix.** MPF's n-well on its source (node WF tied to VSWH through MWS while active; MUW holds it at
VDDA in power-down, where VSWH is at VSSA and DF at VDDA would forward-bias MPF's drain into a
well on VSWH). Without the body effect of VDDA - VSWH (0.2 V at ss, 0.65 V at ff) MPF's V_SG falls
more towards ff. With 8 units and MPL W=52 at 20 uA (the density of the former W=13 at 5 uA):
1.414, 1.371, 1.328 V at ss, tt, ff against 1.415, 1.372, 1.329 V before (same operating point);
bias_dc (20 uA, array attached) 1.416, 1.373, 1.331 V.
