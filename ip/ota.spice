* opaleap OTA: fully differential folded cascode, PMOS input, SC CMFB
* ota: vop - von = A (vip - vin); vcm = output CM target; ib: bias current drawn out of this pin
.subckt ota vip vin vop von vcm ib p1 p2 p1b p2b vdd vss
xcore vip vin vop von cmc vbref ib vdd vss ota_core
xcmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss ota_cmfb
.ends ota

* ota_core: amplifier. cmc = common-mode control (gates of the PMOS loads),
* vbref = nominal value of cmc (replica PMOS diode), given to the CMFB.
.subckt ota_core vip vin vop von cmc vbref ib vdd vss
* bias: ib pin diode (current drawn out of ib by the bias block)
xmpd  ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u
* tail
xmt   tail ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10
* input pair, bulk to source
xm1   fn vip tail tail sg13_lv_pmos w=80u l=0.5u ng=20
xm2   fp vin tail tail sg13_lv_pmos w=80u l=0.5u ng=20
* NMOS sinks (folding), gate vbn
xmn1  fn vbn vss vss sg13_lv_nmos w=80u l=1u ng=20
xmn2  fp vbn vss vss sg13_lv_nmos w=80u l=1u ng=20
* NMOS cascodes (gates from the boosters): vip up -> less current in xm1 -> more in xmc1 -> von down
xmc1  von g1 fn vss sg13_lv_nmos w=40u l=0.5u ng=8
xmc2  vop g2 fp vss sg13_lv_nmos w=40u l=0.5u ng=8
* PMOS cascodes and loads (loads controlled by cmc)
xmpc1 von vbpc pn vdd sg13_lv_pmos w=120u l=0.5u ng=24
xmpc2 vop vbpc pp vdd sg13_lv_pmos w=120u l=0.5u ng=24
xml1  pn cmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
xml2  pp cmc vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
* bias branch: PMOS mirror of the ib diode, 10 uA into the sink reference diode
xmb1  vbn  ib vdd vdd sg13_lv_pmos w=4u l=0.5u
* sink reference as a twentieth of a folding branch with its own booster, so the
* reference sink sits at the folding nodes' low drain voltage at every corner
xmbn  fr vbn vss vss sg13_lv_nmos w=4u l=1u
xmbc  vbn gr fr vss sg13_lv_nmos w=2u l=0.5u
xmgr  gr fr vss vss sg13_lv_nmos w=4u l=1u
xmglr gr ib vdd vdd sg13_lv_pmos w=1u l=0.5u
* regulated NMOS cascodes: common-source boosters hold the folding nodes at their Vgs
xmg1  g1 fn vss vss sg13_lv_nmos w=4u l=1u
xmg2  g2 fp vss vss sg13_lv_nmos w=4u l=1u
xmgl1 g1 ib vdd vdd sg13_lv_pmos w=1u l=0.5u
xmgl2 g2 ib vdd vdd sg13_lv_pmos w=1u l=0.5u
* NMOS sinks from vbn (10 uA each) into the cmfb reference and the PMOS cascode gate
xmb3  f3 vbn vss vss sg13_lv_nmos w=4u l=1u
xmb3c vbref gr f3 vss sg13_lv_nmos w=2u l=0.5u
xmb4  vbpc  vbn vss vss sg13_lv_nmos w=4u l=1u
* cmfb reference from a tenth-size load and cascode in a cascode diode, so the replica
* load sees the drain voltage of the real loads and vbref tracks them at every corner
xmbr  yr vbref vdd vdd sg13_lv_pmos w=4u l=0.5u
xmbrc vbref vbpc yr vdd sg13_lv_pmos w=12u l=0.5u ng=2
xmbpc vbpc vbpc vdd vdd sg13_lv_pmos w=1.5u l=1u
* wiring parasitics
xcw1 vop vss cparasitic c=5f
xcw2 von vss cparasitic c=5f
xcw3 fn vss cparasitic c=3f
xcw4 fp vss cparasitic c=3f
xcw5 pn vss cparasitic c=2f
xcw6 pp vss cparasitic c=2f
xcw7 tail vss cparasitic c=3f
xcw8 cmc vss cparasitic c=3f
xcw9 g1 vss cparasitic c=2f
xcw10 g2 vss cparasitic c=2f
.ends ota_core

* ota_cmfb: Castello SC CMFB. p1: Cs refreshed between vcm and vbref; p2: Cs in parallel with Cc.
.subckt ota_cmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss
* sense caps (bottom plate on the outputs)
xccp cmc vop cap_cmim w=12u l=12u
xccn cmc von cap_cmim w=12u l=12u
xcbp vop vss cparasitic c=1.5f
xcbn von vss cparasitic c=1.5f
* refreshed caps: top at ap/an, bottom at bp/bn
xcsp ap bp cap_cmim w=12u l=12u
xcsn an bn cap_cmim w=12u l=12u
xcbsp bp vss cparasitic c=1.5f
xcbsn bn vss cparasitic c=1.5f
* p1: bottom to vcm, top to vbref
xs1p bp vcm p1 p1b vdd vss ota_tg
xs2p ap vbref p1 p1b vdd vss ota_tg
xs1n bn vcm p1 p1b vdd vss ota_tg
xs2n an vbref p1 p1b vdd vss ota_tg
* p2: bottom to output, top to cmc
xs3p bp vop p2 p2b vdd vss ota_tg
xs4p ap cmc p2 p2b vdd vss ota_tg
xs3n bn von p2 p2b vdd vss ota_tg
xs4n an cmc p2 p2b vdd vss ota_tg
xcw1 ap vss cparasitic c=1f
xcw2 an vss cparasitic c=1f
xcw3 cmc vss cparasitic c=2f
.ends ota_cmfb

* transmission gate, L = 1 um
.subckt ota_tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=2u l=1u
xp a gb b vdd sg13_lv_pmos w=2u l=1u
.ends ota_tg
