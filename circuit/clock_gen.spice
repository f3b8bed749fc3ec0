* Filsa clock generator and switch drivers

.subckt clock_gen vdd vss clk cal gain0 gain1 clkd phi1 phi1b phi2 phi2b samp nsamp top
+ bshort nbshort orst norst frst cmpclk sela nsela selb nselb selc nselc seld nseld

* Input buffer
xinbuf ck clk vdd vss sg13g2_buf_2
xininv ckb ck vdd vss sg13g2_inv_2
xlogic clkd ck vdd vss sg13g2_buf_2
xcalinv ncal cal vdd vss sg13g2_inv_1

* Non-overlap core
* RC delays in place of gate chains: one slow edge costs the simulator far
* fewer steps than thirty fast ones. The gap stays above 2 ns at ff_hot.
xnor1 p1e ckb p2d vdd vss sg13g2_nor2_2
xlead1 p1ea p1e vdd vss sg13g2_inv_1
xrlead p1ea p1eb vss rppd w=0.5u l=34u b=0                       ; 18 kohm, 1.2 ns phi1e lead
xclead p1eb vss cap_cmim w=8.2u l=8.2u                           ; 100 fF
xlead2 p1ec p1eb vdd vss sg13g2_inv_1
xlead3 p1r p1ec vdd vss sg13g2_buf_2
xgap1a p1fa p1r vdd vss sg13g2_inv_1
xrgap1 p1fa p1fb vss rppd w=0.5u l=75u b=0                       ; 39 kohm, 2.7 ns non-overlap
xcgap1 p1fb vss cap_cmim w=8.2u l=8.2u
xgap1b p1d p1fb vdd vss sg13g2_inv_2
xnor2 p2r ck p1d vdd vss sg13g2_nor2_2
xgap2a p2fa p2r vdd vss sg13g2_inv_1
xrgap2 p2fa p2fb vss rppd w=0.5u l=75u b=0
xcgap2 p2fb vss cap_cmim w=8.2u l=8.2u
xgap2b p2d p2fb vdd vss sg13g2_inv_2

* Track and amplify phases for the CMFB
xphi1 phi1 p1r vdd vss sg13g2_buf_4
xphi1b phi1b p1r vdd vss sg13g2_inv_4
xphi2 phi2 p2r vdd vss sg13g2_buf_4
xphi2b phi2b p2r vdd vss sg13g2_inv_4

* Input switches, phi1 outside calibration
* Each of samp and nsamp carries about 2.5 pF of TG gate, so each has five
* inv_16 in parallel behind one buffer, and the two edges stay matched.
xsampg samg p1r ncal vdd vss sg13g2_nand2_2
xsampb samb samg vdd vss sg13g2_buf_8
xsamp0 samp samb vdd vss sg13g2_inv_16
xsamp1 samp samb vdd vss sg13g2_inv_16
xsamp2 samp samb vdd vss sg13g2_inv_16
xsamp3 samp samb vdd vss sg13g2_inv_16
xsamp4 samp samb vdd vss sg13g2_inv_16
xsampi sami samb vdd vss sg13g2_inv_8
xnsamp0 nsamp sami vdd vss sg13g2_inv_16
xnsamp1 nsamp sami vdd vss sg13g2_inv_16
xnsamp2 nsamp sami vdd vss sg13g2_inv_16
xnsamp3 nsamp sami vdd vss sg13g2_inv_16
xnsamp4 nsamp sami vdd vss sg13g2_inv_16

* Top-plate switches, early phase or calibration
xtopg topg p1e cal vdd vss sg13g2_nor2_2
xtop top topg vdd vss sg13g2_inv_4

* Bottom-plate short, phi2
xbsh bshort p2r vdd vss sg13g2_buf_4
xnbsh nbshort p2r vdd vss sg13g2_inv_4

* Output reset, phi1 in operation and phi2 in calibration
xorsm orsm p1r p2r cal vdd vss sg13g2_mux2_2
xorst orst orsm vdd vss sg13g2_buf_4
xnorst norst orsm vdd vss sg13g2_inv_4

* First-stage reset, opens with the early phase
xfrsm frsm p1e p2r cal vdd vss sg13g2_mux2_1
xfrst frst frsm vdd vss sg13g2_buf_2

* Comparator clock, evaluates from the clock's falling edge
xcmpg cmpg ckb cal vdd vss sg13g2_and2_1
xcmpclk cmpclk cmpg vdd vss sg13g2_buf_2

* Gain decode, 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8
xsela sela gain0 gain1 vdd vss sg13g2_xnor2_1
xnsela nsela gain0 gain1 vdd vss sg13g2_xor2_1
xselb selb gain0 gain1 vdd vss sg13g2_nor2_1
xnselb nselb gain0 gain1 vdd vss sg13g2_or2_1
xselc selc gain0 vdd vss sg13g2_inv_1
xnselc nselc gain0 vdd vss sg13g2_buf_1
xseld seld gain1 vdd vss sg13g2_inv_1
xnseld nseld gain1 vdd vss sg13g2_buf_1

.ends clock_gen
