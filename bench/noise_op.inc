* Filsa noise, holds and noise runs

* Holds on the nodes that only capacitors and gates reach in the amplify phase
* X and the CMFB node are held against the outputs, so both loops stay closed
* at DC and the operating point is that of the amplify phase. The hold values
* come from the end of the transient (measure/twopass.py).
lholdxp xfilsa.xp holdxp 1g
vholdxp holdxp outp {hold_xp}
lholdxn xfilsa.xn holdxn 1g
vholdxn holdxn outn {hold_xn}
lholdb xfilsa.xarray.bp holdb 1g
vholdb holdb 0 {hold_bottom}
rsensep outp output_cm 1g
rsensen outn output_cm 1g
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

* Output noise of the amplify phase
echo "noise: amplify phase, 1 kHz to 100 GHz"
noise v(outp,outn) vinp dec 40 1k 100g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
