* Filsa bench board

* Supply, ramped from zero
* The start values let an AC or noise bench take its operating point at full supply.
.param t_ramp=1u v_start=0 i_start=0
vsupply vdd 0 pwl(0 {v_start} {t_ramp} {vdd})

* Bias current, sunk from IBIAS
ibias ibias 0 pwl(0 {i_start} {t_ramp} 10u)
rbias ibias 0 10meg
cbias ibias 0 1p

* SAR array load, 2 pF per side
xloadp outp 0 cap_cmim w=36.45u l=36.45u
xloadn outn 0 cap_cmim w=36.45u l=36.45u

* Relax the charge tolerance fivefold
* The whole-circuit transients then take a fifth fewer Newton iterations.
.option chgtol=5e-14
