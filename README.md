# opaleap

opaleap is a channel-select low-pass hard macro for one I or Q path of a low-IF
receiver on IHP SG13G2. It is a fully differential third-order switched-capacitor
leapfrog (LDI) ladder derived from a doubly terminated Butterworth prototype, with a
500 kHz cutoff, clocked at 10 MHz from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C).
A 6-bit charge-injection DAC trims the output offset. Every device is a kit device
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh), and nothing ideal sits in or between
the blocks.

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
| vref | in | 0.6 V reference, the output common mode |
| t0 to t5 | in | static trim code, offset binary: the output moves by (code - 31.5) LSB |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |

## Set-up

    make run       # draws and extracts int1, then the response bench at tt with its steps shown
    make test      # draws and extracts int1, unit tests, rule measurement, the whole sign-off
    make crossings # each block's shortest bench at the six crossings of the ranges (outside CI)
    make drift     # the trim bench with the drift transients of the stretch row (outside CI)
    make records   # the model's response, gain spread over 300 capacitor samples and trim transfer
    make datasheet # the datasheet's plots, from response and noise runs at the three corners

Every bench simulates int1 from its extraction, so ``make run`` first draws and extracts int1
(``make extract``), then runs the response bench at tt into build/run/response_tt, prints
its steps while it runs and its figures at the end (about 6 minutes).

The production trim procedure runs against a tester through `opaleap.trim`, and from the
command line against a simulated or a recorded device:

    python3 -m opaleap.trim --offset-mv 4.2
    python3 -m opaleap.trim --recorded tests/cases/trim_recorded.csv

`signoff` is a tool the project needs: it is installed on the project's machines
(`signoff help`) and judges every figure against the locked limits in
signoff/opaleap.limits.toml and signoff/int1.limits.toml. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending with its reason. ngspice 45 with the kit's
OSDI models, Magic and netgen (through signoff), KLayout's Python module, Python 3 with
NumPy, matplotlib and pytest, and make are needed as well. `.ci/run` installs what is missing and
runs `make test`, then prints signoff/pending, its wall time and its CPU time.

RESULTS_PLACEHOLDER

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block (ota, int1, int2, int3, bias, clkgen, trimdac) and the top level opaleap.spice; ladder_caps.py writes ladder_caps.txt |
| layout/ | the script that draws int1 from the kit's PCells, the merge of its extraction for simulation, the project's own LU.b and wide-metal spacing measurement, the PNG writer |
| bench/ | every testbench: plain ngspice decks with one shared fixture (fixture.sp), and the command benches (response, trim, stability, noise) with the in-place fixture (inplace.py) and block runs that give the model its parameters |
| opaleap/ | product code: measurements, ladder synthesis, the ladder model (model.py) and the production trim procedure (trim.py) |
| signoff/ | sign-off configurations (opaleap.toml of kind models, int1.toml of kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| doc/ | datasheet, design review, design notes, the datasheet's plots (written by make datasheet) and the drawn int1 (int1_layout.png, written by make layout-png) |
| tests/ | unit tests; tests/cases holds their input files and tests/faults the planted faults |
