opaleap response in the 1 MHz mode, three coherent tones at 200 kHz, 1 MHz and 3 MHz
.param wide=1
.include fixture.sp

* 25, 25 and 50 mV peak a side
vap a1 cm sin(0 25m 200k)
vbp a2 a1 sin(0 25m 1meg)
vcp sigp a2 sin(0 50m 3meg)
van b1 cm sin(0 25m 200k 0 0 180)
vbn b2 b1 sin(0 25m 1meg 0 0 180)
vcn sign b2 sin(0 50m 3meg 0 0 180)

.control
set wr_singlescale
set wr_vecnames
tran 1n 8u uic
wrdata response_1m.txt v(outp) v(outn) v(p2) v(xdut.p2e)
.endc
.end
