* Filsa amplify phase at gain 1: OTA transfer, trim codes, noise and Cp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
* More Newton iterations and source steps for the first operating point: at
* tt the defaults ended gmin and source stepping on a false state with the
* outputs at VDD.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl6=1000

.include ../../circuit/bias.spice
.include ../../circuit/sc_array.spice
.include ../../circuit/ota.spice
.include ../../circuit/cmfb.spice
.include ../../circuit/trim_dac.spice

* Supply and reference current
vsupply vdd 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbn vcmi vcmo bias

* Array in the amplify phase at gain 1, each line through 1 kohm to its rail
rsamp samp 0 1k
rnsamp vdd nsamp 1k
rtop top 0 1k
rbshort vdd bshort 1k
rnbshort nbshort 0 1k
rorst orst 0 1k
rnorst vdd norst 1k
rsela vdd sela 1k
rselb vdd selb 1k
rselc vdd selc 1k
rseld vdd seld 1k
rnsela nsela 0 1k
rnselb nselb 0 1k
rnselc nselc 0 1k
rnseld nseld 0 1k
rfrst frst 0 1k

* Inputs at the common mode, 50 ohm source per side
vinp inp_source 0 dc 0.6 ac 0
vinn inn_source 0 0.6
rinp inp_source inp 50
rinn inn_source inn 50

* CMFB clock lines in phi2
rphi1 phi1 0 1k
rphi1b vdd phi1b 1k
rphi2 vdd phi2 1k
rphi2b phi2b 0 1k

* Array, OTA with its inverting input on xp, CMFB and trim DAC
xarray vdd 0 inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array
xota vdd 0 xn xp outp outn o1p o1n vbp vcmfb frst selb seld nseld vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b o1p o1n trim_dac

* Trim code lines through 1 kohm with 1 ns edges
* The code is 32 at DC, and steps through 31, 33, 16, 48, 0, 63, 24 and 40
* in the transient, 150 ns each
vt0 t0_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n {vdd} 450n {vdd}
+ 451n 0 600n 0 601n 0 750n 0 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n 0 1200n 0 1201n 0)
vt1 t1_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0
+ 451n 0 600n 0 601n 0 750n 0 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n 0 1200n 0 1201n 0)
vt2 t2_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0
+ 451n 0 600n 0 601n 0 750n 0 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n 0 1200n 0 1201n 0)
vt3 t3_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0
+ 451n 0 600n 0 601n 0 750n 0 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n {vdd} 1200n {vdd} 1201n {vdd})
vt4 t4_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0
+ 451n {vdd} 600n {vdd} 601n {vdd} 750n {vdd} 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n {vdd} 1200n {vdd} 1201n 0)
vt5 t5_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n {vdd} 450n {vdd}
+ 451n 0 600n 0 601n {vdd} 750n {vdd} 751n 0 900n 0
+ 901n {vdd} 1050n {vdd} 1051n 0 1200n 0 1201n {vdd})
vt0b t0b_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n 0 450n 0
+ 451n {vdd} 600n {vdd} 601n {vdd} 750n {vdd} 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n {vdd} 1200n {vdd} 1201n {vdd})
vt1b t1b_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n {vdd} 450n {vdd}
+ 451n {vdd} 600n {vdd} 601n {vdd} 750n {vdd} 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n {vdd} 1200n {vdd} 1201n {vdd})
vt2b t2b_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n {vdd} 450n {vdd}
+ 451n {vdd} 600n {vdd} 601n {vdd} 750n {vdd} 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n {vdd} 1200n {vdd} 1201n {vdd})
vt3b t3b_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n {vdd} 450n {vdd}
+ 451n {vdd} 600n {vdd} 601n {vdd} 750n {vdd} 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n 0 1200n 0 1201n 0)
vt4b t4b_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 300n 0 301n {vdd} 450n {vdd}
+ 451n 0 600n 0 601n 0 750n 0 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n 0 1200n 0 1201n {vdd})
vt5b t5b_source 0 pwl(0 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0
+ 451n {vdd} 600n {vdd} 601n 0 750n 0 751n {vdd} 900n {vdd}
+ 901n 0 1050n 0 1051n {vdd} 1200n {vdd} 1201n 0)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt0b t0b_source t0b 1k
rt1b t1b_source t1b 1k
rt2b t2b_source t2b 1k
rt3b t3b_source t3b 1k
rt4b t4b_source t4b 1k
rt5b t5b_source t5b 1k

* SAR array on each side
xloadp outp 0 cap_cmim w=36.45u l=36.45u
xloadn outn 0 cap_cmim w=36.45u l=36.45u

* Hold X and the CMFB node, which only capacitors reach, through 1 GH
* At DC the X servo sets v(xn) - v(xp) = v(swing) - (v(outp) - v(outn)), a
* unity loop around the OTA, and the CMFB servo sets the output common mode to
* vcmo. Above a few hertz both holds are open and the capacitor loop is alone.
* The CMFB servo is frozen after the first operating point: with it active,
* the operating points at a large swing found a latched state with vcmfb far
* above the supply.
vswing swing 0 0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcmfb)={vdd/2} v(xp)={0.35*vdd} v(xn)={0.35*vdd}
eservop servop 0 vol='v(vcmi) - 0.5*(v(swing) - v(outp) + v(outn))'
eservon servon 0 vol='v(vcmi) + 0.5*(v(swing) - v(outp) + v(outn))'
lholdp xp servop 1g
lholdn xn servon 1g
* Keep the CMFB servo inside the rails. Unbounded, the first operating point
* at ss_cold with the planted input-gate fault found a latched state, vcmfb at
* 54 V and both outputs near VDD.
vcommon_base common_base 0 0.6
vcommon_gain common_gain 0 100
ecommon servoc 0 vol='max(0, min(vdd, v(common_base) + v(common_gain)*((v(outp) + v(outn))/2 - v(vcmo))))'
lholdc vcmfb servoc 1g

* Output noise as the SAR samples it, through a noiseless 50 ohm and 2 pF
esarp sar_source_p 0 vol='v(outp)'
esarn sar_source_n 0 vol='v(outn)'
rsarp sar_source_p sar_p 50 noisy=0
rsarn sar_source_n sar_n 50 noisy=0
csarp sar_p 0 2p
csarn sar_n 0 2p

* Unit capacitor probe
xunit unit_top 0 cap_cmim w=22.3u l=22.3u
vunit unit_top 0 dc 0 ac 0

* X capacitance probe, with the outputs shorted to ground at AC for that run only
iprobe xn xp dc 0 ac 0
cclampp outp 0 1f
cclampn outn 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the differential output over VCMO plus or minus 0.3 V per side
* The sweeps start at zero and step outwards, each point from the one before:
* operating points taken alone at a large swing found latched states. The
* first operating point runs at the deck's tolerances, and the sweeps at
* tighter ones, because the OTA input holds only tens of microvolts.
echo "amplifier: transfer at code 32, outputs 0 to plus and minus 0.6 V"
op
let supply = v(vdd)
set supply_level = $&supply
let common = (v(outp) + v(outn))/2
let common_error_mv = 1000*(common - v(vcmo))
echo "amplifier: vdd $&supply V, output common mode $&common V, $&common_error_mv mV from vcmo"
print common_error_mv
let vcmfb_found = v(vcmfb)
set vcmfb_level = "$&vcmfb_found"
alter vcommon_base dc = $vcmfb_level
alter vcommon_gain dc = 0
option reltol=1e-6 vntol=1e-9 itl2=200
dc vswing 0 0.6 0.05
let output_v = v(outp) - v(outn)
let input_v = v(xn) - v(xp)
wrdata amplifier_rise.txt output_v input_v
dc vswing 0 -0.6 -0.05
let output_v = v(outp) - v(outn)
let input_v = v(xn) - v(xp)
wrdata amplifier_fall.txt output_v input_v
alter vswing dc = 0
setplot const

* Step the trim code in the amplify phase, 150 ns a code
* X keeps its charge in the transient, so the output moves by the noise gain
* times each change of the offset, as in operation. Operating points at each
* code, and DC sweeps from code to code, met latched states at ss_cold.
echo "amplifier: trim codes 32, 31, 33, 16, 48, 0, 63, 24 and 40 in a transient"
option reltol=1e-4 vntol=1e-6
tran 0.5n 1350n 0 0.5n
let code_output_v = v(outp) - v(outn)
wrdata amplifier_codes.txt code_output_v
alter vswing dc = 0

* Measure the unit capacitor
option reltol=1e-4 vntol=1e-6 abstol=1e-12
alter @vunit[acmag] = 1
ac lin 1 1meg 1meg
let unit_ff = 1e15*abs(i(vunit))/(2*pi*1e6)
print unit_ff
alter @vunit[acmag] = 0

* Output noise of the amplify phase at gain 1
echo "amplifier: output noise, 1 kHz to 1 THz"
alter @vinp[acmag] = 1
noise v(sar_p,sar_n) vinp dec 40 1k 1t
* The spectrum plot comes just before the integrated one
setplot previous
wrdata amplifier_noise.txt onoise_spectrum
alter @vinp[acmag] = 0

* Capacitance at X with the outputs held at AC ground
alter cclampp = 1u
alter cclampn = 1u
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let x_p_pf = 1e12*imag(1/v(xp))/(2*pi*1e6)
let x_n_pf = 1e12*imag(-1/v(xn))/(2*pi*1e6)
print x_p_pf x_n_pf
.endc

.end
