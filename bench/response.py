"""Response bench: the whole filter on transistors and the ladder model beside it, at one corner.

The model takes its capacitors from the simulated netlist and each OTA's gain, crossover and
slew rate from block runs at the same corner, so the two gains at 500 kHz can be compared.
"""

import sys
import threading
import time

from bench import blocks, decks
from opaleap import measure, model

DECK = decks.ROOT / "bench" / "response.sp"
GAIN_LIMITS = (-3.5, -2.5)
ATTENUATION_MIN = 26.0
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


def transistor_figures(env):
    decks.run("response", decks.deck_text(DECK), env, top=False)
    return measure.response(env["folder"] / "response.txt", env["vdd"])


def meets_rows(ladder):
    gain = ladder.gain_db(500e3)
    return GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1] and -ladder.gain_db(1.5e6) >= ATTENUATION_MIN


def gain_needed(caps, parameters):
    """Least DC gain of all three OTAs (dB) that keeps the gain rows, by bisection in dB."""
    def with_gain(decibels):
        scaled = {"integrators": {name: dict(block, dc_gain=10 ** (decibels / 20))
                                  for name, block in parameters["integrators"].items()}}
        return model.Ladder(caps, scaled)

    low, high = 0.0, 80.0
    if not meets_rows(with_gain(high)):
        raise model.ModelError("the gain rows fail even with 80 dB of OTA gain")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if meets_rows(with_gain(middle)):
            high = middle
        else:
            low = middle
    return high


def crossover_needed(caps, parameters):
    """Least loop crossover of all three OTAs (MHz) that keeps the gain rows, by bisection in log."""
    def with_crossover(megahertz):
        scaled = {"integrators": {name: dict(block, crossover_hz=megahertz * 1e6)
                                  for name, block in parameters["integrators"].items()}}
        return model.Ladder(caps, scaled)

    low, high = 0.1, 1000.0
    if not meets_rows(with_crossover(high)):
        raise model.ModelError("the gain rows fail even with a 1 GHz crossover")
    for _ in range(40):
        middle = (low * high) ** 0.5
        if meets_rows(with_crossover(middle)):
            high = middle
        else:
            low = middle
    return high


def least_gain(caps, parameters):
    """gain_needed and crossover_needed, or None with a note where the capacitors alone miss the gain rows.

    A netlist whose capacitors miss the rows (a planted fault, say) must still print its
    transistor figures, so that the rows read the miss, and only the OTA figure is left out.
    """
    try:
        return gain_needed(caps, parameters), crossover_needed(caps, parameters)
    except model.ModelError as error:
        print(f"response: no least OTA gain or crossover is printed, because {error}", file=sys.stderr)
        return None


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def main():
    try:
        env = decks.environment()
        say(f"ladder capacitors of {env['netlist']}")
        caps = model.Capacitors.from_netlist(env["netlist"], env["header"]).ladder()
        blocks_file = while_saying("block runs of the three OTAs", blocks.run, env, caps)
        parameters = model.read_parameters(blocks_file)
        ladder = model.Ladder(caps, parameters)
        predicted = ladder.gain_db(500e3)
        needed = least_gain(caps, parameters)
        measured = while_saying("response deck, 15 us of the whole filter", transistor_figures, env)
    except (decks.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    say("done")
    print(f"gain_500k_db = {measured['gain_500k_db']:.4f}")
    print(f"atten_1m5_db = {measured['atten_1m5_db']:.4f}")
    print(f"model_gain_500k_db = {predicted:.4f}")
    print(f"model_atten_1m5_db = {-ladder.gain_db(1.5e6):.4f}")
    print(f"gain_error_db = {abs(predicted - measured['gain_500k_db']):.4f}")
    for label, frequency in (("100k", 100e3), ("500k", 500e3), ("1m5", 1.5e6)):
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
