* int3: last integrator of the ladder (C3 with the load termination)
* integrates in p2 and drives the sampling load that is read at the end of p2

.subckt int3 ap an v3p v3n vref vcmi wide ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
xnet ap an sp sn v3p v3n vref vcmi wide p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int3_net
xota sn sp v3p v3n vref ib p1 p2 p1b p2b vdd vss ota
.ends int3

* switch and capacitor network, summing node sp drives v3p through its cint
.subckt int3_net ap an sp sn v3p v3n vref vcmi wide p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
* transmission gates are 1 um long, so one device stays 100 mV above threshold at slow_cold,
* and about 10 um wide per pF they move; the nmos at vcmi and the summing nodes are minimum length

* integrating caps, 6.72 pF a side for the kT/C budget, 109 units of 61.65 fF
* The 1 MHz mode keeps 64 units, and wide = 1 cuts the other 45 out at both plates.
xcip sp v3p cap_cmim w=51.23u l=51.23u $ 64 units, 3945 fF
xcin sn v3n cap_cmim w=51.23u l=51.23u $ 64 units, 3945 fF
xcbip v3p vss cparasitic c=28f
xcbin v3n vss cparasitic c=28f
xcxp xsp xop cap_cmim w=42.95u l=42.95u $ 45 units, 2774 fF
xcxn xsn xon cap_cmim w=42.95u l=42.95u $ 45 units, 2774 fF
xcbxp xop vss cparasitic c=20f
xcbxn xon vss cparasitic c=20f

* mode switches, static between changes
* They sit inside the integrating loop. At slow_cold their 270 ohm times 2.77 pF is 0.75 ns, a third to a
* fifth of the loop's time constant (2.2 to 3.5 ns); wider gates would load the OTA output more than
* they take off.
* 4u/8u: 0.9 pF of switch gates on each control in about 1 ns at slow_cold
xmwin wideb wide vss vss sg13_lv_nmos w=4u l=0.13u
xmwip wideb wide vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmwdn wided wideb vss vss sg13_lv_nmos w=4u l=0.13u
xmwdp wided wideb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* 20u: 68 ohm at the 0.2 V summing node, slow_cold
xmxsp sp wideb xsp vss sg13_lv_nmos w=20u l=0.13u ng=4
xmxsn sn wideb xsn vss sg13_lv_nmos w=20u l=0.13u ng=4
* 0.3 um long: the lowest worst-case resistance over 0.3 to 0.9 V, 200 ohm for 96 um each
xmxonp v3p wideb xop vss sg13_lv_nmos w=96u l=0.3u ng=8
xmxopp v3p wided xop vdd sg13_lv_pmos w=96u l=0.3u ng=8
xmxonn v3n wideb xon vss sg13_lv_nmos w=96u l=0.3u ng=8
xmxopn v3n wided xon vdd sg13_lv_pmos w=96u l=0.3u ng=8
* hold the cut part's plates at rest, so it keeps no charge for the next change
xmxhsp vcmi wided xsp vss sg13_lv_nmos w=2u l=0.13u
xmxhsn vcmi wided xsn vss sg13_lv_nmos w=2u l=0.13u
xmxhnp vref wided xop vss sg13_lv_nmos w=4u l=0.3u
xmxhpp vref wideb xop vdd sg13_lv_pmos w=4u l=0.3u
xmxhnn vref wided xon vss sg13_lv_nmos w=4u l=0.3u
xmxhpn vref wideb xon vdd sg13_lv_pmos w=4u l=0.3u

* v2 branch, non-delayed in p2 from the opposite side (k3 a2)
xsv2p tap bap cap_cmim w=40.00u l=40.00u $ 2406 fF
xsv2n tan ban cap_cmim w=40.00u l=40.00u $ 2406 fF
xcbap bap vss cparasitic c=16.8f
xcban ban vss cparasitic c=16.8f
xmasnp an p2 bap vss sg13_lv_nmos w=24u l=1u ng=5
xmaspp an p2b bap vdd sg13_lv_pmos w=24u l=1u ng=5
xmasnn ap p2 ban vss sg13_lv_nmos w=24u l=1u ng=5
xmaspn ap p2b ban vdd sg13_lv_pmos w=24u l=1u ng=5
xmarnp vref p1 bap vss sg13_lv_nmos w=12u l=1u ng=3
xmarpp vref p1b bap vdd sg13_lv_pmos w=12u l=1u ng=3
xmarnn vref p1 ban vss sg13_lv_nmos w=12u l=1u ng=3
xmarpn vref p1b ban vdd sg13_lv_pmos w=12u l=1u ng=3
xmatcp tap p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatcn tan p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatsp tap p2e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmatsn tan p2e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* load termination, half in p2 from the own output (non-delayed)
xsdnp tnp bnp cap_cmim w=26.26u l=26.26u $ 1039 fF
xsdnn tnn bnn cap_cmim w=26.26u l=26.26u $ 1039 fF
xcbnp bnp vss cparasitic c=7.2f
xcbnn bnn vss cparasitic c=7.2f
xmnsnp v3p p2 bnp vss sg13_lv_nmos w=12u l=1u ng=3
xmnspp v3p p2b bnp vdd sg13_lv_pmos w=12u l=1u ng=3
xmnsnn v3n p2 bnn vss sg13_lv_nmos w=12u l=1u ng=3
xmnspn v3n p2b bnn vdd sg13_lv_pmos w=12u l=1u ng=3
xmnrnp vref p1 bnp vss sg13_lv_nmos w=7.2u l=1u ng=3
xmnrpp vref p1b bnp vdd sg13_lv_pmos w=7.2u l=1u ng=3
xmnrnn vref p1 bnn vss sg13_lv_nmos w=7.2u l=1u ng=3
xmnrpn vref p1b bnn vdd sg13_lv_pmos w=7.2u l=1u ng=3
xmntcp tnp p1e vcmi vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmntcn tnn p1e vcmi vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmntsp tnp p2e sp vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmntsn tnn p2e sn vss sg13_lv_nmos w=2.4u l=0.13u ng=3

* load termination, other half sampled in p1 from the opposite output (delayed)
xsdlp tlp blp cap_cmim w=26.26u l=26.26u $ 1039 fF
xsdln tln bln cap_cmim w=26.26u l=26.26u $ 1039 fF
xcblp blp vss cparasitic c=7.2f
xcbln bln vss cparasitic c=7.2f
xmlsnp v3n p1 blp vss sg13_lv_nmos w=12u l=1u ng=3
xmlspp v3n p1b blp vdd sg13_lv_pmos w=12u l=1u ng=3
xmlsnn v3p p1 bln vss sg13_lv_nmos w=12u l=1u ng=3
xmlspn v3p p1b bln vdd sg13_lv_pmos w=12u l=1u ng=3
xmlrnp vref p2 blp vss sg13_lv_nmos w=12u l=1u ng=3
xmlrpp vref p2b blp vdd sg13_lv_pmos w=12u l=1u ng=3
xmlrnn vref p2 bln vss sg13_lv_nmos w=12u l=1u ng=3
xmlrpn vref p2b bln vdd sg13_lv_pmos w=12u l=1u ng=3
xmltcp tlp p1e vcmi vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmltcn tln p1e vcmi vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmltsp tlp p2e sp vss sg13_lv_nmos w=2.4u l=0.13u ng=3
xmltsn tln p2e sn vss sg13_lv_nmos w=2.4u l=0.13u ng=3

* half-size dummies on the summing nodes
xmdp sp p2eb sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmdn sn p2eb sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* wiring, the 2 pF sampling load is outside the macro
xcwsp sp vss cparasitic c=48f
xcwsn sn vss cparasitic c=48f
xcwop v3p vss cparasitic c=120f
xcwon v3n vss cparasitic c=120f
.ends int3_net
