* Filsa capacitor array and switches

* Unit capacitor Cu = 750 fF (cap_cmim, w = l = 22.3 um)
* The sampled noise sets Cs once, at 125 C with bcs capacitors (0.9 Cu):
*   vn^2 = 2 kT (Cs + Cf + Cp) / Cs^2, kT = 5.497e-21 J, Cs = Cf = 5.4 pF, Cp = 0.75 pF
*   vn = 66.0 uV, 19 percent of the power of the 150 uV input-referred budget
* so Cs = 8 Cu = 6.0 pF per side. Cs is never reduced for speed; the switches
* are made wider instead. The feedback units of 1, 1, 2 and 4 Cu give
* Cf = 8, 4, 2 and 1 Cu for gains 1, 2, 4 and 8.

.subckt sc_array vdd vss inp inn xp xn outp outn vcmi samp nsamp top
+ bshort nbshort orst norst sela nsela selb nselb selc nselc seld nseld

* Sampling capacitors, positive side
xcsp0 xp bp cap_cmim w=22.3u l=22.3u
xcsp1 xp bp cap_cmim w=22.3u l=22.3u
xcsp2 xp bp cap_cmim w=22.3u l=22.3u
xcsp3 xp bp cap_cmim w=22.3u l=22.3u
xcsp4 xp bp cap_cmim w=22.3u l=22.3u
xcsp5 xp bp cap_cmim w=22.3u l=22.3u
xcsp6 xp bp cap_cmim w=22.3u l=22.3u
xcsp7 xp bp cap_cmim w=22.3u l=22.3u

* Sampling capacitors, negative side
xcsn0 xn bn cap_cmim w=22.3u l=22.3u
xcsn1 xn bn cap_cmim w=22.3u l=22.3u
xcsn2 xn bn cap_cmim w=22.3u l=22.3u
xcsn3 xn bn cap_cmim w=22.3u l=22.3u
xcsn4 xn bn cap_cmim w=22.3u l=22.3u
xcsn5 xn bn cap_cmim w=22.3u l=22.3u
xcsn6 xn bn cap_cmim w=22.3u l=22.3u
xcsn7 xn bn cap_cmim w=22.3u l=22.3u

* Input switches, bottom plates track the input in phi1
* At ss_cold the two thresholds nearly fill the supply and the TG's resistance
* peaks at mid-input, which sets the third harmonic of a fast tone (tau(v) dv/dt).
* The PMOS wells follow the input in phi1 to remove the PMOS body effect, and
* return to VDD in phi2, where a well at the input would forward-bias the
* bottom-plate junctions once the plates are shorted.
xsinpn inp samp bp vss sg13_lv_nmos w=1300u l=0.13u ng=130
xsinpp inp nsamp bp wellp sg13_lv_pmos w=1300u l=0.13u ng=130
xsinnn inn samp bn vss sg13_lv_nmos w=1300u l=0.13u ng=130
xsinnp inn nsamp bn welln sg13_lv_pmos w=1300u l=0.13u ng=130

* Input switch wells
xwtip wellp nsamp inp wellp sg13_lv_pmos w=4u l=0.13u ng=1
xwtin welln nsamp inn welln sg13_lv_pmos w=4u l=0.13u ng=1
xwhip wellp samp vdd wellp sg13_lv_pmos w=4u l=0.13u ng=1
xwhin welln samp vdd welln sg13_lv_pmos w=4u l=0.13u ng=1

* Top-plate switches, open first to set the sampling instant
* X sits at VCMI (0.35 VDD), so NMOS alone conducts; 16 um gives about 3 ns on 12.75 pF
xstopp xp top vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4
xstopn xn top vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4

* Bottom-plate short in phi2
* The plates also return to a half-supply tap of their own. Floating plates let
* X follow the output common mode almost one for one, and at ss_cold that loop
* latched the OTA with its outputs near VDD after a start with the inputs rising
* with the supply. The tap is kept off VCMO, which the plates' charge would pull.
xsbotn bp bshort bn vss sg13_lv_nmos w=30u l=0.13u ng=6
xsbotp bp nbshort bn vdd sg13_lv_pmos w=60u l=0.13u ng=12
xscmpn bp bshort vcmb vss sg13_lv_nmos w=4u l=0.13u ng=1
xscmpp bp nbshort vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1
xscmnn bn bshort vcmb vss sg13_lv_nmos w=4u l=0.13u ng=1
xscmnp bn nbshort vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1

* Bottom-plate reference, half the supply
xrbt vdd vcmb vss rppd w=0.5u l=26u b=0                          ; 14 kohm, about 0.5 uA of plate charge moves vcmb by 3.5 mV
xrbb vcmb vss vss rppd w=0.5u l=26u b=0                          ; matches xrbt
xcbm vcmb vss cap_cmim w=82u l=82u                               ; 10 pF against the plate kicks

* Output reset, OUTP to OUTN
* The second stage's mismatch current flows through this switch in the track
* phase, and the voltage it leaves between the outputs adds to the held sample.
* 200/400 um keeps it near 120 ohm at mid-rail at ss_cold.
xsorn outp orst outn vss sg13_lv_nmos w=200u l=0.13u ng=20
xsorp outp norst outn vdd sg13_lv_pmos w=400u l=0.13u ng=40

* Feedback unit a, 1 Cu per side
xcfap0 xp fap cap_cmim w=22.3u l=22.3u
xcfan0 xn fan cap_cmim w=22.3u l=22.3u

* Feedback unit b, 1 Cu per side
xcfbp0 xp fbp cap_cmim w=22.3u l=22.3u
xcfbn0 xn fbn cap_cmim w=22.3u l=22.3u

* Feedback unit c, 2 Cu per side
xcfcp0 xp fcp cap_cmim w=22.3u l=22.3u
xcfcp1 xp fcp cap_cmim w=22.3u l=22.3u
xcfcn0 xn fcn cap_cmim w=22.3u l=22.3u
xcfcn1 xn fcn cap_cmim w=22.3u l=22.3u

* Feedback unit d, 4 Cu per side
xcfdp0 xp fdp cap_cmim w=22.3u l=22.3u
xcfdp1 xp fdp cap_cmim w=22.3u l=22.3u
xcfdp2 xp fdp cap_cmim w=22.3u l=22.3u
xcfdp3 xp fdp cap_cmim w=22.3u l=22.3u
xcfdn0 xn fdn cap_cmim w=22.3u l=22.3u
xcfdn1 xn fdn cap_cmim w=22.3u l=22.3u
xcfdn2 xn fdn cap_cmim w=22.3u l=22.3u
xcfdn3 xn fdn cap_cmim w=22.3u l=22.3u

* Gain switches, static
* Select TGs scale with the unit (30/60 um per Cu), so R Cf stays near 0.6 ns at ss_cold
xgapn fap sela outp vss sg13_lv_nmos w=30u l=0.13u ng=3
xgapp fap nsela outp vdd sg13_lv_pmos w=60u l=0.13u ng=6
xgann fan sela outn vss sg13_lv_nmos w=30u l=0.13u ng=3
xganp fan nsela outn vdd sg13_lv_pmos w=60u l=0.13u ng=6
xgbpn fbp selb outp vss sg13_lv_nmos w=30u l=0.13u ng=3
xgbpp fbp nselb outp vdd sg13_lv_pmos w=60u l=0.13u ng=6
xgbnn fbn selb outn vss sg13_lv_nmos w=30u l=0.13u ng=3
xgbnp fbn nselb outn vdd sg13_lv_pmos w=60u l=0.13u ng=6
xgcpn fcp selc outp vss sg13_lv_nmos w=60u l=0.13u ng=6
xgcpp fcp nselc outp vdd sg13_lv_pmos w=120u l=0.13u ng=12
xgcnn fcn selc outn vss sg13_lv_nmos w=60u l=0.13u ng=6
xgcnp fcn nselc outn vdd sg13_lv_pmos w=120u l=0.13u ng=12
xgdpn fdp seld outp vss sg13_lv_nmos w=120u l=0.13u ng=12
xgdpp fdp nseld outp vdd sg13_lv_pmos w=240u l=0.13u ng=24
xgdnn fdn seld outn vss sg13_lv_nmos w=120u l=0.13u ng=12
xgdnp fdn nseld outn vdd sg13_lv_pmos w=240u l=0.13u ng=24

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
