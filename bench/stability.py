"""Stability bench: loop gain of each integrator's differential loop and of each OTA's CMFB loop.

Each integrator is held in its integrating phase with its own switch and capacitor
network, its OTA's two halves and its real loads. The differential loop is broken at
the OTA inputs, where the gates present far less admittance than the summing nodes,
and the CMFB loop between the sense network and the control input of the core. Huge
resistors give the floating summing and sense nodes their DC. They are small enough
that gate and junction leakage moves no node by more than a few millivolts, and their
admittance is negligible from the 100 kHz start of the sweep upward.

int1 is drawn, and its extraction is flat, so no source can be put inside it. Its two
loops are taken from two-ports of the whole cell instead: the summing pair against the
output pair for the differential loop, and the CMFB control node against the output
common mode for the common-mode loop, each driven in turn by a current (see
measure.return_ratio).
"""

import pathlib
import re
import sys

from bench import decks, inplace
from opaleap import measure

# port a and its voltage, then the drive of port b, for each loop
PORTS = {
    "dm": {"a": ("sp", "sn"), "va": "v(sp) - v(sn)", "vb": "v(outp) - v(outn)", "sign_a": 180, "sign_b": 180},
    "cm": {"a": ("CONTROL", None), "va": "v(CONTROL)", "vb": "0.5 * (v(outp) + v(outn))", "sign_a": 0,
           "sign_b": 0},
}


def control_node(netlist):
    """The CMFB control node of int1's ota, as named in the netlist that is simulated."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+int1\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if body is None:
        raise decks.SimulationError(f"{netlist}: no subcircuit int1")
    # an extraction names the inner nets of its instances with underscores
    return "xdut.xota_cmc" if re.search(r"\bxota_cmc\b", body.group(1)) else "xdut.xota.cmc"


SWEEP = "dec 40 100k 3g"


def whole_deck(name, loop, control, sweep=SWEEP):
    """int1 held in p2, its loop taken from the two-port of the whole cell."""
    ports = PORTS[loop]
    plus, minus = (control if node == "CONTROL" else node for node in ports["a"])
    body = inplace.deck("int1", "p2", control=control, port=(plus, minus))
    drive_a = ["iaplus"] + (["iaminus"] if minus else [])
    first = "".join(f"alter @{source}[acmag] = {0.5 if minus else 1}\n" for source in drive_a)
    if minus:
        first += f"alter @iaminus[acphase] = {ports['sign_a']}\n"
    second = "".join(f"alter @{source}[acmag] = 0\n" for source in drive_a)
    second += "alter @ibplus[acmag] = 0.5\nalter @ibminus[acmag] = 0.5\n"
    second += f"alter @ibminus[acphase] = {ports['sign_b']}\n"
    va = ports["va"].replace("CONTROL", control)
    body += (f".control\nset wr_singlescale\nset wr_vecnames\n{first}ac {sweep}\n"
             f"let za = {va}\nlet zb = {ports['vb']}\n{second}ac {sweep}\n"
             f"let z11_re = real(ac1.za)\nlet z11_im = imag(ac1.za)\n"
             f"let z21_re = real(ac1.zb)\nlet z21_im = imag(ac1.zb)\n"
             f"let z12_re = real({va})\nlet z12_im = imag({va})\n"
             f"let z22_re = real({ports['vb']})\nlet z22_im = imag({ports['vb']})\n"
             f"wrdata {name}_{loop}.txt z11_re z11_im z12_re z12_im z21_re z21_im z22_re z22_im\n.endc\n")
    return body


# Middlebrook's double injection: voltage ratio, then current ratio at the same break
RATIOS = {
    "dm": {"voltage": "-(v(sa) - v(sb)) / (v(ia) - v(ibx))",
           "current": "0.5 * (i(vinja) - i(vinjb))",
           "sources": (("vinja", 0.5), ("vinjb", -0.5)), "shunts": (("iinja", 0.5), ("iinjb", -0.5))},
    "cm": {"voltage": "-v(sense) / v(ctl)",
           "current": "i(vinjc)",
           "sources": (("vinjc", 1),), "shunts": (("iinjc", 1),)},
}


def deck(name, loop, sweep=SWEEP, wide=False):
    """int2 or int3 in its integrating phase with its real loads, Middlebrook's ratios."""
    ratio = RATIOS[loop]
    injection = {"dm_a": 0.5, "dm_b": -0.5} if loop == "dm" else {"cm": 1}
    body = inplace.deck(name, inplace.INTEGRATING_PHASE[name], load=name == "int3", injection=injection,
                        wide=wide)
    swap = "".join(f"alter @{source}[acmag]=0\n" for source, _ in ratio["sources"])
    swap += "".join(f"alter @{shunt}[acmag]={abs(value)}\nalter @{shunt}[acphase]={0 if value > 0 else 180}\n"
                    for shunt, value in ratio["shunts"])
    injected = ratio["shunts"][0][1]
    body += (f".control\nac {sweep}\nlet tv = {ratio['voltage']}\n{swap}ac {sweep}\n"
             f"let returned = {ratio['current']}\nlet ti = returned / ({injected} - returned)\n"
             f"let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)\n"
             f"let loop_re = real(loop)\nlet loop_im = imag(loop)\nset wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}_{loop}.txt loop_re loop_im\n.endc\n")
    return body


def read_loop(path):
    frequency, columns = measure.read_wrdata(path, ["loop_re", "loop_im"], scale="frequency")
    return frequency, columns["loop_re"] + 1j * columns["loop_im"]


def main():
    try:
        env = decks.environment()
        margins = {}
        control = control_node(env["netlist"])
        for loop in ("dm", "cm"):
            decks.run(f"int1_{loop}", whole_deck("int1", loop, control), env, top=False)
            frequency, gain = measure.two_port_loop(env["folder"] / f"int1_{loop}.txt")
            margins["int1", loop] = measure.phase_margin(frequency, gain)
        # int2 and int3 in both modes; int1 has no mode switches
        for name in inplace.NETWORKS:
            for mode, wide in (("", False), ("_1m", True)):
                for loop in ("dm", "cm"):
                    decks.run(f"{name}{mode}_{loop}", deck(name, loop, wide=wide), env, top=False)
                    frequency, gain = read_loop(env["folder"] / f"{name}_{loop}.txt")
                    margins[name + mode, loop] = measure.phase_margin(frequency, gain)
    except (decks.SimulationError, measure.MeasureError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for (name, loop), (pm, crossover, dc) in margins.items():
        print(f"{name}_{loop}_pm_deg = {pm:.2f}")
        print(f"{name}_{loop}_ugf_mhz = {crossover / 1e6:.3f}")
        print(f"{name}_{loop}_dc_db = {measure.db(abs(dc)):.2f}")
    dm = [pm for (_name, loop), (pm, _crossover, _dc) in margins.items() if loop == "dm"]
    cm = [pm for (_name, loop), (pm, _crossover, _dc) in margins.items() if loop == "cm"]
    print(f"pm_min_deg = {measure.worst(dm, key=min):.2f}")
    print(f"cm_pm_min_deg = {measure.worst(cm, key=min):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
