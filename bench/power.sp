opaleap power, inputs at the common mode, clock running
.include $ROOT/ip/opaleap.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}

vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 200

vcm cm 0 {vref}
rsp cm inp 1k
rsn cm inn 1k

* trim code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* 500 kHz mode, as the mode logic's reset leaves it
xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 vss vss p1 p2 vdd vss opaleap

sldp outp lp p2 0 sample
sldn outn ln p2 0 sample
srsp lp vref p1 0 sample
srsn ln vref p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* ten whole clock periods after the bias and cmfb have settled
.save i(vdd)
* the switched-capacitor nodes have no dc path, so the run starts from a set state
.ic v(outp)={vref} v(outn)={vref} v(xdut.v1p)={vref} v(xdut.v1n)={vref} v(xdut.v2p)={vref} v(xdut.v2n)={vref}
.tran 5n 4u uic
.meas tran supply_a avg i(vdd) from=3u to=4u
.meas tran supply_mw param='-supply_a*vdd*1e3'
.end
