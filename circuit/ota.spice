* Filsa OTA

.subckt ota vdd vss inp inn outp outn o1p o1n vbp vcmfb rst sel1 sel12 nsel12 sel124 vbs

* mirror the tail at half the reference density
* In the amplify phase X follows the output common mode, so the tail's output
* conductance closes a positive common-mode loop through the first stage that
* overpowered the CMFB at ss_cold. Keep the tail long and clear of triode there.
xtbs vbt vtr vss vss sg13_lv_nmos w=2u l=2u ng=1                 ; copies the 10 uA of xtrn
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

* take the tail reference from IBIAS
xtrp vtr vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1                 ; one reference finger, 10 uA
xtrn vtr vtr vss vss sg13_lv_nmos w=2u l=2u ng=1                 ; one tail-reference finger

* bias the second stage at constant gm
* gm of the replica finger is set by xgrb alone, so gm2 tracks the rppd that
* makes Rz and the Miller zero stays put over process, supply and temperature.
xgmd vrep vrep vss vss sg13_lv_nmos w=3u l=2u ng=1               ; one second-stage finger, the 1/28 replica
xgmk vgp vrep gms vss sg13_lv_nmos w=12u l=2u ng=4               ; four fingers, K = 4
xgrb gms vss vss rppd w=2u l=100u b=0                            ; 13 kohm, 8.6 uA at tt, same width as the Rz segments
xgpd vgp vgp vdd vdd sg13_lv_pmos w=4u l=1u ng=1                 ; mirror of the loop
xgpm vrep vgp vdd vdd sg13_lv_pmos w=4u l=1u ng=1                ; matches xgpd
xgst vrep vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1              ; 0.15 uA from IBIAS, leaves no zero-current state
xcrep vrep vss cap_cmim w=25.8u l=25.8u                          ; 1 pF, holds the o1 common-mode reference

* copy the bias to the CMFB reference
* The CMFB recharges its caps from vbs in every amplify phase. A branch of its
* own keeps those kicks out of the constant-gm loop.
xgon vbs vrep vss vss sg13_lv_nmos w=3u l=2u ng=1                ; matches xgmd
xgop vbs vbs vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1               ; sized against xsrp for the least output common-mode error over the corners
xcbs vdd vbs cap_cmim w=25.8u l=25.8u                            ; 1 pF against the CMFB recharge

* bias the bleed from a tail replica
* Take the replica gates from the inputs, so the bleed follows the tail when X moves.
xblt rt vbt vdd vdd sg13_lv_pmos w=16u l=2u ng=4                 ; four tail fingers, 10 uA
xbip vbl inp rt rt sg13_lv_pmos w=5u l=0.5u ng=1                 ; half of a pair-density replica
xbin vbl inn rt rt sg13_lv_pmos w=5u l=0.5u ng=1                 ; matches xbip
xbld vbl vbl vss vss sg13_lv_nmos w=2u l=4u ng=1                 ; one bleed finger

* reset the first stage
xrst o1p rst o1n vss sg13_lv_nmos w=20u l=0.13u ng=4             ; 0.6 kohm at ss_cold clears o1p - o1n within the track phase

* drive the outputs
xdrp outp o1p vss vss sg13_lv_nmos w=84u l=2u ng=28              ; 28 replica fingers, 3 um each keeps o1 between the load and cascode limits at every crossing
xdrn outn o1n vss vss sg13_lv_nmos w=84u l=2u ng=28              ; matches xdrp
xsrp outp vcmfb vdd vdd sg13_lv_pmos w=111u l=1u ng=30           ; holds the CMFB offset from vbs inside 10 mV at every corner and crossing
xsrn outn vcmfb vdd vdd sg13_lv_pmos w=111u l=1u ng=30           ; matches xsrp

* compensate, segments switched with the gain
* Every segment has Rz Cc = 8.1 ns, so any set of them in parallel keeps the
* zero where one Rz Cc would. Cc is 11.5, 7.5, 4.6 and 3 pF at gains 1, 2, 4 and 8.
xrzap o1p zap vss rppd w=2u l=20.2u b=0                          ; 2.7 kohm for 3 pF
xrzan o1n zan vss rppd w=2u l=20.2u b=0                          ; matches xrzap
xccap zap outp cap_cmim w=44.6u l=44.6u                          ; 3.0 pF, every gain
xccan zan outn cap_cmim w=44.6u l=44.6u                          ; matches xccap
xsbp o1p sel124 sbp vss sg13_lv_nmos w=28u l=0.13u ng=4          ; under a tenth of its Rz at ss_cold
xsbn o1n sel124 sbn vss sg13_lv_nmos w=28u l=0.13u ng=4          ; matches xsbp
xhbp sbp sel124 outp vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; holds the idle segment at the output, inside the rails
xhbn sbn sel124 outn vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; matches xhbp
xrzbp sbp zbp vss rppd w=2u l=38u b=0                            ; 4.9 kohm for 1.6 pF
xrzbn sbn zbn vss rppd w=2u l=38u b=0                            ; matches xrzbp
xccbp zbp outp cap_cmim w=32.6u l=32.6u                          ; 1.6 pF, gains 1, 2 and 4, 4.6 pF at gain 4 keeps its step inside 122 uV at slow, hot, low supply
xccbn zbn outn cap_cmim w=32.6u l=32.6u                          ; matches xccbp
xscp o1p sel12 scp vss sg13_lv_nmos w=40u l=0.13u ng=6           ; under a tenth of its Rz at ss_cold
xscn o1n sel12 scn vss sg13_lv_nmos w=40u l=0.13u ng=6           ; matches xscp
xhcp scp sel12 outp vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; holds the idle segment at the output, inside the rails
xhcn scn sel12 outn vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; matches xhcp
xrzcp scp zcp vss rppd w=2u l=20.8u b=0                          ; 2.7 kohm for 2.9 pF
xrzcn scn zcn vss rppd w=2u l=20.8u b=0                          ; matches xrzcp
xcccp zcp outp cap_cmim w=43.9u l=43.9u                          ; 2.9 pF, gains 1 and 2, 7.5 pF at gain 2 keeps beta gm1 / Cc a little above gain 4's
xcccn zcn outn cap_cmim w=43.9u l=43.9u                          ; matches xcccp
xsdp o1p sel1 sdp vss sg13_lv_nmos w=28u l=0.13u ng=4            ; under a tenth of its Rz at ss_cold
xsdn o1n sel1 sdn vss sg13_lv_nmos w=28u l=0.13u ng=4            ; matches xsdp
xhdp sdp sel1 outp vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; holds the idle segment at the output, inside the rails
xhdn sdn sel1 outn vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; matches xhdp
xrzdp sdp zdp vss rppd w=2u l=15u b=0                            ; 2.0 kohm for 4.0 pF
xrzdn sdn zdn vss rppd w=2u l=15u b=0                            ; matches xrzdp
xccdp zdp outp cap_cmim w=51.6u l=51.6u                          ; 4.0 pF, gain 1, whose 11.5 pF sets the noise
xccdn zdn outn cap_cmim w=51.6u l=51.6u                          ; matches xccdp

* load the outputs at gains 1 and 2
* The extra load narrows the second stage's noise bandwidth where Cc is large.
xslnp outp sel12 lp vss sg13_lv_nmos w=40u l=0.13u ng=4          ; with xslpp about 0.5 kohm at ss_cold, 1.5 ns on 3 pF
xslpp outp nsel12 lp vdd sg13_lv_pmos w=80u l=0.13u ng=8         ; twice the NMOS
xslnn outn sel12 ln vss sg13_lv_nmos w=40u l=0.13u ng=4          ; matches xslnp
xslpn outn nsel12 ln vdd sg13_lv_pmos w=80u l=0.13u ng=8         ; matches xslpp
xclp lp vss cap_cmim w=44.6u l=44.6u                             ; 3 pF
xcln ln vss cap_cmim w=44.6u l=44.6u                             ; matches xclp

* divide the supply for the cascode gate
xrc1 vdd vc1 vss rppd w=0.5u l=219.5u b=0                        ; long string, a few uA
xrc2 vc1 vci vss rppd w=0.5u l=219.5u b=0                        ; vci at 0.35 VDD
xrc3 vci vpc vss rppd w=0.5u l=101u b=0                          ; vpc at 0.2 VDD
xrc4 vpc vss vss rppd w=0.5u l=135u b=0                          ; bottom of the string
xcpc vpc vss cap_cmim w=25.8u l=25.8u                            ; 1 pF against cascode gate kicks

.ends ota
