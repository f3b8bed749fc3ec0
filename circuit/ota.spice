* Filsa OTA

.subckt ota vdd vss inp inn outp outn o1p o1n vbp vcmfb rst

* mirror the tail at half the reference density
* In the amplify phase X follows the output common mode, so the tail's output
* conductance closes a positive common-mode loop through the first stage that
* overpowered the CMFB at ss_cold. Keep the tail long and clear of triode there.
xtbs vbt vrep vss vss sg13_lv_nmos w=2u l=2u ng=1                ; copies the 10 uA of xrpn
xtbd vbt vbt vdd vdd sg13_lv_pmos w=16u l=2u ng=4                ; 8 squares for 10 uA, half the reference density
xtail tail vbt vdd vdd sg13_lv_pmos w=544u l=2u ng=136          ; 136 diode fingers, 340 uA, 40 mV above saturation at ss_cold

* sense the input
xinp dp inp tail tail sg13_lv_pmos w=160u l=0.5u ng=16          ; 1 uA/um for gm/Id near 14, W L = 80 um2 for offset
xinn dn inn tail tail sg13_lv_pmos w=160u l=0.5u ng=16          ; matches xinp

* bleed most of the pair current
xblp dp vbl vss vss sg13_lv_nmos w=28u l=4u ng=14                ; 14 bias-diode fingers, 140 uA, so the loads carry 30 uA and A0 holds at ff_hot
xbln dn vbl vss vss sg13_lv_nmos w=28u l=4u ng=14                ; matches xblp

* cascode the pair
xcpp o1p vpc dp tail sg13_lv_pmos w=160u l=0.5u ng=16           ; weak inversion keeps the pair drain low
xcpn o1n vpc dn tail sg13_lv_pmos w=160u l=0.5u ng=16           ; matches xcpp

* load the first stage
xldp o1p ng vss vss sg13_lv_nmos w=24u l=8u ng=6                 ; 8 um for an early voltage near 6 V, narrow to keep ng fast
xldn o1n ng vss vss sg13_lv_nmos w=24u l=8u ng=6                 ; matches xldp

* sense the first-stage common mode
xrsp o1p cmg vss rppd w=0.5u l=577u b=0                          ; 290 kohm, well above the load resistance
xrsn o1n cmg vss rppd w=0.5u l=577u b=0                          ; matches xrsp
xcsp o1p cmg cap_cmim w=12.9u l=12.9u                            ; 250 fF, bypasses the pair gate load on cmg
xcsn o1n cmg cap_cmim w=12.9u l=12.9u                            ; matches xcsp

* hold the first-stage common mode at the replica voltage
xcmt cmt vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2                 ; two reference fingers, 20 uA
xcma vss cmg cmt cmt sg13_lv_pmos w=40u l=0.5u ng=4              ; deep weak inversion leaves the tail room at ss_cold
xcmb ng vrep cmt cmt sg13_lv_pmos w=40u l=0.5u ng=4              ; matches xcma
xcmd ng ng vss vss sg13_lv_nmos w=5.5u l=8u ng=1                 ; sets the o1 common mode that centres the output over the corners

* copy the second stage at 1/28
xrpp vrep vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1                ; one reference finger, 10 uA
xrpn vrep vrep vss vss sg13_lv_nmos w=2u l=2u ng=1               ; one second-stage finger

* bias the bleed from a tail replica
* Take the replica gates from the inputs, so the bleed follows the tail when X moves.
xblt rt vbt vdd vdd sg13_lv_pmos w=16u l=2u ng=4                 ; four tail fingers, 10 uA
xbip vbl inp rt rt sg13_lv_pmos w=5u l=0.5u ng=1                 ; half of a pair-density replica
xbin vbl inn rt rt sg13_lv_pmos w=5u l=0.5u ng=1                 ; matches xbip
xbld vbl vbl vss vss sg13_lv_nmos w=2u l=4u ng=1                 ; one bleed finger

* reset the first stage
xrst o1p rst o1n vss sg13_lv_nmos w=20u l=0.13u ng=4             ; 0.6 kohm at ss_cold clears o1p - o1n within the track phase

* drive the outputs
xdrp outp o1p vss vss sg13_lv_nmos w=56u l=2u ng=28              ; 28 replica fingers, 280 uA, gm2 up with the load
xdrn outn o1n vss vss sg13_lv_nmos w=56u l=2u ng=28              ; matches xdrp
xsrp outp vcmfb vdd vdd sg13_lv_pmos w=111u l=1u ng=30           ; holds the CMFB offset from vbp inside 10 mV at every corner and crossing
xsrn outn vcmfb vdd vdd sg13_lv_pmos w=111u l=1u ng=30           ; matches xsrp

* compensate
xrzp o1p zp vss rppd w=2u l=10.7u b=0                            ; 1.45 kohm, balances the margin of ss_cold against ff_hot
xrzn o1n zn vss rppd w=2u l=10.7u b=0                            ; matches xrzp
xccp zp outp cap_cmim w=61u l=61u                                ; 5.6 pF, trades settling at ss_cold against noise at ff_hot
xccn zn outn cap_cmim w=61u l=61u                                ; matches xccp

* divide the supply for the cascode gate
xrc1 vdd vc1 vss rppd w=0.5u l=219.5u b=0                        ; long string, a few uA
xrc2 vc1 vci vss rppd w=0.5u l=219.5u b=0                        ; vci at 0.35 VDD
xrc3 vci vpc vss rppd w=0.5u l=101u b=0                          ; vpc at 0.2 VDD
xrc4 vpc vss vss rppd w=0.5u l=135u b=0                          ; bottom of the string
xcpc vpc vss cap_cmim w=25.8u l=25.8u                            ; 1 pF against cascode gate kicks

.ends ota
