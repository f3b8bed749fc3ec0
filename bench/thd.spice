* Filsa THD at gain 1, coherent tone near Nyquist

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

* Reset held, gain 1
rreset rstn 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k

* 0.8 Vpp differential, 31 cycles in 64 samples (968.75 kHz), from 10 us
* Start the tone after the 10 us that the start-up row allows. At ss_cold the
* common-mode nodes close in by only 0.7 per cycle, and a record taken from
* 3.5 us read their tail as distortion.
vinp inp_source 0 sin(0.6 0.2 968.75k 10u)
vinn inn_source 0 sin(0.6 -0.2 968.75k 10u)
rinp inp_source inp 50
rinn inn_source inn 50

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done
+ tload tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 tread5 tread4 tread3 tread2 tread1 tread0 filsa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(outp) v(outn) v(gain0) v(gain1)

* Run start-up and 64 samples of the tone
echo "thd: 64 samples of a coherent tone at gain 1"
tran 1n 42.8u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let g0 = v(gain0)
let g1 = v(gain1)
wrdata thd.txt vclk vid vod g0 g1
.endc

.end
