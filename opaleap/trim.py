"""Production offset trim: successive approximation of the 6-bit trim code on a tester."""

import argparse
import math
import numbers
import pathlib
import sys
from typing import NamedTuple, Protocol

import numpy as np

from opaleap import model

CODES = 64
BITS = 6
MSB = 1 << BITS - 1
START_CODE = 32
LSB = 0.976e-3

# the ladder rings for about 3.3 us after a half-reach step, so every code change is
# followed by 5 us of samples that are read and thrown away
DISCARD = 50
AVERAGE = 64
# a half-reach step stays within 0.1 mV of its final value from the 33rd period on, and a
# shorter discard reads the ringing as the code's level
LEAST_DISCARD = 33
# 1 ms of samples a code, far beyond what the mean needs, bounds what a typing error can
# make the tester read and hold
LONGEST_READ = 10_000

# a trimmed part must read no more than this at its best code
TRIMMED_LIMIT = 1.5e-3

# half the end codes' difference
REACH = 31.5 * LSB
# A limit this large already passes a part left with half the reach, so a larger one is
# refused as a typing error (a limit typed in uV).
LARGEST_LIMIT = REACH / 2

# rms noise of a sample of the simulated device, and the noise that the response check
# allows for (the settled samples of tests/cases/trim_recorded.csv read 0.07 to 0.09 mV rms)
NOISE = 0.1e-3

# no differential output of the filter reaches this with its inputs shorted
LIMIT = 0.6

# response check
# a good part moves n codes by n LSB with the LSB inside the DAC's row, 0.9524 to 1.0 mV
LSB_LOW = 0.9524e-3
LSB_HIGH = 1.0e-3
# Every step of the search toggles one bit, or one bit and the bit above it. The carry row
# allows the 31 to 32 step 0.5 to 1.5 LSB, which bounds the error of the MSB, the largest
# weight, and the same 0.5 LSB is allowed to every step.
STEP_ERROR = 0.5 * LSB_HIGH
# a half-reach step is inside 0.1 mV after the least discard
SETTLED = 0.1e-3
# the difference of two averaged readings within this many sigma of its noise
NOISE_SIGMAS = 5

# exit statuses
TRIMMED = 0
FAILED = 1
USAGE = 2
UNUSABLE = 3

# reasons of a failed part
REASONS = {
    "no_response": "the output does not follow the code (dead channel, stuck pins)",
    "wrong_sign": "every step moves the output against the code (polarity swapped)",
    "wrong_bit": "one bit moves the wrong way, not at all or by the wrong amount",
    "wrong_step": "steps outside their tolerance that no single bit explains",
    "beyond_reach": "offset beyond the reach by more than the limit",
    "beyond_limit": "output at the best code beyond the limit",
}


class TrimError(RuntimeError):
    """A trim that ends without a code, for a failed part or for input that cannot be used."""


class PartFailure(TrimError):
    """The part fails the trim. reason is a key of REASONS."""

    def __init__(self, message, reason):
        super().__init__(message)
        self.reason = reason


class OutOfRange(PartFailure):
    """The offset lies beyond the reach of the trim by more than the limit. code is the end code nearest to it."""

    def __init__(self, message, code):
        super().__init__(message, "beyond_reach")
        self.code = code


class UnusableInput(TrimError):
    """A reading, recording or tester that the part can't be judged from, so the part is tested again."""


class Tester(Protocol):
    """Tester channel of one device under trim.

    The tester shorts the filter inputs before the trim starts and keeps them shorted
    until it ends, so every sample is the differential output offset at the code held.
    """

    def set_code(self, code: int) -> None:
        """Drive the trim pins to code (0 to 63)."""

    def read(self, count: int):
        """count end-of-p2 samples of the differential output (V), one a clock period."""


class Result(NamedTuple):
    code: int
    offset: float

    @property
    def at_end(self):
        """The code is 0 or 63, which leaves no trim for drift on one side."""
        return self.code in (0, CODES - 1)


def checked(values, count, code, first=0):
    """Samples of one reading as floats, or UnusableInput if the reading is not usable.

    Samples are numbered from first, the position of the reading's first sample.
    """
    try:
        values = list(values)
    except TypeError:
        raise UnusableInput(f"code {code}: reading {values!r} is not a list of samples") from None
    if len(values) != count:
        raise UnusableInput(f"code {code}: {len(values)} samples where {count} were asked")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise UnusableInput(f"code {code}: sample {first + index} is {value!r}, not a number")
        if not math.isfinite(value):
            raise UnusableInput(f"code {code}: sample {first + index} is {value}")
        if abs(value) > LIMIT:
            raise UnusableInput(f"code {code}: sample {first + index} reads {value:.4g} V, beyond {LIMIT} V")
    return np.array(values, dtype=float)


def level(tester, code, discard=DISCARD, average=AVERAGE):
    """Mean output (V) at code after the discard."""
    tester.set_code(code)
    if discard:
        checked(tester.read(discard), discard, code)
    return float(np.mean(checked(tester.read(average), average, code)))


def search(tester, start=START_CODE, discard=DISCARD, average=AVERAGE, limit=TRIMMED_LIMIT):
    """Trim code of the device on tester and its averaged offset (V).

    start is the code that the tester holds before the search. A search whose readings all
    hold t5 set reads the code found with t5 cleared as well, so that t5 is stepped once. A
    part passes when every step between two readings moves the output as the trim should
    and the offset at its best code is within limit (V), an end code included, and the
    tester is left at that code. Any failure sets the tester back to start. A failed part raises PartFailure with its reason (OutOfRange for an offset
    beyond the reach by more than limit), and a reading or tester that can't be used
    raises UnusableInput.
    """
    if isinstance(start, bool) or not isinstance(start, int) or not 0 <= start < CODES:
        raise ValueError(f"start code {start!r} is not 0 to {CODES - 1}")
    if average < 1 or discard < 0:
        raise ValueError(f"discard {discard} and average {average} periods")
    if not 0 < limit <= LARGEST_LIMIT:
        raise ValueError(f"limit {limit!r} V is not above zero and at most {LARGEST_LIMIT:.5f} V, half the reach")
    try:
        return successive_approximation(tester, discard, average, limit)
    except Exception as error:
        try:
            tester.set_code(start)
        except Exception as failure:
            raise UnusableInput(f"{error}, and setting code {start} back failed: {failure}") from error
        if isinstance(error, TrimError):
            raise
        raise UnusableInput(f"tester: {error}") from error


def successive_approximation(tester, discard, average, limit):
    levels = {}
    held = None

    def reading(code):
        nonlocal held
        if code not in levels:
            held = code
            levels[code] = level(tester, code, discard, average)
        return levels[code]

    # keep every bit that leaves the output below zero
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if reading(trial) < 0:
            code = trial

    # beyond the reach the end code is the best one
    beyond = None
    if code == CODES - 1:
        beyond = "still below zero"
    elif reading(code) > 0:
        beyond = "still above zero"
    else:
        # nearer of the code and its neighbour across zero
        residual = levels[code]
        if residual != 0:
            neighbour = code + 1 if residual < 0 else code - 1
            if 0 <= neighbour < CODES and abs(reading(neighbour)) < abs(residual):
                code = neighbour

    # A part whose code 32 reads below zero keeps t5 set in every reading, so its t5 would
    # never be stepped. One more reading with t5 cleared gives the response check that step.
    if all(read & MSB for read in levels):
        reading(code - MSB)

    residual = levels[code]
    verdict = None
    if abs(residual) > limit:
        reason = f"{beyond} and beyond" if beyond else "beyond"
        verdict = f"output at code {code} is {residual * 1e3:.3f} mV, {reason} the {limit * 1e3:g} mV limit"

    # a residual read through a broken trim or channel says nothing of the part, so the
    # response is judged first
    fault = response_fault(list(levels.items()), average)
    if fault:
        reason, message = fault
        raise PartFailure(f"{message}, and the {verdict}" if verdict else message, reason)
    if verdict:
        raise OutOfRange(verdict, code) if beyond else PartFailure(verdict, "beyond_limit")

    if held != code:
        tester.set_code(code)
    return Result(code, levels[code])


def step_band(codes, average=AVERAGE):
    """Lowest and highest move (V) of a good part for a step of codes (not zero)."""
    noise = NOISE_SIGMAS * NOISE * math.sqrt(2 / average)
    margin = STEP_ERROR + SETTLED + noise
    low, high = sorted((codes * LSB_LOW, codes * LSB_HIGH))
    return low - margin, high + margin


def response_fault(readings, average=AVERAGE):
    """(reason, account) when readings, (code, level) pairs in the order read, don't follow the code.

    None when every step between two readings lies in its step_band.
    """
    steps = [(first, second, after - before)
             for (first, before), (second, after) in zip(readings, readings[1:])]
    wrong = [step for step in steps if not within(step, average)]
    if not wrong:
        return None
    codes = np.array([second - first for first, second, _ in steps], dtype=float)
    moves = np.array([moved for _, _, moved in steps])

    # bit weights that the steps determine
    toggles = np.array([[(second >> bit & 1) - (first >> bit & 1) for bit in range(BITS)]
                        for first, second, _ in steps], dtype=float)
    solver = np.linalg.pinv(toggles)
    weights = solver @ moves
    determined = np.isclose(solver @ toggles, np.eye(BITS), atol=1e-9).all(axis=1)
    nominal = 2.0 ** np.arange(BITS) * LSB
    broken = [bit for bit in range(BITS) if determined[bit] and abs(weights[bit] - nominal[bit]) > nominal[bit] / 2]

    # A single bit off its weight is named before the gain is judged, because the 32-code
    # step of a dead t5 pulls the gain of a search down to about 0.25.
    if len(broken) == 1:
        bit = broken[0]
        if weights[bit] <= -nominal[bit] / 2:
            how = "moves the output the wrong way"
        elif weights[bit] < nominal[bit] / 2:
            how = "does not move the output"
        else:
            how = f"moves the output {weights[bit] / nominal[bit]:.2f} times as far as it should"
        first, second, moved = next(step for step in wrong if (step[0] ^ step[1]) >> bit & 1)
        return "wrong_bit", f"bit {bit} (t{bit}) {how}: {account(first, second, moved, average)}"

    # least-squares ratio of the moves to their nominal, rounded so that it never reads -0.00
    gain = round(float(moves @ codes / (codes @ codes) / LSB), 2) + 0.0

    # no response
    if -0.25 < gain < 0.25 or all(abs(moves) < abs(codes) * LSB / 2):
        first, second, moved = max(steps, key=lambda step: abs(step[1] - step[0]))
        return "no_response", (f"no response: {account(first, second, moved, average)}, and the steps move "
                               f"it {gain:.2f} times as far as expected, so the tester channel is dead or the "
                               f"trim pins are stuck")

    # every step against the code
    if all(moves * codes < 0) and all(abs(moves) >= abs(codes) * LSB / 2):
        first, second, moved = steps[0]
        return "wrong_sign", (f"wrong sign: {account(first, second, moved, average)}, and every step moves "
                              f"it against the code, so the output polarity is swapped")

    # a wrong step whose bits the other steps can't tell apart
    first, second, moved = wrong[0]
    suspects = [bit for bit in reversed(range(BITS)) if (first ^ second) >> bit & 1 and not determined[bit]]
    if not broken and suspects:
        named = " or ".join(f"t{bit}" for bit in suspects)
        return "wrong_bit", f"{named} moves the output wrongly: {account(first, second, moved, average)}"
    return "wrong_step", (f"the output does not follow the code: {account(first, second, moved, average)}, "
                          f"and the steps move it {gain:.2f} times as far as expected")


def account(first, second, moved, average):
    low, high = step_band(second - first, average)
    return (f"code {first} to {second} moves the output by {moved * 1e3:+.3f} mV, where {low * 1e3:+.3f} to "
            f"{high * 1e3:+.3f} mV is expected")


def within(step, average=AVERAGE):
    first, second, moved = step
    low, high = step_band(second - first, average)
    return low <= moved <= high


class Settling:
    """The ideal ladder stepped once a clock period, from the DC state of its first level.

    The trim DAC injects at the summing node of int1, so its level enters like the filter
    input, scaled so that the output settles at the level asked for.
    """

    def __init__(self, output=0.0):
        self.network = model.Ladder(model.ideal_caps())
        self.dc = self.network.states(0.0).real
        self.drive(output)
        self.state = self.dc * self.input

    def drive(self, output):
        """Set the input that settles the output (V3) at output."""
        self.input = output / self.dc[2]

    def step(self):
        """Advance one period and return V3."""
        self.state = self.network.advance(self.state, self.input)
        return float(self.state[2])


def step_response(periods):
    """End-of-p2 output after a unit step of the DAC level, one sample a period."""
    integrators = Settling()
    integrators.drive(1.0)
    return np.array([integrators.step() for _ in range(periods)])


class SimulatedDevice:
    """Output (code - 31.5) * lsb + offset reached through the ladder, with seeded noise."""

    def __init__(self, offset, lsb=LSB, noise=NOISE, seed=0, code=START_CODE):
        self.offset = offset
        self.lsb = lsb
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.code = code
        self.integrators = Settling(self.output(code))

    def output(self, code):
        return self.offset + (code - 31.5) * self.lsb

    def set_code(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} is not 0 to {CODES - 1}")
        self.code = code
        self.integrators.drive(self.output(code))

    def read(self, count):
        return [self.integrators.step() + self.random.normal(0.0, self.noise) for _ in range(count)]


class RecordedDevice:
    """Samples recorded on a device, one CSV row a code.

    A row holds the code and then the end-of-p2 samples (V) that followed a change to
    that code. Lines that start with # are comments. The file is UTF-8, with or without
    the byte-order mark that a spreadsheet writes. A reading that runs past the end of its
    row, or that holds a field the search can't use, fails with the file and line.
    """

    def __init__(self, path, code=START_CODE):
        self.path = pathlib.Path(path)
        self.code = code
        self.position = 0
        self.rows = {}
        self.lines = {}
        try:
            lines = self.path.read_text(encoding="utf-8-sig").splitlines()
        except OSError as error:
            raise UnusableInput(f"{self.path}: {error.strerror or error}") from None
        except UnicodeDecodeError as error:
            line = error.object.count(b"\n", 0, error.start) + 1
            raise UnusableInput(f"{self.path}:{line}: not UTF-8 text (byte 0x{error.object[error.start]:02x})") from None
        for number, line in enumerate(lines, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = [field.strip() for field in line.split(",")]
            try:
                row_code = int(fields[0])
            except ValueError:
                row_code = None
            if row_code is None or not 0 <= row_code < CODES:
                raise UnusableInput(f"{self.path}:{number}: code {fields[0]!r} is not 0 to {CODES - 1}")
            if row_code in self.rows:
                raise UnusableInput(f"{self.path}:{number}: second row for code {row_code}")
            self.rows[row_code] = [number_or_text(field) for field in fields[1:]]
            self.lines[row_code] = number
        if not self.rows:
            raise UnusableInput(f"{self.path}: no recorded code")

    def set_code(self, code):
        self.code = code
        self.position = 0

    def read(self, count):
        if self.code not in self.rows:
            raise UnusableInput(f"{self.path}: no recording for code {self.code}")
        row, first = self.rows[self.code], self.position
        values = row[first:first + count]
        self.position += count
        where = f"{self.path}:{self.lines[self.code]}"
        if len(values) < count:
            raise UnusableInput(f"{where}: the row of code {self.code} ends after {len(row)} samples, "
                            f"and the search reads {first + count}")
        try:
            checked(values, count, self.code, first)
        except UnusableInput as error:
            raise UnusableInput(f"{where}: {error}") from None
        return values


def number_or_text(field):
    try:
        return float(field)
    except ValueError:
        return field


# command line

def option_value(convert, valid, wanted):
    """argparse type that refuses a value failing valid, naming what was wanted."""
    def parse(text):
        try:
            value = convert(text)
        except ValueError:
            value = None
        if value is None or not valid(value):
            raise argparse.ArgumentTypeError(f"{text!r} is not {wanted}")
        return value
    return parse


def periods(least, reason=""):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value} periods is fewer than {least}{reason}")
        if value > LONGEST_READ:
            raise argparse.ArgumentTypeError(f"{value} periods is more than {LONGEST_READ} (1 ms a code)")
        return value
    return parse


def file_name(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("an empty name is no file")
    return text


EPILOG = f"""\
recording:
  A recorded device (--recorded) is a CSV file in UTF-8, one row a code, in the
  order that the search read them. A row holds the code (0 to {CODES - 1}) and then the
  end-of-p2 samples of the differential output (outp - outn) in volts, one a
  clock period, that followed the change to that code. The search discards the
  first {DISCARD} samples of a row and averages the next {AVERAGE} ({DISCARD + AVERAGE} samples with the
  default --discard and --average). The search reads at most seven codes, the
  last one with t5 cleared when every code before it held t5 set. Lines that
  start with # are comments, and the first one names the device. A code that
  the search reads and the file lacks makes the input unusable.

exit status:
  {TRIMMED}  trimmed: code, offset_trimmed_mv and end_code on standard output
  {FAILED}  failed part: reason on standard output, with nearest_end_code for a
     part beyond the reach, and the cause on standard error
  {USAGE}  usage error
  {UNUSABLE}  input that can't be used (a missing, unreadable or garbled file, a code
     missing, a bad reading or a tester fault): the part is not judged

reasons of a failed part:
""" + "".join(f"  {key:<13} {text}\n" for key, text in REASONS.items())


def main(argv=None):
    finite = option_value(float, math.isfinite, "a finite number")
    positive = option_value(float, lambda value: math.isfinite(value) and value > 0, "a number above zero")
    not_negative = option_value(float, lambda value: math.isfinite(value) and value >= 0, "zero or a number above it")
    seed = option_value(int, lambda value: value >= 0, "a whole number from 0")
    code = option_value(int, lambda value: 0 <= value < CODES, f"a code from 0 to {CODES - 1}")
    discard = periods(LEAST_DISCARD, ", which the ladder takes to settle after a half-reach step")
    largest = LARGEST_LIMIT * 1e3
    limit = option_value(float, lambda value: math.isfinite(value) and 0 < value <= largest,
                         f"a limit above zero and at most {largest:.2f} mV, half the trim's reach")

    parser = argparse.ArgumentParser(prog="python -m opaleap.trim", description=__doc__.splitlines()[0],
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    device = parser.add_mutually_exclusive_group(required=True)
    device.add_argument("--offset-mv", type=finite, help="untrimmed offset of a simulated device")
    device.add_argument("--recorded", type=file_name, help="CSV of a recorded device")
    simulated = parser.add_argument_group("simulated device")
    simulated.add_argument("--lsb-mv", type=positive, help=f"LSB (default {LSB * 1e3:g})")
    simulated.add_argument("--noise-mv", type=not_negative, help=f"rms noise of a sample (default {NOISE * 1e3:g})")
    simulated.add_argument("--seed", type=seed, help="seed of the noise (default 0)")
    parser.add_argument("--start", type=code, default=START_CODE, help="code held before the search")
    parser.add_argument("--discard", type=discard, default=DISCARD,
                        help=f"periods thrown away after a code change (at least {LEAST_DISCARD})")
    parser.add_argument("--average", type=periods(1), default=AVERAGE, help="periods averaged at each code")
    parser.add_argument("--limit-mv", type=limit, default=TRIMMED_LIMIT * 1e3,
                        help=f"largest offset of a passing part at its best code (default {TRIMMED_LIMIT * 1e3:g}, "
                             f"at most {largest:.2f})")
    args = parser.parse_args(argv)

    given = [option for option, value in (("--lsb-mv", args.lsb_mv), ("--noise-mv", args.noise_mv),
                                          ("--seed", args.seed)) if value is not None]
    if args.recorded is not None and given:
        parser.error(f"argument --recorded: not allowed with {' and '.join(given)}, which set the simulated device")

    try:
        if args.recorded is not None:
            tester = RecordedDevice(args.recorded, args.start)
        else:
            tester = SimulatedDevice(args.offset_mv * 1e-3,
                                     LSB if args.lsb_mv is None else args.lsb_mv * 1e-3,
                                     NOISE if args.noise_mv is None else args.noise_mv * 1e-3,
                                     args.seed or 0, args.start)
        result = search(tester, args.start, args.discard, args.average, args.limit_mv * 1e-3)
    except PartFailure as failure:
        print(f"trim: {failure}", file=sys.stderr)
        print(f"reason = {failure.reason}")
        if isinstance(failure, OutOfRange):
            print(f"nearest_end_code = {failure.code}")
        return FAILED
    except TrimError as error:
        print(f"trim: unusable input: {error}", file=sys.stderr)
        return UNUSABLE
    except ValueError as error:
        parser.error(str(error))
    print(f"code = {result.code}")
    print(f"offset_trimmed_mv = {result.offset * 1e3:.4f}")
    print(f"end_code = {'yes' if result.at_end else 'no'}")
    return TRIMMED


if __name__ == "__main__":
    sys.exit(main())
