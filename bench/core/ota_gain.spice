* OTA open-loop gain over the output swing

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
* A 1 fF shunt on every node keeps the transient at ss_cold from stalling.
* rshunt=1e12 in its place stalled it.
.option method=gear reltol=1e-4 cshunt=1e-15

.include ../../circuit/bias.spice
.include ../../circuit/ota.spice
.include ../../circuit/cmfb.spice
.include ../../circuit/trim_dac.spice

* Supply and reference current
* Both are steady, so the op runs after the transient see full supply.
vsupply vdd 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias vdd 0 ibias vbp vbn vcmi vcmo bias

* Clock phases at 2 MHz, each through 100 ohm with 1 ns edges
* The run starts in phi2, and the op and ac runs see phi2, the amplify phase.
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

* Hold vcmfb through 1 kohm, released 1 ns into the transient so that the CMFB drives it there.
* It is servoed to the output common mode for the first op, and later set where the transient settles.
* A 1 GH inductor in its place stalled the extracted transient.
vrelease release 0 pwl(0 1 1n 0)
bhold hold vcmfb i='(v(hold) - v(vcmfb))*1e-3*v(release)'
vholdset holdset 0 0.6
vservo servo_gain 0 100
ehold hold 0 vol='v(holdset) + v(servo_gain)*((v(outp) + v(outn))/2 - v(vcmo))'

* SAR array and gain-1 feedback network on each side
xloadp outp 0 cap_cmim w=36.45u l=36.45u
xloadn outn 0 cap_cmim w=36.45u l=36.45u
xcfp xp outp cap_cmim w=63.2u l=63.2u
xcsp xp 0 cap_cmim w=63.2u l=63.2u
xcpp xp 0 cap_cmim w=22.4u l=22.4u
xcfn xn outn cap_cmim w=63.2u l=63.2u
xcsn xn 0 cap_cmim w=63.2u l=63.2u
xcpn xn 0 cap_cmim w=22.4u l=22.4u

* Servo v(outp) - v(outn) to v(swing) through 1 GH, and drive the inputs at ac through 1 uF
* For the transient the inductors are cut to 1 uH and the servo to v(vcmi), because 1 GH stalls it.
vswing swing 0 0
vloop loop 0 1
eservop servop 0 vol='v(vcmi) + 0.5*v(loop)*(v(swing) - v(outp) + v(outn))'
eservon servon 0 vol='v(vcmi) - 0.5*v(loop)*(v(swing) - v(outp) + v(outn))'
lservop inp servop 1e9
lservon inn servon 1e9
cinp inp acp 1u
cinn inn acn 1u
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

.control
set num_threads=1
save v(outp) v(outn) v(vcmfb) v(vcmo) v(vcmi) v(o1p) v(o1n)

* Find vcmfb with the common-mode servo, then let the CMFB run alone from there
echo "ota_gain: op with the common-mode servo"
op
let vcmfb_servo = v(vcmfb)
set vcmfb_start = $&vcmfb_servo
alter vholdset dc = $vcmfb_start
alter vservo dc = 0
alter vloop dc = 0
alter lservop = 1u
alter lservon = 1u
echo "ota_gain: transient, 4 clock periods"
tran 2n 2u 0 5n
let outcm = (v(outp) + v(outn))/2
meas tran vcmfb_settled avg v(vcmfb) from=1.55u to=1.74u
meas tran vcmfb_before avg v(vcmfb) from=1.05u to=1.24u
meas tran outcm_settled avg outcm from=1.55u to=1.74u
meas tran vcmo_settled avg v(vcmo) from=1.55u to=1.74u
let cm_error_mv = 1000*(outcm_settled - vcmo_settled)
let vcmfb_drift_mv = 1000*(vcmfb_settled - vcmfb_before)
print cm_error_mv vcmfb_drift_mv

* Hold vcmfb at its settled value
set vcmfb_value = $&vcmfb_settled
set outcm_value = $&outcm_settled
alter vholdset dc = $vcmfb_value
alter vloop dc = 1
alter lservop = 1e9
alter lservon = 1e9

* Gain at each output level, named by its mV per side from vcmo
echo "ota_gain: op and ac at 10 Hz at each output level"
alter vswing dc = -0.5
op
let out_mv = 500*(v(outp) - v(outn))
set out_n250 = $&out_mv
let shift_mv = 1000*((v(outp) + v(outn))/2 - $outcm_value)
set shift_n250 = $&shift_mv
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_n250 = $&gain

alter vswing dc = -0.4
op
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_n200 = $&gain

alter vswing dc = -0.2
op
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_n100 = $&gain

alter vswing dc = 0
op
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_0 = $&gain

alter vswing dc = 0.2
op
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_p100 = $&gain

alter vswing dc = 0.4
op
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_p200 = $&gain

alter vswing dc = 0.5
op
let out_mv = 500*(v(outp) - v(outn))
set out_p250 = $&out_mv
let shift_mv = 1000*((v(outp) + v(outn))/2 - $outcm_value)
set shift_p250 = $&shift_mv
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))
set gain_p250 = $&gain

* Report each level, the least gain over 0.25 V per side and the spread over 0.2 V
let gain_n250_db = db($gain_n250)
let gain_n200_db = db($gain_n200)
let gain_n100_db = db($gain_n100)
let gain_0_db = db($gain_0)
let gain_p100_db = db($gain_p100)
let gain_p200_db = db($gain_p200)
let gain_p250_db = db($gain_p250)
let out_n250_mv = $out_n250
let out_p250_mv = $out_p250
let shift_n250_mv = $shift_n250
let shift_p250_mv = $shift_p250
print out_n250_mv out_p250_mv shift_n250_mv shift_p250_mv
print gain_n250_db gain_n200_db gain_n100_db gain_0_db gain_p100_db gain_p200_db gain_p250_db
compose swing_gains values $gain_n250 $gain_0 $gain_p250
compose inner_gains values $gain_n200 $gain_n100 $gain_0 $gain_p100 $gain_p200
let a0_min_db = db(vecmin(swing_gains))
let gain_ratio_02 = vecmax(inner_gains)/vecmin(inner_gains)
print a0_min_db gain_ratio_02
.endc

.end
