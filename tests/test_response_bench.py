import math

from bench import response
from opaleap import model


def ideal(gain):
    return {"integrators": {name: {"dc_gain": gain, "crossover_hz": math.inf, "slew_v_per_s": math.inf}
                            for name in model.INTEGRATORS}}


def test_least_gain_of_the_synthesised_capacitors():
    needed = response.least_gain(model.ideal_caps(), ideal(1e4))
    assert 20 < needed < 60


def test_capacitors_that_miss_the_rows_leave_only_the_ota_figure_out(capsys):
    # the delayed half of int3's load termination drawn at int1's source-termination size
    caps = model.ideal_caps()
    caps["int3.cdamp_late"] = caps["int1.cdamp_late"]
    assert response.least_gain(caps, ideal(1e4)) is None
    assert "no least OTA gain is printed" in capsys.readouterr().err
