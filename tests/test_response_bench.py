import math

from bench import response
from opaleap import model


def ideal(gain):
    return {"integrators": {name: {"dc_gain": gain, "crossover_hz": math.inf, "slew_v_per_s": math.inf}
                            for name in model.INTEGRATORS}}


def test_least_gain_of_the_synthesised_capacitors():
    gain, crossover = response.least_gain(model.ideal_caps(), ideal(1e4), response.MODES["500k"])
    assert 20 < gain < 60
    assert 1 < crossover < 40


def test_least_crossover_settles_the_phase_to_a_few_percent():
    # the frequency-domain model takes settling as exp(-2 pi fu t) over the 44 ns phase
    _, crossover = response.least_gain(model.ideal_caps(), ideal(1e4), response.MODES["500k"])
    error = math.exp(-2 * math.pi * crossover * 1e6 * model.SETTLE_TIME)
    assert 0.001 < error < 0.1


def test_capacitors_that_miss_the_rows_leave_only_the_ota_figure_out(capsys):
    # the delayed half of int3's load termination drawn at int1's source-termination size
    caps = model.ideal_caps()
    caps["int3.cdamp_late"] = caps["int1.cdamp_late"]
    assert response.least_gain(caps, ideal(1e4), response.MODES["500k"]) is None
    assert "no least OTA gain or crossover is printed" in capsys.readouterr().err


def test_the_1m_mode_meets_its_rows_with_the_same_otas():
    gain, crossover = response.least_gain(model.ideal_caps("1m"), ideal(1e4), response.MODES["1m"])
    assert 20 < gain < 60
    assert 1 < crossover < 40


def test_the_1m_mode_keeps_int1_and_cuts_int2_and_int3():
    narrow, wide = model.ideal_caps(), model.ideal_caps("1m")
    assert wide["int1.cint"] == narrow["int1.cint"]
    assert math.isclose(wide["int2.cint"] / narrow["int2.cint"], 66 / 175)
    assert math.isclose(wide["int3.cint"] / narrow["int3.cint"], 64 / 109)
    assert {key for key in wide if key.endswith("cint")} == {"int1.cint", "int2.cint", "int3.cint"}
