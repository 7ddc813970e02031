* gates, sized by each instance
.subckt clkgen_inv a y vdd vss wn=1u wp=2u ng=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng} $ from the instance
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng} $ from the instance
.ends

.subckt clkgen_nand a b y vdd vss wn=2u wp=2u
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u $ from the instance, two in series
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u $ from the instance, two in series
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ from the instance
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ from the instance
.ends

.subckt clkgen_nor a b y vdd vss wn=1u wp=4u
xmna y a vss vss sg13_lv_nmos w={wn} l=0.13u $ from the instance
xmnb y b vss vss sg13_lv_nmos w={wn} l=0.13u $ from the instance
xmpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ from the instance, two in series
xmpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u $ from the instance, two in series
.ends

* always-on transmission gate, a non-inverting delay of about one inverter
.subckt clkgen_pass a y vdd vss
xmn a vdd y vss sg13_lv_nmos w=2u l=0.13u $ matches the inverter beside it into four gates
xmp a vss y vdd sg13_lv_pmos w=4u l=0.13u $ matches the inverter beside it into four gates
.ends

.subckt clkgen clk p1 p1e p2 p2e p1b p1eb p2b p2eb vdd vss

* clock input
xin1 clk clkb vdd vss clkgen_inv wn=1u wp=2u $ unit, light load on the clock pin
xin2 clkb clkt vdd vss clkgen_inv wn=2u wp=4u $ drives four gates and both delay resistors
xin3 clkb clkbd vdd vss clkgen_pass $ brings clkb into step with clkt

* lead delay
* Both delays run from clkt side by side, so the gap is the difference of two RC delays of the
* same kit devices and only one sensing inverter sits in the longest path.
xrlead clkt leadrc vss rppd w=0.5u l=19u $ about 10 kohm, far above the driver's on resistance
xclead leadrc vss cap_cmim w=5u l=5u $ clkgen bench lead margin 0.16 ns at fast_hot
xlead1 leadrc leadb vdd vss clkgen_inv wn=6u wp=12u $ wide, so the slow ramp is sensed with little delay at slow_cold
xlead2 leadb lead vdd vss clkgen_inv wn=2u wp=4u $ drives four gates
xlead3 leadb leadbd vdd vss clkgen_pass $ brings leadb into step with lead

* gap delay
xrgap clkt gaprc vss rppd w=0.5u l=19u $ as xrlead
xcgap gaprc vss cap_cmim w=13.4u l=13.4u $ clkgen bench gap 1.25 ns at fast_hot, widest 3.60 ns at slow_cold
xgap1 gaprc gapb vdd vss clkgen_inv wn=6u wp=12u $ as xlead1
xgap2 gapb gap vdd vss clkgen_inv wn=2u wp=4u $ drives four gates
xgap3 gapb gapbd vdd vss clkgen_pass $ brings gapb into step with gap

* phase gates
* Each line and its complement come from dual gates on inputs in step, so both take two stages.
xg1 lead gap p1n vdd vss clkgen_nand wn=8u wp=8u $ fanout about 3 into the line driver
xg1b leadbd gapbd p1bn vdd vss clkgen_nor wn=4u wp=16u $ fanout about 3 into the line driver
xg2 leadbd gapbd p2n vdd vss clkgen_nand wn=8u wp=8u $ as xg1
xg2b lead gap p2bn vdd vss clkgen_nor wn=4u wp=16u $ as xg1b
xg1e clkt gap p1en vdd vss clkgen_nand $ unit, light early driver
xg1eb clkbd gapbd p1ebn vdd vss clkgen_nor $ unit, light early driver
xg2e clkbd gapbd p2en vdd vss clkgen_nand $ unit, light early driver
xg2eb clkt gap p2ebn vdd vss clkgen_nor $ unit, light early driver

* line drivers
xd1 p1n p1 vdd vss clkgen_inv wn=16u wp=32u ng=8 $ 384 to 408 um of 1 um gates and 0.48 pF
xd1b p1bn p1b vdd vss clkgen_inv wn=18u wp=28u ng=8 $ the pmos load falls slower, so the nmos is wider
xd2 p2n p2 vdd vss clkgen_inv wn=16u wp=32u ng=8 $ as xd1
xd2b p2bn p2b vdd vss clkgen_inv wn=18u wp=28u ng=8 $ as xd1b
xd1e p1en p1e vdd vss clkgen_inv wn=6u wp=12u ng=4 $ 88 um of short gates and 0.24 pF
xd1eb p1ebn p1eb vdd vss clkgen_inv wn=4u wp=8u ng=2 $ 14 to 34 um of gates and 0.12 pF
xd2e p2en p2e vdd vss clkgen_inv wn=6u wp=12u ng=4 $ as xd1e
xd2eb p2ebn p2eb vdd vss clkgen_inv wn=4u wp=8u ng=2 $ as xd1eb

.ends
