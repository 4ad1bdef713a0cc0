PACEL latch_one_mc: one latch's clock-to-crossing delay both ways, for a mismatch look at a single element
* pacel_clkdrv drives one pacel_latch, its data through pacel_ls (CKL loaded by 125 fF for the other 21 latches' CK inputs and the
* clock wire); the latch drives a segment-B element's load, six pacel_unit switch pairs and 10 fF of
* wire per line. VBN, VBC and VSWH are bench stand-ins at the levels pacel_bias gives at tt (VSWH
* through 50 ohm with 100 pF); the unit outputs sit at 0.65 V. CLK (0/{vddd}, 64 MHz, 100 ps edges)
* and PD (low) through 50 ohm; D through 200 ohm rises 1 ns after rising edge 1 of CLK and falls 1 ns
* after rising edge 2. Run with --samples N: each sample draws the latch's mismatch (and the clock
* driver's and units', which move both delays alike), and the spread of tp_ps and tn_ps over the
* samples is one element's share of the skew between elements.
* Figures: tp_ps, tn_ps, delay from CKL falling through VDDA/2 to the SWP = SWN crossing, towards P
* (falling edge 2 of CLK) and towards N (falling edge 3); tpn_ps = tp_ps - tn_ps.

.param tclk=15.625n

vdda VDDA 0 {vdd}
* the encoder's supply VDDD (the macro's level shifters' input side), through 0.5 ohm with 1 nF
vdig vdig_src 0 {vddd}
rvdig vdig_src VDDD 0.5
cvdig VDDD 0 1n
vsw vsw_src 0 1.3288
rsw vsw_src VSWH 50
csw VSWH 0 100p
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
rclk clk_src CLK 50
vpd PD 0 0
xclk VDDA VDDD 0 CLK PD CKL pacel_clkdrv
* the other 21 latches' CK inputs and the clock wire
cckl CKL 0 125f
vd d_src 0 pwl(0 0 {tclk+1n} 0 {tclk+1.1n} {vddd} {2*tclk+1n} {vddd} {2*tclk+1.1n} 0)
rd d_src D 200
* the element's level shifter, as in pacel_drivers
xs VDDA VDDD 0 D DL pacel_ls
xl VDDA 0 VSWH CKL DL SWP SWN pacel_latch
cwp SWP 0 10f
cwn SWN 0 10f
vbn VBN 0 0.7275
vbc VBC 0 1.0302
vip IP 0 0.65
vin IN 0 0.65
xu0 0 VBN VBC SWP SWN IP IN pacel_unit
xu1 0 VBN VBC SWP SWN IP IN pacel_unit
xu2 0 VBN VBC SWP SWN IP IN pacel_unit
xu3 0 VBN VBC SWP SWN IP IN pacel_unit
xu4 0 VBN VBC SWP SWN IP IN pacel_unit
xu5 0 VBN VBC SWP SWN IP IN pacel_unit
.control
set num_threads=1
tran 5p 42n 0 10p
let vh = v(VDDA)[0]/2
meas tran tf2 when v(CKL)=$&vh fall=2
meas tran tf3 when v(CKL)=$&vh fall=3
let td2 = tf2 - 0.05n
let td3 = tf3 - 0.05n
meas tran tx2 when v(swp)=v(swn) cross=1 td=$&td2
meas tran tx3 when v(swp)=v(swn) cross=1 td=$&td3
let dp = (tx2-tf2)*1e12
let dn = (tx3-tf3)*1e12
let tp_ps = dp
let tn_ps = dn
let tpn_ps = dp - dn
echo "tp_ps = $&tp_ps"
echo "tn_ps = $&tn_ps"
echo "tpn_ps = $&tpn_ps"
.endc
.end
