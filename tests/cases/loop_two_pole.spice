Two-pole loop with a loaded break point
* T(s) = 800 / ((1 + s/5e4) (1 + s/5e7)) between x and y.

* forward side: input load, then gain stage with its pole
Vsense x xf dc 0
Rin xf 0 100k
Cx xf 0 0.5p
G1 a 0 xf 0 1m
R1 a 0 1Meg
C1 a 0 20p

* return side: output resistance and load
E1 o 0 a 0 1
Ro o y 25k
Cy y 0 0.5p

* break point injections
Vinj x y dc 0 ac 1
Iinj 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run voltage injection
ac dec 100 1 10G
let vx_re = real(v(x))
let vx_im = imag(v(x))
let vy_re = real(v(y))
let vy_im = imag(v(y))
wrdata loop_voltage.txt vx_re vx_im vy_re vy_im

* run current injection
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 100 1 10G
let ix_re = real(i(Vsense))
let ix_im = imag(i(Vsense))
let iy_re = real(i(Vinj))
let iy_im = imag(i(Vinj))
wrdata loop_current.txt ix_re ix_im iy_re iy_im
.endc

.end
