"""Deck text shared by the command benches: the filter in its bench fixture."""

import os
import pathlib
import re
import subprocess

# the clock driver runs from the supply, so the clock follows a stepped supply
FIXTURE = """\
SUPPLY
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}

vtick tick 0 pulse(0 1 0 1n 1n 49n 100n)
vtickb tickb 0 pulse(1 0 0 1n 1n 49n 100n)
shigh vdd clk tick 0 driver
slow clk 0 tickb 0 driver
.model driver sw vt=0.5 vh=0.01 ron=200 roff=1e12

vcm cm 0 {vref}
rsp cm inp 1k
rsn cm inn 1k

xdut inp inn outp outn clk ibias vref t0 t1 t2 t3 t4 t5 vdd vss opaleap

sldp outp lp xdut.p2 0 sample
sldn outn ln xdut.p2 0 sample
srsp lp vref xdut.p1 0 sample
srsn ln vref xdut.p1 0 sample
clp lp 0 2p
cln ln 0 2p
.model sample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* the switched-capacitor nodes have no dc path, so every run starts from a set state
.ic v(outp)={vref} v(outn)={vref} v(xdut.v1p)={vref} v(xdut.v1n)={vref} v(xdut.v2p)={vref} v(xdut.v2n)={vref}
"""


def fixture(supply="vdd vdd 0 {vdd}"):
    """The bench around the filter, with its supply source line."""
    return FIXTURE.replace("SUPPLY", supply)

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
    root = pathlib.Path(__file__).resolve().parent.parent
    return root / "ip" / "opaleap.spice"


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
