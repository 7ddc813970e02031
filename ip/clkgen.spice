* gates, sized by each instance
.subckt clkgen_inv a y vdd vss wn=1u wp=2u l=0.13u ngn=1 ngp=1
xmn y a vss vss sg13_lv_nmos w={wn} l={l} ng={ngn} $ from the instance
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng={ngp} $ from the instance
.ends

.subckt clkgen_nor a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=1u l=0.13u $ small fanout into the delay line
xmnb y b vss vss sg13_lv_nmos w=1u l=0.13u $ small fanout into the delay line
xmpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u $ two in series, 4x the nmos for balanced edges
xmpb y b mid vdd sg13_lv_pmos w=4u l=0.13u $ two in series, 4x the nmos for balanced edges
.ends

.subckt clkgen_nand a b y vdd vss
xmna y a mid vss sg13_lv_nmos w=2u l=0.13u $ two in series, twice the unit
xmnb mid b vss vss sg13_lv_nmos w=2u l=0.13u $ two in series, twice the unit
xmpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u $ unit pmos
xmpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u $ unit pmos
.ends

* always-on pass gate with the delay of one unit inverter
.subckt clkgen_pass a y vdd vss
xmn a vdd y vss sg13_lv_nmos w=1u l=0.13u $ matches the unit inverter in the true path
xmp a vss y vdd sg13_lv_pmos w=2u l=0.13u $ matches the unit inverter in the true path
.ends

* non-inverting delay of four long-channel inverters
.subckt clkgen_delay a y vdd vss l=0.5u
xi1 a n1 vdd vss clkgen_inv wn=0.5u wp=1u l={l} $ length sets the delay
xi2 n1 n2 vdd vss clkgen_inv wn=0.5u wp=1u l={l} $ length sets the delay
xi3 n2 n3 vdd vss clkgen_inv wn=0.5u wp=1u l={l} $ length sets the delay
xi4 n3 y vdd vss clkgen_inv wn=0.5u wp=1u l={l} $ length sets the delay
.ends

* line and complement from one inverted input
.subckt clkgen_driver xb q qb vdd vss wn2=4u wp2=8u wn3=20u wp3=40u ngn3=4 ngp3=8
xi1 xb t1 vdd vss clkgen_inv wn=1u wp=2u $ unit, one inversion against the pass gate
xpass xb c1 vdd vss clkgen_pass $ keeps both paths at three stages
xi2 t1 t2 vdd vss clkgen_inv wn={wn2} wp={wp2} $ fanout about 4 to the last stage
xc2 c1 c2 vdd vss clkgen_inv wn={wn2} wp={wp2} $ same as the true path

* weak cross-coupled pair pulls the two paths into step before the last stage
xk1 t2 c2 vdd vss clkgen_inv wn=0.5u wp=1u $ a quarter of the stage it couples
xk2 c2 t2 vdd vss clkgen_inv wn=0.5u wp=1u $ a quarter of the stage it couples

xi3 t2 q vdd vss clkgen_inv wn={wn3} wp={wp3} ngn={ngn3} ngp={ngp3} $ sized for the line load
xc3 c2 qb vdd vss clkgen_inv wn={wn3} wp={wp3} ngn={ngn3} ngp={ngp3} $ sized for the line load
.ends

.subckt clkgen clk p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss

* clock input
xin1 clk clkn vdd vss clkgen_inv wn=1u wp=2u $ unit, light load on the clock pin
xin2 clkn clkp vdd vss clkgen_inv wn=1u wp=2u $ unit

* non-overlap latch
* each nor waits for the other phase's own loaded line, so a slow line stretches the gap instead
* of closing it
xnor1 clkn p2 a1 vdd vss clkgen_nor
xnor2 clkp p1 a2 vdd vss clkgen_nor

* non-overlap delay
xgap1 a1 d1 vdd vss clkgen_delay l=0.56u $ clkgen bench gap 1.22 ns at fast_hot, widest 3.24 ns at slow_cold
xgap2 a2 d2 vdd vss clkgen_delay l=0.56u $ as xgap1

* late phase held after the early one falls
xhold1 d1 g1 vdd vss clkgen_delay l=0.55u $ clkgen bench lead margin 0.25 ns at fast_hot
xhold2 d2 g2 vdd vss clkgen_delay l=0.55u $ as xhold1
xlate1 d1 g1 l1b vdd vss clkgen_nor
xlate2 d2 g2 l2b vdd vss clkgen_nor

* early phase rises only once the late line is up
xearly1 d1 p1 e1b vdd vss clkgen_nand
xearly2 d2 p2 e2b vdd vss clkgen_nand

* line drivers
xdrive1 l1b p1 p1b vdd vss clkgen_driver $ 20u/40u last stage for 140 um of 1 um gates and 0.2 pF
xdrive2 l2b p2 p2b vdd vss clkgen_driver $ as xdrive1
xdrive1e e1b p1e p1eb vdd vss clkgen_driver wn2=1u wp2=2u wn3=5u wp3=10u ngn3=1 ngp3=2 $ lighter early loads
xdrive2e e2b p2e p2eb vdd vss clkgen_driver wn2=1u wp2=2u wn3=5u wp3=10u ngn3=1 ngp3=2 $ as xdrive1e

.ends
