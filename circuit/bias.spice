* Filsa bias

.subckt bias vdd vss ibias vbp vbn vcmi vcmo

* take the reference and filter the gate line
xpref ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1           ; the 10 uA reference every pmos mirror copies
xrflt ibias vbp vss rppd w=0.5u l=19u b=0                        ; 10 kohm with xcbp filters the diode and bench noise
xcbp vdd vbp cap_cmim w=25.8u l=25.8u                            ; 1 pF, holds vbp against CMFB refresh kicks

* make the nmos gate line
xpvbn vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1                ; half the reference, 5 uA
xnvbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1                ; the 5 uA nmos reference
xcbn vbn vss cap_cmim w=18.2u l=18.2u                            ; 0.5 pF decoupling

* divide the supply, vcmo after 10 and vcmi after 13 of 20 units
xr1 vdd d1 vss rppd w=0.5u l=27.5u b=0                           ; equal units, the ratios hold at every corner
xr2 d1 d2 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr3 d2 d3 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr4 d3 d4 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr5 d4 d5 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr6 d5 d6 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr7 d6 d7 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr8 d7 d8 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr9 d8 d9 vss rppd w=0.5u l=27.5u b=0                            ; as xr1
xr10 d9 vcmo vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr11 vcmo d11 vss rppd w=0.5u l=27.5u b=0                        ; as xr1
xr12 d11 d12 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr13 d12 vcmi vss rppd w=0.5u l=27.5u b=0                        ; as xr1
xr14 vcmi d14 vss rppd w=0.5u l=27.5u b=0                        ; as xr1
xr15 d14 d15 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr16 d15 d16 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr17 d16 d17 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr18 d17 d18 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr19 d18 d19 vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xr20 d19 vss vss rppd w=0.5u l=27.5u b=0                         ; as xr1
xcmo vcmo vss cap_cmim w=36.5u l=36.5u                           ; 2 pF against switch-array kicks
xcmi vcmi vss cap_cmim w=36.5u l=36.5u                           ; 2 pF against switch-array kicks

.ends bias
