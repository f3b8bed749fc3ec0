* Calibration comparator

.subckt comparator vdd vss inp inn vbn en clk out

* Gate the latch clock with enable
xgate_pa clk_n clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u          ; unit pmos, as sg13g2_nand2_1
xgate_pb clk_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u           ; matches xgate_pa
xgate_na clk_n clk gate_mid vss sg13_lv_nmos w=0.74u l=0.13u     ; unit nmos, as sg13g2_nand2_1
xgate_nb gate_mid en vss vss sg13_lv_nmos w=0.74u l=0.13u        ; matches xgate_na
xclk_p clk_eval clk_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u       ; inv_2 size, clk_eval rises in 0.09 ns at tt
xclk_n clk_eval clk_n vss vss sg13_lv_nmos w=1.48u l=0.13u       ; inv_2 size, clk_eval falls in 0.05 ns at tt

* Decouple vbn locally. Without it one mismatch sample stopped on
* 'timestep too small' at vbn.
xbias_cap vbn vss cap_cmim w=18.2u l=18.2u                       ; 0.5 pF, as xcbn in the bias block

* Preamplifier tail, two copies of the vbn reference
xtail_a mirror vbn vss vss sg13_lv_nmos w=2u l=1u                ; copies the 5 uA of xnvbn at its size
xtail_b mirror vbn vss vss sg13_lv_nmos w=2u l=1u                ; matches xtail_a, 10 uA in the tail
xtail_en tail en mirror vss sg13_lv_nmos w=4u l=0.13u            ; 4 mV drop at 10 uA, 1.2 nA idle with en low

* Preamplifier pair and loads
xpair_inp pre_n inp tail vss sg13_lv_nmos w=80u l=1u ng=16       ; 80 um2 for matching, preamp gain 9.2 at tt, 6.8 at ff_hot
xpair_inn pre_p inn tail vss sg13_lv_nmos w=80u l=1u ng=16       ; matches xpair_inp
xload_n vdd pre_n vss rppd w=0.5u l=195u                         ; 99 kohm, 5 uA puts pre_n near 0.7 V at tt
xload_p vdd pre_p vss rppd w=0.5u l=195u                         ; matches xload_n

* StrongARM latch, evaluates while clk_eval is high
xsa_tail sa_tail clk_eval vss vss sg13_lv_nmos w=8u l=0.13u      ; about 0.3 mA peak as evaluation starts at tt
xsa_in_a node_a pre_p sa_tail vss sg13_lv_nmos w=8u l=0.5u       ; its offset is divided by the preamp gain
xsa_in_b node_b pre_n sa_tail vss sg13_lv_nmos w=8u l=0.5u       ; matches xsa_in_a
xsa_nx_a latch_a latch_b node_a vss sg13_lv_nmos w=2u l=0.26u    ; regenerates, 1.05 ns decision at 1 mV at tt
xsa_nx_b latch_b latch_a node_b vss sg13_lv_nmos w=2u l=0.26u    ; matches xsa_nx_a
xsa_px_a latch_a latch_b vdd vdd sg13_lv_pmos w=2u l=0.26u       ; as the nmos pair, restores the winning side to VDD
xsa_px_b latch_b latch_a vdd vdd sg13_lv_pmos w=2u l=0.26u       ; matches xsa_px_a

* Precharge all four latch nodes
xpc_la latch_a clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; minimum width, back to 0.9 VDD in 0.5 ns at ss_cold
xpc_lb latch_b clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; matches xpc_la
xpc_na node_a clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; matches xpc_la
xpc_nb node_b clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; matches xpc_la

* Buffer both latch nodes so that they see the same load in either state.
* The first inverters switch low (0.38 V at ff_hot, 0.51 V at ss_cold) because
* both latch nodes dip together before they split, and an inverter at mid-rail
* passed that dip as a glitch.
xbuf_a1p set_a latch_a vdd vdd sg13_lv_pmos w=0.5u l=0.5u        ; weak pull-up lowers the switching point
xbuf_a1n set_a latch_a vss vss sg13_lv_nmos w=2u l=0.13u         ; strong pull-down, switches at 0.46 V at tt
xbuf_a2p set_n set_a vdd vdd sg13_lv_pmos w=1.12u l=0.13u        ; unit inverter into the hold NAND
xbuf_a2n set_n set_a vss vss sg13_lv_nmos w=0.74u l=0.13u        ; unit nmos, as sg13g2_inv_1
xbuf_b1p reset_b latch_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u      ; matches xbuf_a1p
xbuf_b1n reset_b latch_b vss vss sg13_lv_nmos w=2u l=0.13u       ; matches xbuf_a1n
xbuf_b2p reset_n reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u    ; matches xbuf_a2p
xbuf_b2n reset_n reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u    ; matches xbuf_a2n

* Hold the decision in a NAND pair through precharge. en enters the second
* NAND so that the pair starts from a known state and draws no current at an
* operating point found with en low.
xsr_ap hold set_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u           ; unit pmos, as sg13g2_nand2_1
xsr_aq hold hold_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u          ; matches xsr_ap
xsr_an hold set_n sr_a vss sg13_lv_nmos w=0.74u l=0.13u          ; unit nmos, as sg13g2_nand2_1
xsr_am sr_a hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u          ; matches xsr_an
xsr_bp hold_n reset_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u       ; matches xsr_ap
xsr_bq hold_n hold vdd vdd sg13_lv_pmos w=1.12u l=0.13u          ; matches xsr_ap
xsr_be hold_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u            ; en low holds hold_n high
xsr_bn hold_n reset_n sr_b vss sg13_lv_nmos w=1.1u l=0.13u       ; three in series at 1.1 um pull down as two at 0.74 um
xsr_bm sr_b hold sr_c vss sg13_lv_nmos w=1.1u l=0.13u            ; matches xsr_bn
xsr_bf sr_c en vss vss sg13_lv_nmos w=1.1u l=0.13u               ; matches xsr_bn

* Buffer the output from the inverted side
xout_p out hold_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u           ; unit inverter, cmp carries 5 fF and the logic's bridge
xout_n out hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u           ; unit nmos, as sg13g2_inv_1

.ends
