* model input with int2 alone, no first integrator
* int2: middle integrator of the ladder (L2, state v2 = R i2)
* integrates in p1 and holds in p2, while int1 and int3 hold their outputs

.subckt int2 ap an bp bn v2p v2n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
xnet ap an bp bn sp sn v2p v2n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int2_net
xota sn sp v2p v2n vref ib p1 p2 p1b p2b vdd vss ota
.ends int2

* switch and capacitor network, summing node sp drives v2p through its cint
.subckt int2_net ap an bp bn sp sn v2p v2n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
* transmission gates are 1 um long, so one device stays 100 mV above threshold at slow_cold,
* and about 10 um wide per pF they move; the nmos at vcmi and the summing nodes are minimum length

* integrating caps, 4.5 pF a side for the kT/C budget
xcip sp v2p cap_cmim w=54.72u l=54.72u
xcin sn v2n cap_cmim w=54.72u l=54.72u
xcbip v2p vss cparasitic c=32f
xcbin v2n vss cparasitic c=32f

* v1 branch, non-delayed in p1 from the opposite side (k2 a1 / a2)
xsv1p tap bap cap_cmim w=25.10u l=25.10u
xsv1n tan ban cap_cmim w=25.10u l=25.10u
xcbap bap vss cparasitic c=7f
xcban ban vss cparasitic c=7f
* 10u: 0.95 pF settles from the int1 output within the phase at slow_cold
xmasnp an p1 bap vss sg13_lv_nmos w=10u l=1u ng=2
xmaspp an p1b bap vdd sg13_lv_pmos w=10u l=1u ng=2
xmasnn ap p1 ban vss sg13_lv_nmos w=10u l=1u ng=2
xmaspn ap p1b ban vdd sg13_lv_pmos w=10u l=1u ng=2
xmarnp vref p2 bap vss sg13_lv_nmos w=5u l=1u
xmarpp vref p2b bap vdd sg13_lv_pmos w=5u l=1u
xmarnn vref p2 ban vss sg13_lv_nmos w=5u l=1u
xmarpn vref p2b ban vdd sg13_lv_pmos w=5u l=1u
xmatcp tap p2e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmatcn tan p2e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmatsp tap p1e sp vss sg13_lv_nmos w=2u l=0.13u
xmatsn tan p1e sn vss sg13_lv_nmos w=2u l=0.13u

* v3 branch, non-delayed in p1 from the same side (k2 / a2)
xsv3p tbp bbp cap_cmim w=19.85u l=19.85u
xsv3n tbn bbn cap_cmim w=19.85u l=19.85u
xcbbp bbp vss cparasitic c=4f
xcbbn bbn vss cparasitic c=4f
xmbsnp bp p1 bbp vss sg13_lv_nmos w=6u l=1u
xmbspp bp p1b bbp vdd sg13_lv_pmos w=6u l=1u
xmbsnn bn p1 bbn vss sg13_lv_nmos w=6u l=1u
xmbspn bn p1b bbn vdd sg13_lv_pmos w=6u l=1u
xmbrnp vref p2 bbp vss sg13_lv_nmos w=3u l=1u
xmbrpp vref p2b bbp vdd sg13_lv_pmos w=3u l=1u
xmbrnn vref p2 bbn vss sg13_lv_nmos w=3u l=1u
xmbrpn vref p2b bbn vdd sg13_lv_pmos w=3u l=1u
xmbtcp tbp p2e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmbtcn tbn p2e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmbtsp tbp p1e sp vss sg13_lv_nmos w=2u l=0.13u
xmbtsn tbn p1e sn vss sg13_lv_nmos w=2u l=0.13u

* half-size dummies on the summing nodes
xmdp sp p1eb sp vss sg13_lv_nmos w=2u l=0.13u
xmdn sn p1eb sn vss sg13_lv_nmos w=2u l=0.13u

* wiring
xcwsp sp vss cparasitic c=20f
xcwsn sn vss cparasitic c=20f
xcwop v2p vss cparasitic c=40f
xcwon v2n vss cparasitic c=40f
.ends int2_net
