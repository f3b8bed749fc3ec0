* Filsa held ramp at gains 1, 2 and 4

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice
.include test_port.spice
.include ramp_stimulus.spice

.param vdd=1.2
* Trapezoidal integration, reltol 1e-4 and a 1 Tohm shunt on every node: with
* looser settings about one whole-circuit run in 80 stopped with 'timestep
* too small', at no fixed place.
.option method=trap reltol=1e-4 rshunt=1e12

* Sample clock, falling edge at every 500 ns mark
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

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
save v(clk) v(inp) v(inn) v(outp) v(outn) v(gain0) v(gain1) v(done) v(rstn)
save v(tread5) v(tread4) v(tread3) v(tread2) v(tread1) v(tread0)

* Run calibration, then 48 samples
echo "ramp: calibration and 48 held samples"
tran 1n 37.8u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let g0 = v(gain0)
let g1 = v(gain1)
let vdone = v(done)

* Keep the trim code read back on the test port
let code5 = v(tread5)
let code4 = v(tread4)
let code3 = v(tread3)
let code2 = v(tread2)
let code1 = v(tread1)
let code0 = v(tread0)

* Write the record for measure.agreement
wrdata ramp.txt vclk vid vod g0 g1 vdone code5 code4 code3 code2 code1 code0
.endc

.end
