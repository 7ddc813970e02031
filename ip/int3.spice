* int3: last integrator of the ladder (C3 with the load termination)
* integrates in p2 and drives the sampling load that is read at the end of p2

.subckt int3 ap an v3p v3n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
xnet ap an sp sn v3p v3n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int3_net
xota sn sp v3p v3n vref ib p1 p2 p1b p2b vdd vss ota
.ends int3

* switch and capacitor network, summing node sp drives v3p through its cint
.subckt int3_net ap an sp sn v3p v3n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
* transmission gates are 1 um long, so one device stays 100 mV above threshold at slow_cold,
* and about 10 um wide per pF they move; the nmos at vcmi and the summing nodes are minimum length

* integrating caps, 2.8 pF a side for the kT/C budget
xcip sp v3p cap_cmim w=43.15u l=43.15u
xcin sn v3n cap_cmim w=43.15u l=43.15u
xcbip v3p vss cparasitic c=20f
xcbin v3n vss cparasitic c=20f

* v2 branch, non-delayed in p2 from the opposite side (k3 a2)
xsv2p tap bap cap_cmim w=25.67u l=25.67u
xsv2n tan ban cap_cmim w=25.67u l=25.67u
xcbap bap vss cparasitic c=7f
xcban ban vss cparasitic c=7f
xmasnp an p2 bap vss sg13_lv_nmos w=10u l=1u ng=2
xmaspp an p2b bap vdd sg13_lv_pmos w=10u l=1u ng=2
xmasnn ap p2 ban vss sg13_lv_nmos w=10u l=1u ng=2
xmaspn ap p2b ban vdd sg13_lv_pmos w=10u l=1u ng=2
xmarnp vref p1 bap vss sg13_lv_nmos w=5u l=1u
xmarpp vref p1b bap vdd sg13_lv_pmos w=5u l=1u
xmarnn vref p1 ban vss sg13_lv_nmos w=5u l=1u
xmarpn vref p1b ban vdd sg13_lv_pmos w=5u l=1u
xmatcp tap p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmatcn tan p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmatsp tap p2e sp vss sg13_lv_nmos w=2u l=0.13u
xmatsn tan p2e sn vss sg13_lv_nmos w=2u l=0.13u

* load termination, half in p2 from the own output (non-delayed)
xsdnp tnp bnp cap_cmim w=16.85u l=16.85u
xsdnn tnn bnn cap_cmim w=16.85u l=16.85u
xcbnp bnp vss cparasitic c=3f
xcbnn bnn vss cparasitic c=3f
xmnsnp v3p p2 bnp vss sg13_lv_nmos w=5u l=1u
xmnspp v3p p2b bnp vdd sg13_lv_pmos w=5u l=1u
xmnsnn v3n p2 bnn vss sg13_lv_nmos w=5u l=1u
xmnspn v3n p2b bnn vdd sg13_lv_pmos w=5u l=1u
xmnrnp vref p1 bnp vss sg13_lv_nmos w=3u l=1u
xmnrpp vref p1b bnp vdd sg13_lv_pmos w=3u l=1u
xmnrnn vref p1 bnn vss sg13_lv_nmos w=3u l=1u
xmnrpn vref p1b bnn vdd sg13_lv_pmos w=3u l=1u
xmntcp tnp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xmntcn tnn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xmntsp tnp p2e sp vss sg13_lv_nmos w=1u l=0.13u
xmntsn tnn p2e sn vss sg13_lv_nmos w=1u l=0.13u

* load termination, other half sampled in p1 from the opposite output (delayed)
xsdlp tlp blp cap_cmim w=16.85u l=16.85u
xsdln tln bln cap_cmim w=16.85u l=16.85u
xcblp blp vss cparasitic c=3f
xcbln bln vss cparasitic c=3f
xmlsnp v3n p1 blp vss sg13_lv_nmos w=5u l=1u
xmlspp v3n p1b blp vdd sg13_lv_pmos w=5u l=1u
xmlsnn v3p p1 bln vss sg13_lv_nmos w=5u l=1u
xmlspn v3p p1b bln vdd sg13_lv_pmos w=5u l=1u
xmlrnp vref p2 blp vss sg13_lv_nmos w=5u l=1u
xmlrpp vref p2b blp vdd sg13_lv_pmos w=5u l=1u
xmlrnn vref p2 bln vss sg13_lv_nmos w=5u l=1u
xmlrpn vref p2b bln vdd sg13_lv_pmos w=5u l=1u
xmltcp tlp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xmltcn tln p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xmltsp tlp p2e sp vss sg13_lv_nmos w=1u l=0.13u
xmltsn tln p2e sn vss sg13_lv_nmos w=1u l=0.13u

* half-size dummies on the summing nodes
xmdp sp p2eb sp vss sg13_lv_nmos w=2u l=0.13u
xmdn sn p2eb sn vss sg13_lv_nmos w=2u l=0.13u

* wiring, the 2 pF sampling load is outside the macro
xcwsp sp vss cparasitic c=20f
xcwsn sn vss cparasitic c=20f
xcwop v3p vss cparasitic c=50f
xcwon v3n vss cparasitic c=50f
.ends int3_net
