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

* Every cap is drawn as an array of 4.05 um units (counts in ip/ladder_caps.txt). Each line below
* is one square of the units' MIM area, which LVS compares after merging the units, so it lacks
* their extra perimeter and the extraction's plate parasitics.

* integrating caps, top plate on the summing node
xcip sp v1p cap_cmim w=57.70u l=57.70u
xcin sn v1n cap_cmim w=57.70u l=57.70u

* input branch, sampled in p1 and dumped in p2 (2 k1 / a1)
xsinp tip bip cap_cmim w=35.77u l=35.77u
xsinn tin bin cap_cmim w=35.77u l=35.77u
* 20u: 2 pF behind the 1 kohm source settles in 5.4 ns at the slow_cold conductance floor
xminp vip p1 bip vss sg13_lv_nmos w=20u l=1u ng=4
xmipp vip p1b bip vdd sg13_lv_pmos w=20u l=1u ng=4
xminn vin p1 bin vss sg13_lv_nmos w=20u l=1u ng=4
xmipn vin p1b bin vdd sg13_lv_pmos w=20u l=1u ng=4
* 16u: carries the whole input charge in p2
xmrnp vref p2 bip vss sg13_lv_nmos w=16u l=1u ng=4
xmrpp vref p2b bip vdd sg13_lv_pmos w=16u l=1u ng=4
xmrnn vref p2 bin vss sg13_lv_nmos w=16u l=1u ng=4
xmrpn vref p2b bin vdd sg13_lv_pmos w=16u l=1u ng=4
* summing side at the low virtual ground, nmos with a wide overdrive
xmtcp tip p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xmtcn tin p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xmtsp tip p2e sp vss sg13_lv_nmos w=4u l=0.13u
xmtsn tin p2e sn vss sg13_lv_nmos w=4u l=0.13u

* v2 feedback, non-delayed in p2 (k1 a2 / a1)
xsfbp tfp bfp cap_cmim w=27.17u l=27.17u
xsfbn tfn bfn cap_cmim w=27.17u l=27.17u
xmfsnp fbp p2 bfp vss sg13_lv_nmos w=12u l=1u ng=2
xmfspp fbp p2b bfp vdd sg13_lv_pmos w=12u l=1u ng=2
xmfsnn fbn p2 bfn vss sg13_lv_nmos w=12u l=1u ng=2
xmfspn fbn p2b bfn vdd sg13_lv_pmos w=12u l=1u ng=2
xmfrnp vref p1 bfp vss sg13_lv_nmos w=6u l=1u
xmfrpp vref p1b bfp vdd sg13_lv_pmos w=6u l=1u
xmfrnn vref p1 bfn vss sg13_lv_nmos w=6u l=1u
xmfrpn vref p1b bfn vdd sg13_lv_pmos w=6u l=1u
xmftcp tfp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmftcn tfn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmftsp tfp p2e sp vss sg13_lv_nmos w=2u l=0.13u
xmftsn tfn p2e sn vss sg13_lv_nmos w=2u l=0.13u

* source termination, half in p2 from the own output (non-delayed)
xsdnp tnp bnp cap_cmim w=22.55u l=22.55u
xsdnn tnn bnn cap_cmim w=22.55u l=22.55u
xmnsnp v1p p2 bnp vss sg13_lv_nmos w=8u l=1u ng=2
xmnspp v1p p2b bnp vdd sg13_lv_pmos w=8u l=1u ng=2
xmnsnn v1n p2 bnn vss sg13_lv_nmos w=8u l=1u ng=2
xmnspn v1n p2b bnn vdd sg13_lv_pmos w=8u l=1u ng=2
xmnrnp vref p1 bnp vss sg13_lv_nmos w=4u l=1u
xmnrpp vref p1b bnp vdd sg13_lv_pmos w=4u l=1u
xmnrnn vref p1 bnn vss sg13_lv_nmos w=4u l=1u
xmnrpn vref p1b bnn vdd sg13_lv_pmos w=4u l=1u
xmntcp tnp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmntcn tnn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmntsp tnp p2e sp vss sg13_lv_nmos w=2u l=0.13u
xmntsn tnn p2e sn vss sg13_lv_nmos w=2u l=0.13u

* source termination, other half sampled in p1 from the opposite output (delayed)
xsdlp tlp blp cap_cmim w=22.55u l=22.55u
xsdln tln bln cap_cmim w=22.55u l=22.55u
xmlsnp v1n p1 blp vss sg13_lv_nmos w=8u l=1u ng=2
xmlspp v1n p1b blp vdd sg13_lv_pmos w=8u l=1u ng=2
xmlsnn v1p p1 bln vss sg13_lv_nmos w=8u l=1u ng=2
xmlspn v1p p1b bln vdd sg13_lv_pmos w=8u l=1u ng=2
xmlrnp vref p2 blp vss sg13_lv_nmos w=8u l=1u ng=2
xmlrpp vref p2b blp vdd sg13_lv_pmos w=8u l=1u ng=2
xmlrnn vref p2 bln vss sg13_lv_nmos w=8u l=1u ng=2
xmlrpn vref p2b bln vdd sg13_lv_pmos w=8u l=1u ng=2
xmltcp tlp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmltcn tln p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xmltsp tlp p2e sp vss sg13_lv_nmos w=2u l=0.13u
xmltsn tln p2e sn vss sg13_lv_nmos w=2u l=0.13u

* half-size dummies on the summing nodes take back the early switches' channel charge
xmdp sp p2eb sp vss sg13_lv_nmos w=5u l=0.13u
xmdn sn p2eb sn vss sg13_lv_nmos w=5u l=0.13u

.ends int1_net
