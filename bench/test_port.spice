* Filsa trim test port on the bench board

* Trim test port, held at zero: no override, code 000000
vtload tload_source 0 0
rtload tload_source tload 1k
vtcode5 tcode5_source 0 0
rtcode5 tcode5_source tcode5 1k
vtcode4 tcode4_source 0 0
rtcode4 tcode4_source tcode4 1k
vtcode3 tcode3_source 0 0
rtcode3 tcode3_source tcode3 1k
vtcode2 tcode2_source 0 0
rtcode2 tcode2_source tcode2 1k
vtcode1 tcode1_source 0 0
rtcode1 tcode1_source tcode1 1k
vtcode0 tcode0_source 0 0
rtcode0 tcode0_source tcode0 1k

* Readback pins, loaded as by a test pad's input
ctread5 tread5 0 100f
ctread4 tread4 0 100f
ctread3 tread3 0 100f
ctread2 tread2 0 100f
ctread1 tread1 0 100f
ctread0 tread0 0 100f
