* ota: fully differential folded cascode with pmos inputs and a castello switched-capacitor cmfb
* split into core and cmfb so that the stability bench can break the common-mode loop

.subckt ota vip vin vop von vcm ib p1 p2 p1b p2b vdd vss
xcore vip vin vop von cmc vbref ib vdd vss ota_core
xcmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss ota_cmfb
.ends ota

.subckt ota_core vip vin vop von cmc vbref ib vdd vss

* tail, a 20:1 mirror of the ib diode
xmpd  ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA, one unit of the tail
xmt   tail ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 $ 200 uA, 0.35 V across it at slow_cold

* input pair, bulk to source
xm1   fn vip tail tail sg13_lv_pmos w=80u l=0.5u ng=20 $ gm/id 12 to 15, 0.25 pF of gate against the summing nodes
xm2   fp vin tail tail sg13_lv_pmos w=80u l=0.5u ng=20 $ gm/id 12 to 15, 0.25 pF of gate against the summing nodes

* folding sinks, twenty units of the sink reference
xmn1  fn vbn vss vss sg13_lv_nmos w=80u l=1u ng=20 $ 200 uA, 1 um for output resistance at 0.19 V of drain
xmn2  fp vbn vss vss sg13_lv_nmos w=80u l=1u ng=20 $ 200 uA, 1 um for output resistance at 0.19 V of drain

* regulated nmos cascodes, each booster holds its folding node at one vgs
xmc1  von g1 fn vss sg13_lv_nmos w=40u l=0.5u ng=8 $ 110 uA, short for a high pole at the folding node
xmc2  vop g2 fp vss sg13_lv_nmos w=40u l=0.5u ng=8 $ 110 uA, short for a high pole at the folding node
xmg1  g1 fn vss vss sg13_lv_nmos w=4u l=1u $ booster, folding node at 0.19 to 0.33 V
xmg2  g2 fp vss vss sg13_lv_nmos w=4u l=1u $ booster, folding node at 0.19 to 0.33 V
xmgl1 g1 ib vdd vdd sg13_lv_pmos w=1u l=0.5u $ 3 uA booster load
xmgl2 g2 ib vdd vdd sg13_lv_pmos w=1u l=0.5u $ 3 uA booster load

* pmos cascodes and the loads that the cmfb drives
xmpc1 von vbpc pn vdd sg13_lv_pmos w=320u l=0.5u ng=64 $ vdsat 0.14 V at fast_hot, 0.24 V across it at 0.6 V out and 1.08 V
xmpc2 vop vbpc pp vdd sg13_lv_pmos w=320u l=0.5u ng=64 $ vdsat 0.14 V at fast_hot, 0.24 V across it at 0.6 V out and 1.08 V
xml1  pn cmc vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 $ vdsat 0.14 to 0.18 V, 40 um2 of gate on cmc
xml2  pp cmc vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 $ vdsat 0.14 to 0.18 V, 40 um2 of gate on cmc

* sink reference, a twentieth of a folding branch with its own booster
xmb1  vbn ib vdd vdd sg13_lv_pmos w=4u l=0.5u $ 10 uA copy of the ib diode
xmbn  fr vbn vss vss sg13_lv_nmos w=4u l=1u $ one sink unit
xmbc  vbn gr fr vss sg13_lv_nmos w=2u l=0.5u $ a twentieth of the cascode
xmgr  gr fr vss vss sg13_lv_nmos w=4u l=1u $ same booster as the branches
xmglr gr ib vdd vdd sg13_lv_pmos w=1u l=0.5u $ same booster load as the branches

* The cmfb refreshes its caps to vbref, a buffered copy of cmc, so the output common mode settles
* at vcm plus the buffer's offset whatever current the loads need. A replica would add its own
* mismatch to the output common mode instead.
xmb3  bs vbn vss vss sg13_lv_nmos w=4u l=1u $ 10 uA buffer tail, one sink unit
xmf1  fd cmc bs vss sg13_lv_nmos w=20u l=4u ng=4 $ 80 um2 a side, 0.6 mV sigma of offset
xmf2  vbref vbref bs vss sg13_lv_nmos w=20u l=4u ng=4 $ 80 um2 a side, 0.6 mV sigma of offset
xmm1  fd fd vdd vdd sg13_lv_pmos w=16u l=2.6u ng=4 $ sized so that fd sits at cmc and the pair sees equal drains
xmm2  vbref fd vdd vdd sg13_lv_pmos w=16u l=2.6u ng=4 $ sized so that fd sits at cmc and the pair sees equal drains

* The cascode gate sits one cascode vgs below a triode device, which leaves the loads 0.19 V
* (slow_cold) to 0.26 V (fast_hot), their vdsat plus 0.05 to 0.08 V, and the rest to the cascodes.
xmb4  vbpc vbn vss vss sg13_lv_nmos w=4u l=1u $ one sink unit, 10 to 13 uA
xmbpc vbpc vbpc yb vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ current density of the cascodes
xmbpl yb vbpc vdd vdd sg13_lv_pmos w=1.8u l=0.5u $ triode, sets the load drain voltage

* wiring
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
xcw11 vbref vss cparasitic c=3f
.ends ota_core

* castello cmfb, cs refreshed between vcm and vbref in p1 and put across cc in p2
.subckt ota_cmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss

* sense caps, bottom plate on the outputs
xccp cmc vop cap_cmim w=12u l=12u $ 0.22 pF, a tenth of the int3 load
xccn cmc von cap_cmim w=12u l=12u $ 0.22 pF, a tenth of the int3 load
xcbp vop vss cparasitic c=1.5f
xcbn von vss cparasitic c=1.5f

* refreshed caps
xcsp ap bp cap_cmim w=12u l=12u $ equal to cc, halves a common-mode error each period
xcsn an bn cap_cmim w=12u l=12u $ equal to cc, halves a common-mode error each period
xcbsp bp vss cparasitic c=1.5f
xcbsn bn vss cparasitic c=1.5f

* p1 refresh
xs1p bp vcm p1 p1b vdd vss ota_tg
xs2p ap vbref p1 p1b vdd vss ota_tg
xs1n bn vcm p1 p1b vdd vss ota_tg
xs2n an vbref p1 p1b vdd vss ota_tg

* p2 transfer
xs3p bp vop p2 p2b vdd vss ota_tg
xs4p ap cmc p2 p2b vdd vss ota_tg
xs3n bn von p2 p2b vdd vss ota_tg
xs4n an cmc p2 p2b vdd vss ota_tg

* wiring
xcw1 ap vss cparasitic c=1f
xcw2 an vss cparasitic c=1f
xcw3 cmc vss cparasitic c=2f
.ends ota_cmfb

* 1 um long, so one device stays 100 mV above threshold at slow_cold
.subckt ota_tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=2u l=1u $ with xp at least 58 uS, 0.22 pF settles in 4 ns
xp a gb b vdd sg13_lv_pmos w=2u l=1u $ with xn at least 58 uS, 0.22 pF settles in 4 ns
.ends ota_tg
