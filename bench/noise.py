"""Noise bench: input-referred noise over 1 kHz to 500 kHz, estimated by the ladder model.

The 1 MHz mode's estimate over 1 kHz to 1 MHz follows, from block runs with int2's and int3's
added capacitors cut out; it is recorded, and no row judges it.

ngspice has no periodic noise analysis, so the figure is an estimate. Each OTA's .noise is
taken in place in both phases (bench.blocks) and every switched capacitor adds kT/C in both
phases, with its capacitance read from the simulated netlist; the 2 pF load adds its own at the
end of p2. The switch and capacitor network's own sources are taken out of the OTAs' spectra,
because that kT/C already counts them. The model aliases each sampled source into 0 to fs/2,
and only then takes the band's share. The parts are printed so that each is seen against its
budget.
"""

import os
import sys

from bench import blocks, decks
from opaleap import measure, model


def main():
    try:
        env = decks.environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        capacitors = model.Capacitors.from_netlist(env["netlist"], env["header"])
        caps = capacitors.ladder()
        parameters = model.read_parameters(blocks.run(env, caps, noise=True))
        ladder = model.Ladder(caps, parameters)
        dac = capacitors.touching("trimdac", "mainp")
        result = model.noise(ladder, parameters, temperature, dac_capacitance=dac)
        wide_caps = capacitors.ladder(mode="1m")
        # int1 has no mode switches, so its block runs serve both modes
        wide_parameters = model.read_parameters(
            blocks.run(env, wide_caps, noise=True, wide=True, known={"int1": parameters["integrators"]["int1"]}))
        wide = model.noise(model.Ladder(wide_caps, wide_parameters), wide_parameters, temperature,
                           dac_capacitance=dac, band=model.BAND_1M)
    except KeyError as error:
        print(f"noise: {error} is not set", file=sys.stderr)
        return 1
    except (decks.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"input_noise_uvrms = {result['total'] * 1e6:.2f}")
    for part in ("ktc", "load", "ota_white", "ota_flicker", "gate"):
        print(f"{part}_uvrms = {result[part] * 1e6:.2f}")
    for name, value in result["integrators"].items():
        print(f"{name}_uvrms = {value * 1e6:.2f}")
    print(f"input_noise_1m_uvrms = {wide['total'] * 1e6:.2f}")
    for part in ("ktc", "load", "ota_white", "ota_flicker", "gate"):
        print(f"{part}_1m_uvrms = {wide[part] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
