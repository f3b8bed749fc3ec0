* Filsa settling at gains 1, 2 and 4, full-scale steps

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

* Sample clock, held low for 500 ns after each of the three samples
* The samples start at 7.75 us, after the output common mode has settled from
* the supply ramp at every corner (6.8 us at ss_cold), and the long amplify
* phases at 8, 9 and 10 us give each step a final value.
vclock clock_pulse 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vhold hold 0 pwl(0 1 8.1u 1 8.101u 0 8.6u 0 8.601u 1 9.1u 1 9.101u 0 9.6u 0 9.601u 1 10.1u 1 10.101u 0)
bclock clock_source 0 v=v(clock_pulse)*v(hold)
rclock clock_source clk 100

* Reset held, trim at mid-scale
rreset rstn 0 1k

* Inputs: full scale at each gain, 0.5 V at gain 1, 0.25 V at gain 2, 0.125 V at gain 4
vinp inp_source 0 pwl(0 0.6 7625n 0.6 7626n 0.85 8625n 0.85 8626n 0.725 9625n 0.725 9626n 0.6625)
vinn inn_source 0 pwl(0 0.6 7625n 0.6 7626n 0.35 8625n 0.35 8626n 0.475 9625n 0.475 9626n 0.5375)
rinp inp_source inp 50
rinn inn_source inn 50

* Gain pins, changed 10 ns into the track phase of each sample
bgain0 gain0_source 0 v=v(vdd)*(u(time-8760n)-u(time-9760n))
bgain1 gain1_source 0 v=v(vdd)*u(time-9760n)
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
cgain0 gain0 0 1p
cgain1 gain1 0 1p

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done
+ tload tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 tread5 tread4 tread3 tread2 tread1 tread0 filsa

.control
set num_threads=1
* Raise trtol to the default of 7, which ngspice lowers to 1 whenever an
* XSPICE device is present. The only ones here are the logic's bridges and
* d_cosim, which hold no charge. This halves the time points and moved the
* held outputs by a few microvolts at most.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(xfilsa.xp) v(xfilsa.xn) v(xfilsa.vcmi)

* Run start-up and the three samples, each with a long amplify phase
* A 2 ns step limit reads the settling error within 0.1 uV of a 1 ns one.
echo "settling: full-scale steps at gains 1, 2 and 4, X common mode at each gain"
tran 1n 10.75u 0 2n
let vod = v(outp) - v(outn)
let vclk = v(clk)
let xcm = (v(xfilsa.xp) + v(xfilsa.xn))/2
let vcmi = v(xfilsa.vcmi)
wrdata settling.txt vclk vod xcm vcmi
.endc

.end
