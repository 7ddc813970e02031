#!/usr/bin/env python3
"""HD3 against tone amplitude, full-scale input and dynamic range, from one linearity run.

The run is `signoff sim signoff/opaleap.toml distortion --corner tt,slow_cold,fast_hot
--at tone_vppd=...` (make linearity), one distortion deck for each corner and amplitude.
The full-scale input is the smallest amplitude whose HD3 reaches -60 dBc, interpolated in dB
against the logarithm of the amplitude between the two amplitudes around it. The dynamic range
is that input's differential rms over the input-referred noise of the same corner.
"""

import argparse
import datetime
import io
import math
import pathlib
import re
import subprocess
import sys
import textwrap

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#145aaa", "slow_cold": "#1e8c3c", "fast_hot": "#c8321e"}
MARKERS = {"tt": "o", "slow_cold": "s", "fast_hot": "D"}
FULL_SCALE_DBC = -60.0
LARGEST_FILE = 20_000


class RunError(RuntimeError):
    """A run folder that lacks a corner, an amplitude, a file or a printed figure."""


# run folders

def run_date(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M")


def read_distortion(folder):
    """HD3 and fundamental of every corner and amplitude of a linearity run."""
    place = pathlib.Path(folder) / "spec" / "distortion"
    if not place.is_dir():
        raise RunError(f"{place}: no distortion runs")
    results = {corner: {} for corner in CORNERS}
    netlists, dates = set(), []
    for run in sorted(place.iterdir()):
        found = re.fullmatch(r"(\w+?)(?:_tone_vppd_([\d.]+))?", run.name)
        if not found or found[1] not in CORNERS:
            continue
        deck = run / "run.sp"
        log = run / "post.log"
        cells = run / "cells.spice"
        for path in (deck, log, cells):
            if not path.is_file():
                raise RunError(f"{path}: missing")

        # the last .param wins in ngspice, as it does here
        settings = re.findall(r"^\.param\s+tone_vppd\s*=\s*(\S+)", deck.read_text(), re.M | re.I)
        if not settings:
            raise RunError(f"{deck}: no tone_vppd, so the deck is not the one with the amplitude parameter")
        vppd = float(settings[-1])
        if found[2] is not None and abs(vppd - float(found[2])) > 1e-9:
            raise RunError(f"{deck}: tone_vppd is {vppd:g}, its folder says {found[2]}")

        figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(), re.M))
        try:
            hd3 = float(figures["hd3_dbc"])
            fundamental = float(figures["fundamental_mv"])
        except (KeyError, ValueError):
            raise RunError(f"{log}: no hd3_dbc and fundamental_mv, so the deck or opaleap.measure failed") from None
        if not (math.isfinite(hd3) and math.isfinite(fundamental)):
            raise RunError(f"{log}: a figure is not finite")
        results[found[1]][vppd] = (hd3, fundamental)

        drawn = re.findall(r"^\*\s*(\w+), extracted", cells.read_text(), re.M)
        netlists.add(", ".join(f"{cell} extracted" for cell in drawn) + ", other blocks schematic"
                     if drawn else "every block schematic")
        dates.append(run_date(log))
    for corner, points in results.items():
        if len(points) < 2:
            raise RunError(f"{place}: {len(points)} amplitudes at {corner}, two or more are needed")
    return results, sorted(netlists), sorted(dates)


def read_noise(pattern, corner):
    """Input-referred noise printed by a noise run (make datasheet leaves build/datasheet/noise_CORNER)."""
    log = pathlib.Path(pattern.replace("{corner}", corner)) / "spec" / "noise" / corner / "command.log"
    if not log.is_file():
        raise RunError(f"{log}: missing, so there is no noise figure at {corner}")
    found = re.search(r"^input_noise_uvrms\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if not found:
        raise RunError(f"{log}: no line 'input_noise_uvrms = ...'")
    return float(found[1]), f"{log.parent.parent.parent.parent} ({run_date(log)})"


def tree_state():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "ip", "bench"],
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    files = [line[3:] for line in changed if line.strip()]
    return f"commit {commit}" + (f", changed in the work tree: {', '.join(files)}" if files else "")


# figures

def full_scale(points):
    """Smallest amplitude at which HD3 reaches the full-scale level, and '<' or '>' when it is outside the sweep."""
    amplitudes = sorted(points)
    hd3 = [points[amplitude][0] for amplitude in amplitudes]
    if hd3[0] >= FULL_SCALE_DBC:
        return amplitudes[0], "<"
    for index in range(1, len(amplitudes)):
        if hd3[index] >= FULL_SCALE_DBC:
            low, high = math.log10(amplitudes[index - 1]), math.log10(amplitudes[index])
            share = (FULL_SCALE_DBC - hd3[index - 1]) / (hd3[index] - hd3[index - 1])
            return 10 ** (low + share * (high - low)), ""
    return amplitudes[-1], ">"


def dynamic_range(vppd, noise_uvrms):
    rms = vppd / (2 * math.sqrt(2))
    return 20 * math.log10(rms / (noise_uvrms * 1e-6))


def bounded(value, bound, form):
    words = {"<": "below ", ">": "above ", "": ""}
    return words[bound] + form.format(value)


def table(results, noise, footer):
    amplitudes = sorted({amplitude for points in results.values() for amplitude in points})
    lines = [f"# generated by doc/linearity.py; {line}" for line in footer]
    lines.append("# HD3 (dBc) of a 200 kHz tone against its amplitude, full-scale input at "
                 f"{FULL_SCALE_DBC:g} dBc and dynamic range over the input-referred noise")
    head = ["corner"] + [f"{amplitude:g} Vppd" for amplitude in amplitudes] + \
        ["full scale (Vppd)", "noise (uVrms)", "dynamic range (dB)"]
    rows = [head]
    for corner in CORNERS:
        points = results[corner]
        value, bound = full_scale(points)
        cells = [corner] + [f"{points[amplitude][0]:.1f}" if amplitude in points else "not run" for amplitude in amplitudes]
        cells += [bounded(value, bound, "{:.2f}"), f"{noise[corner]:.1f}",
                  bounded(dynamic_range(value, noise[corner]), bound, "{:.1f}")]
        rows.append(cells)
    widths = [max(len(row[column]) for row in rows) for column in range(len(head))]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


def plot(results, footer):
    # DejaVu Sans Mono at 5.5 points advances 3.3 points a character, about 105 on the 5 inch width
    lines = [piece for line in footer for piece in textwrap.wrap(line, 100, subsequent_indent="    ")]
    width, height, bottom = 5.0, 3.0, 0.15 + 0.1 * len(lines)
    figure = Figure(figsize=(width, height + bottom), dpi=80)
    FigureCanvasAgg(figure)
    total = height + bottom
    axes = figure.add_axes([0.7 / width, (bottom + 0.45) / total, 3.0 / width, (height - 0.75) / total])
    amplitudes = sorted({amplitude for points in results.values() for amplitude in points})
    for corner in CORNERS:
        points = sorted(results[corner].items())
        axes.plot([amplitude for amplitude, _ in points], [value[0] for _, value in points], color=COLOURS[corner],
                  marker=MARKERS[corner], markersize=4, linewidth=1.2, label=corner)
    axes.axhline(FULL_SCALE_DBC, color="#464646", linewidth=0.8, linestyle="--")
    axes.set_xscale("log")
    axes.set_xticks(amplitudes)
    axes.set_xticklabels([f"{amplitude:g}" for amplitude in amplitudes])
    axes.minorticks_off()
    axes.set_xlabel("tone amplitude (Vppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, color="#d7d7d7", linewidth=0.6)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.text(0.5, 1 - 0.08 / total, "opaleap HD3 of a 200 kHz tone", ha="center", va="top", fontsize=10)
    figure.text(0.06 / width, (bottom - 0.08) / total, "\n".join(lines), ha="left", va="top",
                family="DejaVu Sans Mono", fontsize=5.5, linespacing=1.3)

    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=80, facecolor="white")
    image = Image.open(picture).convert("RGB").quantize(32)
    info = PngInfo()
    info.add_text("Comment", "\n".join(footer))
    data = io.BytesIO()
    image.save(data, format="png", optimize=True, pnginfo=info)
    return data.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of the linearity run (make linearity leaves build/linearity)")
    parser.add_argument("--noise", help="noise run folder with {corner} in it, for example build/datasheet/noise_{corner}")
    parser.add_argument("--noise-uvrms", action="append", default=[], metavar="CORNER=VALUE",
                        help="input-referred noise of a corner, with the run that gave it in --noise-source")
    parser.add_argument("--noise-source", help="the run that gave the --noise-uvrms figures")
    parser.add_argument("--command", default="make linearity", help="the command that made the run, for the footer")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of linearity.txt and linearity.png")
    args = parser.parse_args(argv)

    try:
        results, netlists, dates = read_distortion(args.run)
        noise, sources = {}, []
        given = dict(entry.split("=", 1) for entry in args.noise_uvrms if "=" in entry)
        if len(given) != len(args.noise_uvrms) or not set(given) <= set(CORNERS):
            raise RunError("--noise-uvrms takes CORNER=VALUE for tt, slow_cold or fast_hot")
        if given and not args.noise_source:
            raise RunError("--noise-uvrms needs --noise-source, the run that gave the figures")
        for corner in CORNERS:
            if corner in given:
                noise[corner] = float(given[corner])
            elif args.noise:
                noise[corner], source = read_noise(args.noise, corner)
                sources.append(f"{corner} {source}")
            else:
                raise RunError(f"no noise figure at {corner}: give --noise or --noise-uvrms {corner}=VALUE")
        if given:
            sources.append(f"{', '.join(given)} from {args.noise_source}")

        footer = [f"HD3: `{args.command}`, distortion deck, run {args.run}, {dates[0]} to {dates[-1]}, "
                  f"{' and '.join(netlists)}, {tree_state()}",
                  f"noise: model estimate, {'; '.join(sources)}"]
        text = table(results, noise, footer)
        picture = plot(results, footer)
        if len(picture) >= LARGEST_FILE:
            raise RunError(f"linearity.png would take {len(picture)} bytes, at most {LARGEST_FILE} are allowed")
    except (RunError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    if not out.is_dir():
        print(f"linearity: {out}: no such folder", file=sys.stderr)
        return 1
    (out / "linearity.txt").write_text(text)
    (out / "linearity.png").write_bytes(picture)
    sys.stdout.write(text)
    print(f"{out / 'linearity.png'}: {len(picture)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
