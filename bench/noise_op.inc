* Filsa noise, holds and noise runs

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* X and the CMFB node are held against the outputs, so both loops stay closed
* at DC and the operating point is that of the amplify phase. The hold values
* come from the end of the transient (measure/twopass.py). The off switches of
* the CMFB leak into its node, so the output common mode is sensed by an ideal
* source that those currents cannot move.
lholdxp xfilsa.xp holdxp 1g
vholdxp holdxp outp {hold_xp}
lholdxn xfilsa.xn holdxn 1g
vholdxn holdxn outn {hold_xn}
lholdb xfilsa.xarray.bp holdb 1g
vholdb holdb 0 {hold_bottom}
esense output_cm 0 vol='(v(outp)+v(outn))/2'
lholdc xfilsa.vcmfb holdc 1g
vholdc holdc output_cm {hold_cmfb}

* Unit capacitor probe, for the sampled kT/C at this corner
xunit unit_top 0 cap_cmim w=18.2u l=18.2u
vunit unit_top 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point of the held amplify phase
op
wrnodev op_nodes.txt

* Measure the unit capacitor
alter @vunit[acmag] = 1
alter @vinp[acmag] = 0
ac lin 1 1meg 1meg
let unit_ff = 1e15*abs(i(vunit))/(2*pi*1e6)
print unit_ff
alter @vunit[acmag] = 0
alter @vinp[acmag] = 1

* Output noise of the amplify phase, across the load capacitors
* Switch and plate resistances leave a tail that falls as about f^-0.8 above
* 1 GHz, so the sweep runs on until its last decade holds under 1 percent.
* The probe sits past the 55 mohm series resistance of each load cap_cmim,
* since the SAR array holds the voltage across its capacitance and that
* resistor's white noise would otherwise run on to terahertz.
echo "noise: amplify phase, 1 kHz to 10 THz"
noise v(xloadp.1,xloadn.1) vinp dec 40 1k 10t
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
