* Filsa start-up calibration from zero supply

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

* Sample clock, falling edge at every 500 ns mark
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset released as the supply ramp ends
vreset reset_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd})
rreset reset_source rstn 1k

* Inputs shorted through the search and two samples after it, then two
* levels at each gain, each changed in the amplify phase before its sample
vinp inp_source 0 pwl(0 0.6 13125n 0.6 13126n 0.8 13625n 0.8 13626n 0.4 14125n 0.4 14126n 0.7
+ 14625n 0.7 14626n 0.5 15125n 0.5 15126n 0.65 15625n 0.65 15626n 0.55)
vinn inn_source 0 pwl(0 0.6 13125n 0.6 13126n 0.4 13625n 0.4 13626n 0.8 14125n 0.8 14126n 0.5
+ 14625n 0.5 14626n 0.7 15125n 0.7 15126n 0.55 15625n 0.55 15626n 0.65)
rinp inp_source inp 50
rinn inn_source inn 50

* Gain pins, changed in the track phase: gain 1, 2, then 4
bgain0 gain0_source 0 v=v(vdd)*(u(time-14260n)-u(time-15260n))
bgain1 gain1_source 0 v=v(vdd)*u(time-15260n)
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
save v(clk) v(inp) v(inn) v(outp) v(outn) v(gain0) v(gain1) v(done) v(rstn)

* Run start-up, the trim search, two offset samples and six gain samples
echo "calibration: supply ramp, reset release, search, gains 1, 2 and 4"
tran 1n 16.3u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let g0 = v(gain0)
let g1 = v(gain1)
let vdone = v(done)
let vrstn = v(rstn)
wrdata calibration.txt vclk vid vod g0 g1 vdone vrstn
.endc

.end
