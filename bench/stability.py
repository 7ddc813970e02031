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

from bench import decks
from opaleap import measure

BIAS = """\
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}
xbias ibias vref ib1 ib2 ib3 vcmi vdd vss bias
"""

# integrating phase held high, the other phase low
PHASES = {
    "p2": "vp1 p1 0 0\nvp1e p1e 0 0\nvp1b p1b 0 {vdd}\nvp1eb p1eb 0 {vdd}\n"
          "vp2 p2 0 {vdd}\nvp2e p2e 0 {vdd}\nvp2b p2b 0 0\nvp2eb p2eb 0 0\n",
    "p1": "vp1 p1 0 {vdd}\nvp1e p1e 0 {vdd}\nvp1b p1b 0 0\nvp1eb p1eb 0 0\n"
          "vp2 p2 0 0\nvp2e p2e 0 0\nvp2b p2b 0 {vdd}\nvp2eb p2eb 0 {vdd}\n",
}

PHASE_PORTS = "p1 p1e p2 p2e p1b p1eb p2b p2eb"

NETWORKS = {
    "int2": ("p1", "ib2", f"xnet vcm vcm vcm vcm sa sb outp outn vref vcmi {PHASE_PORTS} vdd vss int2_net\n"),
    "int3": ("p2", "ib3", f"xnet vcm vcm sa sb outp outn vref vcmi {PHASE_PORTS} vdd vss int3_net\n"
             "rlp outp lp 100\nrln outn ln 100\nclp lp 0 2p\ncln ln 0 2p\n"),
}

LOOP = """\
vcmsrc vcm 0 {vref}

* loop breaks, a series voltage and a shunt current injection at each
vinja ia sa dc 0 ac {dm_a}
vinjb ibx sb dc 0 ac {dm_b}
vinjc ctl sense dc 0 ac {cm}
iinja 0 ia dc 0 ac 0
iinjb 0 ibx dc 0 ac 0
iinjc 0 ctl dc 0 ac 0
xcore ibx ia outp outn ctl vbref BIASNODE vdd vss ota_core
xcmfb outp outn vref sense vbref p1 p2 p1b p2b vdd vss ota_cmfb

* dc only: output common mode servo and a 1/3 divider for the summing nodes
rfp outp sa 2e8
rgp sa 0 1e8
rfn outn sb 2e8
rgn sb 0 1e8
rsv sense servo 1e9
bsv servo 0 v=v(vbref) - 100*(v(vref) - 0.5*(v(outp) + v(outn)))
"""


# int1 takes its 10 uA and vcmi from sources, because the bias block's cascoded sink into
# the ota's diode left this operating point to ngspice's transient fallback
WHOLE = f"""\
vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref 0 {{vref}}
vcmi vcmi 0 {{vref/3}}
iib1 ib1 0 {{ibias}}
vcmsrc vcm 0 {{vref}}
rsp vcm vip 1k
rsn vcm vin 1k
vfbp fbp 0 {{vref}}
vfbn fbn 0 {{vref}}
xdut vip vin fbp fbn sp sn outp outn vref vcmi ib1 {PHASE_PORTS} vdd vss int1
xdac 0 0 0 0 0 vdd sp sn vref vcmi {PHASE_PORTS} vdd vss trimdac

* dc only: the summing nodes at a third of the outputs, and a servo of the output common
* mode on the cmfb control node, referred to a fixed level because vbref follows that node.
* The servo is filtered to dc, so it adds no second active path to the two-port.
rfp outp sp 2e8
rgp sp 0 1e8
rfn outn sn 2e8
rgn sn 0 1e8
rsv CONTROL servo 1e9
csv servo 0 1
bsv drive 0 v=0.7 - 1000*(v(vref) - 0.5*(v(outp) + v(outn)))
rsd drive servo 1e9
.option rshunt=1e12

* current drives of the two ports
iaplus 0 APLUS dc 0 ac 0
iaminus 0 AMINUS dc 0 ac 0
ibplus 0 outp dc 0 ac 0
ibminus 0 outn dc 0 ac 0
"""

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
    plus, minus = ports["a"]
    body = PHASES["p2"] + WHOLE
    body = body.replace("APLUS", plus).replace("CONTROL", control)
    if minus is None:
        body = body.replace("iaminus 0 AMINUS dc 0 ac 0\n", "")
    else:
        body = body.replace("AMINUS", minus)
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


def deck(name, loop, sweep=SWEEP):
    phase, bias, network = NETWORKS[name]
    ratio = RATIOS[loop]
    injection = {"dm_a": 0, "dm_b": 0, "cm": 0}
    injection.update({"dm_a": 0.5, "dm_b": -0.5} if loop == "dm" else {"cm": 1})
    body = BIAS + PHASES[phase] + network + LOOP.replace("BIASNODE", bias).format(vref="{vref}", **injection)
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
        for name in NETWORKS:
            for loop in ("dm", "cm"):
                decks.run(f"{name}_{loop}", deck(name, loop), env, top=False)
                frequency, gain = read_loop(env["folder"] / f"{name}_{loop}.txt")
                margins[name, loop] = measure.phase_margin(frequency, gain)
    except (decks.SimulationError, measure.MeasureError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for (name, loop), (pm, crossover, dc) in margins.items():
        print(f"{name}_{loop}_pm_deg = {pm:.2f}")
        print(f"{name}_{loop}_ugf_mhz = {crossover / 1e6:.3f}")
        print(f"{name}_{loop}_dc_db = {measure.db(abs(dc)):.2f}")
    dm = [margins[name, "dm"][0] for name in ("int1", *NETWORKS)]
    cm = [margins[name, "cm"][0] for name in ("int1", *NETWORKS)]
    print(f"pm_min_deg = {measure.worst(dm, key=min):.2f}")
    print(f"cm_pm_min_deg = {measure.worst(cm, key=min):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
