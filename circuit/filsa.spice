* Filsa sample-and-hold, top level

.include bias.spice
.include clock_gen.spice
.include sc_array.spice
.include ota.spice
.include cmfb.spice
.include trim_dac.spice
.include comparator.spice

.subckt filsa vdd vss inp inn outp outn clk rstn gain0 gain1 ibias done
+ tload tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 tread5 tread4 tread3 tread2 tread1 tread0

* Bias and references
xbias vdd vss ibias vbp vbn vcmi vcmo bias

* Clock phases and switch drivers
xclock vdd vss clk cal gain0 gain1 clkd phi1 phi1b phi2 phi2b samp nsamp top
+ bshort nbshort orst norst frst cmpclk sela nsela selb nselb selc nselc seld nseld sel124 clock_gen

* Capacitor array
xarray vdd vss inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array

* OTA, inverting input on xp
* Its Cc segments follow the gain selects, and the CMFB takes its reference
* from the OTA's constant-gm bias, which sets the second-stage current.
xota vdd vss xn xp outp outn o1p o1n vbp vcmfb frst selb seld nseld sel124 vbs ota
xcmfb vdd vss outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 o1p o1n trim_dac

* Offset comparator on the OTA output
xcomparator vdd vss outp outn vbn cal cmpclk cmp comparator

* Test-port pull-downs
* Open test pins must leave the search in charge, so each pin is pulled low.
xpdload tload vss vss rppd w=0.5u l=400u b=0                      ; 210 kohm, 6 uA from a driven pin
xpdcode5 tcode5 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload
xpdcode4 tcode4 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload
xpdcode3 tcode3 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload
xpdcode2 tcode2 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload
xpdcode1 tcode1 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload
xpdcode0 tcode0 vss vss rppd w=0.5u l=400u b=0                    ; matches xpdload

* Reset input buffer
xrstbuf rstn_in rstn vdd vss sg13g2_buf_1

* Calibration logic through d_cosim
* The vector order follows rtl/calibration_cosim.sv, first node on the top bit.
* The test-port pins enter the logic's own input cells, which its hardening
* places, so they need no buffers here.
alogic_in [clkd rstn_in cmp tload tcode5 tcode4 tcode3 tcode2 tcode1 tcode0]
+ [clk_d rstn_d cmp_d tload_d tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d rstn_d cmp_d tload_d tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/calibration_cosim.so"
alogic_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+ [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_a done_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

* Logic output drivers
xdrive5 trim5 trim5_a vdd vss sg13g2_buf_2
xdrive4 trim4 trim4_a vdd vss sg13g2_buf_2
xdrive3 trim3 trim3_a vdd vss sg13g2_buf_2
xdrive2 trim2 trim2_a vdd vss sg13g2_buf_2
xdrive1 trim1 trim1_a vdd vss sg13g2_buf_2
xdrive0 trim0 trim0_a vdd vss sg13g2_buf_2
xndrive5 ntrim5 trim5_a vdd vss sg13g2_inv_2
xndrive4 ntrim4 trim4_a vdd vss sg13g2_inv_2
xndrive3 ntrim3 trim3_a vdd vss sg13g2_inv_2
xndrive2 ntrim2 trim2_a vdd vss sg13g2_inv_2
xndrive1 ntrim1 trim1_a vdd vss sg13g2_inv_2
xndrive0 ntrim0 trim0_a vdd vss sg13g2_inv_2
xdrivecal cal cal_a vdd vss sg13g2_buf_2
xdrivedone done done_a vdd vss sg13g2_buf_4

* Trim code readback from the logic's own output cells
alogic_read [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [tread5 tread4 tread3 tread2 tread1 tread0] logic_out

* Estimated wire loads
* 0.2 fF/um over the estimated length of each route
cwxp xp vss 40f
cwxn xn vss 40f
cwo1p o1p vss 15f
cwo1n o1n vss 15f
cwoutp outp vss 60f
cwoutn outn vss 60f
cwvcmi vcmi vss 30f
cwvcmo vcmo vss 30f
cwsamp samp vss 80f
cwnsamp nsamp vss 80f
cwtop top vss 30f
cwbsh bshort vss 20f
cwnbsh nbshort vss 20f
cworst orst vss 20f
cwnorst norst vss 20f
cwfrst frst vss 10f
cwphi1 phi1 vss 20f
cwphi1b phi1b vss 20f
cwphi2 phi2 vss 20f
cwphi2b phi2b vss 20f
cwcmp cmp vss 5f
cwcal cal vss 20f
* The logic's clock and reset inputs: the bridges into the logic hold no
* charge, so these routes carry only their own wire
cwclkd clkd vss 20f
cwrstn rstn_in vss 20f
cwsel124 sel124 vss 20f
cwvbs vbs vss 20f
cwtload tload vss 20f
cwtcode5 tcode5 vss 20f
cwtcode4 tcode4 vss 20f
cwtcode3 tcode3 vss 20f
cwtcode2 tcode2 vss 20f
cwtcode1 tcode1 vss 20f
cwtcode0 tcode0 vss 20f
cwtread5 tread5 vss 20f
cwtread4 tread4 vss 20f
cwtread3 tread3 vss 20f
cwtread2 tread2 vss 20f
cwtread1 tread1 vss 20f
cwtread0 tread0 vss 20f

.ends filsa
