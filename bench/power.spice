* Filsa supply power at 2 MS/s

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

* Sample clock
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset held, gain 1
rreset rstn 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k

* Input of plus and minus 0.4 V, each level after both predecessors
vinp inp_source 0 pwl(0 0.6 3625n 0.6 3626n 0.8 4625n 0.8 4626n 0.4 5125n 0.4 5126n 0.8
+ 5625n 0.8 5626n 0.4 6625n 0.4 6626n 0.8 7125n 0.8 7126n 0.4 7625n 0.4 7626n 0.8)
vinn inn_source 0 pwl(0 0.6 3625n 0.6 3626n 0.4 4625n 0.4 4626n 0.8 5125n 0.8 5126n 0.4
+ 5625n 0.4 5626n 0.8 6625n 0.8 6626n 0.4 7125n 0.4 7126n 0.8 7625n 0.8 7626n 0.4)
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
set wr_singlescale
set wr_vecnames
save v(clk) i(vsupply) v(vdd) v(inp) v(inn) v(outp) v(outn) v(gain0) v(gain1) v(xfilsa.o1p) v(xfilsa.o1n)

* Run start-up, then average over ten cycles
echo "power: ten cycles after start-up, with alternating samples"
tran 1n 9.1u 0 10n
let supply_current = -i(vsupply)
let supply = v(vdd)
let vclk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let g0 = v(gain0)
let g1 = v(gain1)
let o1d = v(xfilsa.o1p) - v(xfilsa.o1n)
wrdata power.txt supply_current supply vclk vid vod g0 g1 o1d
.endc

.end
