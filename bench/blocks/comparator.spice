* Comparator decision time and offset

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuit/comparator.spice

.param vdd=1.2
.param vcm={vdd/2}
.temp 27
.option method=gear reltol=1e-4

* Supplies, comparator on its own rail
vsupply vdd 0 {vdd}
vcomp vdd_comp 0 {vdd}
vhalf half 0 {vdd/2}

* Bias reference
ibias vdd vbn 5u
xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=1u

* Enable and clock, 10 MHz through a kit buffer
ven en 0 {vdd}
vclock_on clock_on 0 1
vclock clock_pulse 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
bclock clock_src 0 v=v(clock_pulse)*v(clock_on)
xclock clk clock_src vdd 0 sg13g2_buf_2

* Differential input: triangle ramp for the offset, alternating overdrive for the delay
vramp_on ramp_on 0 1
valt_on alt_on 0 0
voffset offset 0 0
valt alt 0 pulse(-1m 1m 0 0.5n 0.5n 99.5n 200n)
bdiff diff 0 v=v(ramp_on)*(time < 6.4u ? -8m + 2.5k*time : 24m - 2.5k*time) + v(alt_on)*v(alt) + v(offset)
einp inp_src 0 vol='vcm + v(diff)/2'
einn inn_src 0 vol='vcm - v(diff)/2'

* Source impedance and OTA load
xrinp inp_src inp 0 rppd w=1u l=3.8u
xrinn inn_src inn 0 rppd w=1u l=3.8u
xcinp inp 0 cap_cmim w=36.5u l=36.5u
xcinn inn 0 cap_cmim w=36.5u l=36.5u

xdut vdd_comp 0 inp inn vbn en clk out comparator
xload load out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save clk clock_src out diff half vcomp#branch

* Offset from an up and a down ramp of 0.25 mV per decision
tran 0.5n 12.8u
let half_v = v(half)[0]
set half = $&half_v
meas tran flip_up when v(out)=$half rise=1
meas tran flip_down when v(out)=$half fall=1 from=6.45u
let edge_up = 50n + floor((flip_up - 50n)/100n)*100n
let edge_down = 50n + floor((flip_down - 50n)/100n)*100n
let offset_up = -8m + 2.5k*edge_up - 0.125m
let offset_down = 24m - 2.5k*edge_down + 0.125m
let offset_v = (offset_up + offset_down)/2
let offset_mv = offset_v*1e3
let hysteresis_mv = (offset_up - offset_down)*1e3
print offset_mv hysteresis_mv
set offset_v = $&offset_v

* Decision time at 1 mV beyond the measured offset
alter vramp_on dc=0
alter valt_on dc=1
alter voffset dc=$offset_v
tran 0.02n 1.2u 0 0.1n
meas tran rise_at when v(out)=$half rise=2
meas tran fall_at when v(out)=$half fall=2
meas tran clock_delay trig v(clock_src) val=$half rise=1 targ v(clk) val=$half rise=1
let rise_edge = 50n + floor((rise_at - 50n)/100n)*100n + clock_delay
let fall_edge = 50n + floor((fall_at - 50n)/100n)*100n + clock_delay
let decision_rise_ns = (rise_at - rise_edge)*1e9
let decision_fall_ns = (fall_at - fall_edge)*1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
print decision_rise_ns decision_fall_ns decision_ns

* Idle current with en and clk low
alter valt_on dc=0
alter ven dc=0
alter vclock_on dc=0
tran 1n 2u 0 5n
meas tran idle_a avg i(vcomp) from=1u to=2u
let idle_na = abs(idle_a)*1e9
print idle_na
.endc

.end
