opaleap distortion, one 0.4 Vppd tone at 200 kHz
.include fixture.sp

* 0.1 V peak a side
vap sigp cm sin(0 100m 200k)
van sign cm sin(0 100m 200k 0 0 180)

.control
set wr_singlescale
set wr_vecnames
tran 1n 15u uic
wrdata distortion.txt v(outp) v(outn) v(xdut.p2) v(xdut.p2e)
.endc
.end
