Design review
=============

The plan of opaleap was reviewed before circuit work by reading and arithmetic,
with concrete failing cases worked through it. Each fault that held is kept here
with its fix and with the test or run that covers it. A second reading of the plan
added case N1. Cases R10 to R14 were found by reading the noise model and the block
runs against a rerun of the noise bench at tt and a device summary of int1's in-place
noise deck, and cases T1 to T10 by running the trim command and the plot script as a
new user would. Cases R15 to R22 were found by reading the scaled design against its
benches, its notes and the trim command. Cases M1 to M6 belong to the 1 MHz channel mode:
M1 was found by working the plan's capacitor split through the sampled ladder, M2 to M6 by
a reading of the mode's circuits, logic and benches by reading and arithmetic alone, without
circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LSB taken at the 31 to 32 carry spreads by 7.4 % of an LSB under
       cap_cmim mismatch, so about one sample in three reads above 1.000 mV.
     - high
     - The LSB is the end codes' difference over 63 (spread 0.12 %), the
       untrimmed offset their mean, the reach half their difference. The carry
       step is a DNL figure of its own (0.5 to 1.5 LSB).
     - trim bench (20 samples), rows trim_lsb, trim_range and dnl_31_32
   * - R2
     - The bridge node of the DAC swings by 0.46 V at codes 31 and 32, so a reset
       to vcmi takes it below ground and the off NMOS leaks.
     - medium
     - The bridge node is reset to vref through a transmission gate.
     - trimdac bench figure bridge_min_v at codes 31 and 32, every corner
   * - R3
     - A whole-period average of the output reads 1 to 3 % low, because the
       sampling load dips the output at the start of p2.
     - medium
     - Every output figure is one sample a period, after p2e falls and before p2
       falls.
     - tests/test_measure.py (p2 dip and reset half period, known held value)
   * - R4
     - A 0.5 ns early-phase lead does not make the vcmi switch open first when the
       phase edges are 1.5 ns.
     - medium
     - The lead is at least 0.5 ns plus 0.4 times the edge time, and phase edges
       stay under 1 ns at slow_cold with the real load.
     - clkgen bench figures lead_margin_ns and edge_ns, every corner
   * - R5
     - The power table counted milliamps as milliwatts.
     - low
     - Table corrected to 2.25 mW at typical.
     - power row at typical
   * - R6
     - Ten transients of 8 us a sample would take the trim row past the CI bound.
     - high
     - Two or three transients a sample (end codes stepped in one), lengths set
       from the timing of the first whole netlist.
     - CI wall time printed by .ci/run, doc/design_notes.rst (timing)
   * - R7
     - kT/C did not close with 35 pF of MIM at 85 C and caps 10 % low.
     - medium
     - Every ladder capacitor 2.4 times the first sizing (input 4.8 pF, int2 and int3
       integrating caps 10.8 and 6.72 pF a side, about 110 pF in all), with the OTA
       widths and the int1 and int3 bias currents scaled to keep the settling.
     - noise row (model estimate at every corner)
   * - R8
     - Minimum-length transmission gates at 0.6 V have no overdrive at slow_cold.
     - high
     - Switch length from a conductance sweep at ss, -20 C, 1.08 V. L = 1 um keeps
       one device at least 100 mV above threshold over 0.35 to 0.85 V.
     - switch bench (conductance at 0.55 V, every corner), gain and HD3 rows
   * - R9
     - A trim search that reads the output right after a code change reads the
       ladder mid-step and ends several LSB off.
     - medium
     - Discard 5 us (50 periods) after each code change before averaging.
     - tests/test_trim.py (a synthetic device with the ladder's step response)
   * - R10
     - The noise model counted each OTA's flicker up to three times as independent
       sources (the integrating-phase charge, the held output that the branches read,
       and int3's output read at the end of p2). int3's flicker read 55.4 uVrms where
       one coherent count gives 33.4.
     - high
     - A slow error of the summing node moves the state once, as the charge
       (sum of Cb) e that offset() uses. The block runs keep each device's flicker
       sources apart, and the model enters the flicker below fs/2 once, as that
       charge. Only the flicker above fs/2 aliases with the white part.
     - tests/test_model.py (a pure flicker spectrum refers to the input exactly as an
       offset does, for each integrator)
   * - R11
     - The integrating-phase noise gain counted cdamp_now as a branch to ground,
       (Cint + Cp + sum Cb) / Cint, 1.91 for int1. In p2 it lies between the output and
       the summing node, in parallel with Cint, so the noise gain is 1.66.
     - medium
     - The sampled summing-node noise is the output noise over
       (Cint + Cnow + Cp + Co) / (Cint + Cnow). The charge that the state keeps is
       e (Co - Cp Cnow / Cint), because the damping branch that samples the output in
       the same phase takes its own share back. The two corrections partly cancel
       (int1's charge a volt falls by 4 %, not rises by 13 %).
     - tests/test_model.py (int1 with Cp = 0 against the charge worked by hand)
   * - R12
     - The 2 pF load's own kT/C was missing, because the block runs hold the load
       resistors noiseless and read .noise at the output. It is 21.8 uVrms
       input-referred at 27 C and 23.8 at 85 C.
     - medium
     - The model adds 2 kT / CL, sampled once a period at the output.
     - tests/test_model.py (the load part against its closed form)
   * - R13
     - int3's holding-phase noise deck kept the 2 pF load, which every bench resets to
       vref in p1. The held output's noise read 127.7 uVrms with the load and 181.5
       without. The block runs built their decks by text edits of the stability
       bench's deck, which is how the load stayed.
     - high
     - One in-place fixture (bench/inplace.py) with explicit options (phase, load,
       readers, noiseless parts, step) builds the decks of the stability, block and
       noise runs. int3 has the load in p2 only.
     - tests/test_model.py (int3's decks in both phases, and a load asked of int1
       refused)
   * - R14
     - Gate tunnelling shot noise at the summing node (igs and igd of the summing
       switches and the input pair) was turned into charge as if it were the OTA's
       input voltage noise. At fast_hot it was 22.7 uVrms of int1's in-place output
       over 1 kHz to 500 kHz, overstated about 700 times at 1 kHz.
     - medium
     - The block runs keep igs and igd apart. The model takes the current from their
       1/f^2 slope through Cint + Cnow and enters its charge over a period (1.2 uVrms
       input-referred at fast_hot).
     - tests/test_model.py (a pure 1/f^2 gate spectrum gives its charge and nothing
       else)
   * - N1
     - The OTA noise from .noise is folded by the 10 MHz sampling. A bench that
       integrates .noise from 1 kHz to 500 kHz only reads 103 uVrms where about
       151 uVrms is true, so the noise row could pass wrongly.
     - high
     - The noise model integrates each OTA's .noise over its whole closed-loop
       bandwidth in each phase, sums its images into 0 to fs/2, and then takes the
       1 kHz to 500 kHz share. Its test uses a known aliasing factor.
     - tests/test_model.py (the aliasing factor of a single-pole spectrum) and the noise
       row (model estimate at every corner)
   * - T1
     - ``python3 -m opaleap.trim --recorded ""`` ended in a traceback, because an empty
       name was taken for a missing option and the simulated offset was then None.
     - low
     - An empty name is refused, naming --recorded.
     - tests/test_trim.py (empty recorded name, no traceback on any bad input)
   * - T2
     - A spreadsheet's CSV export was refused at line 1, because its UTF-8 byte-order
       mark was read as part of the first code.
     - medium
     - Recorded files are read as UTF-8 with or without the mark, and CRLF is accepted.
     - tests/test_trim.py (tests/cases/trim_bom.csv)
   * - T3
     - A binary file gave a codec error without the file's name.
     - low
     - The error names the file, the line and the byte.
     - tests/test_trim.py (tests/cases/trim_binary.csv)
   * - T4
     - A truncated file or a NaN sample named no file or line, because samples were only
       checked in the search.
     - medium
     - The recorded device checks every reading and names file and line.
     - tests/test_trim.py (tests/cases/trim_truncated.csv, trim_nan.csv)
   * - T5
     - ``--lsb-mv 0`` or a negative LSB was accepted, and the search then reported the part
       out of range.
     - low
     - LSB and limit must be above zero, noise and seed at least zero, the start code
       0 to 63, each refused naming its option.
     - tests/test_trim.py
   * - T6
     - ``--discard 0 --average 1`` returned code 1 where 27 is right, because the
       ladder's ringing after each code change was read as the level.
     - high
     - The least discard is 33 periods, where a half-reach step of the ladder stays
       within 0.1 mV. A shorter one is refused, naming --discard.
     - tests/test_trim.py (the least discard against the step response, and its code)
   * - T7
     - ``--discard 1000000000`` built a list of a billion samples.
     - medium
     - Discard and average are bounded at 10,000 periods (1 ms a code).
     - tests/test_trim.py
   * - T8
     - Options of the simulated device were silently ignored with --recorded.
     - low
     - The combination is refused, naming the options.
     - tests/test_trim.py
   * - T9
     - A part 31 mV off with a 30.7 mV reach was failed, although code 0 leaves
       0.25 mV against the 1.5 mV limit, because any offset beyond the reach was out of
       range.
     - high
     - A part is judged by its residual at its best code against the tester's limit
       (--limit-mv, 1.5 mV), and a part at an end code is reported as such. A residual
       past the limit still fails.
     - tests/test_trim.py (just outside the reach, further outside, a tighter limit)
   * - T10
     - doc/plots.py drew its PNGs with its own font, line drawing and PNG encoder.
     - low
     - The plots are drawn with matplotlib, read the response runs, and stop without
       writing a file on a missing figure, a missing model part or a disagreement with
       the model.
     - tests/test_plots.py
   * - T11
     - ``make run`` failed on a fresh clone, because it needs the extraction of int1 that
       only ``make extract`` wrote, and it ran about 4.5 minutes without output.
     - medium
     - ``make run`` depends on the extraction and prints the response bench's steps
       while it runs.
     - ``make run`` on a fresh clone of commit 1f05a95 with an empty HOME (exit 0, the
       bench's steps shown, -3.0738 dB at 500 kHz)
   * - T12
     - bench/response.sp and bench/distortion.sp repeated 35 lines of fixture, which could
       drift apart.
     - low
     - Both decks and the trim bench include one fixture, bench/fixture.sp.
     - tests/test_trim_bench.py (both decks hold the same fixture)
   * - R15
     - bench/int1_loop.sp biased int1's OTA at 10 uA where the bias block gives it
       23.3 uA, so the loop read 104.4 deg at slow_cold with its crossover at half its
       true value (19.7 against 41.0 MHz).
     - medium
     - The bench takes int1's own current from its units of the bias block
       ({ibias*9/3}, 30 uA since int1's step was repaired, R16).
     - int1_phase_margin at every corner (``signoff sim signoff/int1.toml int1_loop``:
       95.4 deg at slow_cold at 23.3 uA, 90.1 deg at 30 uA)
   * - R16
     - bench/ota.sp took its open-loop gain at 10 uA, which no OTA uses (72.4 dB at
       slow_cold against 68.6 dB at 23.3 uA), and int1's own step had no row while it
       settled in 39.65 ns at fast_hot and 46.25 ns at ss, 85 C, 1.08 V (wcs) against
       the 40 ns that int3's row allows.
     - medium
     - The open loop runs at each OTA's own current and ota_gain judges the lowest of
       the three. int1's step has the project row ota_settling_int1 (40 ns) with the
       load taken from the drawn int1, and int1's current was raised from seven to nine
       units of the bias block (30 uA, 0.29 mW more at tt) to meet it at the crossings.
     - ota_gain and ota_settling_int1 at every corner, and in make crossings
   * - R17
     - The in-place noise decks counted two sources that the model's kT/C already
       holds. The 100 ohm resistors of the 2 pF load made noise in int3's p2 deck while
       the model adds 2 kT / CL, and the branch switches' channel noise stayed in the
       OTAs' spectra as white noise. Over the .noise sweep at tt the load resistors
       gave 11.2 % of int3's p2 output noise and the network 11.6 % of it, 15.6 % of
       int2's p1 and 22.0 % of int1's p2. OTA white noise read 91.2 uVrms where 82.6
       is right, and the total 112.2 where 105.4 is right (netlist of commit dcd7711).
     - medium
     - The load's resistors are noiseless in every deck. The block runs place every
       device of the noise summary in the OTA (core, CMFB, bias block) or in the
       switch and capacitor network, the drawn int1's merged devices through the
       schematic device with the same nets, and fail on a device of neither part. The
       model takes the network's sources out of both phases' spectra.
     - tests/test_blocks.py (a synthetic summary with a known network share, a device
       of no part, an extracted device without a schematic device), tests/test_model.py
       (a network part leaves OTA white unchanged, the load's resistors noiseless), and
       the noise bench's parts
   * - R18
     - bench/clkgen.sp loaded every late phase line with 336 um of 1 um gates where
       the netlists hold 383.5 to 432 um, and every early line with more than its own.
     - low
     - Each line carries the gate width that ip/ sums on it, given beside each load.
     - clock_edge, clock_lead and clock_power at every corner (edge 0.70 ns at
       slow_cold, clock power 0.165 mW at tt)
   * - R19
     - The switch.g_min_us row of the crossings table listed 0.113 to 0.128 uS where
       the runs gave 1447 to 2351 uS, because the table was typed by hand.
     - low
     - make crossings writes doc/crossings_table.rst from its logs with
       crossings/table.py, and the design notes include it.
     - make crossings
   * - R20
     - Recordings of a dead tester channel (noise, or 0 V at every code) and of stuck
       trim pins on a part at +0.5 or -0.5 mV were accepted with exit 0 at codes 20, 0,
       0 and 63. With the pins working, code 63 on the -0.5 mV part leaves about 30 mV.
       The recorded part with t1 reversed passed at code 47 with -1.26 mV left.
     - high
     - Every step between two readings must move the output by the codes stepped times
       0.9524 to 1.0 mV, widened by 0.69 mV (carry row, settling, reading noise). A part
       that misses fails with reason no_response, wrong_sign, wrong_bit (naming the bit)
       or wrong_step. A search that holds t5 reads the code found minus 32 as well, so a
       broken t5 fails with wrong_bit.
     - tests/test_trim.py (recordings trim_dead_noise, trim_dead_zero,
       trim_stuck_positive, trim_stuck_negative, trim_bit_reversed and trim_swapped from
       tests/cases/trim_cases.py, each passing with the check patched out; good parts at
       the edges of the DAC rows; every bit reversed and dead; dead and reversed t5 on
       parts whose code 32 reads below zero)
   * - R21
     - An offset beyond the reach, a file with a code missing and a garbled file all
       exited 1 with a 'trim:' line, so a tester could not sort scrap from retest.
       ``--offset-mv 100 --limit-mv 1500`` (a limit typed in uV) passed a part at code 0
       with 69.2 mV left.
     - medium
     - Exit statuses 0 trimmed, 1 failed part (reason and, beyond the reach, the nearest
       end code on standard output), 2 usage error, 3 unusable input. In Python,
       PartFailure and UnusableInput under TrimError. A limit above 15.37 mV, half the
       reach, is refused.
     - tests/test_trim.py (test_unusable_recording_exits_3 with trim_missing_code.csv,
       test_part_beyond_the_reach_gives_its_nearest_end_code,
       test_limit_beyond_half_the_reach_is_a_usage_error, test_module_exit_statuses,
       test_help_gives_the_statuses_and_the_recording)
   * - R22
     - HD3 of the 0.4 Vppd tone was -66.2 dBc at slow_cold and -66.3 at fast_hot against
       -100.8 at tt, with no mechanism, and the model's gain gap was largest at the same
       corners.
     - low
     - Two causes, both in the switches (doc/design_notes.rst, Distortion at slow_cold and
       fast_hot). At slow_cold the 1 um gates conduct weakly and with the signal at 1.08 V,
       -20 C (int1's input gates behind the source, and int3); phase lines alone at 1.2 V
       give -88.9 dBc, and no cheap repair was found. At fast_hot the late gates' channel
       charge pulled int2's top plates to -0.29 V and the early switches drained its holding
       summing node; 97 fF MIM capacitors from each of int2's four top plates to ground
       now hold them above ground. The same causes give most of the model's gain gap.
     - hd3 and hd3_stretch rows at every corner (-85.7 dBc at fast_hot, -66.3 at
       slow_cold); make linearity (doc/linearity.txt: full-scale input 0.56 Vppd at
       slow_cold and above 1.2 Vppd at tt and fast_hot)
   * - M1
     - The plan halved every Cint for the 1 MHz mode. Scaling every coefficient by one
       factor gives only 25.0 to 25.5 dB at 3 MHz relative to 200 kHz in the sampled
       ladder, against 26 dB.
     - high
     - int1 keeps its whole Cint, int2 keeps 66 of its 175 units and int3 64 of its 109:
       gain at 1 MHz -2.99 dB, 29.06 dB at 3 MHz, no passband peaking, V2 peaking 1.09
       times its 500 kHz value (opaleap/ladder.py, ip/ladder_caps.txt). int1, the OTA with
       the least settling margin, keeps its loop and its drawn array.
     - rows gain_1m_tt, gain_1m and atten_3m at every corner and at the crossings;
       tests/test_response_bench.py
   * - M2
     - The new whole-filter decks (response_1m, distortion_1m, mode_change) and the trim
       bench's 1 MHz run add 45 to 65 CPU-minutes to CI, which then passes 200.
     - high
     - The 500 kHz distortion deck reads one tone period after 6 us (11 us in place of
       15), the 1 MHz one one period after 4 us (6.5 us), the start-up deck runs 6 us in
       place of 10, and the response fault is aimed at the 1 MHz mode's gain row. A CI run
       without the trim bench's 1 MHz run took 162.1 CPU-minutes, so that run is in CI.
       The CPU split is recorded in doc/design_notes.rst.
     - CPU time printed by .ci/run
   * - M3
     - Join and hold switches come from one inverter chain, so for one inverter delay the
       summing node is tied to vcmi through the join and hold NMOS when int2 joins its
       added part, bleeding about 30 fC a side (7 % of int2's state at 0.1 V).
     - low
     - Not changed: the error is one-off, inside a transient already 44 % of the
       amplitude, and adds about 0.05 us to the settling. The drivers were widened to
       the real 2.4 pF (int2) and 0.9 pF (int3) of gates, which shortens the overlap.
     - row mode_change_settle at every corner
   * - M4
     - rst_n asserted in the middle of p1 in the 1 MHz mode clears wide2 at once, so
       int2's added part joins while int2 integrates.
     - low
     - Not changed: reset is asynchronous by design, so that the logic and the switches
       are defined from power-up without a clock. The output is not valid while rst_n
       is low and the filter restarts from its state like a start-up. The datasheet
       says so.
     - logic bench (reset checks), datasheet (mode pin)
   * - M5
     - distortion_1m read its HD3 3 us after the start, where the start's own transient
       leaves -86 to -91 dBc in the third-harmonic bin of an ideal ladder, so the -87 dBc
       it printed was the bench's floor.
     - low
     - The 1 MHz deck reads after 4 us (floor about -105 dBc), the 500 kHz deck after
       6 us.
     - rows hd3_1m and hd3
   * - M6
     - The mode switches' resistance times the added capacitance is 0.73 to 0.9 ns, a
       third to a fifth of the loops' time constants, not a seventh as written.
     - low
     - The comments give the figures. Wider gates were not taken: a 240 um gate already
       adds 2.5 pF to int2's output, which lowered its in-place crossover from 76 to
       47 MHz at tt. The stability bench runs int2 and int3 in both modes.
     - rows loop_phase_margin and cmfb_phase_margin (both modes)
