* Trim DAC step referred to the OTA input

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../circuit/bias.spice
.include ../../circuit/ota.spice
.include ../../circuit/cmfb.spice
.include ../../circuit/trim_dac.spice

* supply the bias block and sink the reference
vsup vdd 0 {vdd}
iref ibias 0 10u
xbias vdd 0 ibias vbp vbn vcmi vcmo bias

* clock, starting in phi2 so that the op runs see the amplify phase
vphi2 phi2 0 pulse({vdd} 0 245n 1n 1n 253n 500n)
vphi2b phi2b 0 pulse(0 {vdd} 245n 1n 1n 253n 500n)
vphi1 phi1 0 pulse(0 {vdd} 250n 1n 1n 243n 500n)
vphi1b phi1b 0 pulse({vdd} 0 250n 1n 1n 243n 500n)

* place the amplifier, its cmfb and the trim dac
xota vdd 0 inp inn outp outn o1p o1n vbp vcmfb 0 vdd vdd 0 vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b o1p o1n trim_dac

* set the code bits, starting at code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt0b t0b 0 {vdd}
vt1b t1b 0 {vdd}
vt2b t2b 0 {vdd}
vt3b t3b 0 {vdd}
vt4b t4b 0 {vdd}
vt5b t5b 0 0

* hold vcmfb for the op runs, open during the transient
lhold vcmfb hx 1e9
rhold hx hold 1e9
vhold hold 0 dc 0.6

* load each side with the sar array
cloadp outp 0 2p
cloadn outn 0 2p

* close a unity differential loop, so v(outp) - v(outn) is the offset at the input
eshp inp 0 vol='v(vcmi) + 0.5*(v(outn) - v(outp))'
eshn inn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'

.control
set num_threads=1
save v(outp) v(outn) v(vcmfb) v(vdd)

* settle the cmfb with the clock running
echo "trim_step: transient to settle the CMFB at code 32"
tran 1n 8u 0 2n
meas tran vcmfb_tran avg v(vcmfb) from=7.55u to=7.74u
meas tran supply avg v(vdd) from=7.55u to=7.74u
set vcmfb_hold = $&vcmfb_tran
set vsupply = $&supply
alter vhold dc = $vcmfb_hold
alter rhold = 1m

* sweep every code
echo "trim_step: op at each of the 64 codes"
setplot const
let offset_mv = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2*floor(rest/2))*$vsupply
    let levelb = $vsupply - level
    set name = vt{$&bit}
    set nameb = vt{$&bit}b
    alter $name dc = $&level
    alter $nameb dc = $&levelb
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let value = 1000*(v(outp) - v(outn))
  set value_text = "$&value"
  setplot const
  let offset_mv[code] = $value_text
  let code = code + 1
end

* report step, range and polarity
let steps = offset_mv[0,62] - offset_mv[1,63]
let step_mv = mean(steps)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let mid_mv = (offset_mv[31] + offset_mv[32])/2
let range_low_mv = offset_mv[0] - mid_mv
let range_high_mv = offset_mv[63] - mid_mv
print offset_mv
print step_mv step_min_mv step_max_mv range_low_mv range_high_mv mid_mv
if step_min_mv > 0
  echo "trim_step: monotonic, a higher code moves v(outp) - v(outn) negative"
else
  echo "trim_step: FAIL, not monotonic or wrong polarity"
end
.endc

.end
