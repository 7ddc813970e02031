"""Sampled-data model of the leapfrog ladder, built from the capacitors of the simulated netlist.

Every integrator obeys one charge equation at the end of its integrating phase. With the
integrating capacitor Cint, branch capacitors Cb that read the states Xb, a summing node
parasitic Cp and an OTA of DC gain A, the output V of the integrator satisfies

    (Cint (1 + g1) + Cnow) Vt[n] - (Cint (1 + g0) - Clate) V[n-1] = sum of sb Cb Xb
    g1 = (Cint + Cp + sum Cb) / (Cint A)       g0 = (Cint + Cp) / (Cint A)

where Cnow and Clate are the integrator's own damping branches and Vt is the value that the
output settles towards. The OTA closes the loop with the crossover fu measured in place, so in
a phase of length t the output keeps the share d = exp(-2 pi fu t) of its step:

    V[n] = Vt[n] - d (Vt[n] - V[n-1])

The OTA slews at its measured rate before this linear settling starts; only the time-domain
simulation uses that. Noise and offset enter the same equations as charges.
"""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from opaleap import ladder as synthesis

FS = 10e6
PERIOD = 1 / FS
BOLTZMANN = 1.380649e-23
# p1 and p2 are high for at least 44 ns (clock_high row), which is the time that an OTA settles in
SETTLE_TIME = 44e-9
BAND = (1e3, 500e3)
# the 1 MHz mode's noise is recorded over its own band, against no limit
BAND_1M = (1e3, 1e6)
# the sampling load of the filter's output, each side, reset in p1 and read at the end of p2
LOAD_CAPACITANCE = 2e-12
REFERENCE = 100e3

# states: 0 is int1 (end of p2), 1 is int2 (end of p1), 2 is int3 (end of p2), "in" the input
INTEGRATORS = ("int1", "int2", "int3")
INTEGRATING_PHASE = {"int1": "p2", "int2": "p1", "int3": "p2"}
HOLDING_PHASE = {"int1": "p1", "int2": "p2", "int3": "p1"}

# each branch: integrator, capacitor nets (top, bottom), state it reads, sign, delay in periods,
# phase in which it reads its state
BRANCHES = {
    "int1.cin": ("int1", ("tip", "bip"), "in", +1, 0, "p1"),
    "int1.cfb": ("int1", ("tfp", "bfp"), 1, -1, 0, "p2"),
    "int1.cdamp_now": ("int1", ("tnp", "bnp"), 0, -1, 0, "p2"),
    "int1.cdamp_late": ("int1", ("tlp", "blp"), 0, -1, 1, "p1"),
    "int2.cv1": ("int2", ("tap", "bap"), 0, +1, 1, "p1"),
    "int2.cv3": ("int2", ("tbp", "bbp"), 2, -1, 1, "p1"),
    "int3.cv2": ("int3", ("tap", "bap"), 1, +1, 0, "p2"),
    "int3.cdamp_now": ("int3", ("tnp", "bnp"), 2, -1, 0, "p2"),
    "int3.cdamp_late": ("int3", ("tlp", "blp"), 2, -1, 1, "p1"),
}
OUTPUTS = {"int1": "v1p", "int2": "v2p", "int3": "v3p"}
# the part of Cint that the 500 kHz mode adds through the mode switches, (summing plate, output plate)
ADDED = ("xsp", "xop")
MODES = ("500k", "1m")
# the negative side of each net, for mismatch between the halves
NEGATIVE = {"tip": "tin", "bip": "bin", "tfp": "tfn", "bfp": "bfn", "tnp": "tnn", "bnp": "bnn",
            "tlp": "tln", "blp": "bln", "tap": "tan", "bap": "ban", "tbp": "tbn", "bbp": "bbn",
            "sp": "sn", "v1p": "v1n", "v2p": "v2n", "v3p": "v3n", "xsp": "xsn", "xop": "xon"}


class ModelError(ValueError):
    """A netlist, kit file or parameter file that the model can't be built from."""


# kit capacitor data

def kit_capacitor(header=None):
    """Area and perimeter coefficients, parasitic factor and mismatch of cap_cmim at a corner.

    The corner section is the cornerCAP.lib section that the header loads (typical without one).
    """
    section = "cap_typ"
    models = None
    if header is not None:
        text = pathlib.Path(header).read_text()
        found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text, re.I | re.M)
        if found is None:
            raise ModelError(f"{header}: no cornerCAP.lib section")
        models, section = pathlib.Path(found.group(1)).parent, found.group(2).lower()
    if models is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's capacitor models can't be read")
        models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", corners, re.I | re.M | re.S)
    if block is None:
        raise ModelError(f"cornerCAP.lib has no section {section}")
    values = {}
    for name in ("cap_carea", "cap_cpara"):
        found = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+*\-]+)", block.group(1))
        if found is None:
            raise ModelError(f"section {section} sets no {name}")
        values[name] = math.prod(float(factor) for factor in found.group(1).split("*"))
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", (models / "capacitors_mod.lib").read_text(), re.I)
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+\-]+)",
                       (models / "capacitors_mod_mismatch.lib").read_text())
    if core is None or spread is None:
        raise ModelError(f"{models}: cmim_core or its mismatch is not where the model reads it")
    perimeter = re.search(r"CJSW\s*=\s*([0-9.eE+\-]+)", core.group(1), re.I)
    return {"area": values["cap_carea"], "perimeter": float(perimeter.group(1)),
            "parasitic": values["cap_cpara"], "mismatch": float(spread.group(1)), "section": section}


# netlist reading

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if found is None:
        raise ModelError(f"{text!r} is not a number")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def read_subcircuits(text):
    """Subcircuit name to (ports, body lines), continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def flat_capacitors(cells, name, prefix="", nets=None):
    """(plus, minus, kind, value or (w, l)) of every capacitor in a cell, nets named from the top."""
    if name not in cells:
        raise ModelError(f"no subcircuit {name}")
    ports, body = cells[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, prefix + local)

    found = []
    for words in body:
        if words[0].startswith("c") and len(words) >= 4:
            found.append((net(words[1]), net(words[2]), "wire", number(words[3])))
            continue
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        pins = positional[:-1]
        if model == "cap_cmim":
            found.append((net(pins[0]), net(pins[1]), "mim", (number(parameters["w"]), number(parameters["l"]))))
        elif model == "cparasitic":
            found.append((net(pins[0]), net(pins[1]), "parasitic", number(parameters["c"])))
        elif model in cells:
            inner = dict(zip(cells[model][0], (net(pin) for pin in pins)))
            found += flat_capacitors(cells, model, f"{prefix}{words[0]}.", inner)
    return found


def leaf(net_name):
    return re.split(r"[._]", net_name)[-1]


class Capacitors:
    """The ladder's capacitors, read from a netlist at one capacitor corner (farads)."""

    def __init__(self, devices, kit):
        self.devices = devices
        self.kit = kit

    @classmethod
    def from_netlist(cls, path, header=None):
        path = pathlib.Path(path)
        if not path.exists():
            raise ModelError(f"{path}: no netlist")
        cells = {}
        for part in ([path] if path.suffix else sorted(path.glob("*.spice"))):
            cells.update(read_subcircuits(part.read_text()))
        kit = kit_capacitor(header)
        devices = {name: flat_capacitors(cells, name) for name in INTEGRATORS}
        devices["trimdac"] = flat_capacitors(cells, "trimdac")
        return cls(devices, kit)

    def value(self, device, scale=1.0):
        plus, minus, kind, size = device
        if kind == "mim":
            width, length = (side * 1e6 for side in size)
            return scale * self.kit["area"] * width * length + self.kit["perimeter"] * 2 * (width + length)
        if kind == "parasitic":
            return size * self.kit["parasitic"]
        return size

    def between(self, cell, first, second, scales=None):
        """Capacitance between two nets of a cell, wiring in parallel with it included."""
        total = 0.0
        for index, device in enumerate(self.devices[cell]):
            ends = {leaf(device[0]), leaf(device[1])}
            if ends == {first, second}:
                scale = scales.get((cell, index), 1.0) if scales else 1.0
                total += self.value(device, scale)
        if total == 0:
            raise ModelError(f"{cell}: no capacitor between {first} and {second}")
        return total

    def touching(self, cell, net, exclude=()):
        """Everything on a net except the listed capacitors' partners and its own kind of net."""
        total = 0.0
        for device in self.devices[cell]:
            ends = [leaf(device[0]), leaf(device[1])]
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in exclude and other != net:
                    total += self.value(device)
        return total

    def has_added(self, cell):
        return any({leaf(device[0]), leaf(device[1])} == set(ADDED) for device in self.devices[cell])

    def ladder(self, scales=None, mode="500k"):
        """Per-side values of every branch, integrating cap and summing parasitic.

        The two halves are averaged, which is the differential mode's value. The 500 kHz mode
        joins each integrator's added part to its Cint, the 1 MHz mode leaves it out.
        """
        if mode not in MODES:
            raise ModelError(f"no mode {mode!r}, only {', '.join(MODES)}")
        values = {}
        for cell in INTEGRATORS:
            sides = [self.between(cell, "sp", OUTPUTS[cell], scales),
                     self.between(cell, "sn", NEGATIVE[OUTPUTS[cell]], scales)]
            if mode == "500k" and self.has_added(cell):
                sides += [self.between(cell, *ADDED, scales),
                          self.between(cell, NEGATIVE[ADDED[0]], NEGATIVE[ADDED[1]], scales)]
            values[f"{cell}.cint"] = 0.5 * sum(sides)
        for name, (cell, (top, bottom), *_rest) in BRANCHES.items():
            sides = [self.between(cell, top, bottom, scales),
                     self.between(cell, NEGATIVE[top], NEGATIVE[bottom], scales)]
            values[name] = 0.5 * sum(sides)
        for cell in INTEGRATORS:
            tops = [pair[0] for _, (owner, pair, *_rest) in BRANCHES.items() if owner == cell]
            summing = self.touching(cell, "sp", exclude=(OUTPUTS[cell], *tops))
            # top-plate wiring of the branches adds to the summing node in the integrating phase
            plates = sum(self.touching(cell, top, exclude=(bottom,))
                         for _, (owner, (top, bottom), *_r) in BRANCHES.items() if owner == cell)
            values[f"{cell}.parasitic"] = summing + plates
        return values

    def mismatch(self, seed):
        """Scale of every MIM device drawn with the kit's coefficient, 1 % over sqrt(area in um2)."""
        generator = np.random.default_rng(seed)
        scales = {}
        for cell in sorted(self.devices):
            for index, device in enumerate(self.devices[cell]):
                if device[2] == "mim":
                    area = device[3][0] * device[3][1] * 1e12
                    scales[cell, index] = 1 + self.kit["mismatch"] * generator.standard_normal() / math.sqrt(area)
        return scales


# block parameters

PARAMETER_KEYS = ("dc_gain", "crossover_hz", "slew_v_per_s")
# spectra of each noise run: the output's total, the OTA's flicker, every device's gate current
# and the switch and capacitor network's other sources
NOISE_PARTS = ("density", "flicker", "gate", "network")


def read_parameters(path):
    """Block-run parameters of the three OTAs, checked for every field the model uses."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("integrators"), dict):
        raise ModelError(f"{path}: no integrators table")
    for name in INTEGRATORS:
        block = data["integrators"].get(name)
        if not isinstance(block, dict):
            raise ModelError(f"{path}: no parameters for {name}")
        for key in PARAMETER_KEYS:
            value = block.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{path}: {name}.{key} is {value!r}, not a positive number")
        for phase, spectrum in block.get("noise", {}).items():
            frequency = np.asarray(spectrum.get("frequency", []), dtype=float)
            if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
                raise ModelError(f"{path}: {name} noise in {phase} is not a spectrum")
            for key in NOISE_PARTS:
                density = np.asarray(spectrum.get(key, []), dtype=float)
                if frequency.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                    raise ModelError(f"{path}: {name} noise in {phase} has no {key} spectrum")
    return data


def ideal_caps(mode="500k"):
    """The synthesis's capacitors with no summing-node parasitic, in one mode."""
    if mode not in MODES:
        raise ModelError(f"no mode {mode!r}, only {', '.join(MODES)}")
    caps = dict(synthesis.synthesis()["caps"])
    caps.update({f"{name}.parasitic": 0.0 for name in INTEGRATORS})
    for name in ("int2", "int3"):
        kept, added = caps.pop(f"{name}.cint_kept"), caps.pop(f"{name}.cint_added")
        if mode == "1m":
            caps[f"{name}.cint"] = kept
    return caps


def ideal_parameters():
    return {"integrators": {name: {"dc_gain": math.inf, "crossover_hz": math.inf, "slew_v_per_s": math.inf}
                            for name in INTEGRATORS}}


# the ladder's equations

class Ladder:
    """The three charge equations in z, with each OTA's gain and settling."""

    def __init__(self, caps, parameters=None, settle_time=SETTLE_TIME):
        self.caps = caps
        self.parameters = parameters or ideal_parameters()
        self.settle_time = settle_time
        self.errors = {}
        for index, name in enumerate(INTEGRATORS):
            block = self.parameters["integrators"][name]
            cint = caps[f"{name}.cint"]
            branches = sum(caps[branch] for branch, spec in BRANCHES.items() if spec[0] == name)
            gain = block["dc_gain"]
            self.errors[name] = {
                "g1": (cint + caps[f"{name}.parasitic"] + branches) / (cint * gain),
                "g0": (cint + caps[f"{name}.parasitic"]) / (cint * gain),
                "d": math.exp(-2 * math.pi * block["crossover_hz"] * settle_time),
            }

    def diagonal(self, name, zi):
        """Coefficient of an integrator's own output in its equation."""
        cint = self.caps[f"{name}.cint"]
        now = late = 0.0
        for branch, (owner, _nets, state, _sign, delay, _phase) in BRANCHES.items():
            if owner == name and state == INTEGRATORS.index(name):
                if delay == 0:
                    now += self.caps[branch]
                else:
                    late += self.caps[branch]
        error = self.errors[name]
        settle = (1 - error["d"] * zi) / (1 - error["d"])
        return (cint * (1 + error["g1"]) + now) * settle - (cint * (1 + error["g0"]) - late) * zi

    def matrix(self, frequency):
        zi = np.exp(-2j * np.pi * frequency / FS)
        matrix = np.zeros((3, 3), dtype=complex)
        for row, name in enumerate(INTEGRATORS):
            matrix[row, row] = self.diagonal(name, zi)
        for branch, (owner, _nets, state, sign, delay, _phase) in BRANCHES.items():
            row = INTEGRATORS.index(owner)
            if state != "in" and state != row:
                matrix[row, state] -= sign * self.caps[branch] * zi ** delay
        return matrix, zi

    def input_vector(self, zi):
        vector = np.zeros(3, dtype=complex)
        for branch, (owner, _nets, state, sign, delay, _phase) in BRANCHES.items():
            if state == "in":
                vector[INTEGRATORS.index(owner)] += sign * self.caps[branch] * zi ** delay
        return vector

    def states(self, frequency, injection=None):
        """States per unit input, or per unit of an injection vector (charges into the rows)."""
        matrix, zi = self.matrix(frequency)
        vector = self.input_vector(zi) if injection is None else injection(zi)
        return np.linalg.solve(matrix, vector)

    def response(self, frequency):
        return self.states(frequency)[2]

    def gain_db(self, frequency, reference=REFERENCE):
        return 20 * math.log10(abs(self.response(frequency)) / abs(self.response(reference)))

    def phase_deg(self, frequency):
        """Phase of the end-of-p2 output against the input tone at the same instant.

        int1's input branch samples at the end of p1, half a period before the output is read.
        """
        return math.degrees(np.angle(self.response(frequency))) - 180 * frequency / FS

    def dc_gain_from_charge(self, row):
        """Output per unit of charge put into one integrator every period, at DC."""
        vector = np.zeros(3)
        vector[row] = 1.0
        return float(np.real(self.states(0.0, lambda zi: vector)[2]))

    def simulate(self, inputs, injected=None, step=None):
        """Output at the end of each p2 for a sampled input, with slewing, in the time domain.

        injected is a charge per period into each row (an offset or a trim code), step a
        function of the period index that returns it instead.
        """
        states = np.zeros(3)
        outputs = []
        for index, value in enumerate(inputs):
            charge = injected if step is None else step(index)
            states = self.advance(states, value, charge)
            outputs.append(states[2])
        return np.array(outputs)

    def advance(self, previous, value, charge=None):
        """States at the end of the next period from those of this one, int2 first."""
        caps = self.caps
        charge = np.zeros(3) if charge is None else np.asarray(charge, dtype=float)
        states = np.array(previous, dtype=float)
        for row in (1, 0, 2):
            name = INTEGRATORS[row]
            cint = caps[f"{name}.cint"]
            error = self.errors[name]
            drive, now, late = charge[row], 0.0, 0.0
            for branch, (owner, _nets, state, sign, delay, _phase) in BRANCHES.items():
                if owner != name:
                    continue
                if state == row:
                    if delay == 0:
                        now += caps[branch]
                    else:
                        late += caps[branch]
                    continue
                source = value if state == "in" else (previous[state] if delay else states[state])
                drive += sign * caps[branch] * source
            target = (drive + (cint * (1 + error["g0"]) - late) * previous[row]) / \
                (cint * (1 + error["g1"]) + now)
            states[row] = self.settle(name, previous[row], target)
        return states

    def settle(self, name, start, target):
        """Slewing at the measured rate, then linear settling for what is left of the phase."""
        block = self.parameters["integrators"][name]
        if math.isinf(block["crossover_hz"]):
            return target
        tau = 1 / (2 * math.pi * block["crossover_hz"])
        step = target - start
        linear = block["slew_v_per_s"] * tau
        time = self.settle_time
        if abs(step) > linear:
            slewing = (abs(step) - linear) / block["slew_v_per_s"]
            if slewing >= time:
                return start + math.copysign(block["slew_v_per_s"] * time, step)
            start += math.copysign(abs(step) - linear, step)
            time -= slewing
        return target - (target - start) * math.exp(-time / tau)


# noise

def kt_over_c(capacitance, temperature_c):
    """Variance of the voltage that a capacitor samples through a resistor (V2)."""
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def fold_white(variance, fs=FS):
    """One-sided density of a white sequence of one sample a period: its variance over 0 to fs/2."""
    return variance / (fs / 2)


def alias(frequency, density, grid, fs=FS):
    """One-sided density at grid of a spectrum sampled once a period: the sum of its images.

    S(f) of the samples is the sum over every k of the continuous one-sided S(|f + k fs|).
    Below its first point the spectrum is taken as flat, above its last as zero.
    """
    frequency, density = np.asarray(frequency, float), np.clip(np.asarray(density, float), 0.0, None)
    images = np.arange(-math.ceil(frequency[-1] / fs) - 1, math.ceil(frequency[-1] / fs) + 2)
    shifted = np.abs(np.asarray(grid, float)[:, None] + images[None, :] * fs)
    logs = np.log(np.maximum(shifted, 1e-3))
    values = np.interp(logs, np.log(frequency), density, left=density[0], right=0.0)
    return values.sum(axis=1)


def band_grid(points=400, band=BAND):
    return np.geomspace(band[0], band[1], points)


def in_band(frequency, density, grid):
    """Density at grid of a spectrum read at its own frequency (log-log interpolation)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not np.any(density > 0):
        return np.zeros_like(grid)
    density = np.clip(density, 1e-300, None)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def own_branches(caps, name):
    """Branch capacitance of an integrator: the damping branch that samples its own output in the
    integrating phase (Cnow), and all the others (Co)."""
    row = INTEGRATORS.index(name)
    now = sum(caps[b] for b, spec in BRANCHES.items() if spec[0] == name and spec[2] == row and spec[4] == 0)
    others = sum(caps[b] for b, spec in BRANCHES.items() if spec[0] == name) - now
    return now, others


def noise(ladder, parameters, temperature_c, dac_capacitance=0.0, band=BAND):
    """Input-referred noise over the band (Vrms), its parts and each OTA's share.

    Every source is put into the ladder as a charge into a row or as an error on a sampled
    state, and referred to the input by the signal gain at every frequency of the band.

    kT/C: every branch samples in both phases on both sides, and the 2 pF load samples the
    output at the end of p2. These are white sequences of one sample a period.

    The in-place runs hold the switch and capacitor network's own noise apart (the branch
    switches' channel noise, chiefly). Its sampled value is the branches' kT/C, so it is taken
    out of both phases' spectra and never enters as OTA noise.

    OTA, fast part: with e the OTA's noise at the summing node at the end of the integrating
    phase, the charge that Cint keeps is e (Co - Cp Cnow / Cint), because the damping branch Cnow
    lies in parallel with Cint in that phase. e is the integrating-phase output noise over the
    noise gain (Cint + Cnow + Cp + Co) / (Cint + Cnow), aliased by the sampling. The held output
    carries the holding-phase output noise to the branches that read it, independent of e. int3's
    output is read while it integrates, so it carries (1 + Cp / Cint) e on top of the state.

    OTA flicker: slow, so the samples of both phases are one value e, which moves the state once
    as the charge e (Cnow + Co), exactly as an offset does (offset()). Only the flicker below fs/2
    is taken so; the rest aliases with the fast part.

    Summing-node current: gate tunnelling shot noise is a current into the summing node, whose
    charge over a period, white, enters the row. Its output spectrum in the integrating phase
    falls as 1/f^2 through Cint + Cnow, which gives the current.
    """
    caps = ladder.caps
    kelvin = temperature_c + 273.15
    grid = band_grid(band=band)
    signal = np.array([abs(ladder.response(f)) for f in grid])
    names = ("ktc", "load", "ota_white", "ota_flicker", "gate")
    parts = {part: np.zeros_like(grid) for part in names}
    shares = {name: np.zeros_like(grid) for name in INTEGRATORS}

    def gains(injection, direct=0.0):
        return np.array([abs(ladder.states(f, injection)[2] + direct) ** 2 for f in grid])

    # kT/C: every branch samples in both phases, both sides add
    for branch, (owner, *_rest) in BRANCHES.items():
        row = INTEGRATORS.index(owner)
        parts["ktc"] += fold_white(2 * 2 * BOLTZMANN * kelvin * caps[branch]) * gains(lambda zi, row=row: unit(row))
    if dac_capacitance:
        parts["ktc"] += fold_white(2 * 2 * BOLTZMANN * kelvin * dac_capacitance) * gains(lambda zi: unit(0))
    parts["load"] += fold_white(2 * BOLTZMANN * kelvin / LOAD_CAPACITANCE)

    for row, name in enumerate(INTEGRATORS):
        spectra = parameters["integrators"][name].get("noise")
        if not spectra:
            raise ModelError(f"no noise spectra for {name}")
        for role in ("integrating", "holding"):
            missing = [key for key in ("frequency", *NOISE_PARTS) if key not in spectra.get(role, {})]
            if missing:
                raise ModelError(f"{name} {role} noise has no {', '.join(missing)}")
        cint, cp = caps[f"{name}.cint"], caps[f"{name}.parasitic"]
        now, others = own_branches(caps, name)
        if row == 0:
            others += dac_capacitance
        gain = (cint + now + cp + others) / (cint + now)

        # fast part of the integrating phase, as charge kept by the state
        spectrum = spectra["integrating"]
        frequency = np.asarray(spectrum["frequency"], float)
        flicker = np.asarray(spectrum["flicker"], float)
        slow = np.where(frequency < FS / 2, flicker, 0.0)
        fast = np.asarray(spectrum["density"], float) - np.asarray(spectrum["gate"], float) - slow \
            - np.asarray(spectrum["network"], float)
        density = alias(frequency, fast, grid) / gain ** 2
        kept = others - cp * now / cint
        direct = 1 + cp / cint if name == "int3" else 0.0
        added = density * gains(lambda zi, row=row: kept * unit(row), direct)
        parts["ota_white"] += added
        shares[name] += added

        # flicker, once, as the charge that an offset of the summing node leaves
        added = in_band(frequency, flicker, grid) / gain ** 2 * gains(lambda zi, row=row: (now + others) * unit(row))
        parts["ota_flicker"] += added
        shares[name] += added

        # summing-node current, from the 1/f^2 slope of its output in the integrating phase
        low = (frequency >= 3e3) & (frequency <= 30e3)
        if not np.any(low):
            raise ModelError(f"{name}: no noise points from 3 to 30 kHz")
        current = float(np.median(np.asarray(spectrum["gate"], float)[low] * (2 * np.pi * frequency[low] * (cint + now)) ** 2))
        added = fold_white(current * PERIOD / 2) * gains(lambda zi, row=row: unit(row))
        parts["gate"] += added
        shares[name] += added

        # held output, read by the branches that sample it in the holding phase
        spectrum = spectra["holding"]
        frequency = np.asarray(spectrum["frequency"], float)
        slow = np.where(frequency < FS / 2, np.asarray(spectrum["flicker"], float), 0.0)
        fast = np.asarray(spectrum["density"], float) - np.asarray(spectrum["gate"], float) - slow \
            - np.asarray(spectrum["network"], float)
        readers = [(b, spec) for b, spec in BRANCHES.items() if spec[2] == row and spec[5] == HOLDING_PHASE[name]]

        def reading(zi, readers=readers):
            vector = np.zeros(3, dtype=complex)
            for branch, (owner, _nets, _state, sign, delay, _phase) in readers:
                vector[INTEGRATORS.index(owner)] += sign * caps[branch] * zi ** delay
            return vector
        added = alias(frequency, fast, grid) * gains(reading)
        parts["ota_white"] += added
        shares[name] += added

    def referred(density):
        return math.sqrt(float(np.trapezoid(density / signal ** 2, grid)))

    result = {part: referred(density) for part, density in parts.items()}
    result["ktc"] = referred(parts["ktc"] + parts["load"])
    result["ota_white"] = referred(parts["ota_white"] + parts["gate"])
    total = sum(parts.values())
    result["total"] = referred(total)
    result["integrators"] = {name: referred(density) for name, density in shares.items()}
    result["density"] = (grid, total / signal ** 2)
    result["parts"] = {"ktc": (parts["ktc"] + parts["load"]) / signal ** 2,
                       "ota_white": (parts["ota_white"] + parts["gate"]) / signal ** 2,
                       "ota_flicker": parts["ota_flicker"] / signal ** 2}
    return result


def unit(row):
    vector = np.zeros(3, dtype=complex)
    vector[row] = 1.0
    return vector


# trim transfer

def trim_dac(capacitors, scales=None):
    """Charge per volt of plate swing that each bit puts on int1's summing node, per side.

    Bits 3 to 5 sit on the main node, which the early phase connects to the summing node.
    Bits 0 to 2 sit on the bridge node, which floats in p2 and reaches the main node through the
    bridge capacitor, so their share is divided by the bridge node's whole capacitance.
    """
    devices = capacitors.devices["trimdac"]

    def total(node, other=None, side="p"):
        value = 0.0
        for index, device in enumerate(devices):
            ends = [leaf(device[0]), leaf(device[1])]
            if f"{node}{side}" in ends:
                partner = ends[1] if ends[0] == f"{node}{side}" else ends[0]
                if other is None or partner.startswith(other):
                    scale = scales.get(("trimdac", index), 1.0) if scales else 1.0
                    value += capacitors.value(device, scale)
        return value

    weights = []
    for side in ("p", "n"):
        plates = {}
        for bit in range(6):
            plates[bit] = total("main" if bit >= 3 else "bridge", f"plate{side}{bit}", side)
        bridge = total("bridge", "main", side)
        bridge_node = total("bridge", None, side)
        share = bridge / bridge_node
        weights.append([plates[bit] * (share if bit < 3 else 1.0) for bit in range(6)])
    return np.mean(weights, axis=0)


def trim_transfer(ladder, weights, vref, offset=0.0):
    """Differential output at each of the 64 codes: a set bit swings its plates by -vref, a clear
    one by +vref, on opposite sides, so every bit adds 2 vref times its weight either way."""
    gain = ladder.dc_gain_from_charge(0)
    codes = np.arange(64)
    charge = np.array([sum((1 if code >> bit & 1 else -1) * weights[bit] for bit in range(6)) for code in codes])
    return codes, offset + 2 * vref * gain * charge


def offset(ladder, ota_offsets, switch_charges=(0.0, 0.0, 0.0)):
    """Output offset from each OTA's input offset and each summing node's switch charge a period.

    An offset at a summing node puts the node's branch capacitors times the offset on every
    dump, so it adds to the charge that the switches leave. Returns the output and the same
    referred to the input by the DC gain.
    """
    output = 0.0
    for row, name in enumerate(INTEGRATORS):
        branches = sum(ladder.caps[b] for b, spec in BRANCHES.items() if spec[0] == name)
        output += ladder.dc_gain_from_charge(row) * (branches * ota_offsets[row] + switch_charges[row])
    return output, output / float(np.real(ladder.response(0.0)))


# records too long for a testbench

def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the ladder model")
    parser.add_argument("record", choices=["response", "spread", "trim", "noise"])
    parser.add_argument("--netlist", default=str(pathlib.Path(__file__).resolve().parent.parent / "ip"))
    parser.add_argument("--header", help="corner header that loads the capacitor section")
    parser.add_argument("--parameters", help="block-run parameter file (ideal OTAs without one)")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--vref", type=float, default=0.6)
    parser.add_argument("--out", required=True, help="CSV file")
    args = parser.parse_args(argv)
    try:
        capacitors = Capacitors.from_netlist(args.netlist, args.header)
        parameters = read_parameters(args.parameters) if args.parameters else ideal_parameters()
        ladder = Ladder(capacitors.ladder(), parameters)
        rows = []
        if args.record == "response":
            header = "frequency_hz,gain_db,phase_deg"
            reference = abs(ladder.response(REFERENCE))
            for frequency in np.geomspace(1e3, FS / 2, 400):
                value = ladder.response(frequency)
                rows.append(f"{frequency:.6g},{20 * math.log10(abs(value) / reference):.5f},"
                            f"{math.degrees(np.angle(value)):.3f}")
        elif args.record == "spread":
            header = "seed,gain_500k_db,atten_1m5_db"
            for seed in range(1, args.samples + 1):
                sample = Ladder(capacitors.ladder(capacitors.mismatch(seed)), parameters)
                rows.append(f"{seed},{sample.gain_db(500e3):.5f},{-sample.gain_db(1.5e6):.4f}")
        elif args.record == "trim":
            header = "code,output_mv"
            codes, outputs = trim_transfer(ladder, trim_dac(capacitors), args.vref)
            rows = [f"{code},{value * 1e3:.5f}" for code, value in zip(codes, outputs)]
        else:
            header = "frequency_hz,input_density_nv_rthz"
            result = noise(ladder, parameters, args.temperature)
            grid, density = result["density"]
            rows = [f"{f:.6g},{math.sqrt(d) * 1e9:.4f}" for f, d in zip(grid, density)]
    except (ModelError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(header + "\n" + "\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
