* Filsa loop stability at gain 1, amplify phase

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice

.param vdd=1.2
.temp 27
* Trapezoidal integration: with the inductor holds, gear stops at the first
* clock edge with 'timestep too small'.
.option method=trap

* Sample clock; v_clock = 0 holds the amplify phase for the operating point
.param v_clock={vdd}
* The clock stays low from 5 us, so the amplify phase reaches its DC state
vclock clock_pulse 0 pulse(0 {v_clock} 250n 1n 1n 249n 500n)
vgate clock_gate 0 pwl(0 1 5.1u 1 5.101u 0)
bclock clock_source 0 v=v(clock_pulse)*v(clock_gate)
rclock clock_source clk 100

* Static pins: gain 1, no calibration, trim at mid-scale
rcal cal 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k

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
+ bshort nbshort orst norst frst cmpclk sela nsela selb nselb selc nselc seld nseld clock_gen
xarray vdd 0 inp inn xap xan outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array
xota vdd 0 xfn xfp outp outn o1p o1n vbp cmfbf frst ota
xcmfb vdd 0 outp outn vcmo vbp cmfba phi1 phi1b phi2 phi2b cmfb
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
vinjc cmfbo cmfba dc 0 ac {cm_volts}
vsensec cmfbo cmfbf dc 0
iinjc 0 cmfbo dc 0 ac {cm_amps}

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* X and the CMFB node are held against the outputs, so both loops stay closed
* at DC and the operating point is that of the amplify phase. 1 MH is 300
* times the reactance of X at 1 kHz; a 1 GH hold stops the transient at its
* first step with 'timestep too small'.
.param hold_xp=0 hold_xn=0 hold_bottom=0 hold_cmfb=0
lholdxp xap holdxp 1meg
vholdxp holdxp outp {hold_xp}
lholdxn xan holdxn 1meg
vholdxn holdxn outn {hold_xn}
lholdb xarray.bp holdb 1meg
vholdb holdb 0 {hold_bottom}
rsensep outp output_cm 1g
rsensen outn output_cm 1g
lholdc cmfba holdc 1meg
vholdc holdc output_cm {hold_cmfb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(xap) v(xan) v(xarray.bp) v(cmfba) v(o1p) v(o1n)

* Run into a long amplify phase
echo "stability: transient to the amplify phase"
tran 1n 6.1u 0 2n
let last = length(time) - 1
let tran_outp = v(outp)[last]
let tran_outn = v(outn)[last]
let tran_o1p = v(o1p)[last]
let tran_o1n = v(o1n)[last]
let tran_xp = v(xap)[last] - tran1.tran_outp
let tran_xn = v(xan)[last] - tran1.tran_outn
let tran_bottom = v(xarray.bp)[last]
let tran_cmfb = v(cmfba)[last] - (tran_outp + tran_outn)/2
let tran_vdd = v(vdd)[last]

* Hold the floating nodes there, with the clock low and the supply up
alterparam hold_xp = $&tran_xp
alterparam hold_xn = $&tran_xn
alterparam hold_bottom = $&tran_bottom
alterparam hold_cmfb = $&tran_cmfb
alterparam v_start = $&tran_vdd
alterparam i_start = 10u
alterparam in_start = 0.6
alterparam v_clock = 0
reset

* Take the operating point by a 3 us transient with the clock stopped; Newton
* and source stepping from scratch fail on this circuit at full supply.
optran 0 0 0 2n 3u 0
op
let op_outp = v(outp) - tran1.tran_outp
let op_outn = v(outn) - tran1.tran_outn
let op_o1p = v(o1p) - tran1.tran_o1p
let op_o1n = v(o1n) - tran1.tran_o1n
let op_diff_mv = 1e3*max(abs(op_outp), max(abs(op_outn), max(abs(op_o1p), abs(op_o1n))))
print op_diff_mv

* Differential loop, voltage then current injection
echo "stability: differential loop"
ac dec 20 1k 10g
let vx_re = real(v(xop) - v(xon))
let vx_im = imag(v(xop) - v(xon))
let vy_re = real(v(xap) - v(xan))
let vy_im = imag(v(xap) - v(xan))
wrdata dm_voltage.txt vx_re vx_im vy_re vy_im
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10g
let ix_re = real(i(vsensep) - i(vsensen))
let ix_im = imag(i(vsensep) - i(vsensen))
let iy_re = real(i(vinjp) - i(vinjn))
let iy_im = imag(i(vinjp) - i(vinjn))
wrdata dm_current.txt ix_re ix_im iy_re iy_im

* Common-mode loop, voltage then current injection
echo "stability: common-mode loop"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 1k 10g
let vx_re = real(v(cmfbo))
let vx_im = imag(v(cmfbo))
let vy_re = real(v(cmfba))
let vy_im = imag(v(cmfba))
wrdata cm_voltage.txt vx_re vx_im vy_re vy_im
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10g
let ix_re = real(i(vsensec))
let ix_im = imag(i(vsensec))
let iy_re = real(i(vinjc))
let iy_im = imag(i(vinjc))
wrdata cm_current.txt ix_re ix_im iy_re iy_im
.endc

.end
