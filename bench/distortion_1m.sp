opaleap distortion in the 1 MHz mode, one 400 kHz tone of tone_vppd differential (0.4 Vppd for the row)
.param wide=1
.include fixture.sp

.param tone_vppd=0.4

* a quarter of the differential peak-to-peak a side
vap sigp cm sin(0 {tone_vppd/4} 400k)
van sign cm sin(0 {tone_vppd/4} 400k 0 0 180)

.control
set wr_singlescale
set wr_vecnames
tran 1n 6.5u uic
wrdata distortion_1m.txt v(outp) v(outn) v(p2) v(xdut.p2e)
.endc
.end
