opaleap datasheet
=================

Description
-----------

opaleap is a channel-select low-pass filter for one I or Q path of a low-IF receiver on
IHP SG13G2. It is a fully differential third-order switched-capacitor leapfrog (LDI)
ladder, derived from a doubly terminated Butterworth prototype with a 500 kHz cutoff.
It is clocked at 10 MHz from a 1.2 V supply, and a static mode pin selects a second
channel with a 1 MHz cutoff. The first integrator (int1) holds the
source termination (Rs damping) and the third (int3) the load termination (RL damping),
while int2 stands for the series inductor. A 6-bit charge-injection DAC at the summing
node of int1 trims the output offset. Every device is a kit device (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim, rhigh).

::

                     +----------------- V2 (cross-wired) ----------------+
                     v                                                   |
     inp,inn ---> [int1]  C1, Rs damping --V1--> [int2]  L2 --V2---+--> [int3]  C3, RL damping ---> outp,outn
     1 kOhm          ^  sp,sn                       ^               |                   |          2 pF sampling load
                     |                              +---------------+---- V3 -----------+
                 [trimdac] <-- t5..t0, vref

     clk ---------> [clkgen] --> p1 p1e p2 p2e and their complements, to every switch
     ibias, vref -> [bias] -----> ib1 ib2 ib3 (cascoded sinks), vcmi (low virtual ground)

The output is valid at the end of p2, when it is read into a 2 pF sampling load a side.
The drawn int1 is shown in the Plots section.

The 1 MHz mode cuts part of the integrating capacitors of int2 and int3 out: int2 keeps 66
of its 175 units and int3 64 of its 109, and int1 keeps all of its own. The branch
capacitors, the trim DAC and the clock are the same in both modes, so the DC gain and the
trim code do not move with the mode. The mode logic (rtl/mode_ctrl.sv, three flip-flops of
the kit's standard cells) takes the mode pin into the clock's domain and changes each
integrator's switches only while that integrator holds. The hard macro is the subcircuit
opaleap_top (ip/opaleap_top.spice), the filter opaleap with its mode logic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - differential input, 0.6 V common mode, from a 1 kOhm source a side
   * - outp, outn
     - out
     - differential output, read at the end of p2 into a 2 pF sampling load a side
   * - clk
     - in
     - 10 MHz clock, p1 follows its high half
   * - ibias
     - in
     - 10 uA bias current into the pin
   * - vref
     - in
     - 0.6 V reference and output common mode, to be driven from a low-impedance source
       (Operating conditions)
   * - t0 to t5
     - in
     - static trim code, offset binary: the output moves by (code - 31.5) LSB
   * - mode
     - in
     - channel: 0 for 500 kHz, 1 for 1 MHz; static, asynchronous to clk
   * - rst_n
     - in
     - active-low reset of the mode logic, asynchronous; low selects the 500 kHz channel
   * - vdd, vss
     - supply
     - 1.2 V and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply (vdd)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - clock frequency (clk)
     -
     - 10
     -
     - MHz
   * - bias current into ibias
     -
     - 10
     -
     - uA
   * - reference (vref) and input common mode
     -
     - 0.6
     -
     - V
   * - source resistance, each input
     -
     - 1
     -
     - kOhm
   * - sampling load, each output
     -
     - 2
     -
     - pF

The source at vref supplies 5 uA to the vcmi divider of the bias block (0.6 V across three
nominal 40 kOhm rhigh units) and, every clock period, the switched charge of the trim DAC,
whose plates switch between vref and vss, of the branch resets and of the OTAs' common-mode
feedback. vref must therefore be driven from a low-impedance source. Every figure of this
datasheet is for vref held at 0.6 V by an ideal source. The trim LSB and reach scale with the
voltage at vref, and a sag of about 2 % at the pin takes the lowest measured reach below its
limit.

The figures below are given at three corners, which are the extremes of these ranges
paired for headroom (slow and cold) and for noise and leakage (fast and hot).

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 14 42

   * - corner
     - MOS models
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - mos_tt
     - 1.2
     - 27
     - typical
   * - slow_cold
     - mos_ss
     - 1.08
     - -20
     - wcs (capacitors +10 %)
   * - fast_hot
     - mos_ff
     - 1.32
     - 85
     - bcs (capacitors -10 %)

Electrical characteristics
--------------------------

Every figure is marked with its source and with the run that made it. "extracted" is a
transistor simulation of the whole filter in which int1 is its C-only extraction (Magic,
parallel fingers and capacitor units merged) and every other block is its schematic with
the kit's junction areas and estimated wire loads. No block other than int1 is drawn
yet. "model" is opaleap/model.py, the sampled-data model of the ladder, built from the
capacitors of the simulated netlist and from each OTA's gain, crossover, slew rate and
in-place noise measured at the same corner. "schematic" is a block's own bench on its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - run
     - what ran
   * - datasheet
     - ``make -j2 datasheet`` started at commit 76c2fab, 2026-12-25: ``signoff sim
       signoff/opaleap.toml`` of the response, response_1m, noise and power benches at each
       corner, then doc/plots.py. Every run of this table simulates the filter netlist of
       commit 7ed6761, which later commits change only by bringing p2 out as a port.
   * - final
     - ``signoff sim`` of the distortion, distortion_1m, start-up, stability, clkgen and
       mode_change benches and of ``signoff/int1.toml int1_loop`` at each corner, and of the
       OTA bench at each corner with 8 mismatch samples, at commit 4d19990, into build/final
   * - trim
     - ``signoff sim signoff/opaleap.toml trim`` with its run of the found code in the 1 MHz
       mode at commit 4d19990, 20 mismatch samples
   * - linearity
     - ``make linearity`` at commit d500bab, before the mode switches: the distortion deck at
       0.2, 0.4, 0.8 and 1.2 Vppd at each corner, then doc/linearity.py
   * - drift
     - ``make drift`` (the trim bench with its drift transients, 20 mismatch samples) at
       commit d500bab, before the mode switches; every sample finished

Both channel modes at a glance (tt, slow_cold and fast_hot; runs as named in the tables
below):

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - parameter
     - limit
     - 500 kHz mode
     - 1 MHz mode
   * - gain at the cutoff, relative to a fifth of it (dB)
     - -3.5 to -2.5
     - -3.07, -3.15, -3.06
     - -3.06, -3.17, -3.03
   * - attenuation at three times the cutoff, same reference (dB)
     - at least 26
     - 28.07, 28.21, 28.02
     - 29.26, 29.47, 29.22
   * - HD3 of a 0.4 Vppd tone (200 kHz and 400 kHz) (dBc)
     - at most -50
     - -95.2, -65.8, -80.1
     - -90.1, -65.3, -83.2
   * - model against transistors at the cutoff (dB)
     - at most 0.3
     - 0.023, 0.092, 0.002
     - 0.039, 0.149, 0.004
   * - input-referred noise over the band, 1 kHz to the cutoff (uVrms)
     - at most 150 (500 kHz mode)
     - 97.7, 91.6, 110.7
     - 154.5, 141.3, 177.5
   * - supply power (mW)
     - at most 4 at tt
     - 3.28, 2.82, 3.77
     - 3.28 at tt (the power bench with both mode controls at vdd, on a copy of commit
       f9bab1b); the mode switches capacitors only
   * - trimmed offset at the code found in the 500 kHz mode, tt, 20 samples (mV)
     - at most 1.5
     - 0.025 to 0.460
     - 0.018 to 0.410

The 500 kHz mode's reference is 100 kHz and the 1 MHz mode's 200 kHz. The specification
bounds the noise of the 500 kHz band only.

Figures at the three corners, 500 kHz mode:

.. list-table::
   :header-rows: 1
   :widths: 28 18 8 9 9 16 12

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source, run
     - status
   * - gain at 500 kHz relative to 100 kHz (dB)
     - -3.5 to -2.5
     - -3.07
     - -3.15
     - -3.06
     - extracted, datasheet
     - met
   * - attenuation at 1.5 MHz relative to 100 kHz (dB)
     - at least 26
     - 28.07
     - 28.21
     - 28.02
     - extracted, datasheet
     - met
   * - phase at 500 kHz, output at the end of p2 against the input tone (deg)
     -
     - -139.3
     - -140.1
     - -139.0
     - extracted, datasheet
     -
   * - HD3 of a 0.4 Vppd tone at 200 kHz (dBc)
     - at most -50, stretch -60
     - -95.2
     - -65.8
     - -80.1
     - extracted, final
     - met, stretch met
   * - smallest integrator loop phase margin, both modes (deg)
     - at least 60
     - 94.5
     - 102.8
     - 90.3
     - extracted, final
     - met
   * - smallest CMFB loop phase margin, both modes (deg)
     - at least 45
     - 84.8
     - 85.0
     - 85.1
     - extracted, final
     - met
   * - int1 alone, loop phase margin (deg)
     - at least 60
     - 99.2
     - 90.1
     - 91.3
     - extracted, final
     - met
   * - start-up, supply ramp to every OTA output common mode within 10 mV (us)
     - at most 20
     - 0.90
     - 1.80
     - 0.88
     - extracted, final
     - met
   * - input-referred noise, 1 kHz to 500 kHz (uVrms)
     - at most 150
     - 97.7
     - 91.6
     - 110.7
     - model, datasheet
     - met
   * - of which sampled kT/C, with the 2 pF load's (uVrms)
     -
     - 55.4
     - 48.9
     - 63.3
     - model, datasheet
     -
   * - of which OTA white noise (uVrms)
     -
     - 72.5
     - 70.1
     - 81.9
     - model, datasheet
     -
   * - of which OTA flicker noise (uVrms)
     -
     - 35.1
     - 32.9
     - 39.1
     - model, datasheet
     -
   * - supply power, clock running (mW)
     - at most 4 at tt
     - 3.28
     - 2.82
     - 3.77
     - extracted, datasheet
     - met
   * - model against transistors, magnitude of the difference of the gain at 500 kHz (dB)
     - at most 0.3
     - 0.023
     - 0.092
     - 0.002
     - model and extracted, datasheet
     - met
   * - least DC gain of the three OTAs with which the model keeps both gain rows (dB)
     -
     - 35.2
     - 35.3
     - 35.2
     - model, datasheet
     -
   * - least loop crossover of the three OTAs with which the model keeps both gain rows (MHz)
     -
     - 12.8
     - 12.8
     - 12.8
     - model, datasheet
     -
   * - lowest OTA open-loop DC gain, each OTA at its own current (dB)
     - at least 60
     - 70.7
     - 67.2
     - 70.1
     - schematic, final (OTA bench)
     - met
   * - int3's 0.2 V step, 0.1 % settling with the int3 load and the joined mode gates (ns)
     - at most 40
     - 23.8
     - 25.1
     - 30.9
     - schematic, final (OTA bench)
     - met
   * - int1's 0.2 V step, 0.1 % settling with the int1 load (ns)
     - at most 40
     - 27.7
     - 30.4
     - 30.5
     - schematic, final (OTA bench)
     - met
   * - output common-mode error left by the clocked CMFB, worst of 8 samples (mV)
     - at most 5
     - 4.49
     - 3.68
     - 4.41
     - schematic, final (OTA bench)
     - met

Figures at the three corners, 1 MHz mode:

.. list-table::
   :header-rows: 1
   :widths: 28 18 8 9 9 16 12

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - source, run
     - status
   * - gain at 1 MHz relative to 200 kHz (dB)
     - -3.5 to -2.5
     - -3.06
     - -3.17
     - -3.03
     - extracted, datasheet
     - met
   * - attenuation at 3 MHz relative to 200 kHz (dB)
     - at least 26
     - 29.26
     - 29.47
     - 29.22
     - extracted, datasheet
     - met
   * - phase at 1 MHz, output at the end of p2 against the input tone (deg)
     -
     - -163.2
     - -164.6
     - -162.7
     - extracted, datasheet
     -
   * - HD3 of a 0.4 Vppd tone at 400 kHz (dBc)
     - at most -50
     - -90.1
     - -65.3
     - -83.2
     - extracted, final
     - met
   * - model against transistors, magnitude of the difference of the gain at 1 MHz (dB)
     - at most 0.3
     - 0.039
     - 0.149
     - 0.004
     - model and extracted, datasheet
     - met
   * - input-referred noise, 1 kHz to 1 MHz (uVrms)
     -
     - 154.5
     - 141.3
     - 177.5
     - model, datasheet
     -
   * - of which sampled kT/C, OTA white, OTA flicker (uVrms)
     -
     - 86.0, 122.6, 38.0
     - 75.8, 113.8, 35.5
     - 98.5, 141.4, 42.5
     - model, datasheet
     -
   * - output within 1 % of its new steady tone after a mode change, either way (us)
     - at most 4
     - 2.50
     - 2.50
     - 2.50
     - extracted, final
     - met
   * - of which 500 kHz to 1 MHz, and 1 MHz to 500 kHz (us)
     -
     - 2.10, 2.50
     - 2.10, 2.50
     - 2.10, 2.50
     - extracted, final
     -
   * - mode switch-control edges inside their integrator's integrating phase
     - 0
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - extracted, final
     - met

The mode change is met at the crossing ff, 85 C, 1.08 V with bcs passives too, but not at
ss, -20 C, 1.32 V with wcs passives, where the run stops on a time step or, with the
trapezoidal rule damped, the flip-flop that drives wide2 glitches with no input change
(signoff/pending, doc/design_notes.rst).

The OTAs have 62 to 72 dB of DC gain in place and cross over at 35 to 98 MHz (response
runs), so the response keeps about 30 dB of margin on the OTA gain and about a factor of
three on the crossover in both modes. The transistors' phase trails the model's by 0.3, 1.6
and 4.6 deg at 100 kHz, 500 kHz and 1.5 MHz at tt, about 9 ns of delay, of which the 1 kOhm
source into the 4.8 pF input branch gives 4.8 ns. The power bench runs the 500 kHz mode;
the 1 MHz mode switches capacitors and no bias, and the same bench with both mode controls
at vdd read 3.276 mW at tt as well. The 1 MHz mode's noise has no limit in the
specification; its band is twice as wide and int2 and int3 keep less of their Cint, so
their OTAs' noise gain rises. HD3 readings below about -80 dBc lie near the floor that each
distortion deck's start leaves in the third-harmonic bin (about -80 dB at 6 us in the
500 kHz mode, -105 dB at 4 us in the 1 MHz mode).

Single figures:

.. list-table::
   :header-rows: 1
   :widths: 28 14 16 18 12 12

   * - parameter
     - limit
     - value
     - conditions
     - source, run
     - status
   * - trimmed output offset (mV)
     - at most 1.5
     - 0.025 to 0.460
     - tt, 20 samples
     - extracted, trim
     - met
   * - trimmed output offset in the 1 MHz mode, code found in the 500 kHz mode (mV)
     - at most 1.5
     - 0.018 to 0.410
     - tt, 20 samples
     - extracted, trim
     - met
   * - trim LSB, end codes' difference over 63 (mV)
     - at most 1.0
     - 0.973 to 0.975
     - tt, 20 samples
     - extracted, trim
     - met
   * - trim reach, half the end codes' difference (mV)
     - at least 30
     - 30.64 to 30.72
     - tt, 20 samples
     - extracted, trim
     - met
   * - headroom of the untrimmed offset inside the reach (mV)
     - at least 0
     - 27.6 to 30.7
     - tt, 20 samples
     - extracted, trim
     - met
   * - 31 to 32 carry step (LSB)
     - 0.5 to 1.5
     - 0.83 to 1.07
     - tt, 20 samples
     - extracted, trim
     - met
   * - move of the trimmed level from 2 us to 3.5 us after the start (mV)
     -
     - 0.009 to 0.327
     - tt, 20 samples
     - extracted, trim
     -
   * - move of the 1 MHz mode's level from 1 us to 2 us after the start (mV)
     -
     - 0.012 to 0.882
     - tt, 20 samples
     - extracted, trim
     -
   * - largest trimmed offset over supply and temperature (mV)
     - at most 3 (stretch)
     - 1.068 (samples 0.139 to 1.068)
     - code found at tt, 27 C, then 1.08 to 1.32 V at -20 C and at 85 C, 20 samples
     - extracted, drift (before the mode switches)
     - stretch met

The 1 MHz mode's level still moves by up to 0.88 mV between its two windows, so its reading
at 2 us can lie about a tenth of that, 0.1 mV, from its settled value (the mode's envelope
decays with about 0.45 us). The logs of the drift run report that ngspice ran at -20 C and
at 85 C.

Layout of int1 alone (int1 is the only block drawn yet, and the 1 MHz mode leaves it
unchanged; the layout run of ``make extract``):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - drawn area of int1
     - 192,824 um2 (MIM plates 32,480 um2)
   * - DRC errors
     - 0
   * - LVS
     - match (109 devices, 21 ports)

Mode logic through the stock OpenROAD flow (flow/run.sh, slow and fast corners with a 5 %
derate): 0 routing DRC, antenna and unrouted-net violations, setup slack 43.23 ns at the slow
corner, hold slack 0.116 ns at the fast corner; 3 flip-flops of sg13g2_dfrbpq_1. Its
testbench (18,150 checks) gives 0 failures and its reset test 0 unknown outputs.

Production trim
---------------

The production trim is opaleap/trim.py. It runs against a tester channel that sets the
trim pins (``set_code``) and returns end-of-p2 samples of the differential output, one a
clock period (``read``). From the command line it runs against a simulated device
(``python3 -m opaleap.trim --offset-mv 4.2``) or a recorded one (``--recorded FILE``).

1. The filter inputs are shorted before the trim starts and stay shorted until it ends,
   so every sample is the output offset at the code held. The tester holds code 32
   when the search starts.
2. After every code change, 50 periods (5 us) of samples are discarded, because the
   ladder rings for about 3.3 us after a step of half the reach. The next 64 samples
   are averaged into the reading of that code. A discard shorter than 33 periods is
   refused.
3. The code is found by successive approximation from t5 down to t0. A bit is kept
   when the reading with it set is still below zero. The code and its neighbour across
   zero are then compared, and the one with the smaller reading is taken.
4. When code 32 reads below zero, every reading so far holds t5 set. The code found
   minus 32 is then read as well, so that t5 is stepped once, and the tester is set
   back to the code found.
5. Every step between two readings must move the output by the codes stepped times the
   LSB, within the tolerance below. A part whose steps do not fails with its reason.
6. The residual at the best code is judged against the tester's limit (1.5 mV by
   default, ``--limit-mv``). A part just outside the reach passes at an end code when
   its residual is inside the limit. A limit above 15.37 mV, half the reach, is refused
   as a typing error.

A step of n codes must read n times 0.9524 to 1.0 mV (the DAC's LSB row), widened on
each side by 0.69 mV. Of that, 0.5 LSB comes from the carry row, which bounds the error
of the largest bit, 0.1 mV is the settling left after the discard, and 0.09 mV is five
standard deviations of the difference of two readings at 0.1 mV rms a sample. A
16-code step must read 14.55 to 16.69 mV and a one-code step 0.26 to 1.69 mV. The 20
extracted samples at tt (LSB 0.972 to 0.975 mV, carry step 0.89 to 1.09 LSB, trim run)
use less than a quarter of the carry allowance.

A trim takes at most seven readings of 114 periods, which is 80 us at 10 MHz, because
the neighbour above the code found is always a trial already read. Every
reading must hold the number of samples asked for, every sample must be a finite number,
and none may exceed 0.6 V in magnitude. Any failure sets the tester back to the code it
held before the trim.

A recording is a CSV file in UTF-8 with one row a code, in the order that the search
read them. A row holds the code (0 to 63) and then the end-of-p2 samples of the
differential output (outp - outn) in volts, one a clock period, that followed the
change to that code: 114 with the default discard and average. Lines that start with
# are comments, and the first one names the device. A code that the search reads and
the file lacks makes the input unusable.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - exit status
     - meaning
     - output
   * - 0
     - trimmed
     - ``code``, ``offset_trimmed_mv`` and ``end_code`` on standard output
   * - 1
     - failed part
     - ``reason`` on standard output, with ``nearest_end_code`` for a part beyond the
       reach, and the cause on standard error
   * - 2
     - usage error
     - the option at fault on standard error
   * - 3
     - input that can't be used: a missing, unreadable or garbled file, a code missing,
       a bad reading or a tester fault
     - the file, line or reading on standard error. The part is not judged and is
       tested again.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - reason
     - cause
   * - no_response
     - the output does not follow the code: a dead tester channel (noise or 0 V) or
       stuck trim pins
   * - wrong_sign
     - every step moves the output against the code: the output polarity is swapped
   * - wrong_bit
     - one bit moves the output the wrong way, not at all or by the wrong amount. The
       bit is named, or two when the steps can't tell them apart.
   * - wrong_step
     - steps outside their tolerance that no single bit explains
   * - beyond_reach
     - the offset lies beyond the reach by more than the limit
   * - beyond_limit
     - the residual at the best code inside the reach exceeds the limit

In Python, ``search`` raises ``PartFailure`` (with ``reason``) for status 1, and
``OutOfRange``, a kind of ``PartFailure``, also carries the end code. It raises
``UnusableInput`` for status 3. Both derive from ``TrimError``.

Aliasing
--------

The input is sampled at fs = 10 MHz. A tone within 500 kHz of fs (or of any multiple of
it) folds into the passband and reaches the output with the passband's gain, so the
source must attenuate such tones itself. The 1 kOhm source and the 4.8 pF input capacitor
settle with a time constant of about 5 ns and give less than 1 dB at 10 MHz.

To keep an alias at least as far down as the stopband requirement (26 dB at 1.5 MHz),
a continuous-time prefilter must attenuate by at least 26 dB, relative to its own
passband, over 9.5 to 10.5 MHz. Higher multiples of fs are then attenuated more.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - prefilter
     - at 9.5 MHz (dB)
     - at 10.5 MHz (dB)
     - loss at 500 kHz (dB)
   * - first-order RC, pole at 500 kHz
     - 25.6
     - 26.5
     - 3.0
   * - second-order Butterworth, 500 kHz
     - 51.2
     - 52.9
     - 3.0
   * - second-order Butterworth, 2 MHz
     - 27.1
     - 28.8
     - 0.02

A first-order pole at 500 kHz falls just short of 26 dB at 9.5 MHz and takes a further
3 dB off the band edge, which the filter's gain row does not include. A second-order
prefilter at 2 MHz meets the rule with almost no passband loss.

In the 1 MHz mode the band that folds into the passband is 9 to 11 MHz (fs plus or minus
1 MHz), so the prefilter must attenuate by at least 26 dB over it. A second-order
Butterworth prefilter at 2 MHz gives 26.1 dB at 9 MHz and 29.6 dB at 11 MHz and takes
0.26 dB off 1 MHz. A third-order Butterworth at 2.5 MHz serves both modes, with 33.4 dB at
9 MHz, 38.6 dB at 11 MHz and 0.02 dB of loss at 1 MHz.

Mode pin
--------

mode selects the channel and may change at any time; rst_n low holds the 500 kHz channel.
Both are asynchronous to clk. The mode logic samples mode on the rising edge of p1 (the
phase that follows the high half of clk) through a two-stage synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - event
     - time
   * - int3's added capacitors cut or joined (wide3), after mode changes
     - 0.35 ns after the second rising edge of p1, 100 to 200 ns (one period more for a
       change within about 0.5 ns of an edge)
   * - int2's added capacitors cut or joined (wide2)
     - 0.34 ns after the next rising edge of p2, half a period after int3's
   * - output within 1 % of its new steady tone (0.4 Vppd at 400 kHz)
     - at most 4 us (mode change rows below)
   * - rst_n low
     - both groups in the 500 kHz setting at once, in whichever phase rst_n falls

The delays are those of the synthesised cells at tt with 20 fF loads (schematic). Each
group changes only while its integrator holds: int3 in p1 and int2 in p2. No integrator is
held during a change, because the filter settles from the charge that the change leaves
within the mode change row. A reset is not a mode change:
it is asynchronous, so that the logic is defined from power-up without a clock, and the
output is not valid while rst_n is low. The trim code found in the 500 kHz mode holds in
the 1 MHz mode (row offset_trimmed_1m).

Linearity
---------

HD3 of a 200 kHz tone grows with its amplitude as below (int1 extracted, other blocks
schematic, no mismatch). The full-scale input is the amplitude at which HD3 reaches -60 dBc,
interpolated in dB against the logarithm of the amplitude, and the dynamic range is its
differential rms over the input-referred noise of the same corner.

.. list-table::
   :header-rows: 1

   * - corner
     - HD3 at 0.2 Vppd (dBc)
     - at 0.4 Vppd
     - at 0.8 Vppd
     - at 1.2 Vppd
     - full-scale input for -60 dBc (Vppd)
     - input-referred noise (uVrms)
     - dynamic range (dB)
   * - tt
     - -101.7
     - -104.4
     - -70.0
     - -70.2
     - above 1.2
     - 105.2
     - above 72.1
   * - slow_cold
     - -75.6
     - -66.3
     - -53.2
     - -47.4
     - 0.56
     - 98.0
     - 66.1
   * - fast_hot
     - -77.3
     - -85.7
     - -71.7
     - -62.6
     - above 1.2
     - 119.7
     - above 71.0

HD3 comes from ``make linearity`` at commit d500bab (transistors), before the mode
switches were added to int2 and int3 and before the distortion deck was shortened, and the
noise from the model estimate of the noise runs of the same make run; it has not been run
again on this revision, whose HD3 at 0.4 Vppd is in the table above. doc/linearity.py wrote
doc/linearity.txt and the plot below. Where HD3 stays below -60 dBc over the whole sweep,
the full-scale input and the dynamic range are lower bounds. At slow_cold the weakly driven
1 um transmission gates at 1.08 V, -20 C set HD3 (doc/design_notes.rst), and a tone of
0.8 Vppd or more misses the -60 dBc stretch figure there.

.. figure:: linearity.png

   HD3 of a 200 kHz tone against its amplitude at the three corners (make linearity).

Open and stretch rows
---------------------

Every row of the specification that is built is met. The input-referred noise is an
estimate, because ngspice has no periodic noise analysis: the model takes each OTA's
.noise in place in both phases, with flicker, white noise and the summing-node gate
current kept apart and the switch network's own sources left to the kT/C terms, sums the
images of each spectrum into 0 to fs/2, and adds the sampled kT/C of every switched
capacitor and of the 2 pF load.

Both stretch rows, HD3 and the trimmed offset over supply and temperature, are met.
HD3 is worst at slow_cold and fast_hot (Linearity). The drift transients of the second
row would double the length of the trim bench, so they run in ``make drift`` and not in CI;
the drift run is of commit d500bab, before the mode switches.

Plots
-----

``make datasheet`` runs the response, response_1m, noise and power benches at the three
corners into build/datasheet/ (they can run in parallel with ``make -j``) and then
``python3 doc/plots.py build/datasheet``, which draws the five plots below with
matplotlib. The footer of each plot names the model's commit and, for every corner, the
bench, the run folder, the date and the netlist. A missing file or figure, or a model that
disagrees with a run's printed figures, stops the generator with an error, and no plot is
written.

The plots of this revision were drawn from the runs of ``make datasheet`` started at
commit 76c2fab (build/datasheet/), on the filter netlist of commit 7ed6761.

.. figure:: modes.png

   Gain of both channel modes, each relative to its own reference tone (100 kHz and
   200 kHz). Curves are the model at the three corners on each mode's capacitors and block
   runs, and markers the transistor simulation of the response and response_1m runs.

.. figure:: response.png

   Gain relative to 100 kHz. Curves are the model at the three corners, and markers the
   transistor simulation (int1 extracted, other blocks schematic) of the same response
   runs. The right panel enlarges the band edge.

.. figure:: phase.png

   Phase of the output read at the end of p2 against the input tone at that instant, and
   the group delay that its slope gives, for the model at the three corners. Markers are
   the transistor simulation of the same response runs at 100 kHz, 500 kHz and 1.5 MHz.

.. figure:: trim.png

   Trim transfer of the model at tt (response run at tt), for a device without offset.

.. figure:: noise.png

   Input-referred noise density of the model estimate at the three corners, with its
   kT/C, OTA white and OTA flicker parts (noise runs).

.. figure:: int1_layout.png

   int1 alone as drawn by layout/int1.py (192,824 um2), rendered with its scale bar by
   ``make layout-png`` on 2026-12-25 from build/layout/int1.gds.
