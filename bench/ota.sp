* opaleap ota sign-off bench: open-loop gain, loop gain, int3-like settling, CMFB, supply current
* (signoff supplies models, corner, vdd, vref, ibias and the cells)
.param vcmi=0.2
.param ib3=13.3e-6
* int3-like load (per side)
.param cf3=3.24p cs3=1.75p cl3=2.3p
* int1-like load (per side)
.param cf1=5.84p cs1=4.24p cl1=0.5p
* input-capacitance replica for the broken loop (input pair cgg)
.param cinr=0.25p
* step on Cs giving a 0.2 V differential output step
.param vstep3='0.1*cf3/cs3'
.param vstep1='0.1*cf1/cs1'

vcm vcm 0 {vref}
vci vci 0 {vcmi}
* static phases: p2 (Cs in parallel with Cc) on
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

*** 1) open loop, ib = ibias: gain, supply current
vddol vddol 0 {vdd}
iibol ibol 0 {ibias}
eolp olip vci olacp 0 1
eoln olin vci olacn 0 1
* DC feedback through a 1 F low pass keeps the output centred
efb olfb 0 olop olon 1
rfb olfb olfbl 1e9
cfb olfbl 0 1
vacp olacp 0 dc 0 ac 0.5
eacn olacn 0 value={-v(olacp) + v(olfbl)}
xol olip olin olop olon vcm ibol p1 p2 p1b p2b vddol 0 ota
xcwol1 olop 0 cparasitic c=5f
xcwol2 olon 0 cparasitic c=5f
rsvol xol.cmc olsv 1e9
esvol olsv 0 vol='0.6 + 1e4*((v(olop)+v(olon))/2 - v(vcm))'

*** 2) loop gain, int3-like, loop broken at the OTA inputs
vddlg vddlg 0 {vdd}
iiblg iblg 0 {ib3}
vtp lgip vci dc 0 ac 0.5
vtn lgin vci dc 0 ac -0.5
* DC: slow loop around the inputs is not needed (inputs driven); centre the output by a slow servo on the test sources
xlg lgip lgin lgop lgon vcm iblg p1 p2 p1b p2b vddlg 0 ota
cl3p lgop 0 {cl3}
cl3n lgon 0 {cl3}
cf3p lgop lgrn {cf3}
cf3n lgon lgrp {cf3}
cs3p lgrp 0 {cs3}
cs3n lgrn 0 {cs3}
cinp lgrp 0 {cinr}
cinn lgrn 0 {cinr}
rlgp lgrp vci 1e9
rlgn lgrn vci 1e9
rsvlg xlg.cmc lgsv 1e9
esvlg lgsv 0 vol='0.6 + 1e4*((v(lgop)+v(lgon))/2 - v(vcm))'

*** 3) closed loop int3-like, step on Cs, ib = 13.3 uA
vddc3 vddc3 0 {vdd}
iibc3 ibc3 0 {ib3}
xc3 c3ip c3in c3op c3on vcm ibc3 p1 p2 p1b p2b vddc3 0 ota
ccl3p c3op 0 {cl3}
ccl3n c3on 0 {cl3}
ccf3p c3op c3in {cf3}
ccf3n c3on c3ip {cf3}
ccs3p c3in c3sp {cs3}
ccs3n c3ip c3sn {cs3}
vs3p c3sp 0 pwl(0 0 10n 0 10.1n {vstep3})
vs3n c3sn 0 pwl(0 0 10n 0 10.1n {-vstep3})
* DC of the summing nodes: 1e7 to vcmi (the loop holds them at vcmi, so no current flows)
rc3p c3ip vci 1e7
rc3n c3in vci 1e7
rsvc3 xc3.cmc c3sv 1e9
esvc3 c3sv 0 vol='0.6 + 1e4*((v(c3op)+v(c3on))/2 - v(vcm))'

*** 4) closed loop int1-like, ib = ibias
vddc1 vddc1 0 {vdd}
iibc1 ibc1 0 {ibias}
xc1 c1ip c1in c1op c1on vcm ibc1 p1 p2 p1b p2b vddc1 0 ota
ccl1p c1op 0 {cl1}
ccl1n c1on 0 {cl1}
ccf1p c1op c1in {cf1}
ccf1n c1on c1ip {cf1}
ccs1p c1in c1sp {cs1}
ccs1n c1ip c1sn {cs1}
vs1p c1sp 0 pwl(0 0 10n 0 10.1n {vstep1})
vs1n c1sn 0 pwl(0 0 10n 0 10.1n {-vstep1})
rc1p c1ip vci 1e7
rc1n c1in vci 1e7
rsvc1 xc1.cmc c1sv 1e9
esvc1 c1sv 0 vol='0.6 + 1e4*((v(c1op)+v(c1on))/2 - v(vcm))'

*** 5) SC CMFB running at 10 MHz, no servo, int3-like load in unity feedback of the summing nodes
vddck vddck 0 {vdd}
iibck ibck 0 {ibias}
vk1 k1 0 pulse({vdd} 0 45n 0.5n 0.5n 54.5n 100n)
vk1b k1b 0 pulse(0 {vdd} 45n 0.5n 0.5n 54.5n 100n)
vk2 k2 0 pulse(0 {vdd} 50n 0.5n 0.5n 44n 100n)
vk2b k2b 0 pulse({vdd} 0 50n 0.5n 0.5n 44n 100n)
xck ckip ckin ckop ckon vcm ibck k1 k2 k1b k2b vddck 0 ota
cclkp ckop 0 {cl3}
cclkn ckon 0 {cl3}
ccfkp ckop ckin {cf3}
ccfkn ckon ckip {cf3}
ccskp ckin 0 {cs3}
ccskn ckip 0 {cs3}
rckp ckip vci 1e7
rckn ckin vci 1e7
* operating point with the output CM 10 mV high; the SC CMFB then takes over (the 1e9 servo is frozen in the transient)
rsvck xck.cmc cksv 1e9
esvck cksv 0 vol='0.6 + 1e4*((v(ckop)+v(ckon))/2 - v(vcm) - 0.01)'

.control
set noaskquit
op
let supply_ua = -i(vddol)*1e6
echo "supply_ua = $&supply_ua"
let supply3_ua = -i(vddc3)*1e6
echo "supply3_ua = $&supply3_ua"
let vocm_ol = (v(olop)+v(olon))/2
echo "vocm_servo_v = $&vocm_ol"

ac dec 20 1 10g
let aol = (v(olop)-v(olon))/(v(olacp)*2)
let adb = vdb(olop,olon) - vdb(olacp) - 6.0206
meas ac a0_m find adb at=10
let a0_db = a0_m
let tlg = -(v(lgrp)-v(lgrn))/(v(lgip)-v(lgin))
let tdb = db(tlg)
let tph = 180*cph(tlg)/pi
meas ac ugf_hz when tdb=0
meas ac pm_ph find tph when tdb=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + pm_ph
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

tran 0.1n 100n 0 0.1n
let vd3 = v(c3op)-v(c3on)
let vd1 = v(c1op)-v(c1on)
meas tran vfin3 find vd3 at=95n
meas tran vini3 find vd3 at=9n
meas tran vfin1 find vd1 at=95n
meas tran vini1 find vd1 at=9n
let step3 = vfin3 - vini3
let step1 = vfin1 - vini1
let out3 = abs(vd3 - vfin3) gt 0.001*abs(step3)
let out1 = abs(vd1 - vfin1) gt 0.001*abs(step1)
let tl3 = vecmax(time*out3)
let tl1 = vecmax(time*out1)
let settle_ns = (tl3 - 10n)*1e9
let settle1_ns = (tl1 - 10n)*1e9
let step3_v = step3
echo "step3_v = $&step3_v"
echo "settle_ns = $&settle_ns"
echo "settle1_ns = $&settle1_ns"
let cm3=(v(c3op)+v(c3on))/2
let cmk=(v(ckop)+v(ckon))/2
tran 2n 2u
let cmk=(v(ckop)+v(ckon))/2 - v(vcm)
meas tran cmk_end avg cmk from=1.8u to=2u
meas tran cmk_mid avg cmk from=1.3u to=1.5u
let cm_err_mv = cmk_end*1e3
let cm_drift_mv = (cmk_end-cmk_mid)*1e3
echo "cm_err_mv = $&cm_err_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
