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

## Results

RESULTS_TABLE

## Set-up

    make run     # response bench at the typical corner, prints its figures
    make test    # unit tests, then the whole sign-off run

`signoff` is a tool the project needs: it is installed on the project's machines
(`signoff help`) and judges every figure against the locked limits in
signoff/opaleap.limits.toml. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending with its reason. ngspice 45 with the kit's OSDI models, Python 3 with
NumPy and pytest, and make are needed as well. `.ci/run` installs what is missing and
runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block (ota, int1, int2, int3, bias, clkgen, trimdac) and the top level opaleap.spice; ladder_caps.py writes ladder_caps.txt |
| bench/ | plain ngspice testbenches |
| opaleap/ | product code: measurements, ladder synthesis, the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | unit tests of the product code |
