opaleap response, three coherent tones at 100 kHz, 500 kHz and 1.5 MHz
.include $ROOT/ip/opaleap.spice

* supplies, bias and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}

* 10 MHz clock with 1 ns edges through its driver's impedance
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 200

* input tones on a 0.6 V common mode, 1 kohm a side
vcm cm 0 {vref}
vap a1 cm sin(0 25m 100k)
vbp a2 a1 sin(0 25m 500k)
vcp a3 a2 sin(0 50m 1.5meg)
van b1 cm sin(0 25m 100k 0 0 180)
vbn b2 b1 sin(0 25m 500k 0 0 180)
vcn b3 b2 sin(0 50m 1.5meg 0 0 180)
rsp a3 inp 1k
rsn b3 inn 1k

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 vdd vss opaleap

* 2 pF sampling load a side, connected in p2 and reset to vref in p1
sldp outp lp xdut.p2 0 sample
sldn outn ln xdut.p2 0 sample
srsp lp vref xdut.p1 0 sample
srsn ln vref xdut.p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

.save v(outp) v(outn) v(xdut.p2) v(xdut.p2e)
* the switched-capacitor nodes have no dc path, so the run starts from a set state
.ic v(outp)={vref} v(outn)={vref} v(xdut.v1p)={vref} v(xdut.v1n)={vref} v(xdut.v2p)={vref} v(xdut.v2n)={vref}
.control
set wr_singlescale
set wr_vecnames
tran 1n 15u uic
wrdata response.txt v(outp) v(outn) v(xdut.p2) v(xdut.p2e)
.endc
.end
