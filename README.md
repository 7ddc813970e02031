# opaleap

opaleap is a channel-select low-pass hard macro for one I or Q path of a low-IF
receiver on IHP SG13G2. It is a fully differential third-order switched-capacitor
leapfrog (LDI) ladder derived from a doubly terminated Butterworth prototype, with a
500 kHz cutoff, clocked at 10 MHz from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C).
A 6-bit charge-injection DAC trims the output offset. A static mode pin selects a second
channel with a 1 MHz cutoff, by cutting part of int2's and int3's integrating capacitors
out; a small synchronous block of logic (rtl/mode_ctrl.sv) changes those switches only
while their integrator holds. Every device is a kit device (sg13_lv_nmos, sg13_lv_pmos,
cap_cmim, rhigh, and the kit's standard cells for the logic), and nothing ideal sits in or
between the blocks.

```
                 +----------------- V2 (cross-wired) ----------------+
                 v                                                   |
 inp,inn ---> [int1]  C1, Rs damping --V1--> [int2]  L2 --V2---+--> [int3]  C3, RL damping ---> outp,outn
 1 kOhm          ^  sp,sn                       ^               |                   |          2 pF sampling load
                 |                              +---------------+---- V3 -----------+
             [trimdac] <-- t5..t0, vref

 clk ---------> [clkgen] --> p1 p1e p2 p2e and their complements, to every switch
 ibias, vref -> [bias] -----> ib1 ib2 ib3 (cascoded sinks), vcmi (low virtual ground)
```

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, 0.6 V common mode, from a 1 kOhm source a side |
| outp, outn | out | differential output, read at the end of p2 into a 2 pF sampling load a side |
| clk | in | 10 MHz clock, p1 follows its high half |
| ibias | in | 10 uA bias current into the pin |
| vref | in | 0.6 V reference and output common mode, to be driven from a low-impedance source (doc/datasheet.rst, Operating conditions) |
| t0 to t5 | in | static trim code, offset binary: the output moves by (code - 31.5) LSB |
| mode | in | channel: 0 for 500 kHz, 1 for 1 MHz; static, asynchronous to clk |
| rst_n | in | active-low asynchronous reset of the mode logic, which selects the 500 kHz channel |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |

The ports are those of opaleap_top (ip/opaleap_top.spice), the filter opaleap with its mode
logic. Static benches drive the filter's two mode controls (wide2, wide3) at the levels
that the logic holds between changes; bench/mode_change.sp runs opaleap_top itself.

## Set-up

    make run       # draws and extracts int1, then the response bench at tt with its steps shown
    make test      # draws and extracts int1, unit tests, rule measurement, the whole sign-off
    make crossings # each block's shortest bench at the six crossings, and doc/crossings_table.rst (outside CI)
    make drift     # the trim bench with the drift transients of the stretch row (outside CI)
    make records   # the model's response, gain spread over 300 capacitor samples and trim transfer
    make datasheet # the datasheet's plots, from response (both modes), noise and power runs at the three corners
    make linearity # HD3 against tone amplitude at the three corners, for the datasheet (outside CI)
    make logic     # the mode logic's testbench and reset test in Icarus (iverilog -g2012)
    make flow      # the mode logic through the stock OpenROAD flow (ORFS, ihp-sg13g2), into build/flow
    make mode-spice # ip/mode_ctrl.spice, the logic's synthesised netlist in the kit's cells, from the flow

Every bench simulates int1 from its extraction, so ``make run`` first draws and extracts int1
(``make extract``), then runs the response bench at tt into build/run/response_tt, prints
its steps while it runs and its figures at the end (about 6 minutes).

The production trim procedure runs against a tester through `opaleap.trim`, and from the
command line against a simulated or a recorded device:

    python3 -m opaleap.trim --offset-mv 4.2
    python3 -m opaleap.trim --recorded tests/cases/trim_recorded.csv

It exits 0 for a trimmed part, 1 for a failed part (with its reason), 2 for a usage error
and 3 for input that can't be used; `--help` describes the recording.

`signoff` is a tool the project needs: it is installed on the project's machines
(`signoff help`) and judges every figure against the locked limits in
signoff/opaleap.limits.toml and signoff/int1.limits.toml. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending with its reason. ngspice 45 with the kit's
OSDI models, Magic and netgen (through signoff), KLayout's Python module, Python 3 with
NumPy, matplotlib and pytest, Icarus Verilog 13, Yosys, OpenROAD and the OpenROAD flow
scripts at $FLOW_HOME (platform ihp-sg13g2), and make are needed as well. The flow's own
`make lvs` is not used, because it fails as installed. `.ci/run` installs what is missing and
runs `make test`, then prints signoff/pending, its wall time and its CPU time.

## Results

int1 is drawn (doc/int1_layout.png) by layout/int1.py from the kit's PCells, with zero
DRC errors and an LVS match. Its own drawn area is 192,824 um2. It is the only block drawn
yet, so that figure is int1's alone and not the filter's; the 1 MHz mode leaves int1
unchanged. The source column says where each figure comes from: "extracted" is a transistor
simulation of the whole filter with int1 from its C-only extraction (Magic's, with parallel
fingers and capacitor units merged) and every other block as its schematic with the kit's
junction areas and estimated wire loads; "model" is opaleap/model.py, built from the
capacitors of that netlist and from each OTA's gain, crossover, slew rate and noise measured
in place at the same corner; "schematic" is a block's own bench. The figures come from runs
of 2026-12-25 on the filter netlist of commit 7ed6761 (later commits change it only by
bringing p2 out as a port): `make -j2 datasheet` (response, response_1m, noise and power),
the distortion, distortion_1m, start-up, stability, clock, mode change, int1 loop and OTA
benches at commit 4d19990 (the OTA bench with 8 samples), and the trim bench with its 1 MHz
run (20 samples) at commit 4d19990. The drift figure is from `make drift` at
commit d500bab, before the mode switches. doc/datasheet.rst names the run of each figure and
has the full tables and plots.

| figure | limit | source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain at 500 kHz rel. 100 kHz | -3.5 to -2.5 dB | extracted | -3.07 | -3.15 | -3.06 |
| attenuation at 1.5 MHz rel. 100 kHz | at least 26 dB | extracted | 28.07 | 28.21 | 28.02 |
| 1 MHz mode: gain at 1 MHz rel. 200 kHz | -3.5 to -2.5 dB | extracted | -3.06 | -3.17 | -3.03 |
| 1 MHz mode: attenuation at 3 MHz rel. 200 kHz | at least 26 dB | extracted | 29.26 | 29.47 | 29.22 |
| HD3, 0.4 Vppd at 200 kHz | at most -50 dBc (stretch -60) | extracted | -95.2 | -65.8 | -80.1 |
| 1 MHz mode: HD3, 0.4 Vppd at 400 kHz | at most -50 dBc | extracted | -90.1 | -65.3 | -83.2 |
| input-referred noise, 1 kHz to 500 kHz | at most 150 uVrms | model | 97.7 | 91.6 | 110.7 |
| of it kT/C, OTA white, OTA flicker | | model | 55.4, 72.5, 35.1 | 48.9, 70.1, 32.9 | 63.3, 81.9, 39.1 |
| 1 MHz mode: noise, 1 kHz to 1 MHz | | model | 154.5 | 141.3 | 177.5 |
| supply power, clock running (500 kHz mode; 1 MHz mode 3.28 at tt) | at most 4 mW at tt | extracted | 3.28 | 2.82 | 3.77 |
| mode change, output within 1 % of its new tone | at most 4 us | extracted | 2.50 | 2.50 | 2.50 |
| mode switch edges in an integrating phase | 0 | extracted | 0 of 12 | 0 of 12 | 0 of 12 |
| trimmed offset, 20 samples | at most 1.5 mV | extracted | 0.025 to 0.460 | | |
| 1 MHz mode: trimmed offset at the same code, 20 samples | at most 1.5 mV | extracted | 0.018 to 0.410 | | |
| trim LSB, 20 samples | at most 1.0 mV | extracted | 0.973 to 0.975 | | |
| trim reach, 20 samples | at least 30 mV | extracted | 30.64 to 30.72 | | |
| headroom of the untrimmed offset, 20 samples | at least 0 mV | extracted | 27.6 to 30.7 | | |
| 31 to 32 carry step, 20 samples | 0.5 to 1.5 LSB | extracted | 0.83 to 1.07 | | |
| smallest integrator loop phase margin, both modes | at least 60 deg | extracted | 94.5 | 102.8 | 90.3 |
| smallest CMFB loop phase margin, both modes | at least 45 deg | extracted | 84.8 | 85.0 | 85.1 |
| int1 alone, loop phase margin | at least 60 deg | extracted | 99.2 | 90.1 | 91.3 |
| start-up to output common mode within 10 mV | at most 20 us | extracted | 0.90 | 1.80 | 0.88 |
| lowest OTA open-loop gain | at least 60 dB | schematic (OTA bench) | 70.7 | 67.2 | 70.1 |
| int1's step, 0.1 % settling | at most 40 ns | schematic (OTA bench) | 27.7 | 30.4 | 30.5 |
| OTA output common-mode error, worst of 8 samples | at most 5 mV | schematic (OTA bench) | 4.49 | 3.68 | 4.41 |
| trimmed offset over supply and temperature, 20 samples (stretch, make drift at d500bab) | at most 3 mV | extracted | 0.139 to 1.068 | | |
| model against transistors, gain at 500 kHz | at most 0.3 dB | model and extracted | 0.023 | 0.092 | 0.002 |
| model against transistors, gain at 1 MHz | at most 0.3 dB | model and extracted | 0.039 | 0.149 | 0.004 |

The mode logic (three flip-flops) passes its Icarus testbench with 0 failures and its reset
test with 0 unknown outputs, and the stock OpenROAD flow routes it with no violation, 43.23 ns
of setup slack at the slow corner and 0.116 ns of hold slack at the fast corner.

The same filter netlist held all 150 rows of the project and of the specification, both
modes included, at six crossings of the ranges (ff, 85 C, 1.08 V; ss, -20 C, 1.32 V; ss,
85 C, 1.08 V with wcs passives among them) in `make -j3 crossings` at commit 7ed6761, with at
least 0.243 dB of gain margin, as the table that make crossings writes
(doc/crossings_table.rst) records. The mode change bench, run by hand at two crossings,
held at ff, 85 C, 1.08 V but not at ss, -20 C, 1.32 V, where its run stops on a time step
or its logic's flip-flop glitches (doc/design_notes.rst, Mode change). That, and what is
not run in CI (the drift run of make drift), is listed with its reason in signoff/pending.

One unit test is a listed miss, kept in and marked as an expected failure:
tests/test_trim.py::test_step_response_is_short_after_20_periods expected the ladder's
step response to be still short of its final value 20 periods after a step, but the
response overshoots by 8.3 % and reads 2.7 % high there (doc/design_notes.rst, Trim
procedure).

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block (ota, int1, int2, int3, bias, clkgen, trimdac), the filter opaleap.spice and the macro with its logic opaleap_top.spice; mode_ctrl.spice is generated by flow/spice.py; ladder_caps.py writes ladder_caps.txt |
| rtl/ | the mode logic (mode_ctrl.sv) and its Icarus testbench and reset test |
| flow/ | the stock OpenROAD flow's configuration, SDC and script for the mode logic, the reader of its reports, and the writer of ip/mode_ctrl.spice |
| layout/ | the script that draws int1 from the kit's PCells, the merge of its extraction for simulation, the project's own LU.b and wide-metal spacing measurement, the PNG writer |
| bench/ | every testbench: plain ngspice decks with one shared fixture (fixture.sp) and the mode change deck, and the command benches (response in both modes, trim, stability, noise, logic) with the in-place fixture (inplace.py) and block runs that give the model its parameters |
| opaleap/ | product code: measurements, ladder synthesis, the ladder model (model.py) and the production trim procedure (trim.py) |
| signoff/ | sign-off configurations (opaleap.toml of kind models, int1.toml of kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI, and the writer of its table (doc/crossings_table.rst) |
| doc/ | datasheet, design review, design notes, the datasheet's plots (written by make datasheet), the linearity table and plot with their writer (make linearity), the crossings table and the drawn int1 (int1_layout.png, written by make layout-png) |
| tests/ | unit tests; tests/cases holds their input files and tests/faults the planted faults |
