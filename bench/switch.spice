* Filsa input switch from the source, against input level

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

* Inputs at one level, stepped by the control block, through the bench's 50 ohm
* The AC drive is differential, as for the tone.
vinp inp_source 0 dc 0.6 ac 1
vinn inn_source 0 dc 0.6 ac 1 180
rinp inp_source inp 50
rinn inn_source inn 50

* Differential current probe between the bottom plates
* Its current leaves bp through the positive gate and returns through the
* negative one, so X stays at its differential null as in tracking.
iprobe xarray.bn xarray.bp dc 0 ac 0

* Tight tolerances for the static error, a fraction of a microvolt on 0.6 V
* abstol stays at its default: at 1e-15 the operating point at some levels
* failed gmin and source stepping and gave a false static error.
.option reltol=1e-6 vntol=1e-10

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
let level = 0*vector(21)
let rp = 0*vector(21)
let rn = 0*vector(21)
let cp = 0*vector(21)
let cn = 0*vector(21)
let tau_p = 0*vector(21)
let tau_n = 0*vector(21)
let pin_p = 0*vector(21)
let pin_n = 0*vector(21)
let static_p = 0*vector(21)
let static_n = 0*vector(21)
let row = 0
echo "switch: level_v rp_ohm rn_ohm cp_pf cn_pf tau_p_ps tau_n_ps pin_p_ps pin_n_ps static_p_uv static_n_uv"

foreach value 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850
  alter vinp dc = $value
  alter vinn dc = $value

  * Take the static error of each plate against its source
  op
  set bias = $curplot
  let error_p = v(xarray.bp) - v(inp_source)
  let error_n = v(xarray.bn) - v(inn_source)

  * Take the lags from the source to each plate and to each pin at the tone
  alter @iprobe[acmag] = 0
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = 1
  ac lin 1 970.7k 970.7k
  set lag = $curplot
  let omega = 2*pi*mean(real(frequency))
  let plate_p = -imag(v(xarray.bp)/v(inp_source))/omega
  let plate_n = -imag(v(xarray.bn)/v(inn_source))/omega
  let source_p = -imag(v(inp)/v(inp_source))/omega
  let source_n = -imag(v(inn)/v(inn_source))/omega

  * Take R from the pin at 1 kHz, where the capacitors carry none of the probe current
  * and C from the imaginary part of the bottom-plate admittance at 1 MHz
  alter @iprobe[acmag] = 1
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  ac dec 1 1k 1meg
  set point = $curplot
  let omega = 2*pi*real(frequency[3])
  let resistance_p = real(v(xarray.bp)[0] - v(inp)[0])
  let resistance_n = real(v(inn)[0] - v(xarray.bn)[0])
  let capacitance_p = imag(1/v(xarray.bp)[3])/omega
  let capacitance_n = imag(-1/v(xarray.bn)[3])/omega

  * Print the row and keep it
  setplot $table
  let level[row] = $value
  let rp[row] = {$point}.resistance_p
  let rn[row] = {$point}.resistance_n
  let cp[row] = {$point}.capacitance_p
  let cn[row] = {$point}.capacitance_n
  let tau_p[row] = {$lag}.plate_p
  let tau_n[row] = {$lag}.plate_n
  let pin_p[row] = {$lag}.source_p
  let pin_n[row] = {$lag}.source_n
  let static_p[row] = {$bias}.error_p
  let static_n[row] = {$bias}.error_n
  let shown = vector(10)
  let shown[0] = rp[row]
  let shown[1] = rn[row]
  let shown[2] = 1e12*cp[row]
  let shown[3] = 1e12*cn[row]
  let shown[4] = 1e12*tau_p[row]
  let shown[5] = 1e12*tau_n[row]
  let shown[6] = 1e12*pin_p[row]
  let shown[7] = 1e12*pin_n[row]
  let shown[8] = 1e6*static_p[row]
  let shown[9] = 1e6*static_n[row]
  echo switch: $value $&shown
  let row = row + 1
end

* Write the table for measure.switch
setplot $table
setscale level
wrdata switch.txt rp rn cp cn tau_p tau_n pin_p pin_n static_p static_n
.endc

.end
