* Filsa offset trim DAC

.subckt trim_dac vdd vss vbp t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b o1p o1n

* mirror binary currents from vbp
xsrc0 d0 vbp vdd vdd sg13_lv_pmos w=0.3u l=6.5u ng=1             ; unit of 0.3/6.5 um, about 0.15 mV per code at the input
xsrc1 d1 vbp vdd vdd sg13_lv_pmos w=0.6u l=6.5u ng=2             ; 2 unit fingers
xsrc2 d2 vbp vdd vdd sg13_lv_pmos w=1.2u l=6.5u ng=4             ; 4 unit fingers
xsrc3 d3 vbp vdd vdd sg13_lv_pmos w=2.4u l=6.5u ng=8             ; 8 unit fingers
xsrc4 d4 vbp vdd vdd sg13_lv_pmos w=4.8u l=6.5u ng=16            ; 16 unit fingers
xsrc5 d5 vbp vdd vdd sg13_lv_pmos w=9.6u l=6.5u ng=32            ; 32 unit fingers

* steer each bit, high sends it to o1p
xnp0 o1p t0 d0 vss sg13_lv_nmos w=1u l=0.13u                     ; gates pass the current at ss_cold, where an nmos alone starves the source
xpp0 o1p t0b d0 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn0 o1n t0b d0 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn0 o1n t0 d0 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0
xnp1 o1p t1 d1 vss sg13_lv_nmos w=1u l=0.13u                     ; as xnp0
xpp1 o1p t1b d1 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn1 o1n t1b d1 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn1 o1n t1 d1 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0
xnp2 o1p t2 d2 vss sg13_lv_nmos w=1u l=0.13u                     ; as xnp0
xpp2 o1p t2b d2 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn2 o1n t2b d2 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn2 o1n t2 d2 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0
xnp3 o1p t3 d3 vss sg13_lv_nmos w=1u l=0.13u                     ; as xnp0
xpp3 o1p t3b d3 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn3 o1n t3b d3 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn3 o1n t3 d3 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0
xnp4 o1p t4 d4 vss sg13_lv_nmos w=1u l=0.13u                     ; as xnp0
xpp4 o1p t4b d4 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn4 o1n t4b d4 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn4 o1n t4 d4 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0
xnp5 o1p t5 d5 vss sg13_lv_nmos w=1u l=0.13u                     ; as xnp0
xpp5 o1p t5b d5 vdd sg13_lv_pmos w=1u l=0.13u                    ; as xnp0
xnn5 o1n t5b d5 vss sg13_lv_nmos w=1u l=0.13u                    ; as xnp0
xpn5 o1n t5 d5 vdd sg13_lv_pmos w=1u l=0.13u                     ; as xnp0

.ends trim_dac
