* Cc segment switches against their Rz

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.param vdd=1.14
.temp -40

* switches at the o1 common mode, gates at the supply
.param vo1=0.42
vsup vdd 0 {vdd}
vo1 o1 0 {vo1}
vprobe_b o1 db 0
vprobe_c o1 dc 0
vprobe_d o1 dd 0
vsb sb 0 {vo1 - 1m}
vsc sc 0 {vo1 - 1m}
vsd sd 0 {vo1 - 1m}
xsb db vdd sb 0 sg13_lv_nmos w=28u l=0.13u ng=4
xsc dc vdd sc 0 sg13_lv_nmos w=40u l=0.13u ng=6
xsd dd vdd sd 0 sg13_lv_nmos w=28u l=0.13u ng=4

* segment resistors under 1 V
vrb rb 0 1
vrc rc 0 1
vrd rd 0 1
xrzb rb 0 0 rppd w=2u l=38u b=0
xrzc rc 0 0 rppd w=2u l=20.8u b=0
xrzd rd 0 0 rppd w=2u l=15u b=0

.control
set num_threads=1
op
let switch_b_ohm = 1m/i(vprobe_b)
let switch_c_ohm = 1m/i(vprobe_c)
let switch_d_ohm = 1m/i(vprobe_d)
let rz_b_ohm = -1/i(vrb)
let rz_c_ohm = -1/i(vrc)
let rz_d_ohm = -1/i(vrd)
let ratio_b = switch_b_ohm/rz_b_ohm
let ratio_c = switch_c_ohm/rz_c_ohm
let ratio_d = switch_d_ohm/rz_d_ohm
print switch_b_ohm rz_b_ohm ratio_b
print switch_c_ohm rz_c_ohm ratio_c
print switch_d_ohm rz_d_ohm ratio_d
.endc

.end
