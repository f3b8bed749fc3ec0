* Filsa noise, capacitance at X in the track phase

* Hold on the CMFB node, which only capacitors reach
* X and the bottom plates are driven through their switches in this phase.
esense output_cm 0 vol='(v(outp)+v(outn))/2'
lholdc xfilsa.vcmfb holdc 1g
vholdc holdc output_cm {hold_cmfb}

* Unit capacitor probe
xunit unit_top 0 cap_cmim w=22.3u l=22.3u
vunit unit_top 0 dc 0 ac 0

* Differential probe of X
* Its current leaves xp and returns through xn through the top-plate
* switches and vcmi. The two sides in series read half of one side's
* Cs + Cf + Cp, the capacitance whose charge the opening top plate samples.
* Each side alone also reads the small common-mode motion of vcmi, with
* opposite signs, so only the series reading is used.
iprobe xfilsa.xn xfilsa.xp dc 0 ac 0

.control
set num_threads=1

* Operating point of the held track phase
op
wrnodev track_nodes.txt
let top_plate = (v(xfilsa.xp) + v(xfilsa.xn))/2
let reference = v(xfilsa.vcmi)
let common = (v(outp) + v(outn))/2
echo "track: X $&top_plate V, vcmi $&reference V, output common mode $&common V"

* Measure the unit capacitor, with the input's noise-reference source off
alter @vinp[acmag] = 0
alter @vunit[acmag] = 1
ac lin 1 1meg 1meg
let unit_ff = 1e15*abs(i(vunit))/(2*pi*1e6)
print unit_ff
alter @vunit[acmag] = 0

* Capacitance at X, each side
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let x_pf = 1e12*imag(2/(v(xfilsa.xp) - v(xfilsa.xn)))/(2*pi*1e6)
let x_p_pf = 1e12*imag(1/v(xfilsa.xp))/(2*pi*1e6)
let x_n_pf = 1e12*imag(-1/v(xfilsa.xn))/(2*pi*1e6)
print x_pf x_p_pf x_n_pf
.endc
