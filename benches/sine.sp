PACEL sine: whole circuit (transistors) plays a -1 dBFS sine at fs/128 from the encoder in d_cosim; error against the ideal path
* Whole macro pacel_core at the corner's {vdd}, with the encoder and the host's second-order
* modulator in d_cosim (benches/lib/bench_macro.spice). 48 clocks at mid-scale after reset, then one
* period of the sine (128 clocks), then mid-scale. The error is read at every rising clock edge
* from 0.75 us on against the ideal path (PACEL design review, DR-4): I_u * (2D' - 63), I_u = IREF / 2, into the
* kit's own R_f || C_f (a second pacel_fbnet) on ideal summing nodes, D' being D through the same
* two rising-edge registers and one falling-edge register, inside the cosim.
* Figures: err_pct_fs (largest error in % of 1 V full scale, benches/pacel_meas.py sine),
* i_vdda_ma (mean VDDA current over the sine), vsum_v and vocm_v (summing node and VOCM),
* node_x_min_v (the lowest switch-source node X of four units spread over both segments, over the
* sine, where the switching load follows the code; PACEL design review DR-3), vswh_spike_mv (VSWH's
* peak-to-peak excursion at the latch row over the sine, the latches' switching spikes included)
* and vswh.txt, from which benches/pacel_meas.py rail reads VSWH at every rising edge, half a period
* after the latches switch (vswh_pp_mv, the rail's settled excursion).

.param mode_hi=0 mode_lo=0 pd_start=0 t_release=1n t_vdda=0 t_iref=0
.model pacel_cosim d_cosim simulation="$ROOT/build/cosim/pacel_cosim.so"
.include $ROOT/benches/lib/bench_macro.spice

* ---- ideal path: I_u * (D' - 31.5) into each side of the kit's R_f || C_f on ideal summing nodes, ----
* ---- I_u = IREF / 2 from the prescribed reference (i(viref), benches/lib/bench_macro.spice) ----
bdp dpval 0 v=(32*v(a_dp5)+16*v(a_dp4)+8*v(a_dp3)+4*v(a_dp2)+2*v(a_dp1)+v(a_dp0))/vddd
vsid_p sid_p 0 0.65
vsid_n sid_n 0 0.65
bidp 0 oid_p i=0.5*i(viref)*(v(dpval)-31.5)
bidn 0 oid_n i=0.5*i(viref)*(31.5-v(dpval))
xfbid 0 sid_p oid_p sid_n oid_n pacel_fbnet

* ---- probes: clock normalised to 0..1, differential output, ideal differential output ----
eclkn clkn 0 clk_src 0 {1/vddd}
eout vout 0 OUTP OUTN 1
eid videal 0 oid_p oid_n 1

.save v(clkn) v(vout) v(videal) i(vdda) v(xdut.VOCM) v(xdut.SUMP) v(xdut.VSWHL)
.save v(xdut.xarr.xa0_x) v(xdut.xarr.xa10_x) v(xdut.xarr.xb0_0_x) v(xdut.xarr.xb10_5_x)
.control
set num_threads=1
option klu
tran 50p 3u 0 100p
meas tran iavg avg i(vdda) from=0.75u to=2.75u
let i_vdda_ma = -iavg*1e3
echo "i_vdda_ma = $&i_vdda_ma"
meas tran vsum_v avg v(xdut.SUMP) from=0.75u to=2.75u
meas tran vocm_v avg v(xdut.VOCM) from=0.75u to=2.75u
meas tran xa0 min v(xdut.xarr.xa0_x) from=0.75u to=2.75u
meas tran xa10 min v(xdut.xarr.xa10_x) from=0.75u to=2.75u
meas tran xb0 min v(xdut.xarr.xb0_0_x) from=0.75u to=2.75u
meas tran xb10 min v(xdut.xarr.xb10_5_x) from=0.75u to=2.75u
let node_x_min_v = min(min(xa0, xa10), min(xb0, xb10))
echo "node_x_min_v = $&node_x_min_v"
meas tran vswh_pp pp v(xdut.VSWHL) from=0.75u to=2.75u
let vswh_spike_mv = vswh_pp*1e3
echo "vswh_spike_mv = $&vswh_spike_mv"
wrdata sine.txt v(clkn) v(vout) v(videal)
wrdata vswh.txt v(clkn) v(xdut.VSWHL)
.endc
.end
