wrdata format probe
* RC step and AC response written the way the benches write them.

V1 in 0 dc 0 ac 1 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run transient
tran 10p 5n
wrdata probe_tran.txt v(in) v(out) i(V1)

* run AC
ac dec 10 1meg 10G
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata probe_ac.txt h_re h_im
.endc

.end
