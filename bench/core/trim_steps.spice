* Trim DAC steps referred to the OTA input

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
vphi1 phi1_source 0 pulse(0 {vdd} 250n 1n 1n 243n 500n)
vphi1b phi1b_source 0 pulse({vdd} 0 250n 1n 1n 243n 500n)
vphi2 phi2_source 0 pulse({vdd} 0 245n 1n 1n 253n 500n)
vphi2b phi2b_source 0 pulse(0 {vdd} 245n 1n 1n 253n 500n)
rphi1 phi1_source phi1 100
rphi1b phi1b_source phi1b 100
rphi2 phi2_source phi2 100
rphi2b phi2b_source phi2b 100

* Amplifier, CMFB and trim DAC
xota vdd 0 inp inn outp outn o1p o1n vbp vcmfb 0 vdd vdd 0 vdd vbs ota
xcmfb vdd 0 outp outn vcmo vbs vcmfb phi1 phi1b phi2 phi2b cmfb
xtrim vdd 0 vbp t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b o1p o1n trim_dac

* Code lines through 1 kohm, starting at code 32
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

* Hold vcmfb for the operating points, released 1 ns into the transient
* A 1 GH hold stalled the transient of the extracted OTA ("timestep too small").
vhold hold 0 dc 0.6
vrelease release 0 pwl(0 1 1n 0)
bhold hold vcmfb i='(v(hold) - v(vcmfb))*1e-3*v(release)'

* Close a unity differential loop, so v(outp) - v(outn) is the offset at the input
eservop inp 0 vol='v(vcmi) + 0.5*(v(outn) - v(outp))'
eservon inn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'

.control
set num_threads=1
save v(outp) v(outn) v(vcmfb) v(vdd)

* Settle the CMFB at code 32 with the clock running
echo "trim_step: 16 clock periods from zero supply, code 32"
tran 1n 8u 0 2n
meas tran vcmfb_settled avg v(vcmfb) from=7.55u to=7.74u
meas tran supply find v(vdd) at=7.5u
set vcmfb_level = $&vcmfb_settled
set supply_level = $&supply

* Hold vcmfb, the supply and the reference at their settled values
alter vhold dc = $vcmfb_level
alter @vsupply[pwl] = [ 0 $supply_level 1u $supply_level ]
alter @ibias[pwl] = [ 0 10u 1u 10u ]

* Take an operating point at each of the 64 codes
echo "trim_step: operating point at each code"
setplot const
let offset_mv = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = (rest - 2*floor(rest/2))*$supply_level
    let levelb = $supply_level - level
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

* Compare each step with the mean step; a higher code moves v(outp) - v(outn) down
let steps_mv = offset_mv[0,62] - offset_mv[1,63]
let lsb_mv = (offset_mv[0] - offset_mv[63])/63
let step_min_mv = vecmin(steps_mv)
let step_max_mv = vecmax(steps_mv)
let error_lsb = vecmax(abs(steps_mv - lsb_mv))/abs(lsb_mv)
print lsb_mv step_min_mv step_max_mv

* Every step must move the output down, so one of the wrong sign adds an LSB and the figure misses
if step_min_mv > 0
  echo "trim_step: every step has the expected sign"
else
  echo "trim_step: a step has the wrong sign"
  let error_lsb = 1 + error_lsb
end
print error_lsb
.endc

.end
