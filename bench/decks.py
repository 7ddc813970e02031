"""Deck text shared by the command benches: the filter in its bench fixture."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "fixture.sp"
SUPPLY = "vdd vdd 0 {vdd}\n"
CODE_PINS = re.compile(r"^vt[0-5] t[0-5] 0 .*\n", re.M)
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I)


def deck_text(path, title=True):
    """A deck's lines after its title and before .end, with the project's .include files read in."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()[1 if title else 0:]
    text = ""
    for line in lines:
        found = INCLUDE.match(line.strip())
        if found:
            other = path.parent / found.group(1)
            text += deck_text(other if other.is_file() else ROOT / found.group(1), title=False)
        elif line.strip().lower() != ".end":
            text += line + "\n"
    return text


def replaced(text, old, new):
    """text with old replaced, or an error where the fixture has no old to replace."""
    if old not in text:
        raise SimulationError(f"the fixture has no {old.strip()!r}")
    return text.replace(old, new)


def fixture(supply=None, codes=None, wide=0):
    """The fixture deck, with another supply source line and trim pin sources where given.

    wide is 0 for the 500 kHz mode and 1 for the 1 MHz mode.
    """
    if wide not in (0, 1):
        raise SimulationError(f"wide is {wide!r}, not 0 or 1")
    text = f".param wide={wide}\n" + deck_text(FIXTURE, title=False)
    if supply is not None:
        text = replaced(text, SUPPLY, supply + "\n")
    if codes is not None:
        text, count = CODE_PINS.subn("", text)
        if count != 6:
            raise SimulationError(f"the fixture has {count} trim pin sources, not 6")
        text += codes
    return text


ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unknown subckt|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice stopped, reported an error or left no results."""


def environment():
    """The sign-off tool's run environment, which a command bench must use."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ.get("SIGNOFF_VREF", "0.6")),
    }


def code_sources(schedule, vdd, edge=2e-9):
    """PWL trim pins t0..t5 that step through (start time, code) pairs."""
    lines = []
    for bit in range(6):
        points = []
        level = None
        for start, code in schedule:
            new = vdd if code >> bit & 1 else 0.0
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(start, level), (start + edge, new)]
            level = new
        text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        lines.append(f"vt{bit} t{bit} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def top_level():
    return ROOT / "ip" / "opaleap.spice"


def run(name, body, env, top=True):
    """Write NAME.sp with header, cells (and the top level) and body, run ngspice in the run folder."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    top_line = f".include {top_level()}\n" if top else ""
    deck.write_text(f"opaleap {name}\n.include {env['header']}\n.include {env['netlist']}\n"
                    f"{top_line}{body}.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return text
