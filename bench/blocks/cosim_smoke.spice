* Calibration logic smoke test through d_cosim

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuit/comparator.spice

.param vdd=1.2
.param expected=45
.param code_step=10m
.temp 27
.option method=gear reltol=1e-4

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vhalf half 0 {vdd/2}
vexpected expected_code 0 {expected}

* Sample clock at 2 MHz and reset, through kit buffers
vclock clock_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
xclock clk clock_src vdd vss sg13g2_buf_2
vreset reset_src 0 pwl(0 0 1.23u 0 1.231u {vdd})
xreset rstn reset_src vdd vss sg13g2_buf_2

* Comparator clock from the falling sample clock edge
xclock_cmp clk_cmp clk vdd vss sg13g2_inv_1

* Comparator bias reference
ibias vdd vbn 5u
xbias vbn vbn vss vss sg13_lv_nmos w=2u l=1u

**** Calibration logic group: bridges, d_cosim and output drivers
* Vector order is fixed by rtl/calibration_cosim.sv. The first node of each
* vector is the top bit of the wrapper port.
alogic_in [clk rstn cmp] [clk_d rstn_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d rstn_d cmp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] logic_core
.model logic_core d_cosim simulation="../../build/calibration_cosim.so"
alogic_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+ [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_a done_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
xdrive_trim5 trim5 trim5_a vdd vss sg13g2_buf_2
xdrive_trim4 trim4 trim4_a vdd vss sg13g2_buf_2
xdrive_trim3 trim3 trim3_a vdd vss sg13g2_buf_2
xdrive_trim2 trim2 trim2_a vdd vss sg13g2_buf_2
xdrive_trim1 trim1 trim1_a vdd vss sg13g2_buf_2
xdrive_trim0 trim0 trim0_a vdd vss sg13g2_buf_2
xdrive_cal cal cal_a vdd vss sg13g2_buf_2
xdrive_done done done_a vdd vss sg13g2_buf_2
**** End of calibration logic group

* Comparator, enabled by cal
xcomparator vdd vss inp inn vbn cal clk_cmp cmp comparator

* OTA stand-in: integrates while clk is high, holds 20 ns past the comparator
* edge, then resets. Its sign changes between codes expected and expected + 1.
vintegrate integrate 0 pulse(0 1 100n 249n 5n 21n 500n)
bcode code 0 v=32*u(v(trim5)-vdd/2) + 16*u(v(trim4)-vdd/2) + 8*u(v(trim3)-vdd/2)
+ + 4*u(v(trim2)-vdd/2) + 2*u(v(trim1)-vdd/2) + u(v(trim0)-vdd/2)
bdiff diff 0 v=v(integrate)*max(-0.25, min(0.25, code_step*(expected + 0.5 - v(code))))
einp inp_src 0 vol='vdd/2 + v(diff)/2'
einn inn_src 0 vol='vdd/2 - v(diff)/2'
xrinp inp_src inp vss rppd w=1u l=3.8u
xrinn inn_src inn vss rppd w=1u l=3.8u
xcinp inp vss cap_cmim w=36.5u l=36.5u
xcinn inn vss cap_cmim w=36.5u l=36.5u

* Count outputs between 10 and 90 percent of vdd, at the bridges and the drivers
bunknown unknown 0 v=
+ u(v(trim5_a)-0.1*vdd)*u(0.9*vdd-v(trim5_a)) + u(v(trim5)-0.1*vdd)*u(0.9*vdd-v(trim5))
+ + u(v(trim4_a)-0.1*vdd)*u(0.9*vdd-v(trim4_a)) + u(v(trim4)-0.1*vdd)*u(0.9*vdd-v(trim4))
+ + u(v(trim3_a)-0.1*vdd)*u(0.9*vdd-v(trim3_a)) + u(v(trim3)-0.1*vdd)*u(0.9*vdd-v(trim3))
+ + u(v(trim2_a)-0.1*vdd)*u(0.9*vdd-v(trim2_a)) + u(v(trim2)-0.1*vdd)*u(0.9*vdd-v(trim2))
+ + u(v(trim1_a)-0.1*vdd)*u(0.9*vdd-v(trim1_a)) + u(v(trim1)-0.1*vdd)*u(0.9*vdd-v(trim1))
+ + u(v(trim0_a)-0.1*vdd)*u(0.9*vdd-v(trim0_a)) + u(v(trim0)-0.1*vdd)*u(0.9*vdd-v(trim0))
+ + u(v(cal_a)-0.1*vdd)*u(0.9*vdd-v(cal_a)) + u(v(cal)-0.1*vdd)*u(0.9*vdd-v(cal))
+ + u(v(done_a)-0.1*vdd)*u(0.9*vdd-v(done_a)) + u(v(done)-0.1*vdd)*u(0.9*vdd-v(done))

.control
set num_threads=1
save clk rstn cmp cal done code diff unknown half expected_code
+ trim5 trim4 trim3 trim2 trim1 trim0

* Run 34 clock cycles
echo "cosim_smoke: running 34 clock cycles"
tran 1n 17u 0 5n
let half_v = v(half)[0]
set half = $&half_v

* Final code against the expected one
meas tran trim_code find v(code) at=16.9u
let expected = v(expected_code)[0]
print trim_code expected

* Clock edges from reset release to done
meas tran release_at when v(rstn)=$half rise=1
meas tran done_at when v(done)=$half rise=1
let done_cycle = floor((done_at - 100n)/500n) - floor((release_at - 100n)/500n)
print done_cycle

* Cycles with an output between the rails, sampled 100 ns after each clock
* rise. A sample whose measure fails counts as unknown.
let unknown_cycles = 0
let cycle = 0
while cycle < 34
  let sample_at = 200n + cycle*500n
  let unknown_now = 1
  meas tran unknown_now find v(unknown) at=$&sample_at
  if unknown_now > 0.5
    let unknown_cycles = unknown_cycles + 1
  end
  let cycle = cycle + 1
end
print unknown_cycles
.endc

.end
