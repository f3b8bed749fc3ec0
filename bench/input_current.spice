* Filsa input current at the ends of the input range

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

* Full scale held, then reversed in the amplify phase at 6.6 us
* Each pin sits at 0.85 V and then at 0.35 V, the two ends of its range. The
* first level is held past start-up, because the references settle for about
* 5 us at ss_cold and draw common-mode current through both pins meanwhile.
* The levels rise with the supply, so no pin is driven above VDD.
vinp inp_source 0 pwl(0 0 {t_ramp} 0.85 6600n 0.85 6601n 0.35)
vinn inn_source 0 pwl(0 0 {t_ramp} 0.35 6600n 0.35 6601n 0.85)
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
save v(clk) v(inp) v(inn) i(vinp) i(vinn) v(xfilsa.xarray.wellp) v(xfilsa.xarray.welln)

* Run the ramp, start-up and the two levels
* A 10 ns step limit read each pin's current within 0.3 nA of a 2 ns one at
* tt and ss_cold, in four fifths of the time.
echo "input_current: full scale on each pin, then reversed"
tran 1n 8.1u 0 10n
let vclk = v(clk)
let vin_p = v(inp)
let vin_n = v(inn)
let iin_p = -i(vinp)
let iin_n = -i(vinn)
let well_p = v(xfilsa.xarray.wellp)
let well_n = v(xfilsa.xarray.welln)
wrdata input_current.txt vclk vin_p vin_n iin_p iin_n well_p well_n
.endc

.end
