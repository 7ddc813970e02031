* int1: first integrator of the ladder (C1 with the source termination)
* integrates in p2 and holds in p1; sp and sn are brought out for the trim dac

.subckt int1 vip vin fbp fbn sp sn v1p v1n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
xnet vip vin fbp fbn sp sn v1p v1n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int1_net
xota sn sp v1p v1n vref ib p1 p2 p1b p2b vdd vss ota
.ends int1

* switch and capacitor network, summing node sp drives v1p through its cint
.subckt int1_net vip vin fbp fbn sp sn v1p v1n vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
* transmission gates are 1 um long, so one device stays 100 mV above threshold at slow_cold,
* and about 10 um wide per pF they move; the nmos at vcmi and the summing nodes are minimum length

* Every cap is drawn as an array of 6.33 um units (counts in ip/ladder_caps.txt). Each line below
* is one square of the units' MIM area, which LVS compares after merging the units, so it lacks
* their extra perimeter and the extraction's plate parasitics.

* integrating caps, top plate on the summing node
xcip sp v1p cap_cmim w=90.19u l=90.19u $ 203 units, 12508 fF
xcin sn v1n cap_cmim w=90.19u l=90.19u $ 203 units, 12508 fF

* input branch, sampled in p1 and dumped in p2 (2 k1 / a1)
xsinp tip bip cap_cmim w=55.91u l=55.91u $ 78 units, 4806 fF
xsinn tin bin cap_cmim w=55.91u l=55.91u $ 78 units, 4806 fF
* 48u: 4.8 pF behind the 1 kohm source, and about 10 um a pF
xminp vip p1 bip vss sg13_lv_nmos w=48u l=1u ng=10
xmipp vip p1b bip vdd sg13_lv_pmos w=48u l=1u ng=10
xminn vin p1 bin vss sg13_lv_nmos w=48u l=1u ng=10
xmipn vin p1b bin vdd sg13_lv_pmos w=48u l=1u ng=10
* 38.4u: carries the whole input charge in p2
xmrnp vref p2 bip vss sg13_lv_nmos w=38.4u l=1u ng=10
xmrpp vref p2b bip vdd sg13_lv_pmos w=38.4u l=1u ng=10
xmrnn vref p2 bin vss sg13_lv_nmos w=38.4u l=1u ng=10
xmrpn vref p2b bin vdd sg13_lv_pmos w=38.4u l=1u ng=10
* summing side at the low virtual ground, nmos with a wide overdrive
xmtcp tip p1e vcmi vss sg13_lv_nmos w=9.6u l=0.13u ng=3
xmtcn tin p1e vcmi vss sg13_lv_nmos w=9.6u l=0.13u ng=3
xmtsp tip p2e sp vss sg13_lv_nmos w=9.6u l=0.13u ng=3
xmtsn tin p2e sn vss sg13_lv_nmos w=9.6u l=0.13u ng=3

* v2 feedback, non-delayed in p2 (k1 a2 / a1)
xsfbp tfp bfp cap_cmim w=42.46u l=42.46u $ 45 units, 2773 fF
xsfbn tfn bfn cap_cmim w=42.46u l=42.46u $ 45 units, 2773 fF
xmfsnp fbp p2 bfp vss sg13_lv_nmos w=28.8u l=1u ng=5
xmfspp fbp p2b bfp vdd sg13_lv_pmos w=28.8u l=1u ng=5
xmfsnn fbn p2 bfn vss sg13_lv_nmos w=28.8u l=1u ng=5
xmfspn fbn p2b bfn vdd sg13_lv_pmos w=28.8u l=1u ng=5
xmfrnp vref p1 bfp vss sg13_lv_nmos w=14.4u l=1u ng=3
xmfrpp vref p1b bfp vdd sg13_lv_pmos w=14.4u l=1u ng=3
xmfrnn vref p1 bfn vss sg13_lv_nmos w=14.4u l=1u ng=3
xmfrpn vref p1b bfn vdd sg13_lv_pmos w=14.4u l=1u ng=3
xmftcp tfp p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmftcn tfn p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmftsp tfp p2e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmftsn tfn p2e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* source termination, half in p2 from the own output (non-delayed)
xsdnp tnp bnp cap_cmim w=35.24u l=35.24u $ 31 units, 1910 fF
xsdnn tnn bnn cap_cmim w=35.24u l=35.24u $ 31 units, 1910 fF
xmnsnp v1p p2 bnp vss sg13_lv_nmos w=19.2u l=1u ng=5
xmnspp v1p p2b bnp vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmnsnn v1n p2 bnn vss sg13_lv_nmos w=19.2u l=1u ng=5
xmnspn v1n p2b bnn vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmnrnp vref p1 bnp vss sg13_lv_nmos w=9.6u l=1u ng=3
xmnrpp vref p1b bnp vdd sg13_lv_pmos w=9.6u l=1u ng=3
xmnrnn vref p1 bnn vss sg13_lv_nmos w=9.6u l=1u ng=3
xmnrpn vref p1b bnn vdd sg13_lv_pmos w=9.6u l=1u ng=3
xmntcp tnp p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmntcn tnn p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmntsp tnp p2e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmntsn tnn p2e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* source termination, other half sampled in p1 from the opposite output (delayed)
xsdlp tlp blp cap_cmim w=35.24u l=35.24u $ 31 units, 1910 fF
xsdln tln bln cap_cmim w=35.24u l=35.24u $ 31 units, 1910 fF
xmlsnp v1n p1 blp vss sg13_lv_nmos w=19.2u l=1u ng=5
xmlspp v1n p1b blp vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmlsnn v1p p1 bln vss sg13_lv_nmos w=19.2u l=1u ng=5
xmlspn v1p p1b bln vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmlrnp vref p2 blp vss sg13_lv_nmos w=19.2u l=1u ng=5
xmlrpp vref p2b blp vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmlrnn vref p2 bln vss sg13_lv_nmos w=19.2u l=1u ng=5
xmlrpn vref p2b bln vdd sg13_lv_pmos w=19.2u l=1u ng=5
xmltcp tlp p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmltcn tln p1e vcmi vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmltsp tlp p2e sp vss sg13_lv_nmos w=4.8u l=0.13u ng=3
xmltsn tln p2e sn vss sg13_lv_nmos w=4.8u l=0.13u ng=3

* half-size dummies on the summing nodes take back the early switches' channel charge
xmdp sp p2eb sp vss sg13_lv_nmos w=12u l=0.13u ng=3
xmdn sn p2eb sn vss sg13_lv_nmos w=12u l=0.13u ng=3

.ends int1_net
