* flat int1 in the names of the extraction, one device of each kind that the noise split places
.subckt int1 vip vin fbp fbn sp sn v1p v1n vref vcmi ib p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss
Cw0 fbn fbp 2.07055e-14
Xmerged0 vref p2 xnet_bip vss sg13_lv_nmos w=3.84e-05 l=1e-06 ng=10 ad=7.872e-12 as=7.872e-12 pd=4.634e-05 ps=4.634e-05 pre_layout=0
Xmerged1 sp p2eb sp vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=3 ad=2.88e-12 as=1.02908e-11 pd=1.744e-05 ps=0.00013096 pre_layout=0
Xmerged2 sp v1p cap_cmim w=0.00256681109 l=3.16890741e-06
Xmerged3 ib ib vdd vdd sg13_lv_pmos w=9.6e-06 l=5e-07 ng=3 ad=2.304e-12 as=2.304e-12 pd=1.424e-05 ps=1.424e-05 pre_layout=0
Xmerged4 xota_xcore_fp sp xota_xcore_tail xota_xcore_tail sg13_lv_pmos w=0.000192 l=5e-07 ng=48 ad=6.528e-11 as=6.528e-11 pd=0.00041664 ps=0.00041664 pre_layout=0
Xmerged5 v1p p2 xota_xcmfb_bp vss sg13_lv_nmos w=4.8e-06 l=1e-06 ng=3 ad=1.152e-12 as=1.152e-12 pd=7.84e-06 ps=7.84e-06 pre_layout=0
Xmerged6 xota_cmc v1p cap_cmim w=1.862e-05 l=1.862e-05
Xmerged7 vdd vdd vdd vdd sg13_lv_pmos w=1.968e-05 l=5e-07 ng=4 ad=6.6912e-12 as=7.4152e-10 pd=4.208e-05 ps=0.00251262 pre_layout=0
Xmerged8 vss vss cap_cmim w=0.003339072 l=3.16800285e-06
.ends int1
