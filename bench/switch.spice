* Filsa input switch on-resistance against input level

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice

.param vdd=1.2
* Operating point at full supply and bias current
.param v_start={vdd} i_start=10u

* Bias block for vcmi, as in the whole circuit
xbias vdd 0 ibias vbp vbn vcmi vcmo bias

* Track phase: input switches and top plate on, bottom-plate short off
vsamp samp_source 0 {vdd}
rsamp samp_source samp 100
vnsamp nsamp_source 0 0
rnsamp nsamp_source nsamp 100
vtop top_source 0 {vdd}
rtop top_source top 100
rbshort bshort 0 1k
rnbshort vdd nbshort 1k

* Gain 1: every feedback unit selected, held to the reset outputs
rsela vdd sela 1k
rselb vdd selb 1k
rselc vdd selc 1k
rseld vdd seld 1k
rnsela nsela 0 1k
rnselb nselb 0 1k
rnselc nselc 0 1k
rnseld nseld 0 1k
rorst vdd orst 1k
rnorst norst 0 1k
voutput output_source 0 {vdd/2}
routp output_source outp 100
routn output_source outn 100

* Inputs at one level, stepped by the control block
vinp inp_source 0 0.6
vinn inn_source 0 0.6
rinp inp_source inp 50
rinn inn_source inn 50

* Differential current probe between the bottom plates
* Its current leaves bp through the positive gate and returns through the
* negative one, so X stays at its differential null as in tracking.
iprobe xarray.bn xarray.bp dc 0 ac 1

xarray vdd 0 inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld sc_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Check the track-phase operating point
op
let supply = v(vdd)
let common = v(vcmi)
let top_plate = v(xp)
let gate_n = v(samp)
let gate_p = v(nsamp)
echo "switch: vdd $&supply V, vcmi $&common V, X $&top_plate V, samp $&gate_n V, nsamp $&gate_p V"

* Collect one row for each input level
setplot new
set table = $curplot
let level = 0*vector(11)
let rp = 0*vector(11)
let rn = 0*vector(11)
let cp = 0*vector(11)
let cn = 0*vector(11)
let row = 0
echo "switch: level_v rp_ohm rn_ohm cp_pf cn_pf"

* R from 1 kHz, where the capacitors carry none of the probe current
* C from the imaginary part of the bottom-plate admittance at 1 MHz
foreach value 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
  alter vinp dc = $value
  alter vinn dc = $value
  ac dec 1 1k 1meg
  set point = $curplot
  let omega = 2*pi*real(frequency[3])
  let resistance_p = real(v(xarray.bp)[0] - v(inp)[0])
  let resistance_n = real(v(inn)[0] - v(xarray.bn)[0])
  let capacitance_p = imag(1/v(xarray.bp)[3])/omega
  let capacitance_n = imag(-1/v(xarray.bn)[3])/omega
  let picofarad_p = 1e12*capacitance_p
  let picofarad_n = 1e12*capacitance_n
  echo "switch: $value $&resistance_p $&resistance_n $&picofarad_p $&picofarad_n"
  setplot $table
  let level[row] = $value
  let rp[row] = {$point}.resistance_p
  let rn[row] = {$point}.resistance_n
  let cp[row] = {$point}.capacitance_p
  let cn[row] = {$point}.capacitance_n
  let row = row + 1
end

* Write the table for measure.switch
setplot $table
setscale level
wrdata switch.txt rp rn cp cn
.endc

.end
