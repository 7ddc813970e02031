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
START_CODE = 32
LSB = 0.976e-3

# the ladder rings for about 3.3 us after a half-reach step, so every code change is
# followed by 5 us of samples that are read and thrown away
DISCARD = 50
AVERAGE = 64

# no differential output of the filter reaches this with its inputs shorted
LIMIT = 0.6


class TrimError(RuntimeError):
    """A reading or a device that no trim code can be taken from."""


class OutOfRange(TrimError):
    """The offset lies beyond the reach of the trim. code is the end code nearest to it."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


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


def checked(values, count, code):
    """Samples of one reading as floats, or TrimError if the reading is not usable."""
    try:
        values = list(values)
    except TypeError:
        raise TrimError(f"code {code}: reading {values!r} is not a list of samples") from None
    if len(values) != count:
        raise TrimError(f"code {code}: {len(values)} samples where {count} were asked")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"code {code}: sample {index} is {value!r}, not a number")
        if not math.isfinite(value):
            raise TrimError(f"code {code}: sample {index} is {value}")
        if abs(value) > LIMIT:
            raise TrimError(f"code {code}: sample {index} reads {value:.4g} V, beyond {LIMIT} V")
    return np.array(values, dtype=float)


def level(tester, code, discard=DISCARD, average=AVERAGE):
    """Mean output (V) at code after the discard."""
    tester.set_code(code)
    if discard:
        checked(tester.read(discard), discard, code)
    return float(np.mean(checked(tester.read(average), average, code)))


def search(tester, start=START_CODE, discard=DISCARD, average=AVERAGE):
    """Trim code of the device on tester and its averaged offset (V).

    start is the code that the tester holds before the search. Any failure sets the
    tester back to it and raises TrimError.
    """
    if isinstance(start, bool) or not isinstance(start, int) or not 0 <= start < CODES:
        raise ValueError(f"start code {start!r} is not 0 to {CODES - 1}")
    if average < 1 or discard < 0:
        raise ValueError(f"discard {discard} and average {average} periods")
    try:
        return successive_approximation(tester, discard, average)
    except Exception as error:
        try:
            tester.set_code(start)
        except Exception as failure:
            raise TrimError(f"{error}, and setting code {start} back failed: {failure}") from error
        if isinstance(error, TrimError):
            raise
        raise TrimError(f"tester: {error}") from error


def successive_approximation(tester, discard, average):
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

    if code == CODES - 1:
        raise OutOfRange(f"output at code {code} is {levels[code] * 1e3:.3f} mV, still below zero", code)
    if reading(code) > 0:
        raise OutOfRange(f"output at code {code} is {levels[code] * 1e3:.3f} mV, still above zero", code)

    # nearer of the code and its neighbour across zero
    residual = levels[code]
    if residual != 0:
        neighbour = code + 1 if residual < 0 else code - 1
        if 0 <= neighbour < CODES and abs(reading(neighbour)) < abs(residual):
            code = neighbour

    if held != code:
        tester.set_code(code)
    return Result(code, levels[code])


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

    def __init__(self, offset, lsb=LSB, noise=0.1e-3, seed=0, code=START_CODE):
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
    that code. Lines that start with # are comments. A field that is not a number is
    passed on as text, so the search rejects it like a garbled reading.
    """

    def __init__(self, path, code=START_CODE):
        self.path = pathlib.Path(path)
        self.code = code
        self.position = 0
        self.rows = {}
        try:
            lines = self.path.read_text().splitlines()
        except OSError as error:
            raise TrimError(f"{self.path}: {error.strerror}") from None
        for number, line in enumerate(lines, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = [field.strip() for field in line.split(",")]
            try:
                row_code = int(fields[0])
            except ValueError:
                row_code = None
            if row_code is None or not 0 <= row_code < CODES:
                raise TrimError(f"{self.path}:{number}: code {fields[0]!r} is not 0 to {CODES - 1}")
            if row_code in self.rows:
                raise TrimError(f"{self.path}:{number}: second row for code {row_code}")
            self.rows[row_code] = [number_or_text(field) for field in fields[1:]]
        if not self.rows:
            raise TrimError(f"{self.path}: no recorded code")

    def set_code(self, code):
        self.code = code
        self.position = 0

    def read(self, count):
        if self.code not in self.rows:
            raise TrimError(f"{self.path}: no recording for code {self.code}")
        values = self.rows[self.code][self.position:self.position + count]
        self.position += count
        return values


def number_or_text(field):
    try:
        return float(field)
    except ValueError:
        return field


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opaleap.trim", description=__doc__.splitlines()[0])
    device = parser.add_mutually_exclusive_group(required=True)
    device.add_argument("--offset-mv", type=float, help="untrimmed offset of a simulated device")
    device.add_argument("--recorded", help="CSV of a recorded device")
    parser.add_argument("--lsb-mv", type=float, default=LSB * 1e3, help="LSB of the simulated device")
    parser.add_argument("--noise-mv", type=float, default=0.1, help="rms noise a sample of the simulated device")
    parser.add_argument("--seed", type=int, default=0, help="seed of the simulated noise")
    parser.add_argument("--start", type=int, default=START_CODE, help="code held before the search")
    parser.add_argument("--discard", type=int, default=DISCARD, help="periods thrown away after a code change")
    parser.add_argument("--average", type=int, default=AVERAGE, help="periods averaged at each code")
    args = parser.parse_args(argv)
    try:
        if args.recorded:
            tester = RecordedDevice(args.recorded, args.start)
        else:
            tester = SimulatedDevice(args.offset_mv * 1e-3, args.lsb_mv * 1e-3, args.noise_mv * 1e-3,
                                     args.seed, args.start)
        result = search(tester, args.start, args.discard, args.average)
    except (TrimError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"offset_trimmed_mv = {result.offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
