"""Measurements on simulated waveforms: end-of-p2 samples, coherent DFT, averages.

Every output figure is taken from one sample per clock period, after p2e falls and
before p2 falls, which is the instant the following ADC samples. A continuous average
of the output would read low, because the sampling load dips it at the start of p2.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

# one end-of-p2 sample a clock period
SAMPLE_RATE = 10e6


class MeasureError(ValueError):
    """A waveform file or a signal that no figure can be taken from."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (time or frequency) and a dict of the named columns.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first line is not a header that starts with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return time, columns


def crossings(time, value, level, falling):
    """Times at which value crosses level, falling or rising, by linear interpolation."""
    above = value > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def end_of_p2_times(time, p2e, p2, level, after=None):
    """One instant a period, halfway between the fall of p2e and the fall of p2.

    Falls of p2 before after (a time) are passed over, for runs whose supply ramps.
    """
    p2_falls = crossings(time, p2, level, falling=True)
    if after is not None:
        p2_falls = p2_falls[p2_falls > after]
    p2e_falls = crossings(time, p2e, level, falling=True)
    if len(p2_falls) == 0:
        raise MeasureError("p2 never falls")
    instants = []
    for fall in p2_falls:
        earlier = p2e_falls[(p2e_falls < fall) & (p2e_falls > fall - 20e-9)]
        if len(earlier) == 0:
            raise MeasureError(f"p2 falls at {fall * 1e6:.4f} us with no p2e fall in the 20 ns before it")
        instants.append(0.5 * (earlier[-1] + fall))
    return np.array(instants)


def sample(time, value, instants):
    """Values at the given instants, by linear interpolation."""
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sample instant lies outside the waveform")
    return np.interp(instants, time, value)


def coherent_amplitudes(samples, bins):
    """Peak amplitudes at the given DFT bins of a record holding whole signal periods."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 4:
        raise MeasureError("too few samples for a DFT")
    n = np.arange(count)
    result = []
    for k in bins:
        if not 0 < k < count / 2:
            raise MeasureError(f"bin {k} is outside 1 to {count // 2 - 1}")
        term = np.sum(samples * np.exp(-2j * np.pi * k * n / count))
        result.append(2 * abs(term) / count)
    return np.array(result)


def db(ratio):
    if ratio <= 0:
        raise MeasureError("a ratio of zero or less has no decibel value")
    return 20 * math.log10(ratio)


def worst(values, key=max):
    """The worst of several figures, where the caller says which end is worse."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to pick a worst from")
    return key(values)


def whole_period_average(time, value, start, period, count):
    """Mean of value over count whole periods from start (trapezoidal)."""
    stop = start + period * count
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 200 * count + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def differential_samples(path, skip, count, vdd):
    return sampled_differential(path, skip, count, vdd)[1]


def sampled_differential(path, skip, count, vdd):
    """End-of-p2 samples of the differential output after skip, with the instants they were taken at."""
    names = ["v(outp)", "v(outn)", "v(p2)", "v(xdut.p2e)"]
    time, columns = read_wrdata(path, names)
    instants = end_of_p2_times(time, columns["v(xdut.p2e)"], columns["v(p2)"], vdd / 2)
    instants = instants[instants > skip]
    if len(instants) < count:
        raise MeasureError(f"{len(instants)} samples after {skip * 1e6:.2f} us, {count} wanted")
    instants = instants[:count]
    return instants, sample(time, columns["v(outp)"] - columns["v(outn)"], instants)


def phases(instants, samples, frequencies):
    """Phase (deg, -180 to 180) of each tone of the samples against a sine of zero phase at t = 0.

    The reference is taken at the instants themselves, so the figure holds the delay from the
    input to the end-of-p2 sample as well as the filter's own phase.
    """
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    result = []
    for frequency in frequencies:
        term = np.sum(samples * np.exp(-2j * np.pi * frequency * instants))
        if abs(term) == 0:
            raise MeasureError(f"no tone at {frequency:g} Hz to take a phase from")
        # a sine of phase zero gives a sum along -j
        result.append(math.degrees(np.angle(term * 1j)))
    return np.array(result)


def tone_response(path, vdd, tones, labels, skip, count, amplitudes):
    """Gain at the second tone and attenuation at the third, both relative to the first, and
    the phase of each; the record holds one period of the first tone and bins 1, 5 and 15."""
    instants, out = sampled_differential(path, skip, count, vdd)
    reference, cutoff, stop = coherent_amplitudes(out, (1, 5, 15)) / np.array(amplitudes)
    figures = {f"gain_{labels[1]}_db": db(cutoff / reference), f"atten_{labels[2]}_db": db(reference / stop)}
    for label, angle in zip(labels, phases(instants, out, tones)):
        figures[f"phase_{label}_deg"] = angle
    return figures


def response(path, vdd, skip=5e-6, count=100, amplitudes=(0.05, 0.05, 0.1)):
    """Gain at 500 kHz and attenuation at 1.5 MHz, both relative to 100 kHz, and the phase of each tone."""
    return tone_response(path, vdd, (100e3, 500e3, 1.5e6), ("100k", "500k", "1m5"), skip, count, amplitudes)


def response_1m(path, vdd, skip=3e-6, count=50, amplitudes=(0.05, 0.05, 0.1)):
    """Gain at 1 MHz and attenuation at 3 MHz, both relative to 200 kHz, in the 1 MHz mode."""
    return tone_response(path, vdd, (200e3, 1e6, 3e6), ("200k", "1m", "3m"), skip, count, amplitudes)


def distortion(path, vdd, tone=200e3, skip=6e-6, count=50):
    """Third harmonic of a tone from count end-of-p2 samples after skip, a whole number of its periods."""
    periods = tone * count / SAMPLE_RATE
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise MeasureError(f"{count} samples hold {periods:g} periods of {tone:g} Hz, not a whole number")
    out = differential_samples(path, skip, count, vdd)
    fundamental, third = coherent_amplitudes(out, (round(periods), 3 * round(periods)))
    return {"hd3_dbc": db(third / fundamental), "fundamental_mv": fundamental * 1e3}


def phase_margin(frequency, loop):
    """Phase margin, unity-gain frequency and lowest-frequency gain of a loop gain.

    The loop gain is taken so that negative feedback is positive at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a loop gain needs three or more rising frequencies")
    if loop[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}, not negative feedback")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below one")
    i = below[0]
    phase = np.unwrap(np.angle(loop))
    share = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossover = math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    angle = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return 180 + math.degrees(angle), crossover, loop[0]


def return_ratio(z11, z12, z21, z22):
    """Loop gain of a two-port whose only non-reciprocal part is one forward transconductance.

    Column j of Z is the response of ports 1 and 2 to a unit current into port j. The
    admittance matrix splits into its reciprocal part and g = y21 - y12 at row 2, column 1,
    and the loop gain is g times the transfer impedance of the reciprocal part, so that
    det(Y) = det(Y_reciprocal) (1 + T).
    """
    z = np.array([[z11, z12], [z21, z22]], dtype=complex)
    if z.ndim == 1:
        z = z[:, :, None]
    z = np.moveaxis(z, 2, 0)
    determinant = z[:, 0, 0] * z[:, 1, 1] - z[:, 0, 1] * z[:, 1, 0]
    if np.any(np.abs(determinant) == 0) or not np.all(np.isfinite(determinant)):
        raise MeasureError("the two-port impedance matrix is singular")
    y = np.linalg.inv(z)
    forward = y[:, 1, 0] - y[:, 0, 1]
    reciprocal = y.copy()
    reciprocal[:, 1, 0] = y[:, 0, 1]
    transfer = np.linalg.inv(reciprocal)[:, 0, 1]
    return forward * transfer


def two_port_loop(path):
    """Frequency and loop gain from a wrdata file of the four impedances."""
    names = [f"z{index}_{part}" for index in ("11", "12", "21", "22") for part in ("re", "im")]
    frequency, columns = read_wrdata(path, names, scale="frequency")
    impedance = {index: columns[f"z{index}_re"] + 1j * columns[f"z{index}_im"] for index in ("11", "12", "21", "22")}
    return frequency, return_ratio(impedance["11"], impedance["12"], impedance["21"], impedance["22"])


def int1_loop(folder):
    """Phase margin of int1's differential loop, held in each phase, and the smaller one."""
    figures = {}
    for phase in ("p2", "p1"):
        frequency, loop = two_port_loop(pathlib.Path(folder) / f"int1_loop_{phase}.txt")
        margin, crossover, _ = phase_margin(frequency, loop)
        figures[f"pm_{phase}_deg"] = margin
        figures[f"ugf_{phase}_mhz"] = crossover / 1e6
    figures["pm_deg"] = worst([figures["pm_p2_deg"], figures["pm_p1_deg"]], key=min)
    return figures


def startup(path, vdd, target, band=0.01, supply_min=1.08):
    """Time from the supply reaching supply_min until every OTA's output common mode
    stays within band of target, from end-of-p2 samples."""
    pairs = [("v(xdut.v1p)", "v(xdut.v1n)"), ("v(xdut.v2p)", "v(xdut.v2n)"), ("v(outp)", "v(outn)")]
    names = ["v(vdd)", "v(p2)", "v(xdut.p2e)"] + [name for pair in pairs for name in pair]
    time, columns = read_wrdata(path, names)
    supply = columns["v(vdd)"]
    reached = np.nonzero(supply >= supply_min - 1e-6)[0]
    if len(reached) == 0:
        raise MeasureError(f"the supply never reaches {supply_min} V")
    supply_time = time[reached[0]]
    instants = end_of_p2_times(time, columns["v(xdut.p2e)"], columns["v(p2)"], vdd / 2, after=supply_time)
    if len(instants) < 2:
        raise MeasureError("fewer than two samples after the supply is up")
    error = np.zeros(len(instants))
    for positive, negative in pairs:
        common = 0.5 * (sample(time, columns[positive], instants) + sample(time, columns[negative], instants))
        error = np.maximum(error, np.abs(common - target))
    outside = np.nonzero(error > band)[0]
    if len(outside) and outside[-1] == len(instants) - 1:
        raise MeasureError(f"an output common mode is still {error[-1] * 1e3:.1f} mV off at the end of the run")
    settled = instants[outside[-1] + 1] if len(outside) else instants[0]
    return {"settle_us": (settled - supply_time) * 1e6, "cm_error_mv": error[-1] * 1e3}


# mode change: the mode input's edges, the tone, and the share of its amplitude that counts as settled;
# the switch controls come up from 0 V in the first nanoseconds of the run, which is not a mode change
MODE_EDGES = (3e-6, 9.5e-6)
CONTROLS_UP = 0.5e-6
MODE_TONE = 400e3
SETTLE_BAND = 0.01
# each switch-control node with the phase line in which its integrator integrates
SWITCH_CONTROLS = {
    "v(xdut.wide3)": "v(xdut.p2)",
    "v(xdut.xfilter.xi3.xnet.wideb)": "v(xdut.p2)",
    "v(xdut.xfilter.xi3.xnet.wided)": "v(xdut.p2)",
    "v(xdut.wide2)": "v(xdut.p1)",
    "v(xdut.xfilter.xi2.xnet.wideb)": "v(xdut.p1)",
    "v(xdut.xfilter.xi2.xnet.wided)": "v(xdut.p1)",
}


def steady_fit(instants, samples, frequency):
    """Least-squares DC, fundamental and third harmonic of samples at a known tone frequency."""
    angle = 2 * np.pi * frequency * np.asarray(instants)
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle), np.cos(3 * angle),
                             np.sin(3 * angle)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return weights, lambda times: np.column_stack([
        np.ones_like(times), np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times),
        np.cos(6 * np.pi * frequency * times), np.sin(6 * np.pi * frequency * times)]) @ weights


def settling_after(instants, out, edge, end, frequency=MODE_TONE, band=SETTLE_BAND):
    """Time from a mode edge until the sampled output stays within band of the fitted steady tone.

    The steady tone is fitted over the last whole tone period before end. A sample outside the
    band inside that period means the segment never settled, which is an error.
    """
    window = 1 / frequency
    chosen = (instants > edge) & (instants <= end)
    times, values = instants[chosen], out[chosen]
    fitted = times > end - window
    if np.count_nonzero(fitted) < 10:
        raise MeasureError(f"{np.count_nonzero(fitted)} samples in the fitted period before {end * 1e6:.2f} us")
    weights, steady = steady_fit(times[fitted], values[fitted], frequency)
    amplitude = math.hypot(weights[1], weights[2])
    error = np.abs(values - steady(times))
    outside = np.nonzero(error > band * amplitude)[0]
    if len(outside) and fitted[outside[-1]]:
        raise MeasureError(f"the output is still {error[outside[-1]] / amplitude * 100:.2f} % off its steady "
                           f"tone in the last period before {end * 1e6:.2f} us")
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return settled - edge, amplitude


def phase_overlaps(time, control, line, vdd, after=0.0):
    """(transitions, those that overlap the integrating phase) of one switch-control node.

    A transition runs from its crossing of one rail's 10 % band to its crossing of the other's,
    and overlaps where the phase line is above half the supply at either crossing or at any
    time step between them.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    edges = sorted([(t, "rise") for t in crossings(time, control, low, falling=False)] +
                   [(t, "rise_end") for t in crossings(time, control, high, falling=False)] +
                   [(t, "fall") for t in crossings(time, control, high, falling=True)] +
                   [(t, "fall_end") for t in crossings(time, control, low, falling=True)])
    transitions = overlaps = 0
    begin = None
    for moment, kind in edges:
        if moment < after:
            continue
        if kind in ("rise", "fall"):
            begin = moment
        elif begin is not None:
            transitions += 1
            inside = (time > begin) & (time < moment)
            levels = np.concatenate([np.interp([begin, moment], time, line), line[inside]])
            if np.any(levels > vdd / 2):
                overlaps += 1
            begin = None
    return transitions, overlaps


def mode_change(path, vdd, edges=MODE_EDGES):
    """Settling after each mode edge and the switch-control edges that fall in an integrating phase."""
    names = ["v(outp)", "v(outn)", "v(xdut.p2)", "v(xdut.xfilter.p2e)", *SWITCH_CONTROLS,
             "v(xdut.p1)"]
    time, columns = read_wrdata(path, sorted(set(names)))
    instants = end_of_p2_times(time, columns["v(xdut.xfilter.p2e)"], columns["v(xdut.p2)"], vdd / 2)
    out = sample(time, columns["v(outp)"] - columns["v(outn)"], instants)
    ends = list(edges[1:]) + [time[-1]]
    (wide_time, wide_amplitude), (narrow_time, narrow_amplitude) = (
        settling_after(instants, out, edge, end) for edge, end in zip(edges, ends))
    transitions = overlaps = 0
    for control, line in SWITCH_CONTROLS.items():
        count, overlapping = phase_overlaps(time, columns[control], columns[line], vdd, after=CONTROLS_UP)
        if count != len(edges):
            raise MeasureError(f"{control} changes {count} times, not once at each of the {len(edges)} mode edges")
        transitions += count
        overlaps += overlapping
    return {"settle_us": max(wide_time, narrow_time) * 1e6, "settle_1m_us": wide_time * 1e6,
            "settle_500k_us": narrow_time * 1e6, "amplitude_1m_mv": wide_amplitude * 1e3,
            "amplitude_500k_mv": narrow_amplitude * 1e3, "switch_changes": transitions,
            "changes_in_integrating_phase": overlaps}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["response", "distortion", "distortion_1m", "startup", "int1_loop",
                                          "mode_change"])
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/BENCH.txt)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.file or os.path.join(folder, f"{args.bench}.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    try:
        if args.bench == "response":
            figures = response(path, vdd)
        elif args.bench == "distortion":
            figures = distortion(path, vdd)
        elif args.bench == "distortion_1m":
            # one period of 400 kHz after 4 us, when the start's transient is 105 dB down
            figures = distortion(path, vdd, tone=400e3, skip=4e-6, count=25)
        elif args.bench == "int1_loop":
            figures = int1_loop(folder)
        elif args.bench == "mode_change":
            figures = mode_change(path, vdd)
        else:
            figures = startup(path, vdd, vref)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
