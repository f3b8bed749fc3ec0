* Filsa clock generator and switch drivers

.subckt clock_gen vdd vss clk cal gain0 gain1 clkd phi1 phi1b phi2 phi2b samp nsamp top
+ bshort nbshort orst norst frst cmpclk sela nsela selb nselb selc nselc seld nseld sel124

* Input buffer
xinbuf ck clk vdd vss sg13g2_buf_2                               ; squares the 1 ns CLK edge, 0.12 ns on ck
xininv ckb ck vdd vss sg13g2_inv_2                               ; ckb for the phi1 NOR and the comparator clock
xlogic clkd ck vdd vss sg13g2_buf_2                              ; own copy of ck for the logic's bridge
xcalinv ncal cal vdd vss sg13g2_inv_1                            ; static in operation, smallest cell

* Non-overlap core
* RC delays in place of gate chains: one slow edge costs the simulator far
* fewer steps than thirty fast ones. The gap stays above 2 ns at ff_hot.
xnor1 p1e ckb p2d vdd vss sg13g2_nor2_2                          ; p1e falls in 0.09 ns, opens the top plates first
xlead1 p1ea p1e vdd vss sg13g2_inv_1                             ; drives the RC, whose 17 kohm sets the delay
xrlead p1ea p1eb vss rppd w=0.5u l=34u b=0                       ; 17 kohm, p1e leads p1r by 1.8 ns at tt, 1.45 ns at ff_hot
xclead p1eb vss cap_cmim w=8.2u l=8.2u                           ; 100 fF
xlead2 p1ec p1eb vdd vss sg13g2_inv_1                            ; squares the 4.5 ns RC edge
xlead3 p1r p1ec vdd vss sg13g2_buf_2                             ; p1r into five cell inputs, 0.12 ns fall at tt
xgap1a p1fa p1r vdd vss sg13g2_inv_1                             ; drives the gap RC, as xlead1
xrgap1 p1fa p1fb vss rppd w=0.5u l=75u b=0                       ; 38 kohm, phi1 falls 3.8 ns before phi2 rises at tt, 3.1 ns at ff_hot
xcgap1 p1fb vss cap_cmim w=8.2u l=8.2u                           ; 100 fF, as xclead
xgap1b p1d p1fb vdd vss sg13g2_inv_2                             ; squares the 10 ns RC edge into p1d
xnor2 p2r ck p1d vdd vss sg13g2_nor2_2                           ; p2r into seven cell inputs, 0.44 ns rise at tt
xgap2a p2fa p2r vdd vss sg13g2_inv_1                             ; matches xgap1a
xrgap2 p2fa p2fb vss rppd w=0.5u l=75u b=0                       ; matches xrgap1, phi2 falls 5.4 ns before phi1 rises at tt
xcgap2 p2fb vss cap_cmim w=8.2u l=8.2u                           ; matches xcgap1
xgap2b p2d p2fb vdd vss sg13g2_inv_2                             ; matches xgap1b

* Track and amplify phases for the CMFB
xphi1 phi1 p1r vdd vss sg13g2_buf_4                              ; 23 fF of CMFB gates and wire, 0.05 ns fall at tt
xphi1b phi1b p1r vdd vss sg13g2_inv_4                            ; 24 fF, 0.08 ns rise at tt
xphi2 phi2 p2r vdd vss sg13g2_buf_4                              ; 23 fF, 0.09 ns rise at tt
xphi2b phi2b p2r vdd vss sg13g2_inv_4                            ; 25 fF, 0.13 ns fall at tt

* Input switches, phi1 outside calibration
* Each of samp and nsamp carries about 2.5 pF of TG gate, so each has five
* inv_16 in parallel behind one buffer, and the two edges stay matched.
xsampg samg p1r ncal vdd vss sg13g2_nand2_2                      ; gates p1r with ncal into one buf_8
xsampb samb samg vdd vss sg13g2_buf_8                            ; five inv_16 and one inv_8 inputs, 0.21 ns edge at tt
xsamp0 samp samb vdd vss sg13g2_inv_16                           ; a fifth of 2.5 pF, samp falls in 0.19 ns at tt
xsamp1 samp samb vdd vss sg13g2_inv_16                           ; matches xsamp0
xsamp2 samp samb vdd vss sg13g2_inv_16                           ; matches xsamp0
xsamp3 samp samb vdd vss sg13g2_inv_16                           ; matches xsamp0
xsamp4 samp samb vdd vss sg13g2_inv_16                           ; matches xsamp0
xsampi sami samb vdd vss sg13g2_inv_8                            ; inverts for nsamp, 0.13 ns behind samp at tt
xnsamp0 nsamp sami vdd vss sg13g2_inv_16                         ; a fifth of 2.3 pF, nsamp rises in 0.20 ns at tt
xnsamp1 nsamp sami vdd vss sg13g2_inv_16                         ; matches xnsamp0
xnsamp2 nsamp sami vdd vss sg13g2_inv_16                         ; matches xnsamp0
xnsamp3 nsamp sami vdd vss sg13g2_inv_16                         ; matches xnsamp0
xnsamp4 nsamp sami vdd vss sg13g2_inv_16                         ; matches xnsamp0

* Top-plate switches, early phase or calibration
xtopg topg p1e cal vdd vss sg13g2_nor2_2                         ; p1e or cal into xtop
xtop top topg vdd vss sg13g2_inv_4                               ; 66 fF of top-plate gates and wire, 0.10 ns fall at tt

* Bottom-plate short, phi2
xbsh bshort p2r vdd vss sg13g2_buf_4                             ; 59 fF of plate-short nmos and wire, 0.13 ns rise at tt
xnbsh nbshort p2r vdd vss sg13g2_inv_4                           ; 85 fF of plate-short pmos and wire, 0.20 ns fall at tt

* Output reset, phi1 in operation and phi2 in calibration
xorsm orsm p1r p2r cal vdd vss sg13g2_mux2_2                     ; p1r in operation, p2r in calibration
xorst orst orsm vdd vss sg13g2_buf_4                             ; 0.21 pF of reset nmos and wire, 0.23 ns fall at tt
xnorst norst orsm vdd vss sg13g2_inv_4                           ; 0.38 pF of reset pmos and wire, 0.55 ns rise at tt

* First-stage reset, opens with the early phase
xfrsm frsm p1e p2r cal vdd vss sg13g2_mux2_1                     ; p1e in operation, p2r in calibration
xfrst frst frsm vdd vss sg13g2_buf_2                             ; 31 fF, frst falls 0.07 ns after top at tt

* Comparator clock, evaluates from the clock's falling edge
xcmpg cmpg ckb cal vdd vss sg13g2_and2_1                         ; ckb only while cal is high
xcmpclk cmpclk cmpg vdd vss sg13g2_buf_2                         ; 2 fF of comparator clock gate

* Gain decode, 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8
xsela sela gain0 gain1 vdd vss sg13g2_xnor2_1                    ; static, 63 fF of select nmos, 0.56 ns edge at tt
xnsela nsela gain0 gain1 vdd vss sg13g2_xor2_1                   ; static, 120 fF of select pmos, 1.3 ns edge at tt
xselb selb gain0 gain1 vdd vss sg13g2_nor2_1                     ; static, 63 fF of select nmos
xnselb nselb gain0 gain1 vdd vss sg13g2_or2_1                    ; static, 120 fF of select pmos
xselc selc gain0 vdd vss sg13g2_inv_1                            ; static, 117 fF, 0.55 ns edge at tt
xnselc nselc gain0 vdd vss sg13g2_buf_1                          ; static, 229 fF, 1.3 ns edge at tt
xseld seld gain1 vdd vss sg13g2_inv_1                            ; static, 227 fF, 0.95 ns edge at tt
xnseld nseld gain1 vdd vss sg13g2_buf_1                          ; static, 442 fF, 2.5 ns edge at tt, 3.0 ns at ss_cold
xsel124 sel124 gain0 gain1 vdd vss sg13g2_nand2_1                ; static, 30 fF of Cc segment gates, every gain but 8

.ends clock_gen
