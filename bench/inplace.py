"""Fixture of one integrator in place, one phase held, shared by the stability, block and noise runs.

Every option is explicit, so no caller edits another's deck text. int2 and int3 stand as their
switch and capacitor network with the OTA's two halves and a loop break at the OTA inputs. int1
is drawn and its extraction is flat, so it stands whole, with current drives on a port pair and
on its outputs for the two-port loop of the stability bench. Huge resistors give the floating
summing and sense nodes their DC; they are small enough that gate and junction leakage moves no
node by more than a few millivolts, and their admittance is negligible from 1 kHz upward.
"""

INTEGRATING_PHASE = {"int1": "p2", "int2": "p1", "int3": "p2"}
HOLDING_PHASE = {"int1": "p1", "int2": "p2", "int3": "p1"}

PHASE_PORTS = "p1 p1e p2 p2e p1b p1eb p2b p2eb"

# the named phase held high, the other low
PHASES = {
    "p2": "vp1 p1 0 0\nvp1e p1e 0 0\nvp1b p1b 0 {vdd}\nvp1eb p1eb 0 {vdd}\n"
          "vp2 p2 0 {vdd}\nvp2e p2e 0 {vdd}\nvp2b p2b 0 0\nvp2eb p2eb 0 0\n",
    "p1": "vp1 p1 0 {vdd}\nvp1e p1e 0 {vdd}\nvp1b p1b 0 0\nvp1eb p1eb 0 0\n"
          "vp2 p2 0 0\nvp2e p2e 0 0\nvp2b p2b 0 {vdd}\nvp2eb p2eb 0 {vdd}\n",
}

BIAS = """\
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
iref vdd ibias {ibias}
xbias ibias vref ib1 ib2 ib3 vcmi vdd vss bias
"""

# bias branch of each ota, and the network with its branch inputs at INPUTP and INPUTN
NETWORKS = {
    "int2": ("ib2", f"xnet INPUTP INPUTN vcm vcm sa sb outp outn vref vcmi wide {PHASE_PORTS} vdd vss int2_net\n"),
    "int3": ("ib3", f"xnet INPUTP INPUTN sa sb outp outn vref vcmi wide {PHASE_PORTS} vdd vss int3_net\n"),
}

# the filter's sampling load, which int3 drives in p2 only; every bench resets it in p1
# The series resistors are noiseless, because their noise is the load's kT/C, which the noise
# model adds itself.
LOAD = "rlp outp lp 100 noisy=0\nrln outn ln 100 noisy=0\nclp lp 0 2p\ncln ln 0 2p\n"

LOOP = """\
vcmsrc vcm 0 {{vref}}

* loop breaks, a series voltage and a shunt current injection at each
vinja ia sa dc 0 ac {dm_a}
vinjb ibx sb dc 0 ac {dm_b}
vinjc ctl sense dc 0 ac {cm}
iinja 0 ia dc 0 ac 0
iinjb 0 ibx dc 0 ac 0
iinjc 0 ctl dc 0 ac 0
xcore ibx ia outp outn ctl vbref {bias} vdd vss ota_core
xcmfb outp outn vref sense vbref p1 p2 p1b p2b vdd vss ota_cmfb

* dc only: output common mode servo and a 1/3 divider for the summing nodes
rfp outp sa 2e8{quiet}
rgp sa 0 1e8{quiet}
rfn outn sb 2e8{quiet}
rgn sb 0 1e8{quiet}
rsv sense servo 1e9{quiet}
bsv servo 0 v=v(vbref) - 100*(v(vref) - 0.5*(v(outp) + v(outn)))
"""

# int1 takes its 30 uA (nine thirds of ibias, as ib1 of the bias block) and vcmi from sources,
# because the bias block's cascoded sink into the ota's diode left this operating point to
# ngspice's transient fallback. The servo of the
# output common mode is filtered to dc, so it adds no second active path to the two-port.
WHOLE = """\
vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref 0 {{vref}}
vcmi vcmi 0 {{vref/3}}
iib1 ib1 0 {{ibias*9/3}}
vcmsrc vcm 0 {{vref}}
rsp vcm vip 1k{quiet}
rsn vcm vin 1k{quiet}
vfbp fbp 0 {feedback_p}
vfbn fbn 0 {feedback_n}
xdut vip vin fbp fbn sp sn outp outn vref vcmi ib1 {ports} vdd vss int1
xdac 0 0 0 0 0 vdd sp sn vref vcmi {ports} vdd vss trimdac

* dc only: the summing nodes at a third of the outputs, and the output common mode servo
rfp outp sp 2e8{quiet}
rgp sp 0 1e8{quiet}
rfn outn sn 2e8{quiet}
rgn sn 0 1e8{quiet}
rsv {control} servo 1e9{quiet}
csv servo 0 1
bsv drive 0 v=0.7 - 1000*(v(vref) - 0.5*(v(outp) + v(outn)))
rsd drive servo 1e9{quiet}
.option rshunt=1e12

* current drives of the two ports
{port_drives}ibplus 0 outp dc 0 ac 0
ibminus 0 outn dc 0 ac 0
"""

# gain rg / (rf + rg) of the dc resistors
DC_FEEDBACK = 1 / 3


def step_sources(amplitude):
    """PWL pair that steps amplitude a side, opposite ways, at 20 ns."""
    return (f"pwl(0 {{vref}} 20n {{vref}} 20.2n {{vref+{amplitude}}})",
            f"pwl(0 {{vref}} 20n {{vref}} 20.2n {{vref-{amplitude}}})")


def deck(name, phase, control=None, load=False, readers=0.0, noiseless=False, step=None,
         port=("sp", "sn"), injection=None, wide=False):
    """One integrator in place with phase held, no analysis.

    load puts the filter's 2 pF sampling load on int3's output. readers is the capacitance per
    side, to ground, of other branches that sample the output in this phase. noiseless makes the
    fixture's resistors noiseless, because they are not parts of the filter. step drives the branch
    that reads in the integrating phase (int1's v2 feedback) with a step of that size a side.
    port is int1's current-driven port pair (the second None for a single node) and injection the
    ac levels of the loop break of int2 and int3. wide cuts int2's or int3's added capacitors out
    (the 1 MHz mode); int1 has none.
    """
    if phase not in PHASES:
        raise ValueError(f"phase {phase!r} is not p1 or p2")
    if load and name != "int3":
        raise ValueError(f"{name} drives no sampling load")
    quiet = " noisy=0" if noiseless else ""
    steps = step_sources(step) if step is not None else ("{vref}", "{vref}")

    if name == "int1":
        if control is None:
            raise ValueError("int1 needs its cmfb control node")
        plus, minus = port
        drives = f"iaplus 0 {plus} dc 0 ac 0\n" + (f"iaminus 0 {minus} dc 0 ac 0\n" if minus else "")
        body = PHASES[phase] + WHOLE.format(quiet=quiet, feedback_p=steps[0], feedback_n=steps[1],
                                             ports=PHASE_PORTS, control=control, port_drives=drives)
    elif name in NETWORKS:
        bias, network = NETWORKS[name]
        if step is not None:
            network = network.replace("INPUTP INPUTN", "stepp stepn")
            network += f"vstepp stepp 0 {steps[0]}\nvstepn stepn 0 {steps[1]}\n"
        else:
            network = network.replace("INPUTP INPUTN", "vcm vcm")
        levels = {"dm_a": 0, "dm_b": 0, "cm": 0, **(injection or {})}
        network += "vwide wide 0 {vdd}\n" if wide else "vwide wide 0 0\n"
        body = BIAS + PHASES[phase] + network + LOOP.format(bias=bias, quiet=quiet, **levels)
    else:
        raise ValueError(f"no fixture for {name}")

    if load:
        body += LOAD
    if readers:
        body += f"creadp outp 0 {readers:.6g}\ncreadn outn 0 {readers:.6g}\n"
    return body
