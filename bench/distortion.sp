opaleap distortion, one 200 kHz tone of tone_vppd differential (0.4 Vppd for the row)
.param wide=0
.include fixture.sp

.param tone_vppd=0.4

* a quarter of the differential peak-to-peak a side
vap sigp cm sin(0 {tone_vppd/4} 200k)
van sign cm sin(0 {tone_vppd/4} 200k 0 0 180)

.control
set wr_singlescale
set wr_vecnames
tran 1n 11u uic
wrdata distortion.txt v(outp) v(outn) v(p2) v(xdut.p2e)
.endc
.end
