* Filsa loop stability, amplify phase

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

* Sample clock; v_clock = 0 stops it in the amplify phase for the operating point
.param v_clock={vdd}
* The clock stays low from 5, 7 and 9 us, so the amplify phase of each gain in
* turn reaches its DC state, with two track phases at the next gain between them
vclock clock_pulse 0 pulse(0 {v_clock} 250n 1n 1n 249n 500n)
vgate clock_gate 0 pwl(0 1 5.1u 1 5.101u 0 6.2u 0 6.201u 1 7.1u 1 7.101u 0 8.2u 0 8.201u 1 9.1u 1 9.101u 0)
bclock clock_source 0 v=v(clock_pulse)*v(clock_gate)
rclock clock_source clk 100

* Static pins: no calibration, trim at mid-scale
rcal cal 0 1k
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

rtrim5 vdd trim5 1k
rntrim5 ntrim5 0 1k
rtrim4 trim4 0 1k
rntrim4 vdd ntrim4 1k
rtrim3 trim3 0 1k
rntrim3 vdd ntrim3 1k
rtrim2 trim2 0 1k
rntrim2 vdd ntrim2 1k
rtrim1 trim1 0 1k
rntrim1 vdd ntrim1 1k
rtrim0 trim0 0 1k
rntrim0 vdd ntrim0 1k

* Inputs at the common mode
* They rise with the supply, so the holds carry no current from the start
.param in_start=0
vinput input_source 0 pwl(0 {in_start} {t_ramp} 0.6)
rinp input_source inp 50
rinn input_source inn 50

* Blocks as in the top level, with both loops opened
xbias vdd 0 ibias vbp vbn vcmi vcmo bias
xclock vdd 0 clk cal gain0 gain1 clkd phi1 phi1b phi2 phi2b samp nsamp top
+ bshort nbshort orst norst frst cmpclk sela nsela selb nselb selc nselc seld nseld sel124 clock_gen
xarray vdd 0 inp inn xap xan outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array
xota vdd 0 xfn xfp outp outn o1p o1n vbp cmfbf frst selb seld nseld sel124 vbs ota
xcmfb vdd 0 outp outn vcmo vbs cmfba phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 o1p o1n trim_dac
xcomparator vdd 0 outp outn vbn cal cmpclk cmp comparator

* Same estimated wire loads as the top level
cwxp xap 0 40f
cwxn xan 0 40f
cwo1p o1p 0 15f
cwo1n o1n 0 15f
cwoutp outp 0 60f
cwoutn outn 0 60f

* Differential break between X and the OTA inputs
.param dm_volts=0.5 dm_amps=0
vinjp xop xap dc 0 ac {dm_volts}
vinjn xon xan dc 0 ac {dm_volts} 180
vsensep xop xfp dc 0
vsensen xon xfn dc 0
iinjp 0 xop dc 0 ac {dm_amps}
iinjn 0 xon dc 0 ac {dm_amps} 180

* Common-mode break between the CMFB and the second-stage sources
.param cm_volts=0 cm_amps=0

* First-stage common-mode break inside the OTA, between ng and the load gates
* (the bench opens it in its copy of the OTA netlist)
.param cm1_volts=0 cm1_amps=0
vinjc cmfbo cmfba dc 0 ac {cm_volts}
vsensec cmfbo cmfbf dc 0
iinjc 0 cmfbo dc 0 ac {cm_amps}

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
echo "stability: transient to the amplify phase at gains 1, 2 and 4"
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
