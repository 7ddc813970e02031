* opaleap in the bench fixture that the response, distortion and trim benches share
.include $ROOT/ip/opaleap.spice

* supplies, bias and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}

* 10 MHz clock through a 200 ohm driver that runs from the supply, so the clock follows a stepped supply
vtick tick 0 pulse(0 1 0 1n 1n 49n 100n)
vtickb tickb 0 pulse(1 0 0 1n 1n 49n 100n)
shigh vdd clk tick 0 driver
slow clk 0 tickb 0 driver
.model driver sw vt=0.5 vh=0.01 ron=200 roff=1e12

* 1 kohm source a side on a 0.6 V common mode, the signal between cm and sigp, sign
vcm cm 0 {vref}
rsp sigp inp 1k
rsn sign inn 1k

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* mode controls at the levels that the mode logic holds between changes, wide = 1 for 1 MHz
bwide2 wide2 0 v={wide}*v(vdd)
bwide3 wide3 0 v={wide}*v(vdd)

xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 wide2 wide3 p1 p2 vdd vss opaleap

* 2 pF sampling load a side, connected in p2 and reset to vref in p1
sldp outp lp p2 0 sample
sldn outn ln p2 0 sample
srsp lp vref p1 0 sample
srsn ln vref p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

.save v(outp) v(outn) v(p2) v(xdut.p2e)
* the switched-capacitor nodes have no dc path, so every run starts from a set state
.ic v(outp)={vref} v(outn)={vref} v(xdut.v1p)={vref} v(xdut.v1n)={vref} v(xdut.v2p)={vref} v(xdut.v2n)={vref}
