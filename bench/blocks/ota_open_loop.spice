* OTA open-loop AC with CMFB and bias

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.option method=trap reltol=1e-4 rshunt=1e12

.include ../../circuit/bias.spice
.include ../../circuit/ota.spice
.include ../../circuit/cmfb.spice
.include ../../circuit/trim_dac.spice

* supply the bias block and sink the reference
vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 10meg
cref ibias 0 1p
vmbias vdd vdd_bias 0
xbias vdd_bias 0 ibias vbp vbn vcmi vcmo bias

* clock, starting in phi2 so that the op and ac runs see the amplify phase
vphi2 phi2 0 pulse({vdd} 0 245n 1n 1n 253n 500n)
vphi2b phi2b 0 pulse(0 {vdd} 245n 1n 1n 253n 500n)
vphi1 phi1 0 pulse(0 {vdd} 250n 1n 1n 243n 500n)
vphi1b phi1b 0 pulse({vdd} 0 250n 1n 1n 243n 500n)

* place the amplifier and its cmfb
vmota vdd vdd_ota 0
xota vdd_ota 0 inp inn outp outn o1p o1n vbp vcmfb_ota 0 vdd vdd 0 vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
vinj vcmfb_ota vcmfb dc 0 ac 0
iinj 0 vcmfb_ota dc 0 ac 0

* set the trim to code 32
xtrim vdd_bias 0 vbp lo lo lo lo lo hi hi hi hi hi hi lo o1p o1n trim_dac
vlo lo 0 0
vhi hi 0 {vdd}

* hold vcmfb for op and ac, open during the transient
lhold vcmfb_ota hx 1e9
rhold hx hold 1e9
vhold hold 0 dc 0.6

* load each side with the sar array and the gain-1 feedback network
cloadp outp 0 2p
cloadn outn 0 2p
xcfp xp outp cap_cmim w=63.2u l=63.2u
xcsp xp 0 cap_cmim w=63.2u l=63.2u
xcpp xp 0 cap_cmim w=22.4u l=22.4u
xcfn xn outn cap_cmim w=63.2u l=63.2u
xcsn xn 0 cap_cmim w=63.2u l=63.2u
xcpn xn 0 cap_cmim w=22.4u l=22.4u

* servo v(outp) - v(outn) to v(swing) at dc, drive the inputs at ac
vswing swing 0 0
eshp fbp 0 vol='v(vcmi) + 0.5*(v(swing) - v(outp) + v(outn))'
eshn fbn 0 vol='v(vcmi) - 0.5*(v(swing) - v(outp) + v(outn))'
lfbp inp fbp 1e9
lfbn inn fbn 1e9
cinp inp acp 1u
cinn inn acn 1u
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

.control
set num_threads=1
save vmota#branch vmbias#branch vsup#branch vinj#branch
save v(outp) v(outn) v(vcmfb) v(vcmfb_ota) v(vcmo) v(vcmi) v(o1p) v(o1n) v(vbp) v(vdd)

* settle the cmfb with the clock running
echo "ota_open_loop: transient, 20 clock cycles"
tran 1n 10u 0 2n
let outcm_t = (v(outp) + v(outn))/2
meas tran vcmfb_tran avg v(vcmfb) from=9.55u to=9.74u
meas tran outcm_tran avg outcm_t from=9.55u to=9.74u
meas tran vcmo_tran avg v(vcmo) from=9.55u to=9.74u
meas tran iota avg i(vmota) from=9.5u to=10u
meas tran ibias avg i(vmbias) from=9.5u to=10u
meas tran isupply avg i(vsup) from=9.5u to=10u
let cm_error_mv = 1000*(outcm_tran - vcmo_tran)
let ota_ua = 1e6*iota
let bias_trim_ua = 1e6*ibias
let supply_ua = -1e6*isupply
print outcm_tran cm_error_mv ota_ua bias_trim_ua supply_ua

* hold vcmfb at its settled value
set vcmfb_hold = $&vcmfb_tran
set outcm_settled = $&outcm_tran
alter vhold dc = $vcmfb_hold
alter rhold = 1m
op
let outcm_op = (v(outp) + v(outn))/2
let op_cm_diff_mv = 1000*(outcm_op - $outcm_settled)
print v(vbp) v(vcmfb) v(vcmi) v(vcmo) v(o1p) outcm_op op_cm_diff_mv

* report the tail's margin above saturation
let tail_margin_mv = 1000*@n.xota.xtail.nsg13_lv_pmos[vsat]
print tail_margin_mv

* measure the differential open loop
echo "ota_open_loop: differential ac"
ac dec 40 10 10g
let adiff = v(outp) - v(outn)
let adb = db(adiff)
let aph = 180/pi*cph(adiff)
meas ac a0_db find adb at=10
meas ac a1mhz_db find adb at=1e6
meas ac ugf when adb=0
meas ac ph_u find aph when adb=0
meas ac ph_gain1 find aph when adb=6.56
let gbw_mhz = 10^(a1mhz_db/20)
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_gain1
let pm_unity_deg = 180 + ph_u
print a0_db gbw_mhz ugf_mhz pm_deg pm_unity_deg

* inject voltage, then current, at vcmfb
echo "ota_open_loop: common-mode loop"
alter vacp ac = 0
alter vacn ac = 0
alter vinj ac = 1
ac dec 40 1k 10g
let tv = -v(vcmfb)/v(vcmfb_ota)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 10g

* combine both injections, tv sits in the plot of the previous run (ac2)
let ti = i(vinj)/(1 - i(vinj))
let tcm = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac cm_loop_db find tcmdb at=1e3
meas ac f_cm when tcmdb=0
meas ac ph_cm find tcmph when tcmdb=0
let f_cm_mhz = f_cm/1e6
let pm_cm_deg = 180 + ph_cm
print cm_loop_db f_cm_mhz pm_cm_deg
alter iinj ac = 0
alter vacp ac = 0.5
alter vacn ac = -0.5

* measure the gain with each output 0.25 V from vcmo
echo "ota_open_loop: gain at 0.5 V differential output"
alter vswing dc = 0.5
op
let swing_outp = v(outp)
let swing_outn = v(outn)
print swing_outp swing_outn
ac dec 10 10 100
let adiff = v(outp) - v(outn)
let adb = db(adiff)
meas ac a0_swing_db find adb at=10
print a0_swing_db
.endc

.end
