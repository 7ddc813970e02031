"""Response bench: the whole filter on transistors and the ladder model beside it, at one corner.

The model takes its capacitors from the simulated netlist and each OTA's gain, crossover and
slew rate from block runs at the same corner, so the two gains at the cutoff can be compared.
--mode 1m runs the 1 MHz mode, with int2's and int3's added capacitors cut out in the deck, the
block runs and the model alike.
"""

import argparse
import sys
import threading
import time

from bench import blocks, decks
from opaleap import measure, model

GAIN_LIMITS = (-3.5, -2.5)
ATTENUATION_MIN = 26.0


class Mode:
    """Deck, tones and figure names of one channel mode; the tones are reference, cutoff, stop."""

    def __init__(self, name, deck, tones, labels, figures, measure_function, seconds):
        self.name, self.deck, self.tones, self.labels = name, decks.ROOT / "bench" / deck, tones, labels
        self.gain, self.attenuation = figures
        self.measure, self.seconds = measure_function, seconds

    def gain_db(self, ladder):
        return ladder.gain_db(self.tones[1], reference=self.tones[0])

    def attenuation_db(self, ladder):
        return -ladder.gain_db(self.tones[2], reference=self.tones[0])


MODES = {
    "500k": Mode("500k", "response.sp", (100e3, 500e3, 1.5e6), ("100k", "500k", "1m5"),
                 ("gain_500k_db", "atten_1m5_db"), measure.response, 15),
    "1m": Mode("1m", "response_1m.sp", (200e3, 1e6, 3e6), ("200k", "1m", "3m"),
               ("gain_1m_db", "atten_3m_db"), measure.response_1m, 8),
}
# a line a minute keeps a terminal that follows the log from looking stalled
PULSE = 60.0
START = time.monotonic()


def say(text):
    print(f"response: {text} ({time.monotonic() - START:.0f} s)", file=sys.stderr, flush=True)


def while_saying(label, work, *args):
    """work(*args), with a line on stderr every PULSE seconds until it returns."""
    done = threading.Event()

    def pulse():
        while not done.wait(PULSE):
            say(f"{label} still running")

    say(label)
    beat = threading.Thread(target=pulse, daemon=True)
    beat.start()
    try:
        return work(*args)
    finally:
        done.set()
        beat.join()


def transistor_figures(env, mode):
    decks.run(mode.deck.stem, decks.deck_text(mode.deck), env, top=False)
    return mode.measure(env["folder"] / f"{mode.deck.stem}.txt", env["vdd"])


def meets_rows(ladder, mode):
    gain = mode.gain_db(ladder)
    return GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1] and mode.attenuation_db(ladder) >= ATTENUATION_MIN


def gain_needed(caps, parameters, mode):
    """Least DC gain of all three OTAs (dB) that keeps the gain rows, by bisection in dB."""
    def with_gain(decibels):
        scaled = {"integrators": {name: dict(block, dc_gain=10 ** (decibels / 20))
                                  for name, block in parameters["integrators"].items()}}
        return model.Ladder(caps, scaled)

    low, high = 0.0, 80.0
    if not meets_rows(with_gain(high), mode):
        raise model.ModelError("the gain rows fail even with 80 dB of OTA gain")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if meets_rows(with_gain(middle), mode):
            high = middle
        else:
            low = middle
    return high


def crossover_needed(caps, parameters, mode):
    """Least loop crossover of all three OTAs (MHz) that keeps the gain rows, by bisection in log."""
    def with_crossover(megahertz):
        scaled = {"integrators": {name: dict(block, crossover_hz=megahertz * 1e6)
                                  for name, block in parameters["integrators"].items()}}
        return model.Ladder(caps, scaled)

    low, high = 0.1, 1000.0
    if not meets_rows(with_crossover(high), mode):
        raise model.ModelError("the gain rows fail even with a 1 GHz crossover")
    for _ in range(40):
        middle = (low * high) ** 0.5
        if meets_rows(with_crossover(middle), mode):
            high = middle
        else:
            low = middle
    return high


def least_gain(caps, parameters, mode):
    """gain_needed and crossover_needed, or None with a note where the capacitors alone miss the gain rows.

    A netlist whose capacitors miss the rows (a planted fault, say) must still print its
    transistor figures, so that the rows read the miss, and only the OTA figure is left out.
    """
    try:
        return gain_needed(caps, parameters, mode), crossover_needed(caps, parameters, mode)
    except model.ModelError as error:
        print(f"response: no least OTA gain or crossover is printed, because {error}", file=sys.stderr)
        return None


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--mode", choices=sorted(MODES), default="500k")
    mode = MODES[parser.parse_args(argv).mode]
    wide = mode.name == "1m"
    try:
        env = decks.environment()
        say(f"ladder capacitors of {env['netlist']}, {mode.name} mode")
        caps = model.Capacitors.from_netlist(env["netlist"], env["header"]).ladder(mode=mode.name)
        blocks_file = while_saying("block runs of the three OTAs", blocks.run, env, caps, False, wide)
        parameters = model.read_parameters(blocks_file)
        ladder = model.Ladder(caps, parameters)
        predicted = mode.gain_db(ladder)
        needed = least_gain(caps, parameters, mode)
        measured = while_saying(f"response deck, {mode.seconds} us of the whole filter", transistor_figures,
                                env, mode)
    except (decks.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    say("done")
    cutoff, stop = mode.labels[1], mode.labels[2]
    suffix = "" if mode.name == "500k" else f"_{mode.name}"
    print(f"{mode.gain} = {measured[mode.gain]:.4f}")
    print(f"{mode.attenuation} = {measured[mode.attenuation]:.4f}")
    print(f"model_gain_{cutoff}_db = {predicted:.4f}")
    print(f"model_atten_{stop}_db = {mode.attenuation_db(ladder):.4f}")
    print(f"gain_error{suffix}_db = {abs(predicted - measured[mode.gain]):.4f}")
    for label, frequency in zip(mode.labels, mode.tones):
        print(f"phase_{label}_deg = {measured[f'phase_{label}_deg']:.3f}")
        print(f"model_phase_{label}_deg = {wrapped(ladder.phase_deg(frequency)):.3f}")
    if needed is not None:
        print(f"ota_gain_needed_db = {needed[0]:.2f}")
        print(f"ota_crossover_needed_mhz = {needed[1]:.2f}")
    for name in model.INTEGRATORS:
        block = parameters["integrators"][name]
        print(f"{name}_ota_gain_db = {measure.db(block['dc_gain']):.2f}")
        print(f"{name}_crossover_mhz = {block['crossover_hz'] / 1e6:.3f}")
        print(f"{name}_slew_v_per_us = {block['slew_v_per_s'] / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
