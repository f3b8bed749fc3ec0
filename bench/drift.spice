* Filsa offset drift with the trim code held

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

* Inputs shorted at mid-supply, gain 1
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 50
rinn inn_source inn 50
rgain0 gain0 0 1k
rgain1 gain1 0 1k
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
save v(clk) v(inp) v(inn) v(outp) v(outn) v(done) v(rstn) v(vdd)
+ v(tread5) v(tread4) v(tread3) v(tread2) v(tread1) v(tread0)

* Calibrate at 27 C and read the code back after DONE
echo "drift: calibration at 27 C"
option temp=27
tran 1n 12.6u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let vdone = v(done)
let last = length(vod) - 1
let supply = v(vdd)[last]
let code5 = v(tread5)
let code4 = v(tread4)
let code3 = v(tread3)
let code2 = v(tread2)
let code1 = v(tread1)
let code0 = v(tread0)
wrdata drift_room.txt vclk vid vod vdone code5 code4 code3 code2 code1 code0

* Load the code that was read back, bit by bit
let high = supply
let low = 0
let bit5 = v(tread5)[last] gt supply / 2
let bit4 = v(tread4)[last] gt supply / 2
let bit3 = v(tread3)[last] gt supply / 2
let bit2 = v(tread2)[last] gt supply / 2
let bit1 = v(tread1)[last] gt supply / 2
let bit0 = v(tread0)[last] gt supply / 2
let level5 = bit5 * supply
let level4 = bit4 * supply
let level3 = bit3 * supply
let level2 = bit2 * supply
let level1 = bit1 * supply
let level0 = bit0 * supply
echo "drift: code read back" $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0
alter vtload dc = $&high
alter vtcode5 dc = $&level5
alter vtcode4 dc = $&level4
alter vtcode3 dc = $&level3
alter vtcode2 dc = $&level2
alter vtcode1 dc = $&level1
alter vtcode0 dc = $&level0

* Start again from zero supply at each temperature end with the code loaded
echo "drift: code held at -40 C"
option temp=-40
tran 1n 7.3u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let vdone = v(done)
let code5 = v(tread5)
let code4 = v(tread4)
let code3 = v(tread3)
let code2 = v(tread2)
let code1 = v(tread1)
let code0 = v(tread0)
wrdata drift_cold.txt vclk vid vod vdone code5 code4 code3 code2 code1 code0

echo "drift: code held at 125 C"
option temp=125
tran 1n 7.3u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let vdone = v(done)
let code5 = v(tread5)
let code4 = v(tread4)
let code3 = v(tread3)
let code2 = v(tread2)
let code1 = v(tread1)
let code0 = v(tread0)
wrdata drift_hot.txt vclk vid vod vdone code5 code4 code3 code2 code1 code0
.endc

.end
