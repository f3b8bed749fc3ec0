* Filsa capacitor array and switches

* Unit capacitor Cu = 500 fF (cap_cmim, w = l = 18.2 um)
* The sampled noise sets Cs once, at 125 C with bcs capacitors (0.9 Cu):
*   vn^2 = 2 kT (Cs + Cf + Cp) / Cs^2, kT = 5.497e-21 J, Cs = Cf = 3.6 pF, Cp = 0.5 pF
*   vn = 81 uV, 29 percent of the power of the 150 uV input-referred budget
* so Cs = 8 Cu = 4.0 pF per side. Cs is never reduced for speed; the switches
* are made wider instead. The feedback units of 1, 1, 2 and 4 Cu give
* Cf = 8, 4, 2 and 1 Cu for gains 1, 2, 4 and 8.

.subckt sc_array vdd vss inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld

* Sampling capacitors, positive side
xcsp0 xp bp cap_cmim w=18.2u l=18.2u
xcsp1 xp bp cap_cmim w=18.2u l=18.2u
xcsp2 xp bp cap_cmim w=18.2u l=18.2u
xcsp3 xp bp cap_cmim w=18.2u l=18.2u
xcsp4 xp bp cap_cmim w=18.2u l=18.2u
xcsp5 xp bp cap_cmim w=18.2u l=18.2u
xcsp6 xp bp cap_cmim w=18.2u l=18.2u
xcsp7 xp bp cap_cmim w=18.2u l=18.2u

* Sampling capacitors, negative side
xcsn0 xn bn cap_cmim w=18.2u l=18.2u
xcsn1 xn bn cap_cmim w=18.2u l=18.2u
xcsn2 xn bn cap_cmim w=18.2u l=18.2u
xcsn3 xn bn cap_cmim w=18.2u l=18.2u
xcsn4 xn bn cap_cmim w=18.2u l=18.2u
xcsn5 xn bn cap_cmim w=18.2u l=18.2u
xcsn6 xn bn cap_cmim w=18.2u l=18.2u
xcsn7 xn bn cap_cmim w=18.2u l=18.2u

* Input switches, bottom plates track the input in phi1
* Widest practical TG; its resistance still varies over the input at ss_cold
xsinpn inp samp bp vss sg13_lv_nmos w=80u l=0.13u ng=8
xsinpp inp nsamp bp vdd sg13_lv_pmos w=160u l=0.13u ng=16
xsinnn inn samp bn vss sg13_lv_nmos w=80u l=0.13u ng=8
xsinnp inn nsamp bn vdd sg13_lv_pmos w=160u l=0.13u ng=16

* Top-plate switches, open first to set the sampling instant
* X sits at VCMI (0.35 VDD), so NMOS alone conducts; 10 um gives about 3 ns on 8.5 pF
xstopp xp top vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xstopn xn top vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2

* Bottom-plate short in phi2
xsbotn bp bshort bn vss sg13_lv_nmos w=20u l=0.13u ng=4
xsbotp bp nbshort bn vdd sg13_lv_pmos w=40u l=0.13u ng=8

* Output reset, OUTP to OUTN
* The second stage's mismatch current flows through this switch in the track
* phase, and the voltage it leaves between the outputs adds to the held sample.
* 200/400 um keeps it near 120 ohm at mid-rail at ss_cold.
xsorn outp orst outn vss sg13_lv_nmos w=200u l=0.13u ng=20
xsorp outp norst outn vdd sg13_lv_pmos w=400u l=0.13u ng=40

* Feedback unit a, 1 Cu per side
xcfap0 xp fap cap_cmim w=18.2u l=18.2u
xcfan0 xn fan cap_cmim w=18.2u l=18.2u

* Feedback unit b, 1 Cu per side
xcfbp0 xp fbp cap_cmim w=18.2u l=18.2u
xcfbn0 xn fbn cap_cmim w=18.2u l=18.2u

* Feedback unit c, 2 Cu per side
xcfcp0 xp fcp cap_cmim w=18.2u l=18.2u
xcfcp1 xp fcp cap_cmim w=18.2u l=18.2u
xcfcn0 xn fcn cap_cmim w=18.2u l=18.2u
xcfcn1 xn fcn cap_cmim w=18.2u l=18.2u

* Feedback unit d, 4 Cu per side
xcfdp0 xp fdp cap_cmim w=18.2u l=18.2u
xcfdp1 xp fdp cap_cmim w=18.2u l=18.2u
xcfdp2 xp fdp cap_cmim w=18.2u l=18.2u
xcfdp3 xp fdp cap_cmim w=18.2u l=18.2u
xcfdn0 xn fdn cap_cmim w=18.2u l=18.2u
xcfdn1 xn fdn cap_cmim w=18.2u l=18.2u
xcfdn2 xn fdn cap_cmim w=18.2u l=18.2u
xcfdn3 xn fdn cap_cmim w=18.2u l=18.2u

* Gain switches, static
* Select TGs scale with the unit (20/40 um per Cu), so R Cf stays near 0.6 ns at ss_cold
xgapn fap sela outp vss sg13_lv_nmos w=20u l=0.13u ng=2
xgapp fap nsela outp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xgann fan sela outn vss sg13_lv_nmos w=20u l=0.13u ng=2
xganp fan nsela outn vdd sg13_lv_pmos w=40u l=0.13u ng=4
xgbpn fbp selb outp vss sg13_lv_nmos w=20u l=0.13u ng=2
xgbpp fbp nselb outp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xgbnn fbn selb outn vss sg13_lv_nmos w=20u l=0.13u ng=2
xgbnp fbn nselb outn vdd sg13_lv_pmos w=40u l=0.13u ng=4
xgcpn fcp selc outp vss sg13_lv_nmos w=40u l=0.13u ng=4
xgcpp fcp nselc outp vdd sg13_lv_pmos w=80u l=0.13u ng=8
xgcnn fcn selc outn vss sg13_lv_nmos w=40u l=0.13u ng=4
xgcnp fcn nselc outn vdd sg13_lv_pmos w=80u l=0.13u ng=8
xgdpn fdp seld outp vss sg13_lv_nmos w=80u l=0.13u ng=8
xgdpp fdp nseld outp vdd sg13_lv_pmos w=160u l=0.13u ng=16
xgdnn fdn seld outn vss sg13_lv_nmos w=80u l=0.13u ng=8
xgdnp fdn nseld outn vdd sg13_lv_pmos w=160u l=0.13u ng=16

* Unselected units shorted to X, so they hold no charge
xhap fap nsela xp vss sg13_lv_nmos w=1u l=0.13u
xhan fan nsela xn vss sg13_lv_nmos w=1u l=0.13u
xhbp fbp nselb xp vss sg13_lv_nmos w=1u l=0.13u
xhbn fbn nselb xn vss sg13_lv_nmos w=1u l=0.13u
xhcp fcp nselc xp vss sg13_lv_nmos w=1u l=0.13u
xhcn fcn nselc xn vss sg13_lv_nmos w=1u l=0.13u
xhdp fdp nseld xp vss sg13_lv_nmos w=1u l=0.13u
xhdn fdn nseld xn vss sg13_lv_nmos w=1u l=0.13u

.ends sc_array
