* bias: cascoded nmos sinks for the three otas and the low virtual ground vcmi
* ib1 sinks 30 uA, because at 23.3 uA int1's step took 46 ns at ss, 85 C, 1.08 V against 40;
* ib3 sinks 23.3 uA for the settling of int3 with the 2 pF load; ib2 sinks 16.7 uA, because at
* 10 uA int2 left HD3 at -54.8 dBc (ss, -20 C, 1.32 V, wcs)

.subckt bias ibias vref ib1 ib2 ib3 vcmi vdd vss

* reference stack, 3 units of 3.33 uA, gate of the mirror taken from the top
xmr1 xr ibias vss vss sg13_lv_nmos w=4u l=2u
xmr2 xr ibias vss vss sg13_lv_nmos w=4u l=2u
xmr3 xr ibias vss vss sg13_lv_nmos w=4u l=2u
xmcr1 ibias vcas xr vss sg13_lv_nmos w=4u l=1u
xmcr2 ibias vcas xr vss sg13_lv_nmos w=4u l=1u
xmcr3 ibias vcas xr vss sg13_lv_nmos w=4u l=1u

* cascode gate, 1.7 uA copied into a quarter-size diode for vgs plus two vdsat
* the copy has no cascode so that the loop starts by itself from vcas = 0
xmk1 pk ibias vss vss sg13_lv_nmos w=2u l=2u
xmpk1 pk pk vdd vdd sg13_lv_pmos w=2u l=2u
xmpk2 vcas pk vdd vdd sg13_lv_pmos w=2u l=2u
xmb vcas vcas vss vss sg13_lv_nmos w=1u l=4u

* ib1, 30 uA from nine units
xm11 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm12 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm13 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm14 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm15 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm16 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm17 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm18 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xm19 x1 ibias vss vss sg13_lv_nmos w=4u l=2u
xmc11 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc12 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc13 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc14 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc15 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc16 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc17 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc18 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
xmc19 ib1 vcas x1 vss sg13_lv_nmos w=4u l=1u
* ib2, 16.7 uA from five units
xm21 x2 ibias vss vss sg13_lv_nmos w=4u l=2u
xm22 x2 ibias vss vss sg13_lv_nmos w=4u l=2u
xm23 x2 ibias vss vss sg13_lv_nmos w=4u l=2u
xm24 x2 ibias vss vss sg13_lv_nmos w=4u l=2u
xm25 x2 ibias vss vss sg13_lv_nmos w=4u l=2u
xmc21 ib2 vcas x2 vss sg13_lv_nmos w=4u l=1u
xmc22 ib2 vcas x2 vss sg13_lv_nmos w=4u l=1u
xmc23 ib2 vcas x2 vss sg13_lv_nmos w=4u l=1u
xmc24 ib2 vcas x2 vss sg13_lv_nmos w=4u l=1u
xmc25 ib2 vcas x2 vss sg13_lv_nmos w=4u l=1u
* ib3, 23.3 uA from seven units
xm31 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm32 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm33 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm34 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm35 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm36 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xm37 x3 ibias vss vss sg13_lv_nmos w=4u l=2u
xmc31 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc32 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc33 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc34 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc35 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc36 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
xmc37 ib3 vcas x3 vss sg13_lv_nmos w=4u l=1u
* vcmi = vref / 3 from one rhigh unit, 40 kohm each, 5 uA from vref
xr1 vref na vss rhigh w=1u l=29u
xr2 na vcmi vss rhigh w=1u l=29u
xr3 vcmi vss vss rhigh w=1u l=29u
* 9.6 pF holds vcmi against the switch charge of every reset
xcd vcmi vss cap_cmim w=79.9u l=79.9u $ 9.6 pF
xcwv vcmi vss cparasitic c=40f
.ends bias
