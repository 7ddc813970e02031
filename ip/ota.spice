* ota: fully differential folded cascode with pmos inputs and a castello switched-capacitor cmfb
* split into core and cmfb so that the stability bench can break the common-mode loop

.subckt ota vip vin vop von vcm ib p1 p2 p1b p2b vdd vss
xcore vip vin vop von cmc vbref ib vdd vss ota_core
xcmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss ota_cmfb
.ends ota

.subckt ota_core vip vin vop von cmc vbref ib vdd vss

* tail, a 20:1 mirror of the ib diode; every current below is a multiple of ib
xmpd  ib ib vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=3 $ one unit of the tail, ib (30 uA in int1, 16.7 uA in int2, 23.3 uA in int3)
xmt   tail ib vdd vdd sg13_lv_pmos w=192u l=0.5u ng=24 $ 20 ib, 0.35 V across it at slow_cold

* input pair, bulk to source
xm1   fn vip tail tail sg13_lv_pmos w=192u l=0.5u ng=48 $ 10 ib a side at gm/id 12 to 15, 0.6 pF of gate against the summing nodes
xm2   fp vin tail tail sg13_lv_pmos w=192u l=0.5u ng=48 $ 10 ib a side at gm/id 12 to 15, 0.6 pF of gate against the summing nodes

* folding sinks, fifteen units of the sink reference
xmn1  fn vbn vss vss sg13_lv_nmos w=288u l=2u ng=72 $ 15 ib, so the cascodes take 5 ib and the pair's share of the white noise is larger; 2 um for flicker
xmn2  fp vbn vss vss sg13_lv_nmos w=288u l=2u ng=72 $ 15 ib, so the cascodes take 5 ib and the pair's share of the white noise is larger; 2 um for flicker

* regulated nmos cascodes, each booster holds its folding node at one vgs
xmc1  von g1 fn vss sg13_lv_nmos w=48u l=0.5u ng=10 $ 5 ib, short for a high pole at the folding node
xmc2  vop g2 fp vss sg13_lv_nmos w=48u l=0.5u ng=10 $ 5 ib, short for a high pole at the folding node
xmg1  g1 fn vss vss sg13_lv_nmos w=9.6u l=1u ng=3 $ booster, folding node at 0.19 to 0.33 V
xmg2  g2 fp vss vss sg13_lv_nmos w=9.6u l=1u ng=3 $ booster, folding node at 0.19 to 0.33 V
xmgl1 g1 ib vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=3 $ ib / 4 booster load
xmgl2 g2 ib vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=3 $ ib / 4 booster load

* pmos cascodes and the loads that the cmfb drives
xmpc1 von vbpc pn vdd sg13_lv_pmos w=384u l=0.5u ng=78 $ 5 ib at the density of xmbpc, 0.24 V across it at 0.6 V out and 1.08 V
xmpc2 vop vbpc pp vdd sg13_lv_pmos w=384u l=0.5u ng=78 $ 5 ib at the density of xmbpc, 0.24 V across it at 0.6 V out and 1.08 V
xml1  pn cmc vdd vdd sg13_lv_pmos w=144u l=0.75u ng=36 $ 5 ib, 0.75 um for flicker, 108 um2 of gate on cmc
xml2  pp cmc vdd vdd sg13_lv_pmos w=144u l=0.75u ng=36 $ 5 ib, 0.75 um for flicker, 108 um2 of gate on cmc

* sink reference, a twentieth of a folding branch with its own booster
xmb1  vbn ib vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=3 $ ib copy of the ib diode
xmbn  fr vbn vss vss sg13_lv_nmos w=19.2u l=2u ng=5 $ one sink unit
xmbc  vbn gr fr vss sg13_lv_nmos w=4.8u l=0.5u ng=3 $ a tenth of the cascode
xmgr  gr fr vss vss sg13_lv_nmos w=9.6u l=1u ng=3 $ same booster as the branches
xmglr gr ib vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=3 $ same booster load as the branches

* The cmfb refreshes its caps to vbref, a buffered copy of cmc, so the output common mode settles
* at vcm plus the buffer's offset whatever current the loads need. A replica would add its own
* mismatch to the output common mode instead.
xmb3  bs vbn vss vss sg13_lv_nmos w=19.2u l=2u ng=5 $ ib buffer tail, one sink unit
xmf1  fd cmc bs vss sg13_lv_nmos w=20u l=4u ng=4 $ 80 um2 a side, 0.6 mV sigma of offset
xmf2  vbref vbref bs vss sg13_lv_nmos w=20u l=4u ng=4 $ 80 um2 a side, 0.6 mV sigma of offset
xmm1  fd fd vdd vdd sg13_lv_pmos w=16u l=2.6u ng=4 $ sized so that fd sits at cmc and the pair sees equal drains
xmm2  vbref fd vdd vdd sg13_lv_pmos w=16u l=2.6u ng=4 $ sized so that fd sits at cmc and the pair sees equal drains

* The cascode gate sits one cascode vgs below a triode device, which leaves the loads 0.19 V
* (slow_cold) to 0.26 V (fast_hot), their vdsat plus 0.05 to 0.08 V, and the rest to the cascodes.
xmb4  vbpc vbn vss vss sg13_lv_nmos w=19.2u l=2u ng=5 $ one sink unit, ib to 1.3 ib
xmbpc vbpc vbpc yb vdd sg13_lv_pmos w=76.8u l=0.5u ng=20 $ current density of the cascodes
xmbpl yb vbpc vdd vdd sg13_lv_pmos w=4.32u l=0.5u ng=3 $ triode, sets the load drain voltage

* wiring
xcw1 vop vss cparasitic c=12f
xcw2 von vss cparasitic c=12f
xcw3 fn vss cparasitic c=7.2f
xcw4 fp vss cparasitic c=7.2f
xcw5 pn vss cparasitic c=4.8f
xcw6 pp vss cparasitic c=4.8f
xcw7 tail vss cparasitic c=7.2f
xcw8 cmc vss cparasitic c=7.2f
xcw9 g1 vss cparasitic c=4.8f
xcw10 g2 vss cparasitic c=4.8f
xcw11 vbref vss cparasitic c=7.2f
.ends ota_core

* castello cmfb, cs refreshed between vcm and vbref in p1 and put across cc in p2
.subckt ota_cmfb vop von vcm cmc vbref p1 p2 p1b p2b vdd vss

* sense caps, bottom plate on the outputs
xccp cmc vop cap_cmim w=18.62u l=18.62u $ 523 fF; a larger one slowed the int3 step to 47.6 ns at ss, 85 C, 1.08 V
xccn cmc von cap_cmim w=18.62u l=18.62u $ 523 fF, as xccp
xcbp vop vss cparasitic c=3.6f
xcbn von vss cparasitic c=3.6f

* refreshed caps
xcsp ap bp cap_cmim w=18.62u l=18.62u $ 523 fF, equal to cc, halves a common-mode error each period
xcsn an bn cap_cmim w=18.62u l=18.62u $ 523 fF, equal to cc, halves a common-mode error each period
xcbsp bp vss cparasitic c=3.6f
xcbsn bn vss cparasitic c=3.6f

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
xcw1 ap vss cparasitic c=2.4f
xcw2 an vss cparasitic c=2.4f
xcw3 cmc vss cparasitic c=4.8f
.ends ota_cmfb

* 1 um long, so one device stays 100 mV above threshold at slow_cold
.subckt ota_tg a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=4.8u l=1u ng=3 $ with xp at least 140 uS, 0.52 pF settles in 4 ns
xp a gb b vdd sg13_lv_pmos w=4.8u l=1u ng=3 $ with xn at least 140 uS, 0.52 pF settles in 4 ns
.ends ota_tg
