opaleap int1 differential loop gain, int1 alone with its next stage's load
.include $ROOT/ip/int2.spice
.include $ROOT/ip/trimdac.spice

* int1 is drawn and its extracted netlist is flat, so the loop can't be broken at the
* ota inputs. The bench drives the summing and output pairs with differential currents
* instead and the post step takes the loop gain from the two-port, whose only
* non-reciprocal part is the ota's transconductance.

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
vcmi vcmi 0 {vref/3}
vcm cm 0 {vref}
* int1's own 30 uA, nine units of the bias block's ib1
iib ib 0 {ibias*9/3}

* phases, held in p2 first, then in p1
vp1 p1 0 0
vp1e p1e 0 0
vp1b p1b 0 {vdd}
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2e p2e 0 {vdd}
vp2b p2b 0 0
vp2eb p2eb 0 0

* 1 kohm source at the input, int2's held output at the feedback input
rsp cm vip 1k
rsn cm vin 1k
vfbp fbp 0 {vref}
vfbn fbn 0 {vref}

xdut vip vin fbp fbn sp sn v1p v1n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int1

* next stage, with its summing nodes at the virtual ground that its ota holds
xload v1p v1n vref vref lsp lsn lop lon vref vcmi vss p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int2_net
vlsp lsp 0 {vref/3}
vlsn lsn 0 {vref/3}
vlop lop 0 {vref}
vlon lon 0 {vref}

* trim dac on the summing nodes, code 32
xdac 0 0 0 0 0 vdd sp sn vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss trimdac

* dc paths only: the summing nodes at a third of the outputs, and a servo of the output
* common mode on the cmfb control node, filtered to dc and referred to a fixed level
* because vbref follows the control node
rfp v1p sp 2e8
rgp sp 0 1e8
rfn v1n sn 2e8
rgn sn 0 1e8
rsv xdut.xota.cmc servo 1e9
csv servo 0 1
bsv drive 0 v=0.7 - 1000*(v(vref) - 0.5*(v(v1p) + v(v1n)))
rsd drive servo 1e9

* a teraohm from every node to ground; without it the operating point of some extractions
* at slow_cold fell back to a transient, which can't settle the filtered servo
.option rshunt=1e12

* differential current drives, summing pair first
iap 0 sp dc 0 ac 0.5
ian 0 sn dc 0 ac 0.5 180
ibp 0 v1p dc 0 ac 0
ibn 0 v1n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = "$&supply"

* held in p2
alter @iap[acmag] = 0.5
alter @ian[acmag] = 0.5
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
ac dec 40 100k 3g
let za = v(sp) - v(sn)
let zb = v(v1p) - v(v1n)
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
alter @ibn[acphase] = 180
ac dec 40 100k 3g
let z11_re = real(ac1.za)
let z11_im = imag(ac1.za)
let z21_re = real(ac1.zb)
let z21_im = imag(ac1.zb)
let z12_re = real(v(sp) - v(sn))
let z12_im = imag(v(sp) - v(sn))
let z22_re = real(v(v1p) - v(v1n))
let z22_im = imag(v(v1p) - v(v1n))
wrdata int1_loop_p2.txt z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im

* held in p1
alter vp1 dc = $supply
alter vp1e dc = $supply
alter vp1b dc = 0
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2e dc = 0
alter vp2b dc = $supply
alter vp2eb dc = $supply
alter @iap[acmag] = 0.5
alter @ian[acmag] = 0.5
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
ac dec 40 100k 3g
let za = v(sp) - v(sn)
let zb = v(v1p) - v(v1n)
alter @iap[acmag] = 0
alter @ian[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 40 100k 3g
let z11_re = real(ac3.za)
let z11_im = imag(ac3.za)
let z21_re = real(ac3.zb)
let z21_im = imag(ac3.zb)
let z12_re = real(v(sp) - v(sn))
let z12_im = imag(v(sp) - v(sn))
let z22_re = real(v(v1p) - v(v1n))
let z22_im = imag(v(v1p) - v(v1n))
wrdata int1_loop_p1.txt z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im
.endc
.end
