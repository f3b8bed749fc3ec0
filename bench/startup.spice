* Filsa start-up from zero supply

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

* Sample clock, running from the start
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset held, inputs at the common mode, gain 1
rreset rstn 0 1k
vinput input_source 0 0.6
rinp input_source inp 50
rinn input_source inn 50
rgain0 gain0 0 1k
rgain1 gain1 0 1k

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
save v(clk) v(outp) v(outn) v(vdd) v(xfilsa.xota.vrep)

* Run the supply ramp and 22 cycles
echo "startup: supply ramp from zero, output common mode and second-stage bias"
tran 1n 12u 0 10n
let vcm = (v(outp) + v(outn))/2
let vclk = v(clk)
let supply = v(vdd)
let vrep = v(xfilsa.xota.vrep)
wrdata startup.txt vclk vcm supply vrep
.endc

.end
