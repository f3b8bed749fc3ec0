RC kT/C noise reference
* Noise of 10k on three capacitors at 27 C, swept 1 Hz to 1 THz.

V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 1 pF
noise v(out) V1 dec 100 1 1T
setplot noise1
wrdata rc_noise_1p.txt onoise_spectrum

* run 0.25 pF
alter C1 0.25p
noise v(out) V1 dec 100 1 1T
setplot noise3
wrdata rc_noise_250f.txt onoise_spectrum

* run 4 pF
alter C1 4p
noise v(out) V1 dec 100 1 1T
setplot noise5
wrdata rc_noise_4p.txt onoise_spectrum
.endc

.end
