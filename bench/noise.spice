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
vclock clock_source 0 pulse(0 {v_clock} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset held, gain 1, inputs at the common mode
rreset rstn 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k
vinp inp_source 0 dc 0.6 ac 1
vinn inn_source 0 dc 0.6
rinp inp_source inp 50
rinn inn_source inn 50

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done filsa

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* 1 MH is 300 times the reactance of X at 1 kHz; a 1 GH hold stops the transient
* at its first step with 'timestep too small'.
.param hold_xp=0 hold_xn=0 hold_bottom=0 hold_cmfb=0
lholdxp xfilsa.xp holdxp 1meg
vholdxp holdxp 0 {hold_xp}
lholdxn xfilsa.xn holdxn 1meg
vholdxn holdxn 0 {hold_xn}
lholdb xfilsa.xarray.bp holdb 1meg
vholdb holdb 0 {hold_bottom}
lholdc xfilsa.vcmfb holdc 1meg
vholdc holdc 0 {hold_cmfb}

* Unit capacitor probe, for the sampled kT/C at this corner
xunit unit_top 0 cap_cmim w=18.2u l=18.2u
vunit unit_top 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(xfilsa.xp) v(xfilsa.xn) v(xfilsa.xarray.bp) v(xfilsa.vcmfb)
+ v(xfilsa.o1p) v(xfilsa.o1n) i(vunit)

* Run to 200 ns into an amplify phase
echo "noise: transient to the amplify phase"
tran 1n 5.2u 0 2n
let last = length(time) - 1
let tran_outp = v(outp)[last]
let tran_outn = v(outn)[last]
let tran_o1p = v(xfilsa.o1p)[last]
let tran_o1n = v(xfilsa.o1n)[last]
let tran_xp = v(xfilsa.xp)[last]
let tran_xn = v(xfilsa.xn)[last]
let tran_bottom = v(xfilsa.xarray.bp)[last]
let tran_cmfb = v(xfilsa.vcmfb)[last]
let tran_vdd = v(vdd)[last]

* Hold the floating nodes there, with the clock low and the supply up
alterparam hold_xp = $&tran_xp
alterparam hold_xn = $&tran_xn
alterparam hold_bottom = $&tran_bottom
alterparam hold_cmfb = $&tran_cmfb
alterparam v_start = $&tran_vdd
alterparam i_start = 10u
alterparam v_clock = 0
reset
op
let op_outp = v(outp) - tran_outp
let op_outn = v(outn) - tran_outn
let op_o1p = v(xfilsa.o1p) - tran_o1p
let op_o1n = v(xfilsa.o1n) - tran_o1n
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
