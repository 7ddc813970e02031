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
kept apart too, and the model takes its charge over a period. The other sources of the switch
and capacitor network (the branch switches, the summing-node dummies, the capacitors and the
trim dac on int1's summing node) are kept apart as well, because the model counts them as the
kT/C of the branches. Every device of a summary must belong to the OTA (with its cmfb and the
bias block) or to the network, or the run fails.
"""

import json
import pathlib

import numpy as np

from bench import decks, inplace, stability
from opaleap import measure, model

SWEEP_FROM_DC = "dec 20 1 3g"
NOISE_SWEEP = "dec 20 1k 10g"
DC_FEEDBACK = inplace.DC_FEEDBACK
STEP = 0.5

# noise sources of a device, by the suffix that ngspice gives each in the noise summary
FLICKER_SOURCES = ("flicker", "1overf")
GATE_CURRENT_SOURCES = ("igs", "igd")

# parts of the in-place decks by instance, with int1 whole as xdut
OTA, NETWORK, SHORTED = "ota", "network", "shorted"
INSTANCE_PARTS = {"xnet": NETWORK, "xdac": NETWORK, "xota": OTA, "xcore": OTA, "xcmfb": OTA, "xbias": OTA}
WHOLE_INSTANCE = "xdut"
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "ip"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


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


def summary_sources(names):
    """(device, source, column) of every source vector of a noise summary.

    ngspice writes onoise_DEVICE for each device and onoise_DEVICE_SOURCE for each of its
    sources, where the device name holds underscores of its own (n.xnet.xmasnp.nsg13_lv_nmos).
    """
    present = set(names)
    found, totals = [], set()
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [index for index, letter in enumerate(name) if letter == "_" and name[:index] in present
                and name[:index] != "onoise"]
        if cuts:
            found.append((name[len("onoise_"):cuts[-1]], name[cuts[-1] + 1:], column))
        else:
            totals.add(name[len("onoise_"):])
    bare = totals - {device for device, _source, _column in found}
    if bare:
        raise decks.SimulationError(f"devices with no source in the noise summary: {', '.join(sorted(bare))}")
    return found


def flatten(cells, name, prefix="", nets=None, part=None):
    """Key and part of every transistor and MIM capacitor under a cell, nets named as Magic names them."""
    ports, body = cells[name]
    nets = nets or {port: port for port in ports}
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        kind = positional[-1]
        pins = [nets.get(pin, prefix + pin) for pin in positional[:-1]]
        owner = part or INSTANCE_PARTS.get(words[0])
        if kind in cells:
            found += flatten(cells, kind, f"{prefix}{words[0]}_", dict(zip(cells[kind][0], pins)), owner)
        elif kind in MOS or kind == "cap_cmim":
            found.append((device_key(kind, pins, parameters), owner))
    return found


def device_key(kind, pins, parameters):
    if kind == "cap_cmim":
        return kind, frozenset(pins)
    drain, gate, source, bulk = pins
    return kind, frozenset((drain, source)), gate, bulk, round(model.number(parameters["l"]) * 1e9)


def drawn_parts(netlist, schematic=SCHEMATIC):
    """Part of every device of a flat int1, by instance name, from the device of the schematic
    with the same nets.

    A device whose terminals all lie on one net is a dummy of the layout and makes no noise.
    """
    cells = model.read_subcircuits(pathlib.Path(netlist).read_text())
    if "int1" not in cells:
        raise decks.SimulationError(f"{netlist}: no subcircuit int1")
    reference = {}
    for path in (schematic / "ota.spice", schematic / "int1.spice"):
        reference.update(model.read_subcircuits(path.read_text()))
    owners = {}
    for key, part in flatten(reference, "int1"):
        owners.setdefault(key, set()).add(part)

    parts = {}
    for words in cells["int1"][1]:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        kind, pins = positional[-1], positional[:-1]
        if words[0] in INSTANCE_PARTS:
            continue
        if kind not in MOS and kind != "cap_cmim":
            raise decks.SimulationError(f"{netlist}: int1's {words[0]} is a {kind}, of no part")
        candidates = owners.get(device_key(kind, pins, parameters), set())
        if len(candidates) == 1 and None not in candidates:
            parts[words[0]] = candidates.pop()
        elif len(set(pins)) == 1:
            parts[words[0]] = SHORTED
        else:
            raise decks.SimulationError(f"{netlist}: int1's {words[0]} ({' '.join(pins)}) matches "
                                        f"{len(candidates)} parts of the schematic")
    return parts


def device_part(device, drawn):
    """OTA or NETWORK for a device of the noise summary (instance path between the type letter
    and the device's own name), SHORTED for a dummy of the drawn int1."""
    path = device.split(".")[1:-1]
    if path[:1] == [WHOLE_INSTANCE]:
        path = path[1:]
        if path and path[0] not in INSTANCE_PARTS:
            if path[0] not in drawn:
                raise decks.SimulationError(f"noise source {device}: no device {path[0]} in the drawn int1")
            return drawn[path[0]]
    part = INSTANCE_PARTS.get(path[0]) if path else None
    if part is None:
        raise decks.SimulationError(f"noise source {device} is of neither the OTA nor the network")
    return part


def noise_parts(path, drawn=None):
    """Frequency and the densities (V2/Hz) of a noise summary: total, the OTA's flicker, gate
    current of every device, and the network's other sources."""
    names, values = read_raw(path)
    if "onoise_spectrum" not in names:
        raise decks.SimulationError(f"{path}: no onoise_spectrum")
    frequency = values[:, 0]
    total = values[:, names.index("onoise_spectrum")] ** 2
    parts = {key: np.zeros_like(total) for key in ("flicker", "gate", NETWORK, SHORTED)}
    summed = np.zeros_like(total)
    for device, source, column in summary_sources(names):
        power = values[:, column] ** 2
        part = device_part(device, drawn or {})
        if source in GATE_CURRENT_SOURCES:
            parts["gate"] += power
        elif part in (NETWORK, SHORTED):
            parts[part] += power
        elif source in FLICKER_SOURCES:
            parts["flicker"] += power
        summed += power

    if not np.allclose(summed, total, rtol=1e-6, atol=0.0):
        raise decks.SimulationError(f"{path}: the sources do not add up to the output noise")
    if np.any(parts[SHORTED] > 1e-9 * total):
        raise decks.SimulationError(f"{path}: a shorted dummy of int1 makes noise")
    if not np.any(parts["flicker"] > 0):
        raise decks.SimulationError(f"{path}: the summary holds no flicker source of the OTA")
    return {"frequency": frequency, "density": total, "flicker": parts["flicker"], "gate": parts["gate"],
            "network": parts[NETWORK]}


def loop_gain(name, env, control, wide=False):
    if name == "int1":
        decks.run("blocks_int1_loop", stability.whole_deck("blocks_int1", "dm", control, SWEEP_FROM_DC), env,
                  top=False)
        return measure.two_port_loop(env["folder"] / "blocks_int1_dm.txt")
    decks.run(f"blocks_{name}_loop", stability.deck(name, "dm", SWEEP_FROM_DC, wide=wide), env, top=False)
    return stability.read_loop(env["folder"] / f"{name}_dm.txt")


def slew_rate(name, env, control, wide=False):
    """Steepest differential output slope after a step of STEP a side on a branch input."""
    body = inplace.deck(name, inplace.INTEGRATING_PHASE[name], control=control, load=name == "int3", step=STEP,
                        wide=wide and name != "int1")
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


def noise_deck(name, phase, control, readers=0.0, wide=False):
    """Deck text and tag of the .noise run of one OTA in place in one held phase.

    readers is the capacitance per side that the output drives besides its own cell, to ground
    here, because the branches that read it end on virtual grounds. int3 drives the filter's
    load in p2 only, because every bench resets the load in p1.
    """
    tag = f"blocks_{name}_{phase}_noise" + ("_1m" if wide else "")
    body = inplace.deck(name, phase, control=control, load=name == "int3" and phase == "p2",
                        readers=readers, noiseless=True, wide=wide and name != "int1")
    # .noise wants an input source, and a detached one refers nothing to the filter's input
    body += "vnoise detached 0 dc 0 ac 1\nrnoise detached 0 1k noisy=0\n"
    body += (f".control\nnoise v(outp, outn) vnoise {NOISE_SWEEP} 1\nsetplot noise1\n"
             f"write {tag}.raw\n.endc\n")
    return body, tag


def noise_spectrum(name, phase, env, control, readers=0.0, drawn=None, wide=False):
    """Differential output noise of the OTA in place, in one held phase, as noise_parts."""
    body, tag = noise_deck(name, phase, control, readers, wide)
    decks.run(tag, body, env, top=False)
    return noise_parts(env["folder"] / f"{tag}.raw", drawn)


def run(env, caps, noise=False, wide=False, known=None):
    """Parameters of the three OTAs at the run's corner, as the model reads them.

    caps are the model's capacitors of the same netlist, for the loads of the holding phase.
    wide runs int2 and int3 with their added capacitors cut out, as in the 1 MHz mode. known
    holds blocks already run in this bench, which are taken as they are (int1, which has no
    mode switches, from the other mode's run).
    """
    control = stability.control_node(env["netlist"])
    drawn = drawn_parts(env["netlist"]) if noise else {}
    integrators = {}
    for name in model.INTEGRATORS:
        if known and name in known:
            integrators[name] = known[name]
            continue
        frequency, gain = loop_gain(name, env, control, wide)
        _margin, crossover, _dc = measure.phase_margin(frequency, gain)
        block = {"dc_gain": abs(gain[0]) / DC_FEEDBACK, "crossover_hz": crossover,
                 "slew_v_per_s": slew_rate(name, env, control, wide)}
        if noise:
            block["noise"] = {}
            for role, phase in (("integrating", model.INTEGRATING_PHASE[name]),
                                ("holding", model.HOLDING_PHASE[name])):
                load = readers(name, caps) if role == "holding" else 0.0
                spectrum = noise_spectrum(name, phase, env, control, load, drawn, wide)
                block["noise"][role] = {key: value.tolist() for key, value in spectrum.items()}
        integrators[name] = block
    parameters = {"integrators": integrators}
    path = env["folder"] / ("blocks_1m.json" if wide else "blocks.json")
    path.write_text(json.dumps(parameters))
    return path
