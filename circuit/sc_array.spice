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
xcsp0 xp bp cap_cmim w=22.3u l=22.3u                             ; Cu, one of the 8 in Cs
xcsp1 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp2 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp3 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp4 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp5 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp6 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsp7 xp bp cap_cmim w=22.3u l=22.3u                             ; matches xcsp0

* Sampling capacitors, negative side
xcsn0 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn1 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn2 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn3 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn4 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn5 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn6 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0
xcsn7 xn bn cap_cmim w=22.3u l=22.3u                             ; matches xcsp0

* Input switches, bottom plates track the input in phi1
* At ss_cold the two thresholds nearly fill the supply and the TG's resistance
* peaks at mid-input, which sets the third harmonic of a fast tone (tau(v) dv/dt).
* The PMOS wells follow the input in phi1 to remove the PMOS body effect, and
* return to VDD in phi2, where a well at the input would forward-bias the
* bottom-plate junctions once the plates are shorted.
xsinpn inp samp bp vss sg13_lv_nmos w=1300u l=0.13u ng=130       ; 1.5 to 12 ohm over 0.35 to 0.85 V at ss_cold, for -76 dBc of tracking HD3
xsinpp inp nsamp bp wellp sg13_lv_pmos w=1300u l=0.13u ng=130    ; equal width, so the PMOS carries the top of the range
xsinnn inn samp bn vss sg13_lv_nmos w=1300u l=0.13u ng=130       ; matches xsinpn
xsinnp inn nsamp bn welln sg13_lv_pmos w=1300u l=0.13u ng=130    ; matches xsinpp

* Input switch wells
* The hold devices sit in a well of their own on VDD. With the bulk on the
* switched well, the source junction at VDD was forward-biased whenever the
* well followed a low input, and each input drew tens of microamps.
xwtip wellp nsamp inp wellp sg13_lv_pmos w=4u l=0.13u ng=1       ; well from VDD to the input in a few ns
xwtin welln nsamp inn welln sg13_lv_pmos w=4u l=0.13u ng=1       ; matches xwtip
xwtnp wellp samp inp vss sg13_lv_nmos w=2u l=0.13u ng=1          ; last 0.1 V at low inputs, where the PMOS is near threshold at ss_cold
xwtnn welln samp inn vss sg13_lv_nmos w=2u l=0.13u ng=1          ; matches xwtnp
xwhip wellp samp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1          ; own well on VDD, off in phi1
xwhin welln samp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1          ; matches xwhip

* Top-plate switches, open first to set the sampling instant
* X sits at VCMI (0.35 VDD), so NMOS alone conducts; 16 um gives about 3 ns on 12.75 pF
xstopp xp top vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4           ; 210 ohm at ss_cold
xstopn xn top vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4           ; matches xstopp

* Bottom-plate short in phi2
* The plates also return to a half-supply tap of their own. Floating plates let
* X follow the output common mode almost one for one, and at ss_cold that loop
* latched the OTA with its outputs near VDD after a start with the inputs rising
* with the supply. The tap is kept off VCMO, which the plates' charge would pull.
xsbotn bp bshort bn vss sg13_lv_nmos w=30u l=0.13u ng=6          ; with xsbotp about 1 kohm at 0.6 V at ss_cold, a few ns on Cs
xsbotp bp nbshort bn vdd sg13_lv_pmos w=60u l=0.13u ng=12        ; twice the NMOS for the lower hole mobility
xscmpn bp bshort vcmb vss sg13_lv_nmos w=4u l=0.13u ng=1         ; 12 kohm tap, only holds the plates' common mode
xscmpp bp nbshort vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; matches xscmpn
xscmnn bn bshort vcmb vss sg13_lv_nmos w=4u l=0.13u ng=1         ; matches xscmpn
xscmnp bn nbshort vcmb vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; matches xscmpn

* Bottom-plate reference, half the supply
xrbt vdd vcmb vss rppd w=0.5u l=26u b=0                          ; 14 kohm, about 0.5 uA of plate charge moves vcmb by 3.5 mV
xrbb vcmb vss vss rppd w=0.5u l=26u b=0                          ; matches xrbt
xcbm vcmb vss cap_cmim w=82u l=82u                               ; 10 pF against the plate kicks

* Output reset, OUTP to OUTN
* The second stage's mismatch current flows through this switch in the track
* phase, and the voltage it leaves between the outputs adds to the held sample.
* 200/400 um keeps it near 100 ohm at mid-rail at ss_cold.
xsorn outp orst outn vss sg13_lv_nmos w=200u l=0.13u ng=20       ; 103 ohm with xsorp at 0.57 V at ss_cold
xsorp outp norst outn vdd sg13_lv_pmos w=400u l=0.13u ng=40      ; twice the NMOS for the lower hole mobility

* Feedback unit a, 1 Cu per side
xcfap0 xp fap cap_cmim w=22.3u l=22.3u                           ; Cu, gains 1 and 8
xcfan0 xn fan cap_cmim w=22.3u l=22.3u                           ; matches xcfap0

* Feedback unit b, 1 Cu per side
xcfbp0 xp fbp cap_cmim w=22.3u l=22.3u                           ; Cu, gain 1
xcfbn0 xn fbn cap_cmim w=22.3u l=22.3u                           ; matches xcfbp0

* Feedback unit c, 2 Cu per side
xcfcp0 xp fcp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 4
xcfcp1 xp fcp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 4
xcfcn0 xn fcn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 4
xcfcn1 xn fcn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 4

* Feedback unit d, 4 Cu per side
xcfdp0 xp fdp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdp1 xp fdp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdp2 xp fdp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdp3 xp fdp cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdn0 xn fdn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdn1 xn fdn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdn2 xn fdn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2
xcfdn3 xn fdn cap_cmim w=22.3u l=22.3u                           ; gains 1 and 2

* Gain switches, static
* Select TGs scale with the unit (30/60 um per Cu), so R Cf stays near 0.6 ns at ss_cold
xgapn fap sela outp vss sg13_lv_nmos w=30u l=0.13u ng=3          ; 680 ohm at 0.57 V at ss_cold, for one Cu
xgapp fap nsela outp vdd sg13_lv_pmos w=60u l=0.13u ng=6         ; twice the NMOS
xgann fan sela outn vss sg13_lv_nmos w=30u l=0.13u ng=3          ; matches xgapn
xganp fan nsela outn vdd sg13_lv_pmos w=60u l=0.13u ng=6         ; matches xgapp
xgbpn fbp selb outp vss sg13_lv_nmos w=30u l=0.13u ng=3          ; matches xgapn
xgbpp fbp nselb outp vdd sg13_lv_pmos w=60u l=0.13u ng=6         ; twice the NMOS
xgbnn fbn selb outn vss sg13_lv_nmos w=30u l=0.13u ng=3          ; matches xgbpn
xgbnp fbn nselb outn vdd sg13_lv_pmos w=60u l=0.13u ng=6         ; matches xgbpp
xgcpn fcp selc outp vss sg13_lv_nmos w=60u l=0.13u ng=6          ; 30 um for each Cu of the unit
xgcpp fcp nselc outp vdd sg13_lv_pmos w=120u l=0.13u ng=12       ; twice the NMOS
xgcnn fcn selc outn vss sg13_lv_nmos w=60u l=0.13u ng=6          ; matches xgcpn
xgcnp fcn nselc outn vdd sg13_lv_pmos w=120u l=0.13u ng=12       ; matches xgcpp
xgdpn fdp seld outp vss sg13_lv_nmos w=120u l=0.13u ng=12        ; 30 um for each Cu of the unit
xgdpp fdp nseld outp vdd sg13_lv_pmos w=240u l=0.13u ng=24       ; twice the NMOS
xgdnn fdn seld outn vss sg13_lv_nmos w=120u l=0.13u ng=12        ; matches xgdpn
xgdnp fdn nseld outn vdd sg13_lv_pmos w=240u l=0.13u ng=24       ; matches xgdpp

* Unselected units shorted to X, so they hold no charge
xhap fap nsela xp vss sg13_lv_nmos w=1u l=0.13u                  ; minimum size, carries no signal
xhan fan nsela xn vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhbp fbp nselb xp vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhbn fbn nselb xn vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhcp fcp nselc xp vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhcn fcn nselc xn vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhdp fdp nseld xp vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap
xhdn fdn nseld xn vss sg13_lv_nmos w=1u l=0.13u                  ; matches xhap

.ends sc_array
