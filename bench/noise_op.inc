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
xunit unit_top 0 cap_cmim w=22.3u l=22.3u
vunit unit_top 0 dc 0 ac 0

* Output noise as the SAR samples it
* The probe copies the voltage across each load capacitance into a noiseless
* 50 ohm and 2 pF, a 1.6 GHz sampling network. Without it the switch and
* plate resistances leave a tail that falls only as f^-0.8 up to 10 THz, far
* beyond any sampling bandwidth, and the integral would not close.
esarp sar_inp 0 vol='v(xloadp.1)'
esarn sar_inn 0 vol='v(xloadn.1)'
rsarp sar_inp sar_p 50 noisy=0
rsarn sar_inn sar_n 50 noisy=0
csarp sar_p 0 2p
csarn sar_n 0 2p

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
echo "noise: amplify phase, 1 kHz to 1 THz"
noise v(sar_p,sar_n) vinp dec 40 1k 1t
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
