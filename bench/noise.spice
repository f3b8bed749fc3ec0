* Filsa input-referred noise at gain 1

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

* Reset held, gain 1, inputs at the common mode
rreset rstn 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k
* They rise with the supply, so the holds carry no current from the start
.param in_start=0
vinp inp_source 0 pwl(0 {in_start} {t_ramp} 0.6) ac 1
vinn inn_source 0 pwl(0 {in_start} {t_ramp} 0.6)
rinp inp_source inp 50
rinn inn_source inn 50

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done filsa

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* X and the CMFB node are held against the outputs, so both loops stay closed
* at DC and the operating point is that of the amplify phase. 1 MH is 300
* times the reactance of X at 1 kHz; a 1 GH hold stops the transient at its
* first step with 'timestep too small'.
.param hold_xp=0 hold_xn=0 hold_bottom=0 hold_cmfb=0
lholdxp xfilsa.xp holdxp 1meg
vholdxp holdxp outp {hold_xp}
lholdxn xfilsa.xn holdxn 1meg
vholdxn holdxn outn {hold_xn}
lholdb xfilsa.xarray.bp holdb 1meg
vholdb holdb 0 {hold_bottom}
rsensep outp output_cm 1g
rsensen outn output_cm 1g
lholdc xfilsa.vcmfb holdc 1meg
vholdc holdc output_cm {hold_cmfb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(xfilsa.xp) v(xfilsa.xn) v(xfilsa.xarray.bp) v(xfilsa.vcmfb)
+ v(xfilsa.o1p) v(xfilsa.o1n) i(vunit)

* Run into a long amplify phase
echo "noise: transient to the amplify phase"
tran 1n 6.1u 0 2n
let last = length(time) - 1
let tran_outp = v(outp)[last]
let tran_outn = v(outn)[last]
let tran_o1p = v(xfilsa.o1p)[last]
let tran_o1n = v(xfilsa.o1n)[last]
let tran_xp = v(xfilsa.xp)[last] - tran1.tran_outp
let tran_xn = v(xfilsa.xn)[last] - tran1.tran_outn
let tran_bottom = v(xfilsa.xarray.bp)[last]
let tran_cmfb = v(xfilsa.vcmfb)[last] - (tran_outp + tran_outn)/2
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
let op_o1p = v(xfilsa.o1p) - tran1.tran_o1p
let op_o1n = v(xfilsa.o1n) - tran1.tran_o1n
let op_diff_mv = 1e3*max(abs(op_outp), max(abs(op_outn), max(abs(op_o1p), abs(op_o1n))))
print op_diff_mv

* Measure the unit capacitor
alter @vunit[acmag] = 1
alter @vinp[acmag] = 0
ac lin 1 1meg 1meg
let unit_ff = 1e15*abs(i(vunit))/(2*pi*1e6)
print unit_ff
alter @vunit[acmag] = 0
alter @vinp[acmag] = 1

* Output noise of the amplify phase
echo "noise: amplify phase, 1 kHz to 100 GHz"
noise v(outp,outn) vinp dec 40 1k 100g
setplot noise1
wrdata noise.txt onoise_spectrum

* Contributions by device
noise v(outp,outn) vinp dec 10 1k 100g 1000
setplot noise2
print all > noise_terms.txt
.endc

.end
