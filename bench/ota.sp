opaleap ota, open loop and with the int3 and int1 loads
.param vcmi=0.2
* each ota at its own ib from the bias block: nine units in int1, five in int2, seven in int3
.param ib1={ibias*9/3} ib2={ibias*5/3} ib3={ibias*7/3}

* int3 load per side; cl3 holds 0.99 pF of the joined 96 um mode gates of the 500 kHz mode
.param cf3=7.78p cs3=4.2p cl3=3.71p

* int1 load per side, from the drawn int1: cint and cdamp_now with 0.16 pF of extracted sp to v1p;
* cin, cfb and cdamp_late with 0.26 pF of sp wiring and 0.2 pF of dac and switches; 0.48 pF of
* v1p wiring and the junctions of its switches
.param cf1=14.58p cs1=9.95p cl1=0.6p

* input pair gate capacitance for the broken loop
.param cinr=0.6p

* charge step on cs for a 0.2 V differential output step
.param vstep3='0.1*cf3/cs3'
.param vstep1='0.1*cf1/cs1'

* Every dc servo below acts through a 1 F low pass, so it holds the operating point against the
* offset of a mismatch sample and is frozen in the ac sweep and in the transients.

vcm vcm 0 {vref}
vci vci 0 {vcmi}

* static phases, p2 on (cs across cc)
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* open loop, int1, ib = 30 uA
vddol vddol 0 {vdd}
iibol ibol 0 {ib1}
eolp olip vci olacp 0 1
eoln olin vci olacn 0 1
efb olfb 0 olop olon 1
rfb olfb olfbl 1e9
cfb olfbl 0 1
vacp olacp 0 dc 0 ac 0.5
eacn olacn 0 value={-v(olacp) + v(olfbl)}
xol olip olin olop olon vcm ibol p1 p2 p1b p2b vddol 0 ota
xcwol1 olop 0 cparasitic c=5f
xcwol2 olon 0 cparasitic c=5f
esvol olsv 0 vol='0.6 + 1e4*((v(olop)+v(olon))/2 - v(vcm))'
rsvol olsv olsvl 1e9
csvol olsvl 0 1
rsvolc xol.cmc olsvl 1e9

* open loop, int2, ib = 16.7 uA
vddot vddot 0 {vdd}
iibot ibot 0 {ib2}
eotp otip vci otacp 0 1
eotn otin vci otacn 0 1
efbt otfb 0 otop oton 1
rfbt otfb otfbl 1e9
cfbt otfbl 0 1
vacpt otacp 0 dc 0 ac 0.5
eacnt otacn 0 value={-v(otacp) + v(otfbl)}
xot otip otin otop oton vcm ibot p1 p2 p1b p2b vddot 0 ota
xcwot1 otop 0 cparasitic c=5f
xcwot2 oton 0 cparasitic c=5f
esvot otsv 0 vol='0.6 + 1e4*((v(otop)+v(oton))/2 - v(vcm))'
rsvot otsv otsvl 1e9
csvot otsvl 0 1
rsvotc xot.cmc otsvl 1e9

* open loop, int3, ib = 23.3 uA
vddoh vddoh 0 {vdd}
iiboh iboh 0 {ib3}
eohp ohip vci ohacp 0 1
eohn ohin vci ohacn 0 1
efbh ohfb 0 ohop ohon 1
rfbh ohfb ohfbl 1e9
cfbh ohfbl 0 1
vacph ohacp 0 dc 0 ac 0.5
eacnh ohacn 0 value={-v(ohacp) + v(ohfbl)}
xoh ohip ohin ohop ohon vcm iboh p1 p2 p1b p2b vddoh 0 ota
xcwoh1 ohop 0 cparasitic c=5f
xcwoh2 ohon 0 cparasitic c=5f
esvoh ohsv 0 vol='0.6 + 1e4*((v(ohop)+v(ohon))/2 - v(vcm))'
rsvoh ohsv ohsvl 1e9
csvoh ohsvl 0 1
rsvohc xoh.cmc ohsvl 1e9

* loop gain with the int3 load, broken at the ota inputs
vddlg vddlg 0 {vdd}
iiblg iblg 0 {ib3}
elgp lgsp vci lgfbl 0 -0.5
elgn lgsn vci lgfbl 0 0.5
vtp lgip lgsp dc 0 ac 0.5
vtn lgin lgsn dc 0 ac -0.5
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
elgfb lgfb 0 lgop lgon 1
rlgfb lgfb lgfbl 1e9
clgfb lgfbl 0 1
esvlg lgsv 0 vol='0.6 + 1e4*((v(lgop)+v(lgon))/2 - v(vcm))'
rsvlg lgsv lgsvl 1e9
csvlg lgsvl 0 1
rsvlgc xlg.cmc lgsvl 1e9

* int3 step, ib = 23.3 uA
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
ec3p c3hp vci c3fbl 0 -0.5
ec3n c3hn vci c3fbl 0 0.5
rc3p c3ip c3hp 1e8
rc3n c3in c3hn 1e8
ec3fb c3fb 0 c3op c3on 1e3
rc3fb c3fb c3fbl 1e9
cc3fb c3fbl 0 1
esvc3 c3sv 0 vol='0.6 + 1e4*((v(c3op)+v(c3on))/2 - v(vcm))'
rsvc3 c3sv c3svl 1e9
csvc3 c3svl 0 1
rsvc3c xc3.cmc c3svl 1e9

* int1 step, ib = 30 uA
vddc1 vddc1 0 {vdd}
iibc1 ibc1 0 {ib1}
xc1 c1ip c1in c1op c1on vcm ibc1 p1 p2 p1b p2b vddc1 0 ota
ccl1p c1op 0 {cl1}
ccl1n c1on 0 {cl1}
ccf1p c1op c1in {cf1}
ccf1n c1on c1ip {cf1}
ccs1p c1in c1sp {cs1}
ccs1n c1ip c1sn {cs1}
vs1p c1sp 0 pwl(0 0 10n 0 10.1n {vstep1})
vs1n c1sn 0 pwl(0 0 10n 0 10.1n {-vstep1})
ec1p c1hp vci c1fbl 0 -0.5
ec1n c1hn vci c1fbl 0 0.5
rc1p c1ip c1hp 1e8
rc1n c1in c1hn 1e8
ec1fb c1fb 0 c1op c1on 1e3
rc1fb c1fb c1fbl 1e9
cc1fb c1fbl 0 1
esvc1 c1sv 0 vol='0.6 + 1e4*((v(c1op)+v(c1on))/2 - v(vcm))'
rsvc1 c1sv c1svl 1e9
csvc1 c1svl 0 1
rsvc1c xc1.cmc c1svl 1e9

* cmfb clocked at 10 MHz with the int3 load, ib = 23.3 uA
vddck vddck 0 {vdd}
iibck ibck 0 {ib3}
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
eckp ckhp vci ckfbl 0 -0.5
eckn ckhn vci ckfbl 0 0.5
rckp ckip ckhp 1e8
rckn ckin ckhn 1e8
eckfb ckfb 0 ckop ckon 1e3
rckfb ckfb ckfbl 1e9
cckfb ckfbl 0 1

* The control node has no dc path of its own, so the operating point is found with the output
* common mode 10 mV high. The cmfb alone then has 2 us to pull it in.
esvck cksv 0 vol='0.6 + 1e4*((v(ckop)+v(ckon))/2 - v(vcm) - 0.01)'
rsvck cksv cksvl 1e9
csvck cksvl 0 1
rsvckc xck.cmc cksvl 1e9

.control
set noaskquit
op
let supply_ua = -i(vddol)*1e6
echo "supply_ua = $&supply_ua"
let supply2_ua = -i(vddot)*1e6
echo "supply2_ua = $&supply2_ua"
let supply3_ua = -i(vddc3)*1e6
echo "supply3_ua = $&supply3_ua"

ac dec 20 1 10g
let adb = vdb(olop,olon) - vdb(olacp) - 6.0206
let adb2 = vdb(otop,oton) - vdb(otacp) - 6.0206
let adb3 = vdb(ohop,ohon) - vdb(ohacp) - 6.0206
meas ac a0_ib1_m find adb at=10
meas ac a0_ib2_m find adb2 at=10
meas ac a0_ib3_m find adb3 at=10
let a0_ib1_db = a0_ib1_m
let a0_ib2_db = a0_ib2_m
let a0_ib3_db = a0_ib3_m
let a0_db = a0_ib1_db
if a0_ib2_db < a0_db
  let a0_db = a0_ib2_db
end
if a0_ib3_db < a0_db
  let a0_db = a0_ib3_db
end
echo "a0_ib1_db = $&a0_ib1_db"
echo "a0_ib2_db = $&a0_ib2_db"
echo "a0_ib3_db = $&a0_ib3_db"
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

* 0.1 % settling of both steps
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

* output common mode at the end of p2, read as the sampling load does
tran 2n 2u
let cmk = (v(ckop)+v(ckon))/2 - v(vcm)
meas tran cmk_end find cmk at=1994n
meas tran cmk_mid find cmk at=1494n
let cm_err_mv = abs(cmk_end)*1e3
let cm_err_signed_mv = cmk_end*1e3
let cm_drift_mv = abs(cmk_end - cmk_mid)*1e3
echo "cm_err_mv = $&cm_err_mv"
echo "cm_err_signed_mv = $&cm_err_signed_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
