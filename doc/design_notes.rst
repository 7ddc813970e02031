Design notes
============

Each design failure met while building opaleap is kept here with its cause and fix,
together with the measurements that set sizes and run lengths.

Switch length (sweep at ss, -20 C, 1.08 V)
------------------------------------------

A DC sweep of transmission-gate conductance over 0.35 to 0.85 V was run on the kit's
mos_ss models at -20 C and 1.08 V, with 1 um of NMOS and 1 um of PMOS width, and the
threshold voltages were read from the same operating points. The smallest overdrive of
the better device over the sweep is the figure of merit, because a gate with neither
device above threshold settles slowly and nonlinearly.

.. list-table::
   :header-rows: 1

   * - L (um)
     - worst overdrive (mV)
     - at (V)
     - conductance at 0.55 V (uS per um)
     - lowest conductance (uS per um)
   * - 0.13
     - below 0
     - 0.55
     - 8.4
     - 4
   * - 0.3
     - 51
     - 0.53
     - 61
     - 40
   * - 0.5
     - 80
     - 0.55
     - 72
     - 38
   * - 0.7
     - 91
     - 0.55
     -
     -
   * - 1.0
     - 102
     - 0.56
     - 57
     - 29
   * - 2.0
     - 119
     - 0.57
     -
     -

L = 1 um is the shortest length that keeps one device at least 100 mV above threshold
over the whole swing, so every transmission gate at the signal common mode uses it. The
input gate of int1 was first 20 um a side behind a 2 pF input capacitor. Since the
capacitor scale it is 48 um a side behind 4.8 pF, about 10 um a pF. At its lowest
conductance in make crossings (1331 uS, ss, -20 C, 1.08 V, bcs) the input branch settles
behind the 1 kohm source with an 8.4 ns time constant, more than five of them within the
phase. The switch bench keeps
the conductance of that gate at 0.55 V, and its lowest value over the swing, as figures at
every corner.

Ladder synthesis
----------------

ip/ladder_caps.py sizes the capacitors from the z-domain network in opaleap/ladder.py.
Each termination is split in half between the integrating phase and the other phase,
which gives -2.85 dB at 500 kHz before recentring. Every coefficient is then scaled by
0.978 to put the ideal response at -3.15 dB (28.1 dB at 1.5 MHz). The network was run
once in ngspice with the transistor switch and capacitor networks of int1, int2 and
int3, ideal amplifiers and ideal phases, and gave -3.161 dB and 28.15 dB against the
model's -3.150 dB and 28.14 dB, which confirms the branch signs and phases.

Trim DAC
--------

The bridge node first dipped to 0.013 V in the gap after p2 falls. Channel charge from
0.5 um wide NMOS halves of the bottom-plate switches was dumped onto the released plates
and coupled into the bridge. Narrowing that NMOS to 0.15 um (L = 1 um) raised the
minimum to 0.12 to 0.13 V at every corner.

A bridge sized from the cap areas alone gave a 31 to 32 step of 1.057 LSB, because the
low section was 0.8 % weak. Sizing it to (8 units plus the 1.95 fF node parasitic) / 7
brought the step to 1.003 LSB at tt. One percent of bridge weight moves the step by
about 7 % of an LSB, so the bridge must be sized again from the extracted parasitic once
the DAC is drawn.

Simulation time
---------------

The first whole netlist (about 240 PSP transistors) was timed at the typical corner in
a 14 us response transient. With the first clock generator it ran at 120 s per
simulated us with gear integration and reltol = 1e-4, and at 72 s/us with reltol =
1e-3. The same netlist with ideal phase sources ran about five times faster, so the
clock generator set the cost. Every sequential transition inside it (each stage of its
delay chains, keepers and equalising gates) forces a burst of small steps on the whole
circuit. The clock generator was redrawn with two RC delays and two-stage drivers (66
transistors instead of about 124), which cut the whole filter to 90 s/us at reltol =
1e-4 with gear. Trapezoidal integration at reltol = 1e-3 then gave 26 s/us (3 us runs
at typical, one at a time with three others on the machine). Its sampled output
differed from a gear run with a 1 ns step limit by 21 uV on a 17 mV signal, while gear
with a 10 ns limit differed by 215 uV, so the project runs trapezoidal integration at
reltol = 1e-3 with a 10 ns step limit in the long benches.

Bench lengths follow from this figure. The response and distortion benches discard
the first 5 us (bias and CMFB start-up from a set state, and the ladder's own
transient) and take 100 end-of-p2 samples (10 us), so they cost about 7 minutes of one
core each. The trim bench spends about 25 us a mismatch sample in its code transients
and 20 us more in the two drift runs.

Operating point
---------------

The DC operating point of the whole filter does not converge, because the summing
nodes, sampling plates and CMFB caps have no DC path, and ngspice then falls back to a
transient operating point that fails with 'timestep too small'. Every bench of the
whole filter therefore starts with uic from a set state: every node at 0 V but the
integrator outputs, which start at vref. The bias, the clock generator and the CMFB
start by themselves within about 1 us.

Output common mode
------------------

The Castello CMFB holds the output common mode at vcm plus the difference between the
control voltage that the PMOS loads need and the reference vbref. The start-up row
needs every output within 10 mV of vref, and the record of attempts in place (start-up
bench, end-of-p2 samples, tt, slow_cold and fast_hot) is:

.. list-table::
   :header-rows: 1

   * - reference
     - output common mode error (mV), tt / slow_cold / fast_hot
   * - PMOS diode 4.6 um (first cut)
     - +11 at tt (first clock generator)
   * - PMOS diode 5.2 um
     - -19 at tt
   * - PMOS diode 4.7 um
     - -8 / -20 / +7
   * - tenth-size load and cascode in a cascode diode, 4 um
     - +19 / +5 / +33
   * - the same, with a regulated sink reference, 4 um
     - +7.5 / +7.7 / +7.5
   * - the same, 4.3 um
     - -15 / -15 / -16
   * - the same, 4.1 um
     - -10.3 / -10.0 / -10.5

The spread over the corners came from the folding sinks, not from the load replica.
The boosters of the regulated cascodes hold the folding nodes at about 0.19 V, where
the 80 um sinks are close to triode, while their reference diode sat at a full gate
voltage, so the sink current, and with it the load current that vbref has to match,
moved from corner to corner (cmc sat 30 mV above vbref at fast_hot). The sink
reference is now a twentieth of a folding branch with its own booster, and the CMFB
reference is a tenth-size load under a tenth-size cascode, so both replicas see the
drain voltages of the real devices. That made the error the same at every corner. The
replica is kept at 4 um, exactly a tenth of the loads with the same finger width,
which left 7.5 to 7.7 mV against the 10 mV band; widths that break the finger ratio
moved the error unevenly (4.1 um gave -10 mV, 4.3 um -15 mV). The replica was later
replaced, as the next section describes.

Output common mode under mismatch
---------------------------------

With vbref from a replica, the output common mode moved one for one with the replica's
mismatch. A DC mismatch run (60 fixed seeds, tt, one device group at a time) gave a
sigma of 4.4 mV in all, 95 % of it from xmbn (2.5 mV), xmb3 (2.5 mV), xmbr (1.6 mV) and
xmb1 (1.6 mV), and the start-up bench at tt with 8 samples found no start-up time in 5
of them. Replica devices of twenty times the area would still have left 1.4 mV from the
folding sinks and loads. vbref is now a unity-gain buffer of cmc (xmf1, xmf2, xmm1, xmm2,
tail xmb3), so the output settles at vcm plus the buffer's offset, whatever current the
loads need. The mirror is sized so that both pair drains sit at cmc, which centres the
systematic offset within 0.6 mV at every corner. The buffer offset has a sigma of 0.68 mV
at tt, slow_cold, fast_hot and both crossings of headroom (100 seeds each).

.. list-table::
   :header-rows: 1

   * - ota bench, CMFB alone, end of p2
     - replica
     - buffered cmc
   * - nominal, tt / slow_cold / fast_hot (mV)
     - -5.5 / -5.9 / -4.9
     - -0.3 / -0.4 / -0.6
   * - 8 samples a corner (mV)
     - -16.9 to +2.6 at tt
     - magnitude at most 1.8 over 24
   * - 8 samples at ff, 85 C, 1.08 V and ss, -20 C, 1.32 V (mV)
     - not run
     - at most 1.43 and 1.55

The project row ota_cm_error holds that figure to 5 mV, half the start-up band, over 8
samples, which signoff runs at tt. The samples at the other corners and crossings above
come from ``signoff sim`` runs with ``--samples 8`` outside CI. In the start-up bench the final error is 2.0 mV at tt (1.8 mV at
slow_cold, 2.5 mV at fast_hot, schematic int1). About 2 mV of it belongs to int2 and
appears when p2e falls, so it comes from the filter's switching and not from the CMFB.
With the final netlist and the drawn int1, 8 samples of the start-up bench at tt
(``signoff sim signoff/opaleap.toml startup --corner tt --samples 8``) gave start-up
times of 0.70 to 0.80 us and a final error of 1.08 to 3.78 mV against the 10 mV band.

OTA bench under mismatch
------------------------

The ota bench held the summing nodes at vcmi through 1e7 ohm with no DC path across the
feedback capacitor, so a mismatch sample's offset times the open-loop gain parked the
output at 0.33 to 0.53 V before the step, and settle_ns spread to 75 ns over 8 samples at
tt. Its cm_err_mv followed the bench's own 1e9 ohm servo. Every DC servo of the bench now
acts through a 1 F low pass, so it sets the operating point and is frozen in the AC sweep
and the transients. The step and CMFB sections use frozen differential servos, and the
CMFB section reads the common mode at the end of p2. The landed OTA then settled in 31.8
to 32.9 ns over the same 8 samples, and moving the servo's start point from +10 to
+30 mV moves cm_err_mv by 5 uV.

OTA headroom at low supply
--------------------------

At ff, 85 C and 1.08 V a strong-inversion diode set the cascode gate. It left the PMOS
loads 0.29 V and the cascodes 0.19 V against a 0.168 V vdsat. The gain was 57.4 dB, and
on the signal peaks (outputs at 0.71 V) the cascodes fell to 0.08 V, which gave an HD3 of
-59 dBc. The cascode gate now sits one cascode vgs below the triode device xmbpl, which
gives the loads their vdsat plus 0.05 to 0.08 V (0.19 V at slow_cold, 0.26 V at
fast_hot), and the wider loads (80u) and cascodes (320u) lower both vdsat. At that
crossing the cascodes now keep 0.112 to 0.144 V over the swing, and HD3 is -82.7 dBc.

.. list-table::
   :header-rows: 1

   * - a0 (dB)
     - tt
     - slow_cold
     - fast_hot
     - ff, 85 C, 1.08 V
     - ss, -20 C, 1.32 V
   * - before
     - 64.3
     - 60.3
     - 64.7
     - 57.4
     - 66.7
   * - after
     - 66.6
     - 63.5
     - 66.0
     - 62.4
     - 68.3

At ff, 85 C, 1.08 V the gain against differential output (0.1, 0.2 and 0.3 V) went from
54.5, 47.5 and 40.9 dB to 61.8, 58.8 and 51.2 dB, so the planned 0.6 V plus or minus
0.25 V a side still does not keep 60 dB there. Settling with the int3 load moved from
32.4 to 33.4 ns at tt (36.2 ns at ff, 85 C, 1.08 V). The supply current is 466 uA an OTA
at tt.

Stability bench
---------------

The first loop gains, taken with a series voltage injection alone, crossed unity twice
and rose again above 300 MHz, because the gates of the CMFB control devices (about
0.3 pF) are not small against the sense caps (0.43 pF), so the voltage ratio alone is
not the loop gain there. The bench now takes Middlebrook's double injection (a voltage
and a current ratio at the same break), which gave clean single crossings. The first
DC servo of the sense node also had the wrong sign, which let the operating point of
int2 settle with its outputs at the rail, and 1e12 ohm servo resistors let gate
leakage move the summing nodes by 0.35 V. Smaller resistors (1e8 and 1e9 ohm) and a
sweep from 100 kHz fixed both.

Clock generator
---------------

The DC solution of the first clock generator did not converge at slow_cold with its
real loads, so its bench ramps the supply from 0 V. Brace parameters are not evaluated
inside a .control block, and the first bench lost its vdd/2 and 10-90 % measures until
the supply was read as vecmax(v(vdd)). A 20 ps print step made every run slow, because
the largest time step follows it. In the redrawn generator the complement inputs first
reached the gates one inverter late (0.18 ns of skew), which always-on transmission
gates removed, and a gap delay run in series after the lead delay gave less than 1 ns
at fast_hot while nearly 4 ns at slow_cold, fixed by running both RC delays side by
side from the clock.

With the switches 2.4 times wider, the clkgen bench's load (the gates of every switch on
each line, and wire loads) was scaled with them. The line drivers first gave 1.05 ns edges
at slow_cold (limit 1 ns). The line drivers and the gates that feed them are now twice as
wide, which gave 0.68 to 0.87 ns edges and 0.11 to 0.22 mW at tt, slow_cold, fast_hot and
ss, 85 C, 1.08 V (schematic clkgen bench, before the crossings run).

OTA
---

With plain NMOS cascodes the gain was only about 45 dB, because the 200 uA NMOS
folding sinks have about 10 kohm of output resistance whatever their length. Each NMOS
cascode now has a small common-source booster on its gate (regulated cascode). The
first cut also used m= on the kit devices, which gives every copy one mismatch draw;
the devices now use fingers (ng=) with the whole width.

Every current of the OTA is a multiple of its ib: the tail 20 ib, the folding sinks 15 ib,
the cascode branches 5 ib. ib is 23.3 uA in int1 and int3 and 16.7 uA in int2 (bias block,
seven and five units of 3.33 uA), so one netlist serves all three, sized for the largest
current, and int2's OTA runs at 0.72 of that current density. Its loop crosses over at 44
to 48 MHz at fast_hot against int1's 34 to 37 MHz, so its settling is not the binding one.

Start-up bench
--------------

The first start-up bench drove the clock through two switches of one polarity, so the
clock never toggled and p2 stayed high. The pull-down switch now has its own inverted
control.

With the scaled design, 8 mismatch samples of the start-up bench at tt (``signoff sim
signoff/opaleap.toml startup --corner tt --samples 8``, commit 2dbb378, int1 extracted)
gave start-up times of 0.80 to 0.90 us and a final common-mode error of 3.01 to 5.04 mV
against the 10 mV band. CI's OTA bench ran its 8 samples at tt (commit 1f05a95): the
common-mode error the clocked CMFB leaves is 0.05 to 2.11 mV against 5 mV. The crossings'
start-up runs (no mismatch) reached 5.65 mV at ff, 85 C, 1.08 V with bcs passives, the
largest of any run.

Trim bench
----------

Two mismatch samples of the trim bench at tt (``signoff sim signoff/opaleap.toml trim
--corner tt --samples 2``) took 773 s side by side, about 13 minutes a sample, so the
20 samples of CI take about 40 minutes of the 8 cores and set the CI time. The figures
were an untrimmed offset of 1.0 and 3.4 mV, an LSB of 0.9733 and 0.9740 mV, a reach of
30.66 and 30.68 mV, carry steps of 1.07 and 1.14 LSB and trimmed offsets of 0.13 and
0.47 mV (schematic). The drift transients of the stretch row double that time and run
in ``make drift`` instead.

The first run lengths came from the ladder's slowest envelope (0.64 us): 5 us after the
start, 4 us after a step of 31 or 63 codes, 2.5 us after a one-code step, then 0.5 us
(5 end-of-p2 samples) of averaging. ``make trim-check`` runs the bench once with half
the time step (5 ns) and a tenth of the tolerance (reltol = 1e-4). On the same two
samples it moved the untrimmed offsets by 0.3 and 15 uV, the LSB by 0.02 and 0.04 uV,
the trimmed offsets by 17 uV and 0.1 uV, and the carry steps by 0.007 and 0.008 LSB,
all small against the limits, so CI runs the bench at a 10 ns step and reltol = 1e-3.

Those lengths took 28.5 us of simulated time a sample, which set the CPU time of CI.
They were then set from settling measured at tt (``signoff sim signoff/opaleap.toml
trim --corner tt --samples 0``, schematic, end-of-p2 samples of every period). A step of
31 mV overshoots by 8 % and rings at the cutoff with the 0.64 us envelope, and it is
inside 0.1 mV after 3.3 us. A one-code step is inside 0.1 mV after 1 us, and a run that
starts at its trimmed code is inside 0.05 mV after 2 us. The codes are now stepped 0,
31, 32, 63, so no step spans the whole reach, with 4, 3.5, 1.5 and 3.5 us of settling,
and the code and neighbour runs settle for 3 us. A sample now takes 21.5 us at most.
At tt without mismatch the two schedules gave:

.. list-table::
   :header-rows: 1

   * - figure
     - 5, 4, 4, 2.5 and 5 us
     - 4, 3.5, 1.5, 3.5 and 3 us
   * - untrimmed offset (mV)
     - 0.058
     - -0.006
   * - LSB (mV)
     - 0.97464
     - 0.97459
   * - reach (mV)
     - 30.701
     - 30.700
   * - carry step (LSB)
     - 1.053
     - 1.043
   * - trimmed offset (mV)
     - 0.492
     - 0.487
   * - CPU time of the sample
     - about 5 min
     - 4.25 min

Every change is under 0.07 mV, against margins of 0.7 mV on the reach and 1 mV on the
trimmed offset.

The time step is not what the trim transients spend their time on. The code transient of
one sample (14.5 us, tt, before the capacitor scale) took 15,774 time points, about 110 a
clock period, of which about 40 follow each clock edge within 5 ns, and only 351 steps
reached the 10 ns limit. With a 50 ns limit the run took 1.4 % fewer points and the same
CPU time, and the code levels moved by at most 0.8 uV; the KLU solver saved 2 % and moved
them by 0.3 uV. A time point costs 13 to 17 ms of one core, so the bench's cost follows the
clock periods it simulates, and the 10 ns step stays. The capacitor scale leaves the
ladder's time constants unchanged, so the settling measured above still holds. The first
segment is now 3.5 us and the code and neighbour runs 2 us (``signoff sim
signoff/opaleap.toml trim --samples 2`` before and after on one netlist: the 2.4 times
design with int1 extracted from its first planned array, before the vertical centroid rule):

.. list-table::
   :header-rows: 1

   * - figure, samples 1 and 2
     - 4, 3.5, 1.5, 3.5 and 3 us
     - 3.5, 3.5, 1.5, 3.5 and 2 us
   * - untrimmed offset (mV)
     - -1.8848 and 1.6897
     - -1.8746 and 1.6968
   * - LSB (mV)
     - 0.97474 and 0.97341
     - 0.97442 and 0.97320
   * - reach (mV)
     - 30.7044 and 30.6624
     - 30.6943 and 30.6557
   * - headroom (mV)
     - 28.8196 and 28.9727
     - 28.8196 and 28.9589
   * - carry step (LSB)
     - 0.9784 and 0.9745
     - 0.9787 and 0.9747
   * - code, trimmed offset (mV)
     - 33, 0.3809 and 30, 0.2632
     - 34, 0.4095 and 30, 0.2334

Every figure moves by at most 0.03 mV (0.0003 LSB for the carry step). Sample 1's offset
lies near the middle between codes 33 and 34, whose residuals are 0.38 and 0.41 mV, so the
two schedules pick neighbouring codes. A 1 us one-code segment moved the carry step by
0.11 LSB and was not taken.

The first CI run of the scaled design (commit 2dbb378, a clean clone with an empty HOME)
took 27 minutes on the 8 cores and 175.2 CPU-minutes, above the 150 aimed at. The run
folders' first and last file times put 122 minutes of it in the trim bench, 24 in response,
23 in distortion, 10 in start-up and under 3 in each other bench. One code transient of that
run (sample 1, 14 us) was repeated with other tolerances, one run beside the other:

.. list-table::
   :header-rows: 1

   * - tolerance
     - time points
     - CPU time, s
     - levels at codes 0, 31, 32, 63 (mV)
   * - reltol = 1e-3 (CI)
     - 17,653
     - 282
     - -29.2821, 0.9352, 1.9201, 32.0275
   * - reltol = 1e-3, trtol = 20
     - 11,287
     - 164
     - -29.2725, 0.9595, 1.9262, 32.0568
   * - reltol = 2e-3
     - 12,620
     - 173
     - -29.2860, 0.9143, 1.9056, 32.0064

With reltol = 2e-3 every level moved by at most 0.021 mV, the untrimmed offset by 0.013 mV,
the LSB by 0.0003 mV and the carry step by 0.007 LSB, so the trim bench now runs at
reltol = 2e-3 (trim_reltol in signoff/opaleap.toml); ``make trim-check`` still compares it
with reltol = 1e-4 and half the step.

CI at commit 1f05a95 (a clean clone with an empty HOME) then took 28.2 minutes on the 8
cores and 147.9 CPU-minutes, with SIGNOFF PASS for int1 and every row of
signoff/opaleap.toml met. By the run folders' first and last file times its share was:

.. list-table::
   :header-rows: 1

   * - bench
     - minutes of one core
   * - trim (20 samples)
     - 77.8
   * - response (3 corners, block runs included)
     - 28.8
   * - distortion (3 corners)
     - 28.2
   * - start-up (3 corners)
     - 10.2
   * - ota, power, noise, trimdac, stability, clkgen, switch
     - 6.8 together
   * - faults (the response bench at tt on the patched netlist, and the DAC bench)
     - about 6.6

The agreement bench, which ran the response deck a second time at every corner, is gone
(21.5 minutes of one core in the CI run of 2026-12-24), and the trim bench fell from 105 to
about 78 minutes. The last minutes of the fault check shared the machine with a ``make
drift`` run at the lowest priority.

Loop gain of the drawn int1
---------------------------

The extracted netlist of int1 is flat, so no source can be put in series between its
summing nodes and the OTA gates. The int1_loop bench therefore drives the summing pair
(sp, sn) and the output pair (v1p, v1n) of int1 in turn with a differential AC current,
with the phases held, and takes the two-port impedance matrix of the pairs. The OTA's
transconductance is the only part of that two-port that is not reciprocal, so the
admittance matrix splits into a reciprocal part and g = y21 - y12, and the loop gain is
g times the transfer impedance of the reciprocal part (opaleap/measure.py,
return_ratio). The bench holds int1 in each phase, because in p1 the feedback factor is
close to one while the output drives the sampling branch of int2. The stability bench
takes int1's two loops the same way, the common-mode loop from the CMFB control node
against the output common mode, while int2 and int3 keep the loop breaks inside the OTA.

On the schematic at tt the two-port and the break with Middlebrook's double injection
agree on the same loops:

.. list-table::
   :header-rows: 1

   * - loop of int1, held in p2
     - two-port
     - double injection at a break
   * - differential
     - 100.9 deg at 36.7 MHz
     - 101.1 deg at 36.8 MHz
   * - common mode
     - 84.1 deg at 29.9 MHz
     - 84.8 deg at 29.4 MHz

The first DC servo of the output common mode was referred to vbref. Once the CMFB took
vbref as a buffered copy of its control node, that servo had almost no gain of its own,
ngspice's operating point fell back to a transient, and the summing nodes were left at
0.66 V instead of 0.2 V, which starved the input pair and read the loop gain 5 to 8 dB
low. The servo is now referred to a fixed 0.7 V, filtered to DC so that it adds no second
active path to the two-port, and int1 takes its 10 uA from a source in the stability
bench, because the bias block's cascoded sink into the OTA's diode also defeated the
operating point there.

Drawn int1
----------

layout/int1.py draws int1 from the kit's PCells and typed-out straight wires. The
capacitors are an array of cap_cmim units in columns, one part and one side a column,
with a ring of dummy units (both plates on vss) around it. The column plan is computed from
the unit counts in ip/ladder_caps.txt (cint 203, cin 78, cfb 45, each damping half 31 units
a side, 6.33 um units since the capacitors were scaled 2.4 times), and the generator
refuses a plan that breaks its rules: every part's p and n units share one centroid
exactly, every part's centroid lies within one column pitch of the array centre in both
directions, and no cint column stands beside the other side's cint. Each column is
stacked from the bottom or the top row and filled to the array's height with dummy units,
so every active unit has a unit on each side. A column stacked from the top is the mirror
image of one stacked from the bottom, and its plates leave into a second channel above the
array. p and n columns of one height take the same end. cint is stacked from the bottom
only, so the summing-node exits stay beside the OTA's input pair, which is the first row
under the array's channel, with the summing-node switches in the next row. The OTA's
matched pairs are single fingers interdigitated with end dummies. LVS merges parallel
units, so ip/int1.spice keeps one device per capacitor, a square of the units' total MIM
area. LVS refuses the OTA's cparasitic wire loads, so ``make layout`` also writes the OTA
without them for int1's schematic, while int2 and int3 keep them.

``make layout`` prints the plan (drawn layout, commit e82ac80): 24 rows by 40 columns; cint
9 columns a side, cin 4, cfb 2 (24 and 21 units, both from the bottom) and each damping
half 2 (16 from the top and 15 from the bottom). The largest centroid offsets are cin's
-9.16 um across (the column pitch is 9.28 um) and cint's -5.69 um up. The cell is
405.7 by 475.2 um (192,824 um2), of which the MIM plates are 32,480 um2 (16.8 %; the ladder
31,093 and the CMFB 1,387) and the dummy plates 10,578 um2. cfb's 45 units balance in two
columns only when their heights add up to the row count, so the array has 24 rows; at 29
to 31 rows cfb needed four columns a side and the drawn cell was 205,738 to 212,034 um2.

Two faults of the first drawn array were read from its picture and extraction. Its
columns were of unequal height, so units at the top of short columns bordered empty space
instead of a dummy; every column is now full height. Its summing nodes carried about
290 fF of extracted wiring, 190 fF of it to ground and other nets, which adds to int1's
noise gain. Cutting sp at its via joints and extracting the pieces showed that the track
fan to the OTA held only 57 fF of it and the seven cint columns about 233 fF (about
100 fF the intended plate-to-plate wiring, the rest TopMetal1 coupling to the substrate and
to neighbouring top plates), so placing the input pair under the exits shortened the riser
from 6.1 to 4.0 fF and most of the drop came from grouping one side's cint columns. With
the 2.4 times capacitors and the planned array, the extraction (commit e82ac80) carries
423 fF on sp and 440 fF on sn, including cint's own plate-to-plate part (259 and 279 fF
without it). A bottom-aligned plan of the same units carried 418 and 389 fF; the planned
array's column order puts sn beside more of the other parts' top plates.

The first floorplan interleaved the parts in a two-dimensional array, with every net on
a full-width track that also ran under the plates. Its extraction put 1.2 pF of wiring
on each summing node and 1.4 pF on each output, against the schematic's 20 and 30 fF,
and 64 fF from sp to v1n (1.2 % of cint, a 0.16 dB shift at 500 kHz), because each
top-plate strip faced the next column's bottom plate. The loop crossover of int1 fell
from 36.6 to 13.9 MHz in p2, where the integrator then settles only to about 2 % in its
phase. The column array, with no track under a plate, brought the summing nodes to
190 fF, the outputs to 350 to 360 fF and the cross-coupling to under 1 fF. Two columns
of one part side by side first put a top-plate wire beside the same part's bottom plate
(cdamp_now n at +0.60 %), so the second of such a pair is mirrored. The crossover of that
drawn int1 was 26.6 to 35.0 MHz in p2 and 49 to 86 MHz in p1, with 90.6 to 104.8 deg of
margin over the three corners. The drawn int1 of the scaled design crosses over at 29.9 to
41.3 MHz in p2 (response runs of ``make datasheet``, commit 2dbb378), with 86.1 to 104.4 deg
of margin (CI at commit 1f05a95).

The drawn units carry about 0.5 fF each of plate-to-plate wiring (0.48 to 0.51 fF in the
extraction of the 4.05 um units, 2 % of a unit). With 4.09 um units sized from the targets
alone, the drawn cin was 2.3 % large, and the trim LSB of the whole filter fell to 0.957 mV
at tt against the 0.952 mV floor of the reach row, 0.975 mV on the schematic. The unit is
sized to the target less that wiring. The 6.33 um units carry 0.76 to 0.81 fF each, 1.2 %
of a unit for every part alike, so the ratios keep their rounding errors and the absolute
values are about 0.5 % large; ip/ladder_caps.py still subtracts 0.5 fF.

Smaller failures met while drawing int1, each with its fix:

.. list-table::
   :header-rows: 1

   * - failure
     - cause and fix
   * - 702 fF from sp to v1n and 12.9 pF of wiring in the first draft
     - channel tracks were ordered by net name, which put sp beside v1n in every row;
       nets are now ordered by class with vss tracks between the groups
   * - no exact shared centroid found for parts of odd count
     - both sides had one parity; one pair of units is traded first
   * - DRC errors in the first run
     - a pSD notch between a PCell's pSD and the row's (the row box now covers
       0.3 um more), Metal4 under minimum area on single-track buses (minimum bus
       length), M5.f beside the 12 um CMFB plates (0.6 um gap)
   * - CMFB capacitor top plates open in LVS
     - the TopMetal1 stub missed the PCell's plate; it now starts at the plate centre
   * - the layout script stopped reading ip/ota.spice
     - the netlist gained inline $ comments; the parser strips them
   * - cfb p at -0.32 % against cint
     - sp and v1p channel tracks side by side added 8 fF to cint; an empty slot now
       separates them
   * - no operating point in int1_loop at slow_cold on two LVS-clean extractions
     - Newton's gmin and source stepping failed, and the transient fallback can't
       settle the servo's 1 F filter, so both outputs latched near 1.04 V; a 1e12 ohm
       shunt from every node to ground (.option rshunt) lets the operating point
       converge on every extraction since, and being reciprocal it leaves the
       two-port's loop gain unchanged

Magic writes every finger and every capacitor unit as a device of its own (1,275 devices
for int1, against about 90 instances in the schematic), and each cap_cmim carries an
internal node behind its 55 mohm series resistor. The whole filter with that netlist ran
2.4 times slower than the schematic (a 1.5 us response run took 76 s against 31 s side
by side). ``make extract`` therefore merges the parallel fingers of one model and length
into one device with their total width, finger count and junction geometry, and the
parallel units of a capacitor into one device with the same area and perimeter
(layout/reduce.py), keeping every wiring capacitor. The merged netlist ran the same
response in 36 s, and signoff simulates it as int1's extraction after matching it to the
schematic.

Switch bench
------------

The switch bench first closed p1 alone and left the summing nodes floating, so its
operating point fell back to a transient one that had not settled, and the slow_cold
conductance read 10 % high (1576 against 1424 uS, which the input gate simulated alone
gives). The bench now closes p1e with p1, as the real p1 phase does, and holds the
summing nodes at vcmi and the outputs at vref, and its operating point converges by gmin
stepping.

Response at ss, -20 C, 1.32 V
-----------------------------

The response bench at ss, -20 C, 1.32 V (wcs passives) once stopped at 14.95 us with
'timestep too small' and 'trouble with node ibias'. That node name does not locate the
cause, because ngspice names the first free node of its own order, and with the bias
source moved after the filter in the deck the same run stopped at the same instant
naming clk. The bias block was quiet at the last step (ibias at 0.3745 V, ripple
60 uV, the same every period, and 5.45 kohm of input impedance with 9 to 26 % of peaking
near 15 to 20 MHz at every corner), while the clock generator's gap path was switching
at the p1 to p2 edge. Three attempts were recorded:

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - 1 pF on ibias, with and without 1 pF on vcas
     - finishes (-3.17 dB, 28.17 dB)
   * - gear integration in place of trapezoidal
     - finishes in all four runs, about 50 % slower
   * - the unchanged design at 1.29, 1.30, 1.31 and 1.315 V, at -10 C, and with a 1 fF
       change of two unrelated 40 fF wire loads
     - finishes

Because a 1 fF change elsewhere also lets the run finish, none of these shows a fix, and
no capacitor or integration method was changed on that evidence. With the drawn int1
the run finishes (-3.196 dB, 28.22 dB). The case stays listed in signoff/pending as a
rare numerical stop of trapezoidal integration at a clock edge.

On the scaled design the response bench at that crossing finished in every run of
2026-12-25 (``make crossings`` at commits e82ac80 and 2dbb378, and the ib2 trials),
so nothing fails under the pending row that recorded the rare stop, and the row is
withdrawn from signoff/pending.

Crossings
---------

``make -j4 crossings`` runs each block's shortest bench and the whole filter's response,
distortion and start-up benches once at six crossings of the ranges, with int1 drawn and
simulated from its merged extraction and every other block a schematic (no mismatch). The
crossings are ff, 85 C, 1.08 V with bcs passives (A), ss, -20 C, 1.32 V with wcs (B), tt
MOS at 27 C and 1.2 V with wcs (C), ff, 85 C, 1.08 V with wcs (D), ss, -20 C, 1.08 V with
bcs (E) and ss, 85 C, 1.08 V with wcs (F, the least mobility at the lowest supply).

The first run of the scaled design (commit e82ac80, int2's OTA at 10 uA) missed twice. HD3
at B was -54.8 dBc against the stretch row's -60 (-109.2 before the scale), and the gain at
500 kHz at F was -3.412 dB, 0.088 dB from the limit and 0.245 dB below the model. The
residual of B's output after the fundamental was a bump at each signal peak, and every
state carried about 0.3 mV of third harmonic, with int2's summing node holding more third
harmonic than fundamental at the end of its holding phase. int2's OTA kept its 200 uA tail
while its capacitors grew 2.4 times. The same two benches with int2's ib raised gave:

.. list-table::
   :header-rows: 1

   * - ib2
     - HD3 at B, dBc
     - gain at F, dB
     - supply power at tt, mW
   * - 10 uA (three units)
     - -54.8
     - -3.412
     - 2.78
   * - 13.3 uA (four units)
     - -71.3
     - -3.348
     - not run
   * - 16.7 uA (five units)
     - -84.3
     - -3.315
     - 2.99
   * - 23.3 uA (seven units)
     - -92.6
     - -3.282
     - not run

ib2 is 16.7 uA, which keeps the power goal of 3.0 mW. The remaining droop at the slow
crossings is centred by raising k2 and k3 by 1 % (opaleap/ladder.py, CENTRING), which
moves the gain at 500 kHz by +0.11 dB and the attenuation at 1.5 MHz by -0.18 dB, and
leaves int1's ratios and its drawn array as they are. The run of the final netlist:

``make -j4 crossings`` at commit 2dbb378 held all 114 rows of the project and of the
specification at the six crossings, with at least 0.297 dB of gain margin (F). Its table was
typed into these notes by hand, and its switch.g_min_us row held figures that no run gave
(0.113 to 0.128 uS at C to F, where the runs gave 1447 to 2351 uS). make crossings now
writes the table from its logs with crossings/table.py, into doc/crossings_table.rst, which
is included below. A row that missed, or a run that printed no row, is written as such.

The run with int1 at 30 uA, int1's step row and the top-plate capacitors of int2
(``make -j3 crossings`` at commit d500bab, int1 extracted, other blocks schematic, no
mismatch) held all 120 rows. The gain at 500 kHz keeps at least 0.318 dB from its limits
(F), HD3 is -71.1 dBc or lower, the model agrees within 0.126 dB, and int1's step settles in
38.05 ns at F. The same run without the capacitors in int2 (commit 582d034) also held all
120 rows, with HD3 at D of -84.3 dBc where the capacitors give -82.9.

With the 1 MHz mode, make crossings also runs the response_1m and distortion_1m benches.
The run at commit 7ed6761 (``make -j3 crossings``, int1 extracted, other blocks schematic,
no mismatch; the distortion run at D again at commit d3011b3, because the first one
stopped when the p2 node was renamed under it) held all 150 rows. The gain keeps at least
0.243 dB from its limits (gain at 1 MHz -3.258 dB at F; at 500 kHz -3.207 dB at F), HD3
is -71.0 dBc or lower in the 500 kHz mode and -70.4 dBc or lower in the 1 MHz mode, the
model agrees within 0.152 dB at 500 kHz and 0.232 dB at 1 MHz (both at F), int3's step
with the joined mode gates settles in 38.25 ns at F, and int1's in 38.05 ns.

.. include:: crossings_table.rst

Response bench
--------------

The response bench is one command bench (bench/response.py). It runs the response deck
once at its corner and takes the block runs and the ladder model at the same corner, so
the gain rows and model_agreement come from one transistor run; the agreement bench,
which ran the response deck a second time, is gone. The response and distortion decks and
the trim bench include one fixture deck, bench/fixture.sp. Its clock comes from a 200 ohm
switch driver that runs from the supply, so the clock follows a stepped supply. On the
netlist of commit b545d29 (int1 extracted) the fixture change moved the gain at 500 kHz
from -3.2014 to -3.2011 dB, the attenuation at 1.5 MHz from 28.232 to 28.232 dB and HD3 at
slow_cold from -67.790 to -67.785 dBc. HD3 at tt moved from -93.9 to -99.7 dBc, a third
harmonic of a few microvolts at the numerical floor of reltol = 1e-3.

Ladder model
------------

opaleap/model.py reads every branch and integrating capacitor from the netlist that is
simulated (the merged extraction of int1 and the schematics of int2 and int3), at the
capacitor section that the corner's header loads. Each OTA's DC gain, loop crossover and
slew rate come from block runs in place (bench/blocks.py). The DC gain is three times
the loop gain at 1 Hz, where the fixture's dc resistors alone feed back a third of the
output. The response bench prints the model beside the transistors. ``make datasheet`` ran
it at the three corners at commit 2dbb378 (int1 extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - model, dB
     - transistors, dB
     - difference, dB
     - OTA gain in place, dB
     - crossover in place, MHz (int1, int2, int3)
   * - tt
     - -3.052
     - -3.074
     - 0.022
     - 70.3 to 71.4
     - 31.3, 79.6, 51.7
   * - slow_cold
     - -3.054
     - -3.143
     - 0.088
     - 68.2 to 69.9
     - 41.3, 152.4, 73.5
   * - fast_hot
     - -3.056
     - -2.938
     - 0.118
     - 65.4 to 66.4
     - 29.9, 73.1, 47.9

The same bench at the six crossings agreed within 0.147 dB (ss, 85 C, 1.08 V with wcs
passives), inside the 0.3 dB row. The model's gain sits within 0.01 dB at every corner,
while the transistors move by 0.2 dB, so the model does not hold the mechanism that moves
the transistors' gain between corners; before int2's ib was raised the difference reached
0.245 dB at that crossing, and it shrank as int2's OTA got faster.

With the capacitors of each corner, the model keeps the gain rows (500 kHz gain within
-3.5 to -2.5 dB and 26 dB at 1.5 MHz) down to 35.2 dB of OTA gain at every corner, so
the project's ota_gain row of 60 dB leaves about 25 dB of margin. The capacitor spread over
300 fixed-seed samples of the kit's cap_cmim mismatch (``make records`` at commit 1f05a95,
tt) moves the 500 kHz gain by 0.0019 dB (one sigma, -3.057 to -3.046 dB); the 2.4 times
capacitors took it from 0.0028 dB. The model's trim transfer gives an LSB of 0.973 mV and a
31 to 32 step of 0.88 LSB, against the trim bench's figures in the datasheet.

The model's first rule for the white floor of an OTA's noise took the lowest density up
to half of its loop's crossover. Its test with a single-pole spectrum (30 MHz corner)
folded 7.7 times where 9.4 is right, because at half the crossover the density is already
falling, so part of the white noise was counted as flicker and left unfolded. The floor
was then the lowest density up to a tenth of the crossover, which read within 1 % there.
That rule is gone: the model now sums the images of each spectrum into 0 to fs/2 and takes
flicker from the devices' own flicker sources (design review, R10 to R14).

Noise of the OTAs
-----------------

The noise bench is an estimate from the ladder model (bench/noise.py): each OTA's .noise in
place in both phases (bench/blocks.py), every branch's kT/C in both phases, and the 2 pF
load's kT/C at the end of p2, referred to the input by the signal gain. The noise runs keep
each device's sources apart (ngspice's noise summary), so flicker, white noise and the gate
tunnelling current at the summing node enter the model each in its own way (design review,
R10 to R14). The bench prints the parts against a budget set before the redesign, at
fast_hot where the noise is largest: kT/C 65, OTA white 95 and flicker 55 uVrms, 128 uVrms
together against the goal of 135 (10 % under the 150 uVrms limit).

The landed design of 2026-12-24 (2 pF input capacitor, 200 uA tails) read 207.1 uVrms at
fast_hot with the first model. The corrected model gives 205.2 uVrms for the same netlist
(signoff sim noise at fast_hot, int1 extracted): kT/C 94.7 (of it the load 23.8), OTA white
160.1, flicker 86.6 and summing-node current 2.1 uVrms; int1's OTA 98.5, int2's 105.5,
int3's 111.0. A device summary of the in-place decks showed why the white part is large:
at 3 MHz the input pair, the folding sinks and the PMOS loads each gave about the same
density at the output, so the OTA's noise factor was near four. At 1 kHz the PMOS loads
(263 nV/rtHz a side at the output of int1, fast_hot), the input pair (245), the folding sinks
(213) and the booster loads (196) set the flicker.

The sampled white noise of an OTA is kT over its load capacitance times its noise factor
over its feedback factor, so it falls with the capacitor scale only when the OTA's current
grows with it to keep the settling. Flicker referred to the input falls only with gate area.
Each step below was run at fast_hot with every block as its schematic
(``signoff sim`` of a copy of signoff/opaleap.toml without the drawn int1), on top of the
one before:

.. list-table::
   :header-rows: 1

   * - step
     - noise, uVrms
     - kT/C, white, flicker
     - effect
   * - every ladder capacitor and switch 2.4 times (input 4.8 pF), the OTA's widths 2.4
       times, ib1 and ib3 from 10 and 13.3 to 23.3 uA, ib2 10 uA
     - 143.2
     - 64.0, 114.6, 57.3
     - kT/C and white noise fall with the scale (power not run)
   * - the cascode branches from 11 to 5 ib, with the sinks at 15 ib and the loads and
       cascodes at half the width
     - 133.3
     - 63.9, 106.3, 48.7
     - the pair's share of the white noise grows; power 2.78 mW at tt
   * - folding sinks 2 um and PMOS loads 1 um long, at the same width to length
     - 131.4
     - 63.9, 108.6, 37.3
     - flicker down, but ota.cm_err_mv 5.55 mV at fast_hot (limit 5)
   * - CMFB capacitors twice the scaled size
     - 123.7
     - 63.9, 99.1, 37.3
     - cm error 1.2 mV, but the int3 step settled in 58.5 ns at ss, 85 C, 1.08 V
       (limit 40); 1.5 times gave 127.2 uVrms and 47.6 ns, also a miss
   * - CMFB capacitors back to the scaled size, the CMFB buffer pair back to 20 by 4 um,
       PMOS loads 0.75 um long
     - 131.5
     - 63.9, 108.2, 38.8
     - adopted: cm error 2.4 mV at fast_hot and 3.6 mV at ss, 85 C, 1.08 V, settling
       24.5 and 34.6 ns

The cm error of the third step did not come from the loads' gate area: 0.75 and 0.5 um long
loads left it at 5.5 and 5.3 mV. It came from the CMFB buffer pair, whose gates (scaled with
the rest to 48 by 4 um) loaded the control node, so the clocked CMFB of int2's OTA (the
bench's 10 uA case) left more of its error at the end of p2. The larger CMFB capacitors
load the OTA's outputs in p2 twice (sense and refreshed capacitor in parallel), and the
int3 step then showed a slow tail of about 9 ns, 1.2 % of the step 20 ns in.

A summary of the adopted OTA in place at fast_hot (schematic, output density a side,
nV/rtHz; run r9 of the list above):

.. list-table::
   :header-rows: 1

   * - OTA, phase
     - flicker at 1 kHz: pair, loads, booster loads, sinks
     - white at 3 MHz: pair, sinks, loads, boosters and their loads
   * - int1, p2
     - 146, 82, under 82, under 82
     - 5.3, 4.9, 4.1, 1.9 and 2.0
   * - int2, p1
     - 116, 67, 75, 47
     - 5.6, 5.2, 4.4, 2.3 and 2.5
   * - int3, p2
     - 135, 76, 75, under 75
     - 4.7, 4.3, 3.7, 1.8 and 1.8

The input pair now sets the flicker and the largest share of the white noise. At 1 kHz the
gate tunnelling shot noise of the summing-node switches and of the pair (175 and 143 nV/rtHz
at int1's output) exceeds every flicker source at the output, but as a current into the
summing node it adds 1.2 uVrms at the input (R14).

The final netlist (commit 2dbb378: int2's OTA at 16.7 uA and k2, k3 raised 1 %, int1
extracted, ``make datasheet`` runs noise_tt, noise_slow_cold and noise_fast_hot) gives, in
uVrms over 1 kHz to 500 kHz:

.. list-table::
   :header-rows: 1

   * - corner
     - total
     - kT/C (of it the load)
     - OTA white (of it summing-node current)
     - OTA flicker
     - int1, int2, int3 OTAs
   * - tt
     - 112.2
     - 55.4 (21.7)
     - 91.2 (0.5)
     - 34.7
     - 49.6, 54.8, 63.7
   * - slow_cold
     - 104.2
     - 48.9 (19.9)
     - 86.0 (0.2)
     - 32.6
     - 47.4, 51.9, 59.4
   * - fast_hot
     - 127.6
     - 63.3 (23.7)
     - 103.8 (1.2)
     - 38.7
     - 55.3, 62.8, 72.6

Against the budget at fast_hot, kT/C (63.3 of 65) and flicker (38.7 of 55) are inside it and
OTA white noise (103.8 of 95) is over it by 9 %, so the total of 127.6 uVrms is 15 % under
the limit and inside the 135 uVrms goal. The drawn int1 reads lower than its schematic
(55.3 uVrms for its OTA at fast_hot, against 63.0 in the adopted step of the table above, run
on the schematic), because the schematic's wire loads on the
OTA's internal nodes are estimates above the extraction's.
Drift of the trimmed offset
---------------------------

``make drift`` ran the trim bench with its drift transients on 2026-12-24 (20 samples,
int1 extracted, other blocks schematic). Each drift run reads back the temperature that
ngspice used from a behavioural source of ``temper``, because the header sets 27 C and
the deck's own .temp comes after it. The runs reported -20 C and 85 C. With the code
held at its 27 C value and the supply stepped from 1.08 to 1.32 V, the largest trimmed
offset was 1.134 mV (sample 12) and the smallest 0.081 mV, inside the stretch limit of
3 mV. The other trim figures of that run equal those of CI.

``make drift`` ran again on the scaled design at commit 1f05a95 (2026-12-25, trim bench at
reltol = 2e-3, int1 extracted). 17 of the 20 samples finished, all reporting -20 C and
85 C, with the largest trimmed offset over supply and temperature from 0.246 to 1.040 mV
(sample 20) against the stretch limit of 3 mV. Samples 4, 6 and 12 stopped with 'timestep
too small' in the -20 C drift transient, where the supply steps from 1.08 to 1.32 V, so the
row is not measured on them. That run was not repeated at reltol = 1e-3 here. An earlier
attempt of the same run, started beside ``make crossings`` and CI at a low priority, lost
its first eight samples to the bench's 45-minute limit and was stopped.

With int1 at 30 uA, the trim code read from 3.5 us and the top-plate capacitors of int2,
``make drift`` at commit d500bab (2026-12-25, ``-j 8``) finished all 20 samples, each
reporting -20 C and 85 C. The largest trimmed offset over supply and temperature was 0.139
to 1.068 mV (sample 19), and the other trim figures equal those of the trim bench at the
same commit. A first start of that run beside the other runs of this revision, three samples
at a time, was stopped by its process id after six samples to make room.

Trim procedure
--------------

opaleap/trim.py tests its search on a synthetic device whose output follows the ladder's
step response, iterated from the ideal network. That response overshoots by 8.3 %
(8 % on the transistors) and has a DC group delay of 0.60 us, so 20 periods after a
step it reads 2.7 % above its final value instead of short of it. The test that expected
it short stays in tests/test_trim.py as a listed miss. Without a discard the first
16-code step reads 0.91 of its move (14.16 mV against a least 14.55 mV), so the step check
fails a part read too early.

Recordings made from the recorded case passed with exit 0 when the tester channel was
dead or the trim pins stuck, because the search only compared each reading with zero. The
search now checks every step between two readings against the DAC's LSB row, widened by
half an LSB for the carry row, the settling left after the discard and the reading noise,
and fails the part with its reason (tests/cases/trim_cases.py writes the broken-part
recordings from the recorded case and the ladder's step response).

The search switches t5 only when code 32 reads above zero, so a part whose code 32 reads
below zero was trimmed in codes 32 to 63 with t5 held, and a dead or reversed t5 passed at
a code whose residual was inside the limit (310 and 343 of 600 offsets of the synthetic
device). A search whose readings all hold t5 set now reads the code found minus 32 as
well and then sets the code found again. The step into that reading is 32 codes, or 33
from the neighbour above, and settles within the 50-period discard. The trim still takes
at most seven readings, because the neighbour above the code found is always the last
trial refused and is already read. A dead t5 pulls the least-squares gain of the steps
down to about 0.25, where it read as no response, so a single bit off its weight is now
named before the gain is judged. In a sweep of the synthetic device (ideal ladder, 0.1 mV
noise, 600 offsets from -40 to 40 mV) every dead and every reversed t5 failed with
wrong_bit naming t5. The recorded cases hold the extra code as a generated row that
tests/cases/trim_cases.py appends with a note, and the rows recorded are unchanged.

Second circuit fault
--------------------

tests/faults/int3_termination_copied.patch draws the delayed half of int3's load
termination with int1's source-termination size (35.24 um squares in place of 26.26 um
since the capacitor scale; 22.55 and 16.85 um before), as a copy from int1_net would leave
it. The model moves the 500 kHz gain from -3.04 dB to -3.67 dB on the final netlist. The
response bench at tt on the patched first netlist read -3.81 dB. On the scaled netlist the
first CI run (commit 2dbb378) did not see the fault, because the response bench stopped when
its model found no OTA gain that keeps the gain rows, so the rows read no value instead of
a miss; the bench now leaves out only that figure and prints the transistors' gain
(tests/test_response_bench.py). The fault is aimed at the
row gain_500k_tt, which runs at tt alone, because aimed at gain_500k it reran the response
bench at three corners and took the CI run to 198.9 CPU-minutes. The patch of the DAC fault
(bridge nodes reset to vcmi) was written again for the scaled trimdac.spice. Since the
1 MHz mode, the fault is aimed at gain_1m_tt: in that mode int3 keeps 64 of its 109 units,
so the same error moves the model's gain at 1 MHz from -3.00 to -3.89 dB, and the 1 MHz
response deck runs 8 us against 15.

Benches at each block's own current
-----------------------------------

bench/int1_loop.sp and the open loop of bench/ota.sp biased their OTA at the 10 uA of the
ibias pin, while the bias block gives int1 and int3 seven units (23.3 uA) and int2 five
(16.7 uA). At 23.3 uA int1's loop read 95.4 deg at slow_cold with its p2 crossover at
41.0 MHz, against the 104.4 deg and 19.7 MHz benched, and the open-loop gain 68.6 dB
against 72.4 (``signoff sim signoff/int1.toml int1_loop`` and ``signoff/opaleap.toml ota``,
int1 extracted). Both benches now take each OTA's current from its units of the bias block.
The OTA bench runs three open loops, one for each integrator's current, and ota_gain judges
the lowest. The clocked CMFB of the bench, which carries the int3 load, runs at int3's
23.3 uA as well.

int1's own step (settle1_ns, 0.1 % of a 0.2 V differential step) had no row. It settled in
39.65 ns at fast_hot (39.25 to 40.07 ns over the 8 mismatch samples), against the 40 ns
that int3's row allows, and the project row ota_settling_int1 now holds it at every corner
and in make crossings. Its load was also taken from the drawn int1: cint and cdamp_now with
the 0.16 pF of extracted wiring between sp and v1p (14.58 pF in feedback), cin, cfb,
cdamp_late, the sp wiring, the DAC and the switches on the summing node (9.95 pF), and the
v1p wiring with its switches' junctions (0.6 pF), in place of 14.0, 10.2 and 1.2 pF. The
step missed at two crossings, and int1's current was raised:

.. list-table::
   :header-rows: 1

   * - int1's ib, load
     - ss, 85 C, 1.08 V, wcs (ns)
     - ff, 85 C, 1.08 V, wcs (ns)
     - fast_hot (ns)
   * - 23.3 uA (7 units), first load
     - 46.25
     - 43.35
     - 39.65
   * - 26.7 uA (8 units), first load
     - not run
     - not run
     - 36.35
   * - 30 uA (9 units), first load
     - 40.57
     - not run
     - not run
   * - 33.3 uA (10 units), first load
     - 38.45
     - not run
     - not run
   * - 23.3 uA, drawn load
     - 43.15
     - not run
     - not run
   * - 26.7 uA, drawn load
     - 40.35
     - not run
     - not run
   * - 30 uA, drawn load
     - 38.05
     - 34.43
     - 30.45

Each line is one ``signoff sim`` of the OTA bench on a scratch copy with ib1 changed,
without mismatch. int1's OTA now runs at 30 uA (nine units of the bias block), which costs
0.29 mW at tt (power bench, 2.99 to 3.28 mW). With 8 mismatch samples the step settles in
26.9 to 28.6 ns at tt, 29.1 to 31.1 ns at slow_cold and 29.9 to 31.0 ns at fast_hot. int1's
loop keeps 99.2, 90.1 and 91.3 deg of phase margin at the three corners, and the lowest
open-loop gain is 67.2 dB (30 uA, slow_cold).

The OTA's gain and crossover in place tell how much of that settling the gain rows use. The
response bench prints the least gain and the least crossover, equal for all three OTAs,
with which the model still holds both gain rows. At tt they are 35.2 dB and 12.8 MHz, and a
12.8 MHz crossover leaves about 3 % of a step at the end of the 44 ns phase, so the gain rows
need far less than the 0.1 % of the settling rows. int1's OTA crosses over at 37.1 MHz in
place at tt (response run of make datasheet at commit d500bab).

The clocked CMFB at int3's current leaves a larger common-mode error than at 10 uA: the
worst of 8 samples is 4.55 mV at tt, 3.66 mV at slow_cold and 4.71 mV at fast_hot against
the 5 mV row, where 10 uA gave 3.71 mV at fast_hot.

Clock bench load
----------------

bench/clkgen.sp loaded each late phase line with 336 um of 1 um gates, while ip/ puts
383.52 um of NMOS gates on p1, 407.52 on p2, 408 um of PMOS gates on p1b and 432 on p2b.
The early lines carried 192 um of short NMOS and 24 um of PMOS gates, well above their own
(87.84 um of short NMOS gates and 0.72 um of 1 um NMOS gates on p1e, 87.84 um on p2e, 9.6 um
of short NMOS and 4.8 um of 1 um PMOS gates on p1eb, and 33.6 um of short NMOS gates on
p2eb, the summing-node dummies among them). Each line now carries its own sum. The slowest
edge at slow_cold moved from 0.846 ns, an early line under its surplus load, to 0.698 ns,
a late line. The clock power at tt rose from 0.153 to 0.165 mW and the lead margin at
fast_hot is 0.29 ns (``signoff sim signoff/opaleap.toml clkgen`` at each corner).

Trim code window
----------------

The trim bench starts the run of the searched code from its uic state, and read it from
2 us. At code 0 at tt that window read 0.445 mV off the settled value, and a window from
3.5 us read 0.05 mV off, because a uic start at the end code settles like a step of the
whole offset. The run of the searched code (and of its neighbour) now lasts 4 us and is read
from 3.5 us, and the 2 us window is read as well, so the bench prints how far the read level
still moved (code_window_shift_mv). The ladder's slowest envelope is 0.64 us, so what is left
at 3.5 us is about a tenth of that move. The cost is 1.5 us more of each code and neighbour
run, about 22 s of one core each at 14.6 s a simulated us, or 7 to 11 CPU-minutes over the
20 samples of CI.

Over the 20 samples of the trim bench at commit d500bab (``signoff sim signoff/opaleap.toml
trim --corner tt``) the read level moved by 0.0005 to 0.227 mV between the two windows, so the
2 us window was up to 0.227 mV off. Over the 1.5 us between them the ladder's envelope falls
to e^(-1.5/0.64) = 0.096 of itself, so what the 3.5 us window still holds is at most
0.227 x 0.096 / (1 - 0.096) = 0.024 mV, under the 0.05 mV aimed at.

Noise counted once
------------------

Two sources of the in-place decks were also counted by the model's kT/C. The 100 ohm
resistors of the 2 pF load made noise in int3's p2 deck, and the model adds 2 kT / CL for
the same load. The branch switches' channel noise stayed in the integrating-phase spectra,
where the model took it as OTA white noise beside the branches' kT/C. The load's resistors
are now noiseless in every deck. The block runs place every device of ngspice's noise
summary in the OTA (core, CMFB and the bias block) or in the switch and capacitor network
(the branch switches, the summing-node dummies, the capacitors and the trim DAC on int1's
summing node). The drawn int1 stands flat in its deck, so each merged device takes the part
of the schematic device with the same nets. A device whose terminals all lie on one net is a
layout dummy and must carry no noise, and a device of neither part fails the run. The model
takes the network's sources out of both phases' spectra. Flicker, kT/C and the summing-node
current are unchanged, and the stability bench gives the same figures.

Over the .noise sweep at tt the network carried 22.0 % of int1's p2 output noise power,
8.2 % of its p1, 15.6 % of int2's p1, none of int2's p2, 11.6 % of int3's p2 and 5.5 % of its
p1, and the load's resistors 11.2 % of int3's p2. On the netlist of commit dcd7711 (int1 at
23.3 uA, int1 extracted, other blocks schematic) the noise bench gave, in uVrms over 1 kHz
to 500 kHz, before and after the change:

.. list-table::
   :header-rows: 1

   * - corner
     - total
     - kT/C (of it the load)
     - OTA white (of it summing-node current)
     - OTA flicker
     - int1, int2, int3 OTAs
   * - tt, before
     - 112.2
     - 55.4 (21.7)
     - 91.2 (0.5)
     - 34.7
     - 49.6, 54.8, 63.7
   * - tt, after
     - 105.4
     - 55.4 (21.7)
     - 82.6 (0.5)
     - 34.7
     - 46.0, 51.2, 57.4
   * - slow_cold, before
     - 104.2
     - 48.9 (19.9)
     - 86.0 (0.2)
     - 32.6
     - 47.4, 51.9, 59.4
   * - slow_cold, after
     - 98.3
     - 48.9 (19.9)
     - 78.8 (0.2)
     - 32.6
     - 44.1, 49.2, 53.8
   * - fast_hot, before
     - 127.6
     - 63.3 (23.7)
     - 103.8 (1.2)
     - 38.7
     - 55.3, 62.8, 72.6
   * - fast_hot, after
     - 119.9
     - 63.3 (23.7)
     - 94.2 (1.2)
     - 38.7
     - 51.3, 58.7, 65.6

Silencing the load alone gives 110.6, 102.6 and 125.9 uVrms, and the rest of the fall comes
from the network's split. The figures of the present netlist, with int1 at 30 uA, are in the
datasheet.

Distortion at slow_cold and fast_hot
------------------------------------

HD3 of the 0.4 Vppd tone at 200 kHz was -100.6 dBc at tt and -66.4 and -66.2 dBc at
slow_cold and fast_hot (distortion deck, netlist of commit 582d034). The two corners have
different causes, and both lie in the switches rather than in the OTAs.

Each state is taken at the instant it is read (v1 and v3 at the end of p2, v2 at the end of
p1) over 50 samples from 5 to 10 us. The ladder model's charge equations at 600 kHz turn the
three third harmonics into the third-harmonic charge that each integrator receives every
period, given below as a voltage on its own integrating capacitor. At 200 kHz the same
equations leave a residual under 0.6 % of each state. The runs used the distortion deck with
int1 extracted on the netlist of commit dcd7711 (int1 at 23.3 uA), with one change each, and
read -66.5 dBc at both corners without a change. Ideal parts appear only in these runs.

.. list-table::
   :header-rows: 1

   * - corner
     - change
     - HD3 of v3 (dBc)
     - charge of int1, int2, int3 (uV)
   * - slow_cold
     - none
     - -66.5
     - 30.8, 6.8, 16.0
   * - slow_cold
     - supply 1.2 V
     - -88.4
     - 5.8, 1.0, 0.7
   * - slow_cold
     - clock generator and phase lines at 1.2 V, other blocks at 1.08 V
     - -88.9
     - 4.5, 1.0, 0.6
   * - slow_cold
     - 10 ohm source a side in place of 1 kohm
     - -67.8
     - 21.5, 6.5, 15.5
   * - slow_cold
     - int1 input gates 192 um wide in place of 48 um
     - -71.1
     - 44.0, 7.0, 15.8
   * - slow_cold
     - every int3 transmission gate twice as wide
     - -70.4
     - 30.6, 6.6, 2.8
   * - fast_hot
     - none
     - -66.5
     - 11.0, 35.4, 9.7
   * - fast_hot
     - clock generator and phase lines at 1.08 V, other blocks at 1.32 V
     - -75.6
     - 4.8, 9.1, 5.5
   * - fast_hot
     - int2's eight early switches ideal
     - -90.6
     - 3.6, 1.0, 2.6
   * - fast_hot
     - ib2 23.3 uA in place of 16.7 uA
     - -66.2
     - 11.1, 35.3, 9.4
   * - fast_hot
     - int2's output common mode 50 mV higher
     - -70.9
     - 10.8, 35.4, 27.9
   * - fast_hot
     - vcmi from an ideal source
     - -66.5
     - 10.7, 34.4, 8.8
   * - fast_hot
     - early-to-late lead 0.8 ns longer, gap as much longer
     - -65.7
     - 9.9, 31.8, 9.0
   * - fast_hot
     - ideal CMFB switches in int2
     - -70.1
     - 11.9, 39.2, 33.2
   * - fast_hot
     - ideal CMFB switches in int3
     - -69.8
     - 8.1, 22.0, 5.4
   * - fast_hot
     - ideal CMFB switches in int2 and int3
     - -92.9
     - 8.1, 24.5, 24.3
   * - fast_hot
     - int3's v2-branch gates 12 um in place of 24 um
     - -67.8
     - 11.1, 35.7, 12.8
   * - fast_hot
     - p1b and p2b driver PMOS 12 um in place of 28 um
     - -79.8
     - 7.1, 16.1, 7.6

At slow_cold, phase lines alone at 1.2 V remove the distortion as fully as the whole supply,
so OTA headroom plays no part. At 1.08 V, ss, -20 C both devices of a 1 um transmission gate
sit near threshold around the common mode, and each branch settles by a signal-dependent
amount. int1 carries the largest share. Its input gates settle 4.8 pF behind the 1 kohm
source, which accounts for a third of it, and a four times wider gate changes the sign of the
share because its junction capacitance on the input node is nonlinear too. int3's share falls
with its gates' width.

At fast_hot int2's output moved during its hold by 34.6 uV of third harmonic. At the end of
p1 the late gates of int2's branches open after the early switches and leave their NMOS
channel charge on the floating bottom plates, which fell from 0.54 to 0.62 V to 0.05 to
0.26 V while the top plates followed to -0.29 V. Until p2e closes, 1 to 1.5 ns later, the
early switches between those plates and int2's holding summing node conduct below threshold
and their junctions are forward biased. The charge taken depends on how deep the signal
pushes each plate, so HD3 rose steeply with the tone (-81.7 dBc at 0.2 Vppd, -66.2 at
0.4 Vppd). A lower supply shrinks the channel charge, which is why ff, 85 C reads -87.7 dBc at
1.08 V. A 97 fF MIM capacitor from each of int2's four top plates to ground now keeps them
above ground. On the netlist of commit dee405c it gave -85.7 dBc at 0.4 Vppd and -71.7 at
0.8 Vppd at fast_hot, and left slow_cold at -66.3 dBc, for 256 um2 of MIM and no power. The
model counts the four capacitors in int2's summing-node parasitic. Each also samples its own
kT/C at vcmi and hands it to the summing node, about 4 % of the kT/C power of its branch,
which the model's kT/C does not hold.

slow_cold has no repair of that cost. Every int3 gate twice as wide, with top-plate capacitors
in int3 as well, gave -69.4 dBc at 0.4 Vppd and -57.2 at 0.8 Vppd (full scale 0.68 Vppd), put
fast_hot back to -73.5 dBc, and added about 96 um of 1 um gates to each p2 line and 62 um to
each p1 line (about 35 uW of clock power and slower edges). What is left is int1's input
sampling, and changing it means redrawing int1, or phase lines driven above the supply. The
aim of -70 dBc at 0.4 Vppd and a full-scale input of 0.8 Vppd at every corner is therefore met
at tt and fast_hot and not at slow_cold. ``make linearity`` at commit d500bab, with the
capacitors in int2, gives -104.4, -66.3 and -85.7 dBc at 0.4 Vppd and a full-scale input
above 1.2, of 0.56 and above 1.2 Vppd at tt, slow_cold and fast_hot (datasheet, Linearity).
The response runs of the same make run read the model's gain gap at fast_hot as 0.017 dB,
where it was 0.119 dB without the capacitors.

The model's gain gap has the same causes. The residual of each charge equation at 200 kHz,
relative to the integrator's step Cint (1 - z^-1) X, was +0.81 - 2.12j % (int1) and
-0.40 + 1.27j % (int3) at slow_cold, and -2.73 + 0.76j %, +0.94 - 0.09j % and +0.69 - 0.39j %
(int1, int2, int3) at fast_hot. With the phase lines at 1.2 V at slow_cold only
+0.19 - 0.82j % (int1) and -0.11 + 0.44j % (int3) remain, and with the top-plate capacitors at
fast_hot -0.34 - 0.18j %, -0.03 + 0.28j % and +0.36 - 0.45j %. A branch that settles through
its gate and source resistance Rb enters the charge equation as Cb (1 + eb) Xb with
eb = -exp(-t / (Rb Cb)) over the 44 ns phase, plus -j 2 pi f Rb Cb where it tracks the moving
input. That term is not in opaleap/model.py yet, because Rb at each corner would come from the
switch bench and its nonlinear part needs the time-domain model.

1 MHz channel mode
------------------

The 1 MHz mode cuts part of int2's and int3's integrating capacitors out, and keeps the
branch capacitors, the trim DAC and the clock, so the DC gain and the trim code are those of
the 500 kHz mode. Halving every Cint, which scales every coefficient by the ratio of the
prewarped LDI terms (2 sin(pi fc / fs), 0.618 against 0.313), gives the right cutoff but
only 25.0 to 25.5 dB at 3 MHz relative to 200 kHz in the sampled ladder, against 26 dB. A
search over whole units of each Cint (opaleap/ladder.py) found a family with int1 whole,
int2 at about 38 % and int3 at about 59 % of Cint, which meets both rows with margin and
has no passband peaking:

.. list-table::
   :header-rows: 1

   * - units kept (int1, int2, int3)
     - gain at 1 MHz (dB)
     - at 3 MHz (dB)
     - passband peak (dB)
     - peak of V1, V2, V3 against the 500 kHz mode
   * - 102.7, 88.5, 55.1 (every Cint halved)
     - -3.0
     - 25.0
     - 0
     - 1.00, 1.00, 1.00
   * - 203, 66, 64 (chosen)
     - -2.99
     - 29.06
     - 0
     - 0.73, 1.09, 1.00
   * - 129, 66, 106
     - -2.98
     - 29.53
     - 0.07
     - 1.06, 1.52, 1.00

The figures are the ideal ladder's. The chosen split leaves int1, whose OTA has the least
settling margin, with its loop, its noise gain and its drawn array unchanged, so int1 is
not drawn again. int2's 175 units are 61.71 fF and int3's 109 are 61.65 fF, the Cint of
the 500 kHz mode divided into whole units; the schematic draws each part as one square of
the same capacitance.

Mode switches
~~~~~~~~~~~~~

Each added part is joined at both plates: at the summing node (0.2 V) by an NMOS, at the
output by a transmission gate. Over 0.3 to 0.9 V at ss, -20 C, 1.08 V, a transmission gate
of 100 um a device conducts worst at 539, 232, 193, 221, 265 and 337 ohm for lengths of
0.13, 0.2, 0.3, 0.5, 0.7 and 1 um, so the static gates are 0.3 um long. Their channel
makes them heavy: 96 um a device puts 0.99 pF on int3's output and 240 um 2.5 pF on
int2's (AC simulation at tt), which lowered int2's in-place loop crossover from 75.8 to
47.3 MHz and int3's from 51.7 to 45.2 MHz in the 500 kHz mode at tt. Because a gate's
resistance falls as its capacitance rises, the sizes balance the two: the resistance times
the added capacitance is 0.73 ns (int2) and 0.75 ns (int3), a third to a fifth of the
loops' time constants. The OTA bench's int3 load gained the 0.99 pF (cl3 3.71 pF). The same
capacitance band-limits the OTAs' own noise, so the 500 kHz estimate at tt fell from 105.2
to 97.7 uVrms (int2's share from 50.1 to 39.7, int3's from 57.4 to 52.2 uVrms; noise
bench at tt on the netlists with and without the switches).

Mode logic and its timing
~~~~~~~~~~~~~~~~~~~~~~~~~

The mode logic is three flip-flops clocked by the phase lines. A two-flop synchroniser on
the rising edge of p1 drives int3's switches (wide3) directly, so they change at the start
of p1, while int3 holds. A flop on the rising edge of p2 takes wide3 and drives int2's
switches (wide2), which therefore change at the start of p2, at least one non-overlap gap
after p1 falls, while int2 holds. A first cut took wide2 from the falling edge of p1: it
changed 0.26 ns after p1 fell, which the mode change bench could tell from int2's
integrating phase only at reltol = 1e-3, where the run took twice as long. No reset
synchroniser is used: every flop clears to 0, and at release only the first stage's D can
differ from its Q. The integrators are not held during a change, because the filter settles
from the charge that a change leaves well inside the mode change row.

The SDC gives p1 its shortest high time of 44 ns and p2 a rise 45 ns after p1's (44 ns and
the shortest gap of 1 ns), wide3 must settle before p1 falls and wide2 before p2 falls, and
the path from wide3 to the wide2 flop is timed from p1 to p2. The stock flow's global route
redefines the clocks at 50 % duty, so flow/read_sdc.tcl reads the SDC again after it and
flow/report.py refuses a final SDC that has lost either waveform. The flow (flow/run.sh, 3
cores) took 49 s of wall time, with 43.23 ns of setup slack at the slow corner (wide3 against
p1 falling) and 0.116 ns of hold slack at the fast corner (the synchroniser's own path),
routed with no violation. The testbench runs every case with a 2 ns and a 1 ns gap.

Mode change
~~~~~~~~~~~

bench/mode_change.sp runs opaleap_top, the filter with the synthesised logic as the kit's
standard cells at transistor level, under a 0.4 Vppd tone at 400 kHz (in the passband of
both modes). rst_n is released at 0.2 us, the mode pin rises at 3 us and falls at 9.5 us,
and the run ends at 16 us. The settling time is taken from the mode pin's edge to the last
end-of-p2 sample that lies more than 1 % of the amplitude away from the steady tone, which
is fitted (DC, fundamental and third harmonic) over the last tone period before the next
edge; a sample beyond the band in that period is an error. The row's 4 us is about 1.3
times the 500 kHz ladder's own 1 % settling of a step (3.0 us in the model) and a fifth of
the start-up row, and each segment of 6.5 us holds the 4 us and the fitted period. The same
check counts every edge of the logic's outputs and of the integrators' local switch controls
that overlaps the integrating phase of its integrator (p2 for int3, p1 for int2), over the
12 edges of the two changes; fewer or more edges than 12 are an error.

The runs at the three corners (commit 4d19990, build/final) settled in 2.10 us after the
change to 1 MHz and 2.50 us after the change back, and no control edge overlapped an
integrating phase. The settling times are the same at every corner to within a sample,
because the ladder's ratios set them. wide3 moved 0.28 ns after p1 rose and wide2 0.30 ns
after p2 rose at tt, 1.95 ns after p1 fell (0.20 and 0.22 ns at fast_hot). The output
amplitude is 195 mV in the 1 MHz mode and 178 mV in the 500 kHz mode, whose gain at
400 kHz is -1.0 dB.

With the logic's cells in the deck, the run at tt stopped on a time step too small at
0.9 us; a 1e12 ohm shunt on every node (.option rshunt) let it through, as gear integration
did more slowly.

The mode change is not met at the crossing ss, -20 C, 1.32 V with wcs passives (B); it is
met at the three corners and at ff, 85 C, 1.08 V with bcs passives (A), with 2.50 us and
no control edge in an integrating phase. At B the run with the shunt stopped on a time step
too small at 0.9 us, as at tt without it (a 1.2 us run of the same deck went through). With
the trapezoidal rule damped (xmu = 0.4) the run went through, but wide2, the flop on p2,
fell and rose again with no change on its D input at several rising edges of p2 (for 1 ns,
or for a period), so the output was still 9 % off its tone at the end of the 1 MHz segment.
A stock-cell buffer (sg13g2_buf_2) between each phase line and the logic's clock pins, as the
routed block's clock tree has, did not remove the glitches (5.9 % off without xmu, 34.8 %
with it). The same kind of glitch of wide2 came at tt with reltol = 2e-3 and went at 1e-3, so
the flip-flops' internal nodes may want a tighter tolerance than the filter at B; that run
and a reading of the cell's transistors against the slow models at -20 C are the next steps.
The rows stay met in CI, which runs the three corners; this crossing stands in
signoff/pending. The run keeps the configuration's reltol of 1e-3: at 2e-3 the logic's
flip-flops toggled with no edge on their inputs at tt and fast_hot (wide3 fell and rose
again in the middle of the 1 MHz segment), and at 1e-3 every corner gives the two changes
and nothing else. The largest time step is 5 ns; the clock's edges set the step anyway.

The first run's measure counted the local switch controls coming up from 0 V in the first
nanoseconds as a change, and stopped on three changes of int3's wideb where two were
expected; the count now starts at 0.5 us, after the controls are up. Renaming the phase
node p2 (brought out of opaleap) while runs were in flight left one crossings run and one
trim sample with a deck and a measure of different names; both were run again.

CI time of the 1 MHz mode
~~~~~~~~~~~~~~~~~~~~~~~~~

The mode adds three whole-filter benches at three corners, the 1 MHz noise estimate and
stability loops, the trim bench's 1 MHz run, the logic's bench and flow, and its fault.
Before the first CI run of the mode the new benches were estimated at 45 to 65
CPU-minutes, with the trim bench's 1 MHz run taking CI past 200, so that run first went to
a make target of its own, and the older decks were shortened: the 500 kHz distortion deck
reads one period of its tone after 6 us (11 us in place of 15), the start-up deck runs 6 us
in place of 10 (its figure is at most 1.9 us at the crossings), and the response fault is
aimed at the 1 MHz mode's gain row (8 us in place of 15).

That CI run (a clean clone of commit 16203e5 with an empty HOME, trim without its 1 MHz
run) took 1676 s on the eight cores and 162.1 CPU-minutes, so the trim bench's 1 MHz run
went back into CI. By the run folders' first and last file times the benches took these
minutes of one core:

.. list-table::
   :header-rows: 1

   * - bench
     - minutes of one core
   * - trim (20 samples, 500 kHz mode only)
     - 73.6
   * - mode_change (3 corners, 16 us with the logic)
     - 19.5
   * - response (3 corners, block runs included)
     - 17.1
   * - distortion (3 corners, 11 us)
     - 12.2
   * - response_1m (3 corners, block runs included)
     - 10.7
   * - distortion_1m (3 corners, 6.5 us)
     - 7.5
   * - start-up (3 corners, 6 us)
     - 5.9
   * - ota (11 runs), noise, power, stability, trimdac, clkgen, switch
     - 8.5 together
   * - flow, logic
     - 0.9
   * - faults (the 1 MHz response at tt, the DAC bench, the logic bench)
     - about 3 of wall time

The 1 MHz run of the trim bench took about 30 s of the 220 s of a sample in the runs of
2026-12-25 (the trim bench with its 1 MHz run at commit 4d19990). With it, CI on a clean
clone of commit f9bab1b (empty HOME) took 1697 s and 164.4 CPU-minutes, with SIGNOFF PASS
for int1 and opaleap; the trim bench took 77.4 minutes of one core (73.6 without the 1 MHz
run), mode_change 19.7, response 18.5, distortion 13.1, response_1m 10.1, distortion_1m 7.0
and start-up 5.3.
