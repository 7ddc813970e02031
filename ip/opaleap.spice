* opaleap: third-order switched-capacitor leapfrog low-pass, one i or q path
* trim code t5..t0 is offset binary, the output moves by (code - 31.5) lsb
* wide2 and wide3 cut int2's and int3's added capacitors out for the 1 MHz mode; the mode logic
* (ip/opaleap_top.spice) drives them, clocked by the p1 and p2 lines brought out here

.subckt opaleap inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 wide2 wide3 p1 p2 vdd vss

* phases and bias
xclk clk p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss clkgen
xbias ibias vref ib1 ib2 ib3 vcmi vdd vss bias

* ladder, sign inversions are made by the branch wiring inside each integrator
xi1 inp inn v2p v2n sp sn v1p v1n vref vcmi ib1 p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int1
xi2 v1p v1n outp outn v2p v2n vref vcmi wide2 ib2 p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int2
xi3 v2p v2n outp outn vref vcmi wide3 ib3 p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss int3

* offset trim into the first summing nodes
xdac t0 t1 t2 t3 t4 t5 sp sn vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss trimdac

* phase line wiring across the macro
xcw1 p1 vss cparasitic c=200f
xcw2 p2 vss cparasitic c=200f
xcw1b p1b vss cparasitic c=200f
xcw2b p2b vss cparasitic c=200f
xcw1e p1e vss cparasitic c=100f
xcw2e p2e vss cparasitic c=100f
xcw1eb p1eb vss cparasitic c=50f
xcw2eb p2eb vss cparasitic c=50f
xcwv1 v1p vss cparasitic c=40f
xcwv1n v1n vss cparasitic c=40f
xcwv2 v2p vss cparasitic c=60f
xcwv2n v2n vss cparasitic c=60f
.ends opaleap
