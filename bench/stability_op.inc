* Filsa stability, holds and loop-gain runs

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* X and the CMFB node are held against the outputs, so both loops stay closed
* at DC and the operating point is that of the amplify phase. The hold values
* come from the end of the transient (measure/twopass.py). The off switches of
* the CMFB leak into its node, so the output common mode is sensed by an ideal
* source that those currents cannot move.
lholdxp xap holdxp 1g
vholdxp holdxp outp {hold_xp}
lholdxn xan holdxn 1g
vholdxn holdxn outn {hold_xn}
lholdb xarray.bp holdb 1g
vholdb holdb 0 {hold_bottom}
esense output_cm 0 vol='(v(outp)+v(outn))/2'
lholdc cmfba holdc 1g
vholdc holdc output_cm {hold_cmfb}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point of the held amplify phase
op
wrnodev op_nodes.txt

* Differential loop, voltage then current injection
echo "stability: differential loop"
ac dec 20 1k 10g
let vx_re = real(v(xop) - v(xon))
let vx_im = imag(v(xop) - v(xon))
let vy_re = real(v(xap) - v(xan))
let vy_im = imag(v(xap) - v(xan))
wrdata dm_voltage.txt vx_re vx_im vy_re vy_im
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 20 1k 10g
let ix_re = real(i(vsensep) - i(vsensen))
let ix_im = imag(i(vsensep) - i(vsensen))
let iy_re = real(i(vinjp) - i(vinjn))
let iy_im = imag(i(vinjp) - i(vinjn))
wrdata dm_current.txt ix_re ix_im iy_re iy_im

* Common-mode loop, voltage then current injection
echo "stability: common-mode loop"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 20 1k 10g
let vx_re = real(v(cmfbo))
let vx_im = imag(v(cmfbo))
let vy_re = real(v(cmfba))
let vy_im = imag(v(cmfba))
wrdata cm_voltage.txt vx_re vx_im vy_re vy_im
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 1k 10g
let ix_re = real(i(vsensec))
let ix_im = imag(i(vsensec))
let iy_re = real(i(vinjc))
let iy_im = imag(i(vinjc))
wrdata cm_current.txt ix_re ix_im iy_re iy_im

* First-stage common-mode loop, voltage then current injection
echo "stability: first-stage common-mode loop"
alter @iinjc[acmag] = 0
alter @v.xota.vinj_cm1[acmag] = 1
ac dec 20 1k 10g
let vx_re = real(v(xota.ngo))
let vx_im = imag(v(xota.ngo))
let vy_re = real(v(xota.ng))
let vy_im = imag(v(xota.ng))
wrdata cm1_voltage.txt vx_re vx_im vy_re vy_im
alter @v.xota.vinj_cm1[acmag] = 0
alter @i.xota.iinj_cm1[acmag] = 1
ac dec 20 1k 10g
let ix_re = real(i(v.xota.vsense_cm1))
let ix_im = imag(i(v.xota.vsense_cm1))
let iy_re = real(i(v.xota.vinj_cm1))
let iy_im = imag(i(v.xota.vinj_cm1))
wrdata cm1_current.txt ix_re ix_im iy_re iy_im
.endc
