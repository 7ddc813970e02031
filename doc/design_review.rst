Design review
=============

The plan of opaleap was reviewed before circuit work by reading and arithmetic,
with concrete failing cases worked through it. Each fault that held is kept here
with its fix and with the test or run that covers it. A second reading of the plan
added case N1.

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
     - int2 and int3 integrating caps of 4.5 and 2.8 pF a side, about 45 pF in all.
     - noise row (model estimate at every corner, not met, listed in signoff/pending)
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
   * - N1
     - The OTA noise from .noise is folded by the 10 MHz sampling. A bench that
       integrates .noise from 1 kHz to 500 kHz only reads 103 uVrms where about
       151 uVrms is true, so the noise row could pass wrongly.
     - high
     - The noise model integrates each OTA's .noise over its whole closed-loop
       bandwidth in each phase, folds the white part into 0 to fs/2, and then takes
       the 1 kHz to 500 kHz share. Its test uses a known folding factor.
     - tests/test_model.py (the folding factor of a single-pole spectrum) and the noise
       row (model estimate at every corner, not met, listed in signoff/pending)
