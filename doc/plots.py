#!/usr/bin/env python3
"""Datasheet plots from the agreement and noise runs at the three corners."""

import argparse
import datetime
import math
import pathlib
import re
import struct
import subprocess
import sys
import zlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from opaleap import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": (20, 90, 170), "slow_cold": (30, 140, 60), "fast_hot": (200, 50, 30)}
MARKERS = {"tt": "circle", "slow_cold": "square", "fast_hot": "diamond"}
# the model's corners lie within 0.01 dB of each other, so their curves are drawn in
# falling widths to keep all three visible
STRIPES = {"tt": 4.2, "slow_cold": 2.6, "fast_hot": 1.1}
INK = (0, 0, 0)
LIMIT = (70, 70, 70)
GRID = (215, 215, 215)
MINOR = (238, 238, 238)
WHITE = (255, 255, 255)

GAIN_LIMITS = (-3.5, -2.5)
ATTENUATION_MIN = 26.0
REACH_MIN_MV = 30.0
NOISE_MAX_UVRMS = 150.0
LARGEST_FILE = 150_000

# 5 x 8 glyphs of ASCII 32 to 126, eight 5-bit rows each, top row in the high bits
GLYPHS = (
    "0000000000 2108420080 5294000000 52beafa940 23e8e2f880 c644444c60 64a88ac9a0 2110000000 "
    "1110841040 4104211100 012aea9000 0109f21000 0000003088 0001f00000 0000003180 0044444000 "
    "74675cc5c0 23084211c0 74422223e0 f88820c5c0 11952f8840 fc3c10c5c0 3221e8c5c0 f844442100 "
    "7462e8c5c0 7462f08980 0318063000 0318061100 1111041040 003e0f8000 4104111100 7442220080 "
    "7442dad5c0 74631fc620 f463e8c7c0 74610845c0 e4a318cb80 fc21e843e0 fc21e84200 746178c5e0 "
    "8c63f8c620 71084211c0 3884214980 8ca98a4a20 84210843e0 8eeb58c620 8c7359c620 746318c5c0 "
    "f463e84200 74631ac9a0 f463ea4a20 7c20e087c0 f908421080 8c6318c5c0 8c6318a880 8c635ad540 "
    "8c54454620 8c62a21080 f8444443e0 72108421c0 0410410400 70842109c0 22a2000000 000000001f "
    "4104000000 001c17c5e0 842d98c7c0 001d0845c0 085b38c5e0 001d1fc1c0 3251c42100 001f18bc2e "
    "842d98c620 20184211c0 100c210a4c 84254c5240 61084211c0 00355ac620 002d98c620 001d18c5c0 "
    "003d18fa10 001f18bc21 002d984200 001f0707c0 42388424c0 002318cda0 002318a880 00231ad540 "
    "0022a22a20 002318bc2e 003e2223e0 1108821040 2108421080 4108221100 0011510000"
).split()
ADVANCE = 6
LINE = 11


class RunError(RuntimeError):
    """A run folder that lacks a file, a setting or a printed figure."""


# run folders

class Run:
    """One corner of one bench, as `signoff sim ... --out FOLDER` leaves it."""

    def __init__(self, folder, bench, corner):
        self.folder = pathlib.Path(folder)
        self.bench = bench
        self.corner = corner
        self.place = self.folder / "spec" / bench / corner
        if not self.place.is_dir():
            raise RunError(f"{self.place}: no run of bench {bench} at corner {corner}{self.hint()}")
        self.log = self.required("command.log")
        self.figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", self.log.read_text(), re.M))
        self.date = datetime.date.fromtimestamp(self.log.stat().st_mtime).isoformat()

        header = self.required("header.spice").read_text()
        self.process = self.setting(header, r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", "MOS corner")
        self.temperature = float(self.setting(header, r"^\.temp\s+(\S+)", ".temp"))
        self.vdd = float(self.setting(header, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd"))
        self.vref = float(self.setting(header, r"^\.param\s+vref\s*=\s*(\S+)", "vref"))

        cells = self.required("cells.spice").read_text()
        drawn = re.findall(r"^\*\s*(\w+), extracted", cells, re.M)
        if drawn:
            self.netlist = ", ".join(f"{cell} extracted" for cell in drawn) + ", other blocks schematic"
        else:
            self.netlist = "every block schematic"

    def required(self, name):
        path = self.place / name
        if not path.is_file():
            raise RunError(f"{path}: missing{self.hint()}")
        return path

    def hint(self):
        log = self.folder.with_name(self.folder.name + ".log")
        return f" (see {log})" if log.is_file() else ""

    def setting(self, text, pattern, what):
        found = re.search(pattern, text, re.I | re.M)
        if found is None:
            raise RunError(f"{self.place / 'header.spice'}: no {what}")
        return found.group(1)

    def figure(self, name):
        if name not in self.figures:
            raise RunError(f"{self.log}: no line '{name} = ...'{self.hint()}")
        try:
            return float(self.figures[name])
        except ValueError:
            raise RunError(f"{self.log}: {name} is {self.figures[name]!r}, not a number") from None

    def ladder(self):
        capacitors = model.Capacitors.from_netlist(self.required("cells.spice"), self.required("header.spice"))
        parameters = model.read_parameters(self.required("blocks.json"))
        return capacitors, parameters, model.Ladder(capacitors.ladder(), parameters)

    def conditions(self):
        return f"{self.corner} ({self.process}, {self.vdd:g} V, {self.temperature:g} C)"

    def source(self):
        return f"{self.corner}: bench {self.bench}, {self.folder}, {self.date}, {self.netlist}"

    def compare(self, name, value, tolerance):
        """Warn when the model of the work tree no longer gives the figure that the run printed."""
        printed = self.figure(name)
        if abs(value - printed) > tolerance:
            print(f"plots: note: {self.corner} {name} is {value:.4g} from opaleap/model.py now, "
                  f"{printed:.4g} in {self.log}", file=sys.stderr)


def model_version():
    """opaleap/model.py with the commit it was read at, since the runs may be older."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "opaleap/model.py"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "opaleap/model.py"
    return f"opaleap/model.py at {commit}" + (", changed in the work tree" if changed else "")


def find_runs(pattern, bench):
    return {corner: Run(pattern.replace("{corner}", corner), bench, corner) for corner in CORNERS}


# drawing

def glyph(character):
    code = ord(character) - 32
    if not 0 <= code < len(GLYPHS):
        raise ValueError(f"no glyph for {character!r}")
    bits = int(GLYPHS[code], 16)
    rows = [(bits >> (5 * (7 - row))) & 31 for row in range(8)]
    return np.array([[row >> (4 - column) & 1 for column in range(5)] for row in rows], dtype=bool)


def text_mask(text, size):
    mask = np.zeros((8, max(1, len(text) * ADVANCE - 1)), dtype=bool)
    for index, character in enumerate(text):
        mask[:, index * ADVANCE:index * ADVANCE + 5] = glyph(character)
    return np.kron(mask, np.ones((size, size), dtype=bool))


def text_width(text, size=1):
    return (len(text) * ADVANCE - 1) * size


class Canvas:
    """RGB picture whose shapes are drawn at three times the size and averaged down.

    Text is drawn after the averaging, so the bitmap glyphs stay sharp.
    """

    def __init__(self, width, height, fine=3):
        self.width = width
        self.height = height
        self.fine = fine
        self.pixels = np.full((height * fine, width * fine, 3), 255, dtype=np.uint8)
        self.texts = []
        self.caption = []
        self.clip = (0, 0, width, height)

    def extend(self, rows):
        white = np.full((rows * self.fine, self.width * self.fine, 3), 255, dtype=np.uint8)
        self.pixels = np.concatenate([self.pixels, white])
        self.height += rows
        self.clip = (0, 0, self.width, self.height)

    def window(self, left, top, right, bottom):
        """Fine pixel ranges and their centres (in picture pixels) for a box, clipped."""
        left, top = max(left, self.clip[0]), max(top, self.clip[1])
        right, bottom = min(right, self.clip[2]), min(bottom, self.clip[3])
        fine = self.fine
        columns = np.arange(max(0, math.floor(left * fine)), min(self.width * fine, math.ceil(right * fine)))
        rows = np.arange(max(0, math.floor(top * fine)), min(self.height * fine, math.ceil(bottom * fine)))
        return rows, columns, (rows + 0.5) / fine, (columns + 0.5) / fine

    def paint(self, rows, columns, mask, colour):
        if len(rows) and len(columns) and mask.any():
            block = self.pixels[rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1]
            block[mask] = colour

    def rectangle(self, left, top, right, bottom, colour):
        rows, columns, _, _ = self.window(left, top, right, bottom)
        self.paint(rows, columns, np.ones((len(rows), len(columns)), dtype=bool), colour)

    def segment(self, x0, y0, x1, y1, colour, width=1.0):
        half = width / 2
        rows, columns, y, x = self.window(min(x0, x1) - half, min(y0, y1) - half,
                                          max(x0, x1) + half, max(y0, y1) + half)
        if not len(rows) or not len(columns):
            return
        x, y = x[None, :], y[:, None]
        dx, dy = x1 - x0, y1 - y0
        length = dx * dx + dy * dy
        share = np.clip(((x - x0) * dx + (y - y0) * dy) / length, 0, 1) if length else 0.0
        distance = np.hypot(x - x0 - share * dx, y - y0 - share * dy)
        self.paint(rows, columns, distance <= half, colour)

    def polyline(self, xs, ys, colour, width=1.0, dash=None):
        points = list(zip(xs, ys))
        travelled = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            length = math.hypot(x1 - x0, y1 - y0)
            if dash is None or length == 0:
                self.segment(x0, y0, x1, y1, colour, width)
                travelled += length
                continue
            period = sum(dash)
            start = 0.0
            while start < length:
                phase = (travelled + start) % period
                if phase < dash[0]:
                    stop = min(length, start + dash[0] - phase)
                    a, b = start / length, stop / length
                    self.segment(x0 + a * (x1 - x0), y0 + a * (y1 - y0),
                                 x0 + b * (x1 - x0), y0 + b * (y1 - y0), colour, width)
                else:
                    stop = min(length, start + period - phase)
                start = stop
            travelled += length

    def marker(self, x, y, shape, colour, radius=4.0):
        for extra, fill in ((1.2, INK), (0.0, colour)):
            size = radius + extra
            rows, columns, ys, xs = self.window(x - size - 1, y - size - 1, x + size + 1, y + size + 1)
            dx, dy = np.abs(xs[None, :] - x), np.abs(ys[:, None] - y)
            if shape == "circle":
                inside = np.hypot(dx, dy) <= size
            elif shape == "square":
                inside = np.maximum(dx, dy) <= size * 0.85
            else:
                inside = dx + dy <= size * 1.2
            self.paint(rows, columns, inside, fill)

    def text(self, x, y, text, colour=INK, size=1, align="left", valign="top", vertical=False):
        self.texts.append((x, y, text, colour, size, align, valign, vertical))

    def finish(self):
        height, width, fine = self.height, self.width, self.fine
        picture = self.pixels.reshape(height, fine, width, fine, 3).mean(axis=(1, 3)).round().astype(np.uint8)
        for x, y, text, colour, size, align, valign, vertical in self.texts:
            mask = text_mask(text, size)
            if vertical:
                mask = np.rot90(mask)
            rows, columns = mask.shape
            left = round(x - {"left": 0, "centre": columns / 2, "right": columns}[align])
            top = round(y - {"top": 0, "middle": rows / 2, "bottom": rows}[valign])
            if left < 0 or top < 0 or left + columns > width or top + rows > height:
                raise ValueError(f"text {text!r} does not fit in the picture")
            picture[top:top + rows, left:left + columns][mask] = colour
        return picture


def encode_png(picture, comment):
    height, width, _ = picture.shape
    raw = b"".join(b"\x00" + picture[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    return (b"\x89PNG\r\n\x1a\n"
            + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
            + chunk(b"tEXt", b"Comment\x00" + comment.encode("latin-1", "replace"))
            + chunk(b"IDAT", zlib.compress(raw, 9))
            + chunk(b"IEND", b""))


def hertz(value):
    for scale, suffix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def nice_steps(low, high):
    """1-2-5 values of a log axis that bracket low and high."""
    values = [mantissa * 10.0 ** decade for decade in range(-3, 12) for mantissa in (1, 2, 5)]
    below = max(value for value in values if value <= low)
    above = min(value for value in values if value >= high)
    return [value for value in values if below <= value <= above]


class Axes:
    def __init__(self, canvas, box, xlim, ylim, xlog=False, ylog=False):
        self.canvas = canvas
        self.left, self.top, self.right, self.bottom = box
        self.xlim, self.ylim = xlim, ylim
        self.xlog, self.ylog = xlog, ylog
        self.widest = 0

    def fraction(self, value, limits, log):
        if log:
            return (math.log10(value) - math.log10(limits[0])) / (math.log10(limits[1]) - math.log10(limits[0]))
        return (value - limits[0]) / (limits[1] - limits[0])

    def x(self, value):
        return self.left + self.fraction(value, self.xlim, self.xlog) * (self.right - self.left)

    def y(self, value):
        return self.bottom - self.fraction(value, self.ylim, self.ylog) * (self.bottom - self.top)

    def grid(self, xticks, yticks, xminor=(), yminor=(), xformat=str, yformat=str):
        canvas = self.canvas
        for value in xminor:
            column = round(self.x(value)) + 0.5
            canvas.segment(column, self.top, column, self.bottom, MINOR)
        for value in yminor:
            row = round(self.y(value)) + 0.5
            canvas.segment(self.left, row, self.right, row, MINOR)
        for value in xticks:
            column = round(self.x(value)) + 0.5
            canvas.segment(column, self.top, column, self.bottom, GRID)
            canvas.segment(column, self.bottom, column, self.bottom + 4, INK)
            canvas.text(column, self.bottom + 7, xformat(value), align="centre")
        for value in yticks:
            row = round(self.y(value)) + 0.5
            canvas.segment(self.left, row, self.right, row, GRID)
            canvas.segment(self.left - 4, row, self.left, row, INK)
            canvas.text(self.left - 7, row, yformat(value), align="right", valign="middle")
            self.widest = max(self.widest, text_width(yformat(value)))

    def frame(self, xlabel, ylabel):
        canvas = self.canvas
        left, top, right, bottom = self.left + 0.5, self.top + 0.5, self.right + 0.5, self.bottom + 0.5
        canvas.polyline([left, right, right, left, left], [top, top, bottom, bottom, top], INK)
        canvas.text((self.left + self.right) / 2, self.bottom + 20, xlabel, align="centre")
        canvas.text(self.left - 14 - self.widest, (self.top + self.bottom) / 2, ylabel,
                    align="right", valign="middle", vertical=True)

    def curve(self, xs, ys, colour, width=1.6, dash=None):
        canvas = self.canvas
        canvas.clip = (self.left, self.top, self.right + 1, self.bottom + 1)
        canvas.polyline([self.x(value) for value in xs], [self.y(value) for value in ys], colour, width, dash)
        canvas.clip = (0, 0, canvas.width, canvas.height)

    def point(self, x, y, shape, colour, radius=4.0):
        self.canvas.marker(self.x(x), self.y(y), shape, colour, radius)

    def legend(self, left, top, entries, width):
        """entries: (colour, marker or None, with a line, text)."""
        canvas = self.canvas
        height = len(entries) * 14 + 6
        canvas.rectangle(left, top, left + width, top + height, WHITE)
        canvas.polyline([left + 0.5, left + width + 0.5, left + width + 0.5, left + 0.5, left + 0.5],
                        [top + 0.5, top + 0.5, top + height + 0.5, top + height + 0.5, top + 0.5], GRID)
        for index, (colour, shape, line, text) in enumerate(entries):
            row = top + 10 + 14 * index
            if line:
                canvas.segment(left + 6, row, left + 30, row, colour, 1.6)
            if shape:
                canvas.marker(left + 18, row, shape, colour, 3.5)
            canvas.text(left + 38, row, text, valign="middle")


def wrap(line, width):
    """Break a line after its commas until every piece fits in width pixels."""
    pieces, current = [], ""
    for word in line.split(", "):
        trial = f"{current}, {word}" if current else word
        if current and text_width(trial + ",") > width:
            pieces.append(current + ",")
            current = "  " + word
        else:
            current = trial
    return pieces + [current]


def footer(canvas, lines):
    """Lines under the plot, which add to the height of the picture."""
    canvas.caption = lines
    rows = [piece for line in lines for piece in wrap(line, canvas.width - 16)]
    top = canvas.height + 8
    canvas.extend(8 + LINE * len(rows) + 4)
    canvas.segment(0, top - 5.5, canvas.width, top - 5.5, GRID)
    for index, row in enumerate(rows):
        canvas.text(8, top + LINE * index, row)


# plots

def response_plot(runs):
    frequency = np.geomspace(1e3, 5e6, 500)
    zoom = np.linspace(450e3, 550e3, 101)
    curves, points = {}, {}
    for corner, run in runs.items():
        _, _, ladder = run.ladder()
        curves[corner] = (np.array([ladder.gain_db(f) for f in frequency]),
                          np.array([ladder.gain_db(f) for f in zoom]))
        points[corner] = [(100e3, 0.0), (500e3, run.figure("transistor_gain_500k_db")),
                          (1.5e6, -run.figure("transistor_atten_1m5_db"))]
        run.compare("model_gain_500k_db", ladder.gain_db(500e3), 0.005)
        run.compare("model_atten_1m5_db", -ladder.gain_db(1.5e6), 0.005)

    canvas = Canvas(760, 370)
    canvas.text(380, 10, "opaleap gain relative to 100 kHz, model and transistors", size=2, align="centre")

    wide = Axes(canvas, (62, 42, 452, 332), (1e3, 5e6), (-60.0, 5.0), xlog=True)
    decades = [10.0 ** power for power in range(3, 7)]
    wide.grid(decades + [5e6], range(-60, 1, 10),
              xminor=[m * d for d in decades for m in range(2, 10) if m * d < 5e6],
              xformat=hertz, yformat=lambda value: f"{value:g}")
    wide.curve([1.5e6, 5e6], [-ATTENUATION_MIN] * 2, LIMIT, 1.2, dash=(5, 3))
    wide.curve([1.5e6, 1.5e6], [-ATTENUATION_MIN, 5.0], LIMIT, 1.2, dash=(5, 3))
    canvas.text(wide.x(1.5e6) - 4, wide.top + 6, "26 dB min at 1.5 MHz", LIMIT, align="right")
    canvas.segment(wide.x(500e3), wide.y(GAIN_LIMITS[0]), wide.x(500e3), wide.y(GAIN_LIMITS[1]), LIMIT, 3)
    for corner in runs:
        wide.curve(frequency, curves[corner][0], COLOURS[corner], STRIPES[corner])
    for corner in runs:
        for x, y in points[corner]:
            wide.point(x, y, MARKERS[corner], COLOURS[corner])
    wide.frame("frequency (Hz)", "gain (dB)")
    entries = [(COLOURS[corner], MARKERS[corner], True, run.conditions()) for corner, run in runs.items()]
    entries.append((INK, None, False, "line: model, marker: transistors"))
    wide.legend(wide.left + 8, wide.y(-33), entries, 230)

    near = Axes(canvas, (532, 42, 742, 332), (450e3, 550e3), (-4.5, -2.0))
    near.grid([450e3, 475e3, 500e3, 525e3, 550e3], np.arange(-4.5, -1.99, 0.5),
              xformat=lambda value: hertz(value) if value % 50e3 == 0 else "",
              yformat=lambda value: f"{value:.1f}")
    for limit in GAIN_LIMITS:
        near.curve([450e3, 550e3], [limit, limit], LIMIT, 1.2, dash=(5, 3))
    canvas.text(near.right - 4, near.y(GAIN_LIMITS[1]) - 3, "-2.5 dB max", LIMIT, align="right", valign="bottom")
    canvas.text(near.left + 4, near.y(GAIN_LIMITS[0]) + 4, "-3.5 dB min", LIMIT)
    for corner in runs:
        near.curve(zoom, curves[corner][1], COLOURS[corner], STRIPES[corner])
    for corner in runs:
        near.point(500e3, points[corner][1][1], MARKERS[corner], COLOURS[corner])
    near.frame("frequency (Hz)", "gain (dB)")

    footer(canvas, [f"Curves: model ({model_version()}),",
                    "on each run's netlist capacitors and OTA block parameters.",
                    "Markers: transistor simulation printed by the same run (response deck).",
                    *[run.source() for run in runs.values()]])
    return canvas


def trim_plot(run):
    capacitors, _, ladder = run.ladder()
    codes, outputs = model.trim_transfer(ladder, model.trim_dac(capacitors), run.vref)
    millivolts = outputs * 1e3
    lsb = (millivolts[-1] - millivolts[0]) / (len(codes) - 1)
    reach = (millivolts[-1] - millivolts[0]) / 2

    canvas = Canvas(640, 362)
    canvas.text(320, 10, f"opaleap trim transfer at {run.corner}, model", size=2, align="centre")
    axes = Axes(canvas, (72, 42, 622, 322), (-2, 65), (-36.0, 36.0))
    axes.grid(list(range(0, 64, 8)) + [63], range(-30, 31, 10), yminor=range(-35, 36, 5),
              yformat=lambda value: f"{value:g}")
    for limit in (-REACH_MIN_MV, REACH_MIN_MV):
        axes.curve([-2, 65], [limit, limit], LIMIT, 1.2, dash=(5, 3))
    canvas.text(axes.x(2), axes.y(REACH_MIN_MV) - 3, "reach limit, 30 mV", LIMIT, valign="bottom")
    canvas.text(axes.x(61), axes.y(-REACH_MIN_MV) + 4, "reach limit, -30 mV", LIMIT, align="right")
    axes.curve(codes, millivolts, COLOURS[run.corner], 1.0)
    for code, value in zip(codes, millivolts):
        axes.point(code, value, "circle", COLOURS[run.corner], 2.2)
    axes.frame("trim code", "output change (mV)")
    notes = [f"LSB {lsb:.3f} mV (at most 1.0 mV)", f"reach {reach:.2f} mV (at least 30 mV)",
             f"code 31: {millivolts[31]:+.3f} mV, code 32: {millivolts[32]:+.3f} mV",
             f"{run.conditions()}, vref {run.vref:g} V", "untrimmed offset 0"]
    for index, note in enumerate(notes):
        canvas.text(axes.right - 10, axes.y(-12) + LINE * index, note, align="right")
    footer(canvas, [f"Model ({model_version()}),",
                    "on the run's netlist capacitors and OTA block parameters.",
                    run.source()])
    return canvas


def noise_plot(runs):
    densities, totals = {}, {}
    for corner, run in runs.items():
        capacitors, parameters, ladder = run.ladder()
        result = model.noise(ladder, parameters, run.temperature,
                             dac_capacitance=capacitors.touching("trimdac", "mainp"))
        grid, density = result["density"]
        densities[corner] = (grid, np.sqrt(density) * 1e9)
        totals[corner] = (result["total"] * 1e6, result["ktc"] * 1e6, result["ota"] * 1e6)
        run.compare("input_noise_uvrms", totals[corner][0], 0.005 * totals[corner][0])

    low = min(float(values.min()) for _, values in densities.values())
    high = max(float(values.max()) for _, values in densities.values())
    steps = nice_steps(low, high)
    canvas = Canvas(640, 362)
    canvas.text(320, 10, "opaleap input noise, model estimate", size=2, align="centre")
    axes = Axes(canvas, (72, 42, 622, 322), (1e3, 500e3), (steps[0], steps[-1]), xlog=True, ylog=True)
    decades = [1e3, 1e4, 1e5]
    minor_y = [m * 10.0 ** d for d in range(-3, 12) for m in range(2, 10)
               if steps[0] < m * 10.0 ** d < steps[-1]]
    axes.grid(decades + [500e3], steps, xminor=[m * d for d in decades for m in range(2, 10) if m * d < 500e3],
              yminor=minor_y, xformat=hertz, yformat=lambda value: f"{value:g}")
    for corner in runs:
        axes.curve(*densities[corner], COLOURS[corner])
    axes.frame("frequency (Hz)", "input-referred noise (nV/rtHz)")
    entries = [(COLOURS[corner], None, True,
                f"{run.conditions()}: {totals[corner][0]:.1f} uVrms "
                f"(kT/C {totals[corner][1]:.1f}, OTA {totals[corner][2]:.1f})")
               for corner, run in runs.items()]
    entries.append((INK, None, False, f"totals over 1 kHz to 500 kHz, limit {NOISE_MAX_UVRMS:g} uVrms"))
    axes.legend(axes.right - 448, axes.top + 8, entries, 440)
    footer(canvas, [f"Model estimate ({model_version()}),",
                    "from each run's OTA .noise in place, folded, and the sampled kT/C of its netlist capacitors.",
                    *[run.source() for run in runs.values()]])
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "datasheet"),
                        help="folder holding agreement_CORNER and noise_CORNER (default build/datasheet)")
    parser.add_argument("--agreement",
                        help="agreement run folder with {corner} in it (default RUNS/agreement_{corner})")
    parser.add_argument("--noise", help="noise run folder with {corner} in it (default RUNS/noise_{corner})")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files (default doc)")
    args = parser.parse_args(argv)
    agreement = args.agreement or str(pathlib.Path(args.runs) / "agreement_{corner}")
    noise = args.noise or str(pathlib.Path(args.runs) / "noise_{corner}")
    out = pathlib.Path(args.out)

    try:
        agreement_runs = find_runs(agreement, "agreement")
        noise_runs = find_runs(noise, "noise")
        for run in agreement_runs.values():
            run.figure("gain_error_db")
        for run in noise_runs.values():
            run.figure("input_noise_uvrms")
        canvases = {"response.png": response_plot(agreement_runs),
                    "trim.png": trim_plot(agreement_runs["tt"]),
                    "noise.png": noise_plot(noise_runs)}
        files = {}
        for name, canvas in canvases.items():
            files[name] = encode_png(canvas.finish(), "\n".join(canvas.caption))
            if len(files[name]) >= LARGEST_FILE:
                raise RunError(f"{name} would take {len(files[name])} bytes, at most {LARGEST_FILE} are allowed")
    except (RunError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    if not out.is_dir():
        print(f"plots: {out}: no such folder", file=sys.stderr)
        return 1
    for name, data in files.items():
        (out / name).write_bytes(data)
        print(f"{out / name}: {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
