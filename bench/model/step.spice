* Filsa closed-loop steps at gains 1, 2 and 4

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.option method=gear reltol=1e-4 rshunt=1e12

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

* Phases of 650 ns: 250 ns of tracking from 100 ns, then 400 ns of amplifying
* The top plates and the first-stage reset open 1.2 ns before the track phase
* ends, and the amplify phase starts 2.7 ns after it, as in the clock generator.
* Each line is driven through 100 ohm with 1 ns edges.
vphi1 phi1_source 0 pulse(0 {vdd} 102.7n 1n 1n 246.3n 650n)
vphi1b phi1b_source 0 pulse({vdd} 0 102.7n 1n 1n 246.3n 650n)
vsamp samp_source 0 pulse(0 {vdd} 102.7n 1n 1n 246.3n 650n)
vnsamp nsamp_source 0 pulse({vdd} 0 102.7n 1n 1n 246.3n 650n)
vorst orst_source 0 pulse(0 {vdd} 102.7n 1n 1n 246.3n 650n)
vnorst norst_source 0 pulse({vdd} 0 102.7n 1n 1n 246.3n 650n)
vtop top_source 0 pulse(0 {vdd} 102.7n 1n 1n 245.1n 650n)
vfrst frst_source 0 pulse(0 {vdd} 102.7n 1n 1n 245.1n 650n)
vphi2 phi2_source 0 pulse({vdd} 0 100n 1n 1n 251.7n 650n)
vphi2b phi2b_source 0 pulse(0 {vdd} 100n 1n 1n 251.7n 650n)
vbshort bshort_source 0 pulse({vdd} 0 100n 1n 1n 251.7n 650n)
vnbshort nbshort_source 0 pulse(0 {vdd} 100n 1n 1n 251.7n 650n)
rphi1 phi1_source phi1 100
rphi1b phi1b_source phi1b 100
rsamp samp_source samp 100
rnsamp nsamp_source nsamp 100
rorst orst_source orst 100
rnorst norst_source norst 100
rtop top_source top 100
rfrst frst_source frst 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100
rbshort bshort_source bshort 100
rnbshort nbshort_source nbshort 100

* Gain lines, changed in the track phases: gain 1, then 2 from 0.8 us, then 4 from 1.45 us
vsela sela_source 0 pwl(0 {vdd} 800n {vdd} 801n 0)
vnsela nsela_source 0 pwl(0 0 800n 0 801n {vdd})
vselb selb_source 0 pwl(0 {vdd} 800n {vdd} 801n 0)
vnselb nselb_source 0 pwl(0 0 800n 0 801n {vdd})
vselc selc_source 0 pwl(0 {vdd} 800n {vdd} 801n 0 1450n 0 1451n {vdd})
vnselc nselc_source 0 pwl(0 0 800n 0 801n {vdd} 1450n {vdd} 1451n 0)
vseld seld_source 0 pwl(0 {vdd} 1450n {vdd} 1451n 0)
vnseld nseld_source 0 pwl(0 0 1450n 0 1451n {vdd})
rsela sela_source sela 100
rnsela nsela_source nsela 100
rselb selb_source selb 100
rnselb nselb_source nselb 100
rselc selc_source selc 100
rnselc nselc_source nselc 100
rseld seld_source seld 100
rnseld nseld_source nseld 100

* Full-scale inputs, 0.5 V divided by the gain, set 10 ns into each track phase
* and returned to the common mode 5 ns after each sampling instant
vinp inp_source 0 pwl(0 0.6 110n 0.6 111n 0.85 355n 0.85 356n 0.6 760n 0.6 761n 0.725 1005n 0.725 1006n 0.6
+ 1410n 0.6 1411n 0.6625 1655n 0.6625 1656n 0.6)
vinn inn_source 0 pwl(0 0.6 110n 0.6 111n 0.35 355n 0.35 356n 0.6 760n 0.6 761n 0.475 1005n 0.475 1006n 0.6
+ 1410n 0.6 1411n 0.5375 1655n 0.5375 1656n 0.6)
rinp inp_source inp 50
rinn inn_source inn 50

* Array, OTA with its inverting input on xp, CMFB and trim DAC
xarray vdd 0 inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array
xota vdd 0 xn xp outp outn o1p o1n vbp vcmfb frst selb seld nseld vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b o1p o1n trim_dac

* Trim code lines through 1 kohm, starting at code 32
vt0 t0_source 0 0
vt1 t1_source 0 0
vt2 t2_source 0 0
vt3 t3_source 0 0
vt4 t4_source 0 0
vt5 t5_source 0 {vdd}
vt0b t0b_source 0 {vdd}
vt1b t1b_source 0 {vdd}
vt2b t2b_source 0 {vdd}
vt3b t3b_source 0 {vdd}
vt4b t4b_source 0 {vdd}
vt5b t5b_source 0 0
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

* Start in the amplify phase with X and the CMFB node held, and release both at 1 ns
* The holds set a unity loop at zero output and the output common mode at
* vcmo, so the run starts near its periodic state.
vrelease release 0 pwl(0 1 1n 0)
eservop servop 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
eservon servon 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
bholdp servop xp i='(v(servop) - v(xp))*1e-3*v(release)'
bholdn servon xn i='(v(servon) - v(xn))*1e-3*v(release)'
ecommon servoc 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcmo))'
bholdc servoc vcmfb i='(v(servoc) - v(vcmfb))*1e-3*v(release)'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* Run the three steps
echo "step: full-scale steps at gains 1, 2 and 4"
tran 0.5n 2.05u 0 0.5n
let vod = v(outp) - v(outn)
wrdata step.txt vod
.endc

.end
