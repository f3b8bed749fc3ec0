* Calibration comparator

.subckt comparator vdd vss inp inn vbn en clk out

* Gate the latch clock with enable
xgate_pa clk_n clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xgate_pb clk_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xgate_na clk_n clk gate_mid vss sg13_lv_nmos w=0.74u l=0.13u
xgate_nb gate_mid en vss vss sg13_lv_nmos w=0.74u l=0.13u
xclk_p clk_eval clk_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u
xclk_n clk_eval clk_n vss vss sg13_lv_nmos w=1.48u l=0.13u

* Decouple vbn locally. Without it one mismatch sample stopped on
* 'timestep too small' at vbn.
xbias_cap vbn vss cap_cmim w=18.2u l=18.2u

* Preamplifier tail, two copies of the vbn reference
xtail_a mirror vbn vss vss sg13_lv_nmos w=2u l=1u
xtail_b mirror vbn vss vss sg13_lv_nmos w=2u l=1u
xtail_en tail en mirror vss sg13_lv_nmos w=4u l=0.13u

* Preamplifier pair and loads
xpair_inp pre_n inp tail vss sg13_lv_nmos w=80u l=1u ng=16
xpair_inn pre_p inn tail vss sg13_lv_nmos w=80u l=1u ng=16
xload_n vdd pre_n vss rppd w=0.5u l=195u
xload_p vdd pre_p vss rppd w=0.5u l=195u

* StrongARM latch, evaluates while clk_eval is high
xsa_tail sa_tail clk_eval vss vss sg13_lv_nmos w=8u l=0.13u
xsa_in_a node_a pre_p sa_tail vss sg13_lv_nmos w=8u l=0.5u
xsa_in_b node_b pre_n sa_tail vss sg13_lv_nmos w=8u l=0.5u
xsa_nx_a latch_a latch_b node_a vss sg13_lv_nmos w=2u l=0.26u
xsa_nx_b latch_b latch_a node_b vss sg13_lv_nmos w=2u l=0.26u
xsa_px_a latch_a latch_b vdd vdd sg13_lv_pmos w=2u l=0.26u
xsa_px_b latch_b latch_a vdd vdd sg13_lv_pmos w=2u l=0.26u

* Precharge all four latch nodes
xpc_la latch_a clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc_lb latch_b clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc_na node_a clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc_nb node_b clk_eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Buffer both latch nodes so that they see the same load in either state.
* The first inverters switch near 0.3 V because both latch nodes dip together
* before they split, and an inverter at mid-rail passed that dip as a glitch.
xbuf_a1p set_a latch_a vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xbuf_a1n set_a latch_a vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_a2p set_n set_a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbuf_a2n set_n set_a vss vss sg13_lv_nmos w=0.74u l=0.13u
xbuf_b1p reset_b latch_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xbuf_b1n reset_b latch_b vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_b2p reset_n reset_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbuf_b2n reset_n reset_b vss vss sg13_lv_nmos w=0.74u l=0.13u

* Hold the decision in a NAND pair through precharge. en enters the second
* NAND so that the pair starts from a known state and draws no current at an
* operating point found with en low.
xsr_ap hold set_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsr_aq hold hold_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsr_an hold set_n sr_a vss sg13_lv_nmos w=0.74u l=0.13u
xsr_am sr_a hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xsr_bp hold_n reset_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsr_bq hold_n hold vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsr_be hold_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsr_bn hold_n reset_n sr_b vss sg13_lv_nmos w=1.1u l=0.13u
xsr_bm sr_b hold sr_c vss sg13_lv_nmos w=1.1u l=0.13u
xsr_bf sr_c en vss vss sg13_lv_nmos w=1.1u l=0.13u

* Buffer the output from the inverted side
xout_p out hold_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xout_n out hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u

.ends
