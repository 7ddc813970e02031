import math

from bench import response
from opaleap import model


def ideal(gain):
    return {"integrators": {name: {"dc_gain": gain, "crossover_hz": math.inf, "slew_v_per_s": math.inf}
                            for name in model.INTEGRATORS}}


def test_least_gain_of_the_synthesised_capacitors():
    gain, crossover = response.least_gain(model.ideal_caps(), ideal(1e4))
    assert 20 < gain < 60
    assert 1 < crossover < 40


def test_least_crossover_settles_the_phase_to_a_few_percent():
    # the frequency-domain model takes settling as exp(-2 pi fu t) over the 44 ns phase
    _, crossover = response.least_gain(model.ideal_caps(), ideal(1e4))
    error = math.exp(-2 * math.pi * crossover * 1e6 * model.SETTLE_TIME)
    assert 0.001 < error < 0.1


def test_capacitors_that_miss_the_rows_leave_only_the_ota_figure_out(capsys):
    # the delayed half of int3's load termination drawn at int1's source-termination size
    caps = model.ideal_caps()
    caps["int3.cdamp_late"] = caps["int1.cdamp_late"]
    assert response.least_gain(caps, ideal(1e4)) is None
    assert "no least OTA gain or crossover is printed" in capsys.readouterr().err
