* opaleap with its mode logic: mode = 0 selects the 500 kHz channel, 1 the 1 MHz channel
* the logic is the synthesised netlist of rtl/mode_ctrl.sv in the kit's standard cells

.subckt opaleap_top inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 mode rst_n vdd vss
xfilter inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 wide2 wide3 p1 p2 vdd vss opaleap
xlogic p1 p2 rst_n mode wide3 wide2 vdd vss mode_ctrl
.ends opaleap_top
