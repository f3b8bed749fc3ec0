* Filsa switched-capacitor CMFB

.subckt cmfb vdd vss outp outn vcmo vbp vcmfb phi1 phi1b phi2 phi2b

* sense the output common mode
xcmp vcmfb outp cap_cmim w=18.2u l=18.2u                         ; 500 fF, a quick common-mode recovery after a gain-1 step at low supply
xcmn vcmfb outn cap_cmim w=18.2u l=18.2u                         ; matches xcmp

* store vcmo minus vbp
xcrp bp ap cap_cmim w=22.4u l=22.4u                              ; 750 fF, 1.5 x the sense caps for a fast start
xcrn bn an cap_cmim w=22.4u l=22.4u                              ; matches xcrp

* refresh on phi1, while the outputs are reset
xn1a ap phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u                ; small gates, the caps settle in a few ns
xp1a ap phi1b outp vdd sg13_lv_pmos w=1u l=0.13u                 ; twice the nmos width for the weaker pmos
xn1b bp phi1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u               ; as xn1a
xp1b bp phi1b vcmfb vdd sg13_lv_pmos w=1u l=0.13u                ; as xp1a
xn1c an phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u                ; as xn1a
xp1c an phi1b outn vdd sg13_lv_pmos w=1u l=0.13u                 ; as xp1a
xn1d bn phi1 vcmfb vss sg13_lv_nmos w=0.5u l=0.13u               ; as xn1a
xp1d bn phi1b vcmfb vdd sg13_lv_pmos w=1u l=0.13u                ; as xp1a

* recharge on phi2
xn2a ap phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u                ; as xn1a
xp2a ap phi2b vcmo vdd sg13_lv_pmos w=1u l=0.13u                 ; as xp1a
xn2b bp phi2 vbp vss sg13_lv_nmos w=0.5u l=0.13u                 ; as xn1a
xp2b bp phi2b vbp vdd sg13_lv_pmos w=1u l=0.13u                  ; as xp1a
xn2c an phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u                ; as xn1a
xp2c an phi2b vcmo vdd sg13_lv_pmos w=1u l=0.13u                 ; as xp1a
xn2d bn phi2 vbp vss sg13_lv_nmos w=0.5u l=0.13u                 ; as xn1a
xp2d bn phi2b vbp vdd sg13_lv_pmos w=1u l=0.13u                  ; as xp1a

.ends cmfb
