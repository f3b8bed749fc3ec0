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
* The clock stays low from 5, 7 and 9 us, so the amplify phase of each gain in
* turn reaches its DC state, with two track phases at the next gain between them
vclock clock_pulse 0 pulse({clock_low} {v_clock} 250n 1n 1n 249n 500n)
vgate clock_gate 0 pwl(0 1 5.1u 1 5.101u 0 6.2u 0 6.201u 1 7.1u 1 7.101u 0 8.2u 0 8.201u 1 9.1u 1 9.101u 0)
bclock clock_source 0 v=v(clock_pulse)*v(clock_gate)
rclock clock_source clk 100

* Reset held, inputs at the common mode
rreset rstn 0 1k
* The transient steps the gain from 1 to 2 to 4, 10 ns into the first track
* phase after each held amplify phase; the runner sets gain_sweep = 0 and holds
* the pins at one setting for the operating point
.param gain_sweep=1
.param gain0_level=0 gain1_level=0
bgain0 gain0_source 0 v=v(vdd)*({gain_sweep}*(u(time-6.26u)-u(time-8.26u)) + {(1-gain_sweep)*gain0_level})
bgain1 gain1_source 0 v=v(vdd)*({gain_sweep}*u(time-8.26u) + {(1-gain_sweep)*gain1_level})
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
cgain0 gain0 0 1p
cgain1 gain1 0 1p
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

* Run into a long amplify phase at gains 1, 2 and 4 in turn, and keep every
* node voltage at the end of each
* A 10 ns step limit left the kept voltages of the outputs, X and o1 within
* 3 uV of a 2 ns one, in three quarters of the time (gain 1 at tt).
echo "noise: transient to the amplify phase at gains 1, 2 and 4"
stop when time > 6.1u
tran 1n 10.1u 0 10n
wrnodev nodes_gain1.txt
delete all
stop when time > 8.1u
resume
wrnodev nodes_gain2.txt
delete all
resume
wrnodev nodes_gain4.txt
.endc

.end
