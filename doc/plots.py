#!/usr/bin/env python3
"""Datasheet plots from the response, 1 MHz mode response and noise runs at the three corners."""

import argparse
import datetime
import io
import math
import pathlib
import re
import subprocess
import sys
import textwrap

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, NullFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from opaleap import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#145aaa", "slow_cold": "#1e8c3c", "fast_hot": "#c8321e"}
MARKER_STYLE = {corner: {"marker": shape, "markersize": 6, "markerfacecolor": COLOURS[corner],
                          "markeredgecolor": "black", "markeredgewidth": 0.8}
                for corner, shape in (("tt", "o"), ("slow_cold", "s"), ("fast_hot", "D"))}
# the model's corners lie within 0.01 dB of each other, so their curves are drawn in
# falling widths to keep all three visible
WIDTHS = {"tt": 4.2, "slow_cold": 2.6, "fast_hot": 1.1}
LIMIT_COLOUR = "#464646"
PARTS = {"ktc": ("kT/C", "#7b3fa0", "-"), "ota_white": ("OTA white", "#d08a00", "-"),
         "ota_flicker": ("OTA flicker", "#2a9d9d", "--")}

GAIN_LIMITS = (-3.5, -2.5)
ATTENUATION_MIN = 26.0
REACH_MIN_MV = 30.0
NOISE_MAX_UVRMS = 150.0

RESPONSE_FIGURES = ("gain_500k_db", "atten_1m5_db", "model_gain_500k_db", "model_atten_1m5_db", "gain_error_db",
                    "phase_100k_deg", "phase_500k_deg", "phase_1m5_deg", "model_phase_500k_deg")
PHASE_POINTS = (("100k", 100e3), ("500k", 500e3), ("1m5", 1.5e6))
RESPONSE_1M_FIGURES = ("gain_1m_db", "atten_3m_db", "model_gain_1m_db", "model_atten_3m_db", "gain_error_1m_db")
NOISE_FIGURES = ("input_noise_uvrms", "ktc_uvrms", "ota_white_uvrms", "ota_flicker_uvrms")

DPI = 100
LARGEST_FILE = 100_000
FOOTER_POINTS = 7
# DejaVu Sans Mono advances 0.6 em a character, which sets where footer lines wrap
FOOTER_ADVANCE = 0.6


class RunError(RuntimeError):
    """A run folder that lacks a file, a setting or a printed figure, or that the model disagrees with."""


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
            raise RunError(f"run {self.folder} ({self.bench} at {self.corner}) printed no {name}: "
                           f"{self.log} has no line '{name} = ...'{self.hint()}")
        try:
            return float(self.figures[name])
        except ValueError:
            raise RunError(f"run {self.folder} ({self.bench} at {self.corner}): {name} is "
                           f"{self.figures[name]!r} in {self.log}, not a number") from None

    def ladder(self, mode="500k"):
        capacitors = model.Capacitors.from_netlist(self.required("cells.spice"), self.required("header.spice"))
        parameters = model.read_parameters(self.required("blocks.json" if mode == "500k" else f"blocks_{mode}.json"))
        return capacitors, parameters, model.Ladder(capacitors.ladder(mode=mode), parameters)

    def conditions(self):
        return f"{self.corner} ({self.process}, {self.vdd:g} V, {self.temperature:g} C)"

    def source(self):
        return f"{self.corner}: bench {self.bench}, {self.folder}, {self.date}, {self.netlist}"

    def compare(self, name, value, tolerance):
        """Stop when the model of the work tree no longer gives the figure that the run printed."""
        printed = self.figure(name)
        if abs(value - printed) > tolerance:
            raise RunError(f"run {self.folder} ({self.bench} at {self.corner}) printed {name} = {printed:.4g}, "
                           f"and opaleap/model.py gives {value:.4g} now, so the run must be repeated")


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


def find_runs(pattern, bench, figures):
    runs = {corner: Run(pattern.replace("{corner}", corner), bench, corner) for corner in CORNERS}
    for run in runs.values():
        for name in figures:
            run.figure(name)
    return runs


def model_noise(run):
    """The model's noise at the run's corner, checked for every entry that the plot draws."""
    capacitors, parameters, ladder = run.ladder()
    result = model.noise(ladder, parameters, run.temperature,
                         dac_capacitance=capacitors.touching("trimdac", "mainp"))
    for key in ("total", "density", "parts", *PARTS):
        if key not in result:
            raise RunError(f"opaleap.model.noise() returns no {key!r}, which the noise plot needs")
    for key in PARTS:
        if key not in result["parts"]:
            raise RunError(f"opaleap.model.noise() returns no {key!r} in 'parts', which the noise plot needs")
    grid, total = (np.asarray(values, dtype=float) for values in result["density"])
    parts = {key: np.asarray(result["parts"][key], dtype=float) for key in PARTS}
    if any(values.shape != grid.shape for values in (total, *parts.values())):
        raise RunError("opaleap.model.noise() returns densities of another length than its frequency grid")
    return result, grid, total, parts


# figures

class Sheet:
    """A figure of the given plot size (inches) with the run footer below it."""

    def __init__(self, width, height, footer):
        characters = int(width * 72 / (FOOTER_POINTS * FOOTER_ADVANCE)) - 8
        self.caption = footer
        self.footer = [piece for line in footer
                       for piece in textwrap.wrap(line, characters, subsequent_indent="    ")]
        self.width = width
        self.height = height
        self.bottom = 0.15 + len(self.footer) * FOOTER_POINTS * 1.3 / 72
        self.figure = Figure(figsize=(width, height + self.bottom), dpi=DPI)
        FigureCanvasAgg(self.figure)

        total = height + self.bottom
        rule = (self.bottom - 0.05) / total
        self.figure.add_artist(Line2D((0, 1), (rule, rule), color="#d7d7d7", linewidth=0.8))
        self.figure.text(0.08 / width, (self.bottom - 0.1) / total, "\n".join(self.footer), ha="left", va="top",
                         family="DejaVu Sans Mono", fontsize=FOOTER_POINTS, linespacing=1.3)

    def axes(self, left, bottom, right, top):
        """Axes at a box of the plot area, in inches from its lower left corner."""
        total = self.height + self.bottom
        return self.figure.add_axes([left / self.width, (self.bottom + bottom) / total,
                                     (right - left) / self.width, (top - bottom) / total])

    def title(self, text):
        self.figure.text(0.5, 1 - 0.12 / (self.height + self.bottom), text, ha="center", va="top", fontsize=11)

    def png(self):
        picture = io.BytesIO()
        self.figure.savefig(picture, format="png", dpi=DPI, facecolor="white")

        # 256 colours keep the antialiased lines and text, in a third of the bytes
        image = Image.open(picture).convert("RGB").quantize(256)
        info = PngInfo()
        info.add_text("Comment", "\n".join(self.caption))
        data = io.BytesIO()
        image.save(data, format="png", optimize=True, pnginfo=info)
        return data.getvalue()


def hertz(value, _position=None):
    for scale, suffix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def log_frequency_axis(axes, low, high):
    axes.set_xscale("log")
    axes.set_xlim(low, high)
    axes.xaxis.set_major_formatter(FuncFormatter(hertz))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")


def grid(axes):
    axes.grid(True, which="major", color="#d7d7d7", linewidth=0.7)
    axes.grid(True, which="minor", color="#eeeeee", linewidth=0.5)
    axes.set_axisbelow(True)


def corner_legend(axes, runs):
    """Legend of the model's curve and the transistors' marker at each corner."""
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.6, label=run.conditions(), **MARKER_STYLE[corner])
               for corner, run in runs.items()]
    handles.append(Line2D([], [], linestyle="none", label="line: model, marker: transistors"))
    axes.legend(handles=handles, loc="lower left", fontsize=8, framealpha=1)


# plots

def response_plot(runs):
    frequency = np.geomspace(1e3, 5e6, 500)
    zoom = np.linspace(450e3, 550e3, 101)
    curves, points = {}, {}
    for corner, run in runs.items():
        _, _, ladder = run.ladder()
        curves[corner] = (np.array([ladder.gain_db(f) for f in frequency]),
                          np.array([ladder.gain_db(f) for f in zoom]))
        points[corner] = ([100e3, 500e3, 1.5e6], [0.0, run.figure("gain_500k_db"), -run.figure("atten_1m5_db")])
        run.compare("model_gain_500k_db", ladder.gain_db(500e3), 0.005)
        run.compare("model_atten_1m5_db", -ladder.gain_db(1.5e6), 0.005)

    sheet = Sheet(7.6, 3.7, [f"Curves: model ({model_version()}), on each run's netlist capacitors and OTA block "
                             "parameters.",
                             "Markers: transistor simulation printed by the same run (response deck).",
                             *[run.source() for run in runs.values()]])
    sheet.title("opaleap gain relative to 100 kHz, model and transistors")

    wide = sheet.axes(0.62, 0.45, 4.52, 3.28)
    log_frequency_axis(wide, 1e3, 5e6)
    wide.set_ylim(-60, 5)
    wide.set_ylabel("gain (dB)")
    grid(wide)
    wide.plot([1.5e6, 1.5e6, 5e6], [5, -ATTENUATION_MIN, -ATTENUATION_MIN], color=LIMIT_COLOUR, linewidth=1,
              linestyle="--")
    wide.text(1.4e6, 1.5, f"{ATTENUATION_MIN:g} dB min at 1.5 MHz", color=LIMIT_COLOUR, ha="right", va="bottom",
              fontsize=8)
    wide.plot([500e3, 500e3], GAIN_LIMITS, color=LIMIT_COLOUR, linewidth=3)
    for corner in runs:
        wide.plot(frequency, curves[corner][0], color=COLOURS[corner], linewidth=WIDTHS[corner])
    for corner in runs:
        wide.plot(*points[corner], linestyle="none", **MARKER_STYLE[corner])
    corner_legend(wide, runs)

    near = sheet.axes(5.3, 0.45, 7.3, 3.28)
    near.set_xlim(450e3, 550e3)
    near.set_ylim(-4.5, -2.0)
    near.set_xticks([450e3, 475e3, 500e3, 525e3, 550e3])
    near.xaxis.set_major_formatter(FuncFormatter(lambda value, _: hertz(value) if value % 50e3 == 0 else ""))
    near.set_xlabel("frequency (Hz)")
    near.set_ylabel("gain (dB)")
    grid(near)
    for limit in GAIN_LIMITS:
        near.axhline(limit, color=LIMIT_COLOUR, linewidth=1, linestyle="--")
    near.text(548e3, GAIN_LIMITS[1] + 0.03, f"{GAIN_LIMITS[1]:g} dB max", color=LIMIT_COLOUR, ha="right",
              va="bottom", fontsize=8)
    near.text(452e3, GAIN_LIMITS[0] - 0.03, f"{GAIN_LIMITS[0]:g} dB min", color=LIMIT_COLOUR, va="top",
              fontsize=8)
    for corner in runs:
        near.plot(zoom, curves[corner][1], color=COLOURS[corner], linewidth=WIDTHS[corner])
    for corner in runs:
        near.plot(500e3, points[corner][1][1], **MARKER_STYLE[corner])
    return sheet


def modes_plot(runs, wide_runs):
    """Both channel modes, each relative to its own reference tone, model curves and transistor markers."""
    frequency = np.geomspace(10e3, 5e6, 500)
    modes = (("500 kHz mode, relative to 100 kHz", runs, "500k", (100e3, 500e3, 1.5e6),
              ("gain_500k_db", "atten_1m5_db"), "-"),
             ("1 MHz mode, relative to 200 kHz", wide_runs, "1m", (200e3, 1e6, 3e6),
              ("gain_1m_db", "atten_3m_db"), "--"))
    sheet = Sheet(7.6, 3.9, [f"Curves: model ({model_version()}), on each run's netlist capacitors and OTA block "
                             "parameters of its mode.",
                             "Markers: transistor simulation printed by the same run (response and response_1m "
                             "decks).",
                             *[run.source() for run in runs.values()],
                             *[run.source() for run in wide_runs.values()]])
    sheet.title("opaleap gain in both channel modes, model and transistors")
    axes = sheet.axes(0.62, 0.45, 7.3, 3.45)
    log_frequency_axis(axes, 10e3, 5e6)
    axes.set_ylim(-50, 5)
    axes.set_ylabel("gain (dB)")
    grid(axes)
    for label, mode_runs, mode, (reference, cutoff, stop), (gain, attenuation), style in modes:
        for corner, run in mode_runs.items():
            _, _, ladder = run.ladder(mode)
            run.compare(f"model_{gain}", ladder.gain_db(cutoff, reference=reference), 0.005)
            curve = [ladder.gain_db(f, reference=reference) for f in frequency]
            axes.plot(frequency, curve, color=COLOURS[corner], linewidth=WIDTHS[corner], linestyle=style)
            axes.plot([reference, cutoff, stop], [0.0, run.figure(gain), -run.figure(attenuation)],
                      linestyle="none", **MARKER_STYLE[corner])
        axes.plot([cutoff, cutoff], GAIN_LIMITS, color=LIMIT_COLOUR, linewidth=3)
        axes.plot([stop, stop * 1.25], [-ATTENUATION_MIN, -ATTENUATION_MIN], color=LIMIT_COLOUR, linewidth=1,
                  linestyle="--")
        axes.text(stop * 1.12, -ATTENUATION_MIN + 0.8, f"{ATTENUATION_MIN:g} dB min", color=LIMIT_COLOUR,
                  fontsize=8, va="bottom", ha="center")
    handles = [Line2D([], [], color=LIMIT_COLOUR, linestyle=style, label=label)
               for label, *_rest, style in modes]
    axes.add_artist(axes.legend(handles=handles, loc="upper right", fontsize=8, framealpha=1))
    corner_legend(axes, runs)
    return sheet


def unwrapped_near(degrees, reference):
    """degrees shifted by whole turns to lie within half a turn of reference."""
    return degrees - 360 * round((degrees - reference) / 360)


def phase_plot(runs):
    frequency = np.geomspace(1e3, 5e6, 600)
    curves, delays, points = {}, {}, {}
    for corner, run in runs.items():
        _, _, ladder = run.ladder()
        phase = np.degrees(np.unwrap(np.radians([ladder.phase_deg(f) for f in frequency])))
        curves[corner] = phase
        # group delay from the slope of the unwrapped phase, in us
        delays[corner] = -np.gradient(np.radians(phase), 2 * np.pi * frequency) * 1e6
        run.compare("model_phase_500k_deg", unwrapped_near(ladder.phase_deg(500e3), run.figure("model_phase_500k_deg")),
                    0.05)
        points[corner] = ([f for _, f in PHASE_POINTS],
                          [unwrapped_near(run.figure(f"phase_{label}_deg"), np.interp(f, frequency, phase))
                           for label, f in PHASE_POINTS])

    sheet = Sheet(7.6, 3.7, [f"Curves: model ({model_version()}), on each run's netlist capacitors and OTA block "
                             "parameters, output read at the end of p2 against the input tone at that instant.",
                             "Markers: transistor simulation printed by the same run (response deck).",
                             *[run.source() for run in runs.values()]])
    sheet.title("opaleap phase and group delay, model and transistors")

    left = sheet.axes(0.72, 0.45, 3.72, 3.28)
    log_frequency_axis(left, 1e3, 5e6)
    left.set_ylabel("phase (deg)")
    grid(left)
    for corner in runs:
        left.plot(frequency, curves[corner], color=COLOURS[corner], linewidth=WIDTHS[corner])
    for corner in runs:
        left.plot(*points[corner], linestyle="none", **MARKER_STYLE[corner])
    corner_legend(left, runs)

    right = sheet.axes(4.42, 0.45, 7.3, 3.28)
    log_frequency_axis(right, 1e3, 5e6)
    right.set_ylabel("group delay (us)")
    grid(right)
    for corner in runs:
        right.plot(frequency, delays[corner], color=COLOURS[corner], linewidth=WIDTHS[corner])
    right.axvline(500e3, color=LIMIT_COLOUR, linewidth=1, linestyle="--")
    return sheet


def trim_plot(run):
    capacitors, _, ladder = run.ladder()
    codes, outputs = model.trim_transfer(ladder, model.trim_dac(capacitors), run.vref)
    millivolts = outputs * 1e3
    lsb = (millivolts[-1] - millivolts[0]) / (len(codes) - 1)
    reach = (millivolts[-1] - millivolts[0]) / 2

    sheet = Sheet(6.4, 3.6, [f"Model ({model_version()}), on the run's netlist capacitors and OTA block parameters.",
                             run.source()])
    sheet.title(f"opaleap trim transfer at {run.corner}, model")
    axes = sheet.axes(0.72, 0.45, 6.22, 3.18)
    axes.set_xlim(-2, 65)
    axes.set_ylim(-36, 36)
    axes.set_xticks(list(range(0, 64, 8)) + [63])
    axes.set_yticks(range(-30, 31, 10))
    axes.set_yticks(range(-35, 36, 5), minor=True)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output change (mV)")
    grid(axes)
    for limit in (-REACH_MIN_MV, REACH_MIN_MV):
        axes.axhline(limit, color=LIMIT_COLOUR, linewidth=1, linestyle="--")
    axes.text(2, REACH_MIN_MV + 0.8, f"reach limit, {REACH_MIN_MV:g} mV", color=LIMIT_COLOUR, va="bottom",
              fontsize=8)
    axes.text(61, -REACH_MIN_MV - 0.8, f"reach limit, {-REACH_MIN_MV:g} mV", color=LIMIT_COLOUR, ha="right",
              va="top", fontsize=8)
    axes.plot(codes, millivolts, color=COLOURS[run.corner], linewidth=1, marker="o", markersize=3)
    notes = [f"LSB {lsb:.3f} mV (at most 1.0 mV)", f"reach {reach:.2f} mV (at least 30 mV)",
             f"code 31: {millivolts[31]:+.3f} mV, code 32: {millivolts[32]:+.3f} mV",
             f"{run.conditions()}, vref {run.vref:g} V", "untrimmed offset 0"]
    axes.text(2, 25, "\n".join(notes), va="top", fontsize=8, linespacing=1.4)
    return sheet


def noise_plot(runs):
    curves = {corner: model_noise(run) for corner, run in runs.items()}
    for corner, run in runs.items():
        result = curves[corner][0]
        for name, key in (("input_noise_uvrms", "total"), *((f"{key}_uvrms", key) for key in PARTS)):
            value = result[key] * 1e6
            run.compare(name, value, max(0.005 * value, 0.01))

    def amplitude(density):
        values = np.sqrt(np.clip(density, 0, None)) * 1e9
        return np.where(values > 0, values, np.nan)

    highest = max(np.nanmax(amplitude(curve)) for _, _, total, parts in curves.values()
                  for curve in (total, *parts.values()))
    lowest = min(np.nanmin(amplitude(total)) for _, _, total, _ in curves.values())
    limits = (10 ** math.floor(math.log10(lowest / 3)), 10 ** math.ceil(math.log10(highest)))

    sheet = Sheet(9.6, 3.8, [f"Model estimate ({model_version()}), from each run's OTA .noise in place, folded, "
                             "and the sampled kT/C of its netlist capacitors.",
                             *[run.source() for run in runs.values()]])
    sheet.title(f"opaleap input-referred noise, model estimate "
                f"(limit {NOISE_MAX_UVRMS:g} uVrms over 1 kHz to 500 kHz)")
    for index, (corner, run) in enumerate(runs.items()):
        result, grid_hz, total, parts = curves[corner]
        left = 0.75 + index * 2.98
        axes = sheet.axes(left, 0.45, left + 2.68, 3.2)
        log_frequency_axis(axes, grid_hz[0], grid_hz[-1])
        axes.set_yscale("log")
        axes.set_ylim(*limits)
        grid(axes)
        if index == 0:
            axes.set_ylabel("input-referred noise (nV/rtHz)")
        else:
            axes.tick_params(labelleft=False)
        axes.set_title(run.conditions(), fontsize=9)
        axes.plot(grid_hz, amplitude(total), color="black", linewidth=1.8,
                  label=f"total {result['total'] * 1e6:.1f} uVrms")
        for key, (label, colour, style) in PARTS.items():
            axes.plot(grid_hz, amplitude(parts[key]), color=colour, linewidth=1.2, linestyle=style,
                      label=f"{label} {result[key] * 1e6:.1f} uVrms")
        axes.legend(loc="upper right", fontsize=7.5, framealpha=1)
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "datasheet"),
                        help="folder holding response_CORNER and noise_CORNER (default build/datasheet)")
    parser.add_argument("--response",
                        help="response run folder with {corner} in it (default RUNS/response_{corner})")
    parser.add_argument("--noise", help="noise run folder with {corner} in it (default RUNS/noise_{corner})")
    parser.add_argument("--response-1m",
                        help="1 MHz mode response run folder with {corner} in it (default RUNS/response1m_{corner})")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files (default doc)")
    args = parser.parse_args(argv)
    response = args.response or str(pathlib.Path(args.runs) / "response_{corner}")
    noise = args.noise or str(pathlib.Path(args.runs) / "noise_{corner}")
    wide = args.response_1m or str(pathlib.Path(args.runs) / "response1m_{corner}")
    out = pathlib.Path(args.out)

    try:
        response_runs = find_runs(response, "response", RESPONSE_FIGURES)
        noise_runs = find_runs(noise, "noise", NOISE_FIGURES)
        wide_runs = find_runs(wide, "response_1m", RESPONSE_1M_FIGURES)
        sheets = {"response.png": response_plot(response_runs),
                  "modes.png": modes_plot(response_runs, wide_runs),
                  "phase.png": phase_plot(response_runs),
                  "trim.png": trim_plot(response_runs["tt"]),
                  "noise.png": noise_plot(noise_runs)}
        files = {}
        for name, sheet in sheets.items():
            files[name] = sheet.png()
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
