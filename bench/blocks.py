"""Block runs of the three OTAs in place, which give the ladder model its parameters.

Each integrator stands in the in-place fixture (bench.inplace) with its own switch and capacitor
network, the phase held. One AC run from 1 Hz gives the loop gain: at 1 Hz the capacitors are
open and the dc resistors alone feed back a third of the output, so the OTA's DC gain is three
times the loop gain there, and the crossover sets the settling. A step on a branch input gives
the steepest output slope, and .noise gives the output noise in the integrating and in the
holding phase, with the fixture's resistors noiseless because they are not parts of the filter.

The noise runs keep each device's sources apart. Flicker is kept as its own spectrum, because
the model enters it once as a slow error of the summing node. The gate tunnelling shot noise
(igs and igd) is a current into the summing node and not a voltage of the OTA's input, so it is
kept apart too, and the model takes its charge over a period.
"""

import json

import numpy as np

from bench import decks, inplace, stability
from opaleap import measure, model

SWEEP_FROM_DC = "dec 20 1 3g"
NOISE_SWEEP = "dec 20 1k 10g"
DC_FEEDBACK = inplace.DC_FEEDBACK
STEP = 0.5

# noise sources of a device, by the suffix that ngspice gives each in the noise summary
FLICKER_SOURCES = ("_flicker", "_1overf")
GATE_CURRENT_SOURCES = ("_igs", "_igd")


def read_raw(path):
    """Names and values (points by vectors) of a binary ngspice raw file of real vectors."""
    data = path.read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise decks.SimulationError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise decks.SimulationError(f"{path}: raw file header not understood") from None
    if "complex" in head.decode(errors="replace").split("Flags:")[1].splitlines()[0]:
        raise decks.SimulationError(f"{path}: complex vectors where real ones were written")
    if len(body) < 8 * count * points:
        raise decks.SimulationError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return names, values


def noise_parts(path):
    """Frequency, total, flicker and gate-current densities (V2/Hz) of a noise summary."""
    names, values = read_raw(path)
    if "onoise_spectrum" not in names:
        raise decks.SimulationError(f"{path}: no onoise_spectrum")
    frequency = values[:, 0]
    total = values[:, names.index("onoise_spectrum")] ** 2
    flicker = np.zeros_like(total)
    gate = np.zeros_like(total)
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name.endswith(FLICKER_SOURCES):
            flicker += values[:, index] ** 2
        elif name.startswith("onoise_") and name.endswith(GATE_CURRENT_SOURCES):
            gate += values[:, index] ** 2
    if not np.any(flicker > 0):
        raise decks.SimulationError(f"{path}: the summary holds no flicker source")
    return frequency, total, flicker, gate


def loop_gain(name, env, control):
    if name == "int1":
        decks.run("blocks_int1_loop", stability.whole_deck("blocks_int1", "dm", control, SWEEP_FROM_DC), env,
                  top=False)
        return measure.two_port_loop(env["folder"] / "blocks_int1_dm.txt")
    decks.run(f"blocks_{name}_loop", stability.deck(name, "dm", SWEEP_FROM_DC), env, top=False)
    return stability.read_loop(env["folder"] / f"{name}_dm.txt")


def slew_rate(name, env, control):
    """Steepest differential output slope after a step of STEP a side on a branch input."""
    body = inplace.deck(name, inplace.INTEGRATING_PHASE[name], control=control, load=name == "int3", step=STEP)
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


def noise_deck(name, phase, control, readers=0.0):
    """Deck text and tag of the .noise run of one OTA in place in one held phase.

    readers is the capacitance per side that the output drives besides its own cell, to ground
    here, because the branches that read it end on virtual grounds. int3 drives the filter's
    load in p2 only, because every bench resets the load in p1.
    """
    tag = f"blocks_{name}_{phase}_noise"
    body = inplace.deck(name, phase, control=control, load=name == "int3" and phase == "p2",
                        readers=readers, noiseless=True)
    # .noise wants an input source, and a detached one refers nothing to the filter's input
    body += "vnoise detached 0 dc 0 ac 1\nrnoise detached 0 1k noisy=0\n"
    body += (f".control\nnoise v(outp, outn) vnoise {NOISE_SWEEP} 1\nsetplot noise1\n"
             f"write {tag}.raw\n.endc\n")
    return body, tag


def noise_spectrum(name, phase, env, control, readers=0.0):
    """Differential output noise of the OTA in place, in one held phase, as noise_parts."""
    body, tag = noise_deck(name, phase, control, readers)
    decks.run(tag, body, env, top=False)
    return noise_parts(env["folder"] / f"{tag}.raw")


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
                frequency, density, flicker, gate = noise_spectrum(name, phase, env, control, load)
                block["noise"][role] = {"frequency": frequency.tolist(), "density": density.tolist(),
                                        "flicker": flicker.tolist(), "gate": gate.tolist()}
        integrators[name] = block
    parameters = {"integrators": integrators}
    path = env["folder"] / "blocks.json"
    path.write_text(json.dumps(parameters))
    return path
