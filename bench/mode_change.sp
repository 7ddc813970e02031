opaleap mode change, 500 kHz to 1 MHz and back under a 400 kHz tone, with the mode logic in the kit's cells
.include $ROOT/ip/opaleap.spice
.include $ROOT/ip/opaleap_top.spice
.include $ROOT/ip/mode_ctrl.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}

vtick tick 0 pulse(0 1 0 1n 1n 49n 100n)
vtickb tickb 0 pulse(1 0 0 1n 1n 49n 100n)
shigh vdd clk tick 0 driver
slow clk 0 tickb 0 driver
.model driver sw vt=0.5 vh=0.01 ron=200 roff=1e12

* reset released after 0.2 us, mode to 1 MHz at 3 us and back at 9.5 us, 1 ns edges
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vmode mode 0 pwl(0 0 3u 0 3.001u {vdd} 9.5u {vdd} 9.501u 0)

* 0.4 Vppd differential at 400 kHz, in the passband of both modes, from 1 kohm a side
vcm cm 0 {vref}
vap sigp cm sin(0 0.1 400k)
van sign cm sin(0 0.1 400k 0 0 180)
rsp sigp inp 1k
rsn sign inn 1k

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 mode rst_n vdd vss opaleap_top

sldp outp lp xdut.p2 0 sample
sldn outn ln xdut.p2 0 sample
srsp lp vref xdut.p1 0 sample
srsn ln vref xdut.p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* With the logic's cells in the deck, a clock edge at 0.9 us stopped the run on a time step
* too small at tt; a 1e12 ohm shunt on every node, 1.3 pA at the supply, lets it through.
.option rshunt=1e12

.save v(outp) v(outn) v(xdut.p2) v(xdut.xfilter.p2e) v(xdut.p1) v(xdut.wide2) v(xdut.wide3)
+ v(xdut.xfilter.xi2.xnet.wideb) v(xdut.xfilter.xi2.xnet.wided)
+ v(xdut.xfilter.xi3.xnet.wideb) v(xdut.xfilter.xi3.xnet.wided)
.ic v(outp)={vref} v(outn)={vref} v(xdut.xfilter.v1p)={vref} v(xdut.xfilter.v1n)={vref}
+ v(xdut.xfilter.v2p)={vref} v(xdut.xfilter.v2n)={vref}
.control
set wr_singlescale
set wr_vecnames
tran 5n 16u uic
wrdata mode_change.txt v(outp) v(outn) v(xdut.p2) v(xdut.xfilter.p2e) v(xdut.p1) v(xdut.wide2) v(xdut.wide3) v(xdut.xfilter.xi2.xnet.wideb) v(xdut.xfilter.xi2.xnet.wided) v(xdut.xfilter.xi3.xnet.wideb) v(xdut.xfilter.xi3.xnet.wided)
.endc
.end
