"""Block runs of the three OTAs in place, which give the ladder model its parameters.

Each integrator stands in the stability bench's fixture with its own switch and capacitor
network and load, the phases held. One AC run from 1 Hz gives the loop gain: at 1 Hz the
capacitors are open and the dc resistors alone feed back a third of the output, so the OTA's
DC gain is three times the loop gain there, and the crossover sets the settling. A step on a
branch input gives the steepest output slope, and .noise gives the output noise in the
integrating and in the holding phase. The dc resistors and the source resistors are made
noiseless, because they are parts of the fixture and not of the filter.
"""

import json
import re

import numpy as np

from bench import decks, stability
from opaleap import measure, model

SWEEP_FROM_DC = "dec 20 1 3g"
NOISE_SWEEP = "dec 20 1k 10g"
# rg / (rf + rg) of the fixture's dc resistors
DC_FEEDBACK = 1 / 3
STEP = 0.5

NOISELESS = re.compile(r"^(r(?:fp|gp|fn|gn|sv|sd|sp|sn|lp|ln)\s+\S+\s+\S+\s+\S+)$", re.M)


def quiet(body):
    body, count = NOISELESS.subn(r"\1 noisy=0", body)
    if count < 4:
        raise decks.SimulationError(f"only {count} fixture resistors found to make noiseless")
    return body


def replaced(text, old, new):
    """text with old replaced, or an error where the fixture has no old to replace."""
    if old not in text:
        raise decks.SimulationError(f"the fixture has no {old.strip()!r}")
    return text.replace(old, new)


def int1_deck(phase):
    """int1 whole, with the phase held and no analysis."""
    body = stability.PHASES[phase] + stability.WHOLE
    body = body.replace("APLUS", "sp").replace("AMINUS", "sn")
    return body


def network_deck(name, phase=None):
    own_phase, bias, network = stability.NETWORKS[name]
    body = stability.BIAS + stability.PHASES[phase or own_phase] + network
    body += stability.LOOP.replace("BIASNODE", bias).format(vref="{vref}", dm_a=0, dm_b=0, cm=0)
    return body


def loop_gain(name, env, control):
    if name == "int1":
        decks.run("blocks_int1_loop", stability.whole_deck("blocks_int1", "dm", control, SWEEP_FROM_DC), env,
                  top=False)
        return measure.two_port_loop(env["folder"] / "blocks_int1_dm.txt")
    decks.run(f"blocks_{name}_loop", stability.deck(name, "dm", SWEEP_FROM_DC), env, top=False)
    return stability.read_loop(env["folder"] / f"{name}_dm.txt")


def slew_rate(name, env, control):
    """Steepest differential output slope after a step of STEP a side on a branch input."""
    step = (f"pwl(0 {{vref}} 20n {{vref}} 20.2n {{vref+{STEP}}})", f"pwl(0 {{vref}} 20n {{vref}} 20.2n {{vref-{STEP}}})")
    if name == "int1":
        body = replaced(int1_deck("p2"), "vfbp fbp 0 {vref}", f"vfbp fbp 0 {step[0]}")
        body = replaced(body, "vfbn fbn 0 {vref}", f"vfbn fbn 0 {step[1]}").replace("CONTROL", control)
    else:
        # the first two ports of either network are the branch that reads in its integrating phase
        body = replaced(network_deck(name), "xnet vcm vcm ", "xnet stepp stepn ")
        body += f"vstepp stepp 0 {step[0]}\nvstepn stepn 0 {step[1]}\n"
    body += (".save v(outp) v(outn)\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran 0.05n 80n\nwrdata blocks_{name}_slew.txt v(outp) v(outn)\n.endc\n")
    decks.run(f"blocks_{name}_slew", body, env, top=False)
    time, columns = measure.read_wrdata(env["folder"] / f"blocks_{name}_slew.txt", ["v(outp)", "v(outn)"])
    difference = columns["v(outp)"] - columns["v(outn)"]
    after = time > 20e-9
    slope = np.abs(np.diff(difference[after]) / np.diff(time[after]))
    if len(slope) < 10:
        raise measure.MeasureError(f"{name}: too few points after the step")
    return float(np.max(slope))


def readers(name, caps):
    """Capacitance per side of the other integrators' branches that sample this output."""
    row = model.INTEGRATORS.index(name)
    return sum(caps[branch] for branch, (owner, _nets, state, _sign, _delay, phase) in model.BRANCHES.items()
               if state == row and owner != name and phase == model.HOLDING_PHASE[name])


def noise_spectrum(name, phase, env, control, load=0.0):
    """Differential output noise density (V2/Hz) of the OTA in place, in one held phase.

    load is the capacitance per side that the output drives besides its own cell and the
    fixture, to ground here, because the branches that read it end on virtual grounds.
    """
    if name == "int1":
        body = int1_deck(phase).replace("CONTROL", control)
    else:
        body = network_deck(name, phase)
    tag = f"blocks_{name}_{phase}_noise"
    body = quiet(body)
    if load:
        body += f"creadp outp 0 {load:.6g}\ncreadn outn 0 {load:.6g}\n"
    # .noise wants an input source, and a detached one refers nothing to the filter's input
    body += "vnoise detached 0 dc 0 ac 1\nrnoise detached 0 1k noisy=0\n"
    body += (f".control\nset wr_singlescale\nset wr_vecnames\nnoise v(outp, outn) vnoise {NOISE_SWEEP}\nsetplot noise1\n"
             f"let density = onoise_spectrum * onoise_spectrum\nwrdata {tag}.txt density\n.endc\n")
    decks.run(tag, body, env, top=False)
    frequency, columns = measure.read_wrdata(env["folder"] / f"{tag}.txt", ["density"], scale="frequency")
    return frequency, columns["density"]


def run(env, caps, noise=False):
    """Parameters of the three OTAs at the run's corner, as the model reads them.

    caps are the model's capacitors of the same netlist, for the loads of the holding phase.
    """
    control = stability.control_node(env["netlist"])
    integrators = {}
    for name in model.INTEGRATORS:
        frequency, gain = loop_gain(name, env, control)
        _margin, crossover, _dc = measure.phase_margin(frequency, gain)
        block = {"dc_gain": abs(gain[0]) / DC_FEEDBACK, "crossover_hz": crossover,
                 "slew_v_per_s": slew_rate(name, env, control)}
        if noise:
            block["noise"] = {}
            for role, phase in (("integrating", model.INTEGRATING_PHASE[name]),
                                ("holding", model.HOLDING_PHASE[name])):
                load = readers(name, caps) if role == "holding" else 0.0
                frequency, density = noise_spectrum(name, phase, env, control, load)
                block["noise"][role] = {"frequency": frequency.tolist(), "density": density.tolist()}
        integrators[name] = block
    parameters = {"integrators": integrators}
    path = env["folder"] / "blocks.json"
    path.write_text(json.dumps(parameters))
    return path
