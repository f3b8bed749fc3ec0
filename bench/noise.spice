* Filsa input-referred noise

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice
.include test_port.spice

.param vdd=1.2
* Trapezoidal integration, reltol 1e-4 and a 1 Tohm shunt on every node: with
* looser settings about one whole-circuit run in 80 stopped with 'timestep
* too small', at no fixed place.
.option method=trap reltol=1e-4 rshunt=1e12

* Sample clock; v_clock = 0 stops it in the amplify phase for the operating
* point, and clock_low = v_clock = vdd holds the track phase for Cp
.param v_clock={vdd} clock_low=0
* The clock stays low from 5 us, so the amplify phase reaches its DC state
vclock clock_pulse 0 pulse({clock_low} {v_clock} 250n 1n 1n 249n 500n)
vgate clock_gate 0 pwl(0 1 5.1u 1 5.101u 0)
bclock clock_source 0 v=v(clock_pulse)*v(clock_gate)
rclock clock_source clk 100

* Reset held, inputs at the common mode, gain 1 unless the runner sets another
rreset rstn 0 1k
.param gain0_level=0 gain1_level=0
vgain0 gain0_source 0 {gain0_level*vdd}
vgain1 gain1_source 0 {gain1_level*vdd}
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
* They rise with the supply, so the holds carry no current from the start
.param in_start=0
vinp inp_source 0 pwl(0 {in_start} {t_ramp} 0.6) ac 1
vinn inn_source 0 pwl(0 {in_start} {t_ramp} 0.6)
rinp inp_source inp 50
rinn inn_source inn 50

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done
+ tload tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 tread5 tread4 tread3 tread2 tread1 tread0 filsa

.control
set num_threads=1
* Raise trtol to the default of 7, which ngspice lowers to 1 whenever an
* XSPICE device is present. The only ones here are the logic's bridges and
* d_cosim, which hold no charge. This halves the time points and moved the
* held outputs by a few microvolts at most.
set xtrtol=7
save v(outp) v(outn)

* Run into a long amplify phase and keep every node voltage
echo "noise: transient to the amplify phase"
tran 1n 6.1u 0 2n
wrnodev nodes.txt
.endc

.end
