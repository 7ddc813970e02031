opaleap start-up, supply ramp from 0 V with the clock running
.include $ROOT/ip/opaleap.spice

* supply ramps in 1 us, the clock driver and bias source follow it
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref vref 0 {vref}
biref vdd ibias i={ibias}*min(max(v(vdd)/1.08, 0), 1)

vtick tick 0 pulse(0 1 0 1n 1n 49n 100n)
vtickb tickb 0 pulse(1 0 0 1n 1n 49n 100n)
shigh vdd clk tick 0 driver
slow clk 0 tickb 0 driver
.model driver sw vt=0.5 vh=0.01 ron=200 roff=1e12

vcm cm 0 {vref}
rsp cm inp 1k
rsn cm inn 1k

bt5 t5 0 v=v(vdd)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* 500 kHz mode, as the mode logic's reset leaves it
xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 vss vss p1 p2 vdd vss opaleap

sldp outp lp p2 0 sample
sldn outn ln p2 0 sample
srsp lp vref p1 0 sample
srsn ln vref p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt=0.6 vh=0.05 ron=100 roff=1e12

.save v(vdd) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(p2) v(xdut.p2e)
.control
set wr_singlescale
set wr_vecnames
tran 5n 6u uic
wrdata startup.txt v(vdd) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(p2) v(xdut.p2e)
.endc
.end
