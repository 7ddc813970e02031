opaleap response, three coherent tones at 100 kHz, 500 kHz and 1.5 MHz
.param wide=0
.include fixture.sp

* 25, 25 and 50 mV peak a side
vap a1 cm sin(0 25m 100k)
vbp a2 a1 sin(0 25m 500k)
vcp sigp a2 sin(0 50m 1.5meg)
van b1 cm sin(0 25m 100k 0 0 180)
vbn b2 b1 sin(0 25m 500k 0 0 180)
vcn sign b2 sin(0 50m 1.5meg 0 0 180)

.control
set wr_singlescale
set wr_vecnames
tran 1n 15u uic
wrdata response.txt v(outp) v(outn) v(p2) v(xdut.p2e)
.endc
.end
