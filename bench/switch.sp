opaleap input switch conductance, int1 held in p1
.include $ROOT/ip/opaleap.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
vcmi vcmi 0 {vref/3}
iib ib 0 10u

* p1 and p1e closed, every other switch open
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}

* 1 mV across the positive input gate, from vip into the sampling cap's plate
vin vip 0 0.55
vmeas vip vipm 0
vinn vin 0 0.6
vfbp fbp 0 {vref}
vfbn fbn 0 {vref}
* summing nodes and outputs held at their rest levels, because with every cap open at dc they
* float and the operating point fails over to a transient one that has not settled
vsp sp 0 {vref/3}
vsn sn 0 {vref/3}
vv1p v1p 0 {vref}
vv1n v1n 0 {vref}
eplate x1.xnet.bip offset vip 0 1
voffset offset 0 -1m
x1 vipm vin fbp fbn sp sn v1p v1n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int1

.control
op
let g055 = i(vmeas) / 1m * 1e6
echo "g_0v55_us = $&g055"
dc vin 0.35 0.85 0.01
let gsweep = i(vmeas) / 1m * 1e6
let gmin = vecmin(gsweep)
echo "g_min_us = $&gmin"
.endc
.end
