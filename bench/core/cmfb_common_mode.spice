* CMFB output common-mode error

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.option method=trap reltol=1e-4 rshunt=1e12

.include ../../circuit/bias.spice
.include ../../circuit/ota.spice
.include ../../circuit/cmfb.spice
.include ../../circuit/trim_dac.spice

* Supply and reference current, ramped from zero
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias ibias 0 pwl(0 0 1u 10u)
rbias ibias 0 10meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbn vcmi vcmo bias

* Clock phases at 2 MHz, each through 100 ohm with 1 ns edges
* The run starts in phi2, so every 500 ns period ends with its amplify phase.
vphi1 phi1_source 0 pulse(0 {vdd} 250n 1n 1n 243n 500n)
vphi1b phi1b_source 0 pulse({vdd} 0 250n 1n 1n 243n 500n)
vphi2 phi2_source 0 pulse({vdd} 0 245n 1n 1n 253n 500n)
vphi2b phi2b_source 0 pulse(0 {vdd} 245n 1n 1n 253n 500n)
rphi1 phi1_source phi1 100
rphi1b phi1b_source phi1b 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100

* Amplifier, CMFB and trim DAC at code 32, the code lines through 1 kohm
xota vdd 0 inp inn outp outn o1p o1n vbp vcmfb 0 vdd vdd 0 vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp low low low low low high high high high high high low o1p o1n trim_dac
vlow low_source 0 0
vhigh high_source 0 {vdd}
rlow low_source low 1k
rhigh high_source high 1k

* SAR array and gain-1 feedback network on each side
xloadp outp 0 cap_cmim w=36.45u l=36.45u
xloadn outn 0 cap_cmim w=36.45u l=36.45u
xcfp xp outp cap_cmim w=63.2u l=63.2u
xcsp xp 0 cap_cmim w=63.2u l=63.2u
xcpp xp 0 cap_cmim w=22.4u l=22.4u
xcfn xn outn cap_cmim w=63.2u l=63.2u
xcsn xn 0 cap_cmim w=63.2u l=63.2u
xcpn xn 0 cap_cmim w=22.4u l=22.4u

* Close the differential loop at the gain-1 feedback factor, Cf/(Cs + Cf + Cp) = 0.47
* The servo sets the difference of the inputs only, so the common mode is the CMFB's alone.
eservop inp 0 vol='v(vcmi) + 0.235*(v(outn) - v(outp))'
eservon inn 0 vol='v(vcmi) - 0.235*(v(outn) - v(outp))'

.control
set num_threads=1
save v(outp) v(outn) v(vcmo) v(vcmfb) v(vdd)

* Run 20 clock periods from zero supply
echo "cmfb_cm: 20 clock periods from zero supply"
tran 1n 10u 0 2n

* Compare the last two amplify phases with vcmo
let outcm = (v(outp) + v(outn))/2
meas tran outcm_last avg outcm from=9.55u to=9.74u
meas tran vcmo_last avg v(vcmo) from=9.55u to=9.74u
meas tran outcm_before avg outcm from=9.05u to=9.24u
meas tran vcmo_before avg v(vcmo) from=9.05u to=9.24u
let error_last_mv = 1000*(outcm_last - vcmo_last)
let error_before_mv = 1000*(outcm_before - vcmo_before)
let error_mv = max(abs(error_last_mv), abs(error_before_mv))
print outcm_last vcmo_last error_before_mv error_last_mv
print error_mv
.endc

.end
