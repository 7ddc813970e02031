"""Agreement bench: the ladder model against the transistors on the gain at 500 kHz.

The model takes its capacitors from the simulated netlist and each OTA's gain, crossover
and slew rate from block runs at the same corner. The transistor figure comes from the
response testbench's own deck, run here again, because testbenches share no results. The
bench also prints the least OTA gain with which the model keeps the gain rows at this corner.
"""

import pathlib
import sys

from bench import blocks, decks
from opaleap import measure, model

RESPONSE = pathlib.Path(__file__).resolve().parent / "response.sp"
GAIN_LIMITS = (-3.5, -2.5)
ATTENUATION_MIN = 26.0


def transistor_gain(env):
    """Gain at 500 kHz relative to 100 kHz from the response deck, run in this folder."""
    lines = RESPONSE.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith((".include", ".end"))
                     or line.lower().startswith(".endc")) + "\n"
    decks.run("response", body, env)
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


def main():
    try:
        env = decks.environment()
        capacitors = model.Capacitors.from_netlist(env["netlist"], env["header"])
        caps = capacitors.ladder()
        parameters = model.read_parameters(blocks.run(env, caps))
        ladder = model.Ladder(caps, parameters)
        predicted = ladder.gain_db(500e3)
        needed = gain_needed(caps, parameters)
        measured = transistor_gain(env)
    except (decks.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"model_gain_500k_db = {predicted:.4f}")
    print(f"model_atten_1m5_db = {-ladder.gain_db(1.5e6):.4f}")
    print(f"transistor_gain_500k_db = {measured['gain_500k_db']:.4f}")
    print(f"transistor_atten_1m5_db = {measured['atten_1m5_db']:.4f}")
    print(f"gain_error_db = {abs(predicted - measured['gain_500k_db']):.4f}")
    print(f"ota_gain_needed_db = {needed:.2f}")
    for name in model.INTEGRATORS:
        block = parameters["integrators"][name]
        print(f"{name}_ota_gain_db = {measure.db(block['dc_gain']):.2f}")
        print(f"{name}_crossover_mhz = {block['crossover_hz'] / 1e6:.3f}")
        print(f"{name}_slew_v_per_us = {block['slew_v_per_s'] / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
