"""Trim bench: untrimmed offset, LSB, reach and carry step, then the trimmed offset.

Run by the sign-off tool once per mismatch sample. The first transient steps the
trim pins 0, 31, 32, 63 and reads each code's output from end-of-p2 samples averaged
over whole periods. The second runs the code that the production search picks on the
line through the end codes, and a third runs its neighbour only where the residual
exceeds half an LSB. One more runs the chosen code in the 1 MHz mode. With --drift yes, two more runs, at -20 and 85 C, hold that code
while the supply steps from 1.08 to 1.32 V.
"""

import argparse
import re
import sys

import numpy as np

from bench import decks
from opaleap import measure, trim

PERIOD = 100e-9
# Settling after a code change, measured at tt: a step of half the reach (31 mV) rang down
# to 0.1 mV in 3.3 us (the ladder's slowest envelope is 0.64 us), a one-code step in 1 us,
# and a run started at its trimmed code in 2 us. A changed ladder needs them measured again.
# The capacitor scale leaves the ladder's time constants as they were. A 1 us one-code
# segment moved the carry step by 0.11 LSB against 1.5 us, so that one stays.
# set state to code 0
FIRST_SETTLE = 3.5e-6
# half the reach, 0 to 31 and 32 to 63
STEP_SETTLE = 3.5e-6
# one code, 31 to 32
SMALL_SETTLE = 1.5e-6
# run started at the searched code, read from 3.5 us: a uic start at code 0 reads 0.445 mV
# off its settled value from 2 us and 0.05 mV from 3.5 us, so the 2 us window is kept only as
# a check of how far the read one still moves
CODE_SETTLE = 2e-6
CODE_READ = 3.5e-6
# the 1 MHz mode's envelope decays twice as fast (0.1 % of a step in 2.7 us against 4.3), so
# its run at the same code reads from 2 us and keeps 1 us as the check
WIDE_SETTLE = 1e-6
WIDE_READ = 2e-6
# five end-of-p2 samples
AVERAGE = 0.5e-6
# supply ramp between drift levels
SUPPLY_RAMP = 0.5e-6
# the code found at 27 C stays while supply and temperature move
DRIFT_TEMPERATURES = (-20, 85)
SUPPLY_RANGE = (1.08, 1.32)
# fixture inputs at the common mode
QUIET_INPUT = "vsp sigp cm 0\nvsn sign cm 0\n"


def segments(schedule):
    """(code, start, settle) to (code, start of averaging, end of averaging)."""
    windows, time = [], 0.0
    for code, settle in schedule:
        windows.append((code, time + settle, time + settle + AVERAGE))
        time += settle + AVERAGE
    return windows, time


def transient(name, schedule, env, supply=None, temperature=None, step="10n", reltol=None, used=None, wide=0):
    """Output of each segment of a run whose segments are (code, settle) or (code, settle, vdd).

    wide = 1 runs the filter in the 1 MHz mode.
    """
    windows, stop = segments([segment[:2] for segment in schedule])
    starts = [window[1] - segment[1] for window, segment in zip(windows, schedule)]
    codes = decks.code_sources([(start, segment[0]) for start, segment in zip(starts, schedule)], env["vdd"])
    if supply is None:
        body = decks.fixture(codes=codes, wide=wide)
    else:
        body = decks.fixture(supply_source([(start, segment[2]) for start, segment in zip(starts, schedule)]),
                             codes=codes, wide=wide)
    body += QUIET_INPUT
    if reltol:
        body += f".option reltol={reltol}\n"
    # the deck's .temp comes after the header's, and the run reports the one that it used
    report = ""
    if temperature is not None:
        body += f".temp {temperature}\nbtemp used 0 v=temper\nrused used 0 1meg\n.save v(used)\n"
        report = "meas tran temperature_used find v(used) at=10n\n"
    body += (".control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {step} {stop:.9g} uic\n{report}"
             f"wrdata {name}.txt v(outp) v(outn) v(p2) v(xdut.p2e)\n.endc\n")
    log = decks.run(name, body, env, top=False)
    if temperature is not None:
        ran = re.search(r"^temperature_used\s*=\s*(\S+)", log, re.M)
        if ran is None or abs(float(ran.group(1)) - temperature) > 1e-6:
            raise measure.MeasureError(f"{name}: ran at {ran.group(1) if ran else 'an unreported'} C, "
                                       f"not at {temperature} C")
        if used is not None:
            used.append(float(ran.group(1)))
    time, columns = measure.read_wrdata(env["folder"] / f"{name}.txt",
                                        ["v(outp)", "v(outn)", "v(p2)", "v(xdut.p2e)"])
    instants = measure.end_of_p2_times(time, columns["v(xdut.p2e)"], columns["v(p2)"], env["vdd"] / 2)
    out = columns["v(outp)"] - columns["v(outn)"]
    levels = []
    for code, begin, end in windows:
        chosen = instants[(instants >= begin) & (instants < end)]
        if len(chosen) < round(AVERAGE / PERIOD) - 1:
            raise measure.MeasureError(f"{name}: {len(chosen)} samples for code {code}")
        levels.append(float(np.mean(measure.sample(time, out, chosen))))
    return levels


def supply_source(steps, ramp=SUPPLY_RAMP):
    """PWL supply through (start time, volts) pairs, ramped between levels."""
    points = []
    for start, volts in steps:
        if points:
            points += [(start, points[-1][1]), (start + ramp, volts)]
        else:
            points.append((0.0, volts))
    text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"vdd vdd 0 pwl({text})"


def end_code_figures(v0, v63, v31, v32):
    """LSB, untrimmed offset, reach, headroom and carry step from four code outputs."""
    lsb = (v63 - v0) / 63
    if lsb <= 0:
        raise measure.MeasureError(f"code 63 reads {v63 * 1e3:.3f} mV, not above code 0 at {v0 * 1e3:.3f} mV")
    return {
        "lsb": lsb,
        "untrimmed": (v0 + v63) / 2,
        "range": (v63 - v0) / 2,
        "headroom": min(v63, -v0),
        "dnl_31_32": (v32 - v31) / lsb,
    }


class Line:
    """Tester whose device reads the line through the outputs at codes 0 and 63."""

    def __init__(self, v0, v63):
        self.v0 = v0
        self.v63 = v63
        self.code = trim.START_CODE

    def set_code(self, code):
        self.code = code

    def read(self, count):
        return [self.v0 + (self.v63 - self.v0) * self.code / 63] * count


def searched_code(v0, v63):
    """Code that the production search picks on the line through the end codes.

    A line whose steps the search refuses (an LSB outside the DAC's rows) still gets its
    nearest code, so that the bench prints the figures that the rows then judge.
    """
    # the line needs no settling, and an offset beyond the reach keeps its nearer end code
    try:
        return trim.search(Line(v0, v63), discard=0, average=1).code
    except trim.OutOfRange as error:
        return error.code
    except trim.PartFailure as error:
        print(f"trim: the production search refuses the line through the end codes ({error}), "
              f"so the nearest code on it is run", file=sys.stderr)
        return min(range(trim.CODES), key=lambda code: abs(v0 + (v63 - v0) * code / (trim.CODES - 1)))


def code_level(name, code, env, accuracy, wide=0):
    """Output at code read after a uic start (CODE_READ, or WIDE_READ in the 1 MHz mode), and its
    move since the earlier window."""
    settle, read = (WIDE_SETTLE, WIDE_READ) if wide else (CODE_SETTLE, CODE_READ)
    early, late = transient(name, [(code, settle), (code, read - settle - AVERAGE)], env, wide=wide, **accuracy)
    return late, late - early


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--drift", choices=["yes", "no"], default="yes",
                        help="run the two drift transients of the stretch row")
    parser.add_argument("--step", default="10n", help="largest time step")
    parser.add_argument("--reltol", help="tolerance in place of the configuration's")
    args = parser.parse_args(argv)
    accuracy = {"step": args.step, "reltol": args.reltol}
    try:
        env = decks.environment()
        # no step spans the whole reach, so every step settles like half of it
        v0, v31, v32, v63 = transient("trim_codes", [(0, FIRST_SETTLE), (31, STEP_SETTLE), (32, SMALL_SETTLE),
                                                     (63, STEP_SETTLE)], env, **accuracy)
        figures = end_code_figures(v0, v63, v31, v32)
        code = searched_code(v0, v63)
        residual, shift = code_level("trim_code", code, env, accuracy)
        if abs(residual) > figures["lsb"] / 2:
            neighbour = code - 1 if residual > 0 else code + 1
            if 0 <= neighbour <= 63:
                other, other_shift = code_level("trim_neighbour", neighbour, env, accuracy)
                if abs(other) < abs(residual):
                    code, residual, shift = neighbour, other, other_shift
        # the trim code is found in the 500 kHz mode and must hold in the 1 MHz mode too
        wide_residual, wide_shift = code_level("trim_code_1m", code, env, accuracy, wide=1)
        drift = [abs(residual)]
        temperatures = []
        for temperature in DRIFT_TEMPERATURES if args.drift == "yes" else ():
            levels = transient(f"trim_drift_{temperature}", [(code, FIRST_SETTLE, SUPPLY_RANGE[0]),
                                                             (code, STEP_SETTLE, SUPPLY_RANGE[1])],
                               env, supply=True, temperature=temperature, used=temperatures,
                               **accuracy)
            drift += [abs(value) for value in levels]
    except (decks.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_mv = {figures['untrimmed'] * 1e3:.4f}")
    print(f"lsb_mv = {figures['lsb'] * 1e3:.5f}")
    print(f"range_mv = {figures['range'] * 1e3:.4f}")
    print(f"headroom_mv = {figures['headroom'] * 1e3:.4f}")
    print(f"dnl_31_32 = {figures['dnl_31_32']:.4f}")
    print(f"code = {code}")
    print(f"offset_trimmed_mv = {abs(residual) * 1e3:.4f}")
    print(f"code_window_shift_mv = {abs(shift) * 1e3:.4f}")
    print(f"offset_trimmed_1m_mv = {abs(wide_residual) * 1e3:.4f}")
    print(f"code_window_shift_1m_mv = {abs(wide_shift) * 1e3:.4f}")
    if args.drift == "yes":
        print(f"offset_drift_mv = {max(drift) * 1e3:.4f}")
        for index, temperature in enumerate(temperatures):
            print(f"drift_run{index + 1}_temperature_c = {temperature:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
