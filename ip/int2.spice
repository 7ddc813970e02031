* int2: middle integrator of the ladder (L2, state v2 = R i2)
* integrates in p1 and holds in p2, while int1 and int3 hold their outputs

.subckt int2 ap an bp bn v2p v2n vref vcmi wide ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
xnet ap an bp bn sp sn v2p v2n vref vcmi wide p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int2_net
xota sn sp v2p v2n vref ib p1 p2 p1b p2b vdd vss ota
.ends int2

* switch and capacitor network, summing node sp drives v2p through its cint
.subckt int2_net ap an bp bn sp sn v2p v2n vref vcmi wide p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
* transmission gates are 1 um long, so one device stays 100 mV above threshold at slow_cold,
* and about 10 um wide per pF they move; the nmos at vcmi and the summing nodes are minimum length

* integrating caps, 10.8 pF a side for the kT/C budget, 175 units of 61.71 fF
* The 1 MHz mode keeps 66 units, and wide = 1 cuts the other 109 out at both plates.
xcip sp v2p cap_cmim w=52.06u l=52.06u $ 66 units, 4074 fF
xcin sn v2n cap_cmim w=52.06u l=52.06u $ 66 units, 4074 fF
xcbip v2p vss cparasitic c=29f
xcbin v2n vss cparasitic c=29f
xcxp xsp xop cap_cmim w=66.91u l=66.91u $ 109 units, 6726 fF
xcxn xsn xon cap_cmim w=66.91u l=66.91u $ 109 units, 6726 fF
xcbxp xop vss cparasitic c=48f
xcbxn xon vss cparasitic c=48f

* mode switches, static between changes
* They sit inside the integrating loop. At slow_cold their 108 ohm times 6.73 pF is 0.73 ns, a third to a
* fifth of the loop's time constant (2.3 to 3.4 ns); wider gates would load the OTA output more than
* they take off.
* 8u/16u: 2.4 pF of switch gates on each control in about 1 ns at slow_cold
xmwin wideb wide vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmwip wideb wide vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmwdn wided wideb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmwdp wided wideb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 48u: 28 ohm at the 0.2 V summing node, slow_cold
xmxsp sp wideb xsp vss sg13_lv_nmos w=48u l=0.13u ng=8
xmxsn sn wideb xsn vss sg13_lv_nmos w=48u l=0.13u ng=8
* 0.3 um long: the lowest worst-case resistance over 0.3 to 0.9 V, 80 ohm for 240 um each
xmxonp v2p wideb xop vss sg13_lv_nmos w=240u l=0.3u ng=20
xmxopp v2p wided xop vdd sg13_lv_pmos w=240u l=0.3u ng=20
xmxonn v2n wideb xon vss sg13_lv_nmos w=240u l=0.3u ng=20
xmxopn v2n wided xon vdd sg13_lv_pmos w=240u l=0.3u ng=20
* hold the cut part's plates at rest, so it keeps no charge for the next change
xmxhsp vcmi wided xsp vss sg13_lv_nmos w=2u l=0.13u
xmxhsn vcmi wided xsn vss sg13_lv_nmos w=2u l=0.13u
xmxhnp vref wided xop vss sg13_lv_nmos w=4u l=0.3u
xmxhpp vref wideb xop vdd sg13_lv_pmos w=4u l=0.3u
xmxhnn vref wided xon vss sg13_lv_nmos w=4u l=0.3u
xmxhpn vref wideb xon vdd sg13_lv_pmos w=4u l=0.3u

* v1 branch, non-delayed in p1 from the opposite side (k2 a1 / a2)
xsv1p tap bap cap_cmim w=39.11u l=39.11u $ 2301 fF
xsv1n tan ban cap_cmim w=39.11u l=39.11u $ 2301 fF
xcbap bap vss cparasitic c=16.8f
xcban ban vss cparasitic c=16.8f
* The late gate's channel charge pulls the open plates down by up to 0.45 V at the end of p1
* (fast_hot), and a top plate below ground turns on the early switch to the holding summing node.
xctap tap vss cap_cmim w=8u l=8u $ 97 fF, keeps the top plate above ground at fast_hot
xctan tan vss cap_cmim w=8u l=8u $ as xctap
* 24u: 2.28 pF settles from the int1 output within the phase at slow_cold
xmasnp an p1 bap vss sg13_lv_nmos w=24u l=1u ng=5
xmaspp an p1b bap vdd sg13_lv_pmos w=24u l=1u ng=5
xmasnn ap p1 ban vss sg13_lv_nmos w=24u l=1u ng=5
xmaspn ap p1b ban vdd sg13_lv_pmos w=24u l=1u ng=5
xmarnp vref p2 bap vss sg13_lv_nmos w=12u l=1u ng=3
xmarpp vref p2b bap vdd sg13_lv_pmos w=12u l=1u ng=3
xmarnn vref p2 ban vss sg13_lv_nmos w=12u l=1u ng=3
xmarpn vref p2b ban vdd sg13_lv_pmos w=12u l=1u ng=3
xmatcp tap p2e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatcn tan p2e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatsp tap p1e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatsn tan p1e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* v3 branch, non-delayed in p1 from the same side (k2 / a2)
xsv3p tbp bbp cap_cmim w=30.94u l=30.94u $ 1441 fF
xsv3n tbn bbn cap_cmim w=30.94u l=30.94u $ 1441 fF
xcbbp bbp vss cparasitic c=9.6f
xcbbn bbn vss cparasitic c=9.6f
xctbp tbp vss cap_cmim w=8u l=8u $ as xctap
xctbn tbn vss cap_cmim w=8u l=8u $ as xctap
xmbsnp bp p1 bbp vss sg13_lv_nmos w=14.4u l=1u ng=3
xmbspp bp p1b bbp vdd sg13_lv_pmos w=14.4u l=1u ng=3
xmbsnn bn p1 bbn vss sg13_lv_nmos w=14.4u l=1u ng=3
xmbspn bn p1b bbn vdd sg13_lv_pmos w=14.4u l=1u ng=3
xmbrnp vref p2 bbp vss sg13_lv_nmos w=7.2u l=1u ng=3
xmbrpp vref p2b bbp vdd sg13_lv_pmos w=7.2u l=1u ng=3
xmbrnn vref p2 bbn vss sg13_lv_nmos w=7.2u l=1u ng=3
xmbrpn vref p2b bbn vdd sg13_lv_pmos w=7.2u l=1u ng=3
xmbtcp tbp p2e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmbtcn tbn p2e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmbtsp tbp p1e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmbtsn tbn p1e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* half-size dummies on the summing nodes
xmdp sp p1eb sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmdn sn p1eb sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* wiring
xcwsp sp vss cparasitic c=48f
xcwsn sn vss cparasitic c=48f
xcwop v2p vss cparasitic c=96f
xcwon v2n vss cparasitic c=96f
.ends int2_net

