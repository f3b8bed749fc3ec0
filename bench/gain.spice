* Filsa gain at each setting, two levels

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice

.param vdd=1.2
* Trapezoidal integration, reltol 1e-4 and a 1 Tohm shunt on every node: with
* looser settings about one whole-circuit run in 80 stopped with 'timestep
* too small', at no fixed place.
.option method=trap reltol=1e-4 rshunt=1e12

* Sample clock, falling edge at every 500 ns mark
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset held, trim at mid-scale
rreset rstn 0 1k

* Inputs, plus and minus 0.4 V / gain, changed in the amplify phase
vinp inp_source 0 pwl(0 0.6 2625n 0.6 2626n 0.8 3125n 0.8 3126n 0.4 3625n 0.4 3626n 0.7
+ 4125n 0.7 4126n 0.5 4625n 0.5 4626n 0.65 5125n 0.65 5126n 0.55)
vinn inn_source 0 pwl(0 0.6 2625n 0.6 2626n 0.4 3125n 0.4 3126n 0.8 3625n 0.8 3626n 0.5
+ 4125n 0.5 4126n 0.7 4625n 0.7 4626n 0.55 5125n 0.55 5126n 0.65)
rinp inp_source inp 50
rinn inn_source inn 50

* Gain pins, changed in the track phase: gain 1, 2, then 4
bgain0 gain0_source 0 v=v(vdd)*(u(time-3760n)-u(time-4760n))
bgain1 gain1_source 0 v=v(vdd)*u(time-4760n)
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k
cgain0 gain0 0 1p
cgain1 gain1 0 1p

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done filsa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(inp) v(inn) v(outp) v(outn) v(gain0) v(gain1)

* Run start-up and six samples
echo "gain: start-up, then two levels at gains 1, 2 and 4"
tran 1n 5.8u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vclk = v(clk)
let g0 = v(gain0)
let g1 = v(gain1)
wrdata gain.txt vclk vid vod g0 g1
.endc

.end
