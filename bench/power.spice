* Filsa supply power at 2 MS/s

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/filsa.spice
.include board.spice

.param vdd=1.2
.temp 27
.option method=gear

* Sample clock
vclock clock_source 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclock clock_source clk 100

* Reset held, gain 1
rreset rstn 0 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k

* Input alternating between plus and minus 0.4 V differential
vinp inp_source 0 pulse(0.4 0.8 125n 1n 1n 499n 1u)
vinn inn_source 0 pulse(0.8 0.4 125n 1n 1n 499n 1u)
rinp inp_source inp 50
rinn inn_source inn 50

xfilsa vdd 0 inp inn outp outn clk rstn gain0 gain1 ibias done filsa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vsupply) v(vdd)

* Run start-up, then average over ten cycles
echo "power: ten cycles after start-up"
tran 1n 9.1u 0 2n
let supply_current = -i(vsupply)
let supply = v(vdd)
wrdata power.txt supply_current supply
.endc

.end
