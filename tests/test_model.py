import json
import math
import os
import pathlib

import numpy as np
import pytest

from opaleap import ladder, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ideal_caps():
    return model.ideal_caps()


def uniform(gain, crossover=math.inf, slew=math.inf):
    return {"integrators": {name: {"dc_gain": gain, "crossover_hz": crossover, "slew_v_per_s": slew}
                            for name in model.INTEGRATORS}}


def test_ideal_otas_reproduce_the_ideal_network():
    synthesis = ladder.synthesis()
    network = model.Ladder(ideal_caps())
    for frequency in (10e3, 100e3, 300e3, 500e3, 800e3, 1.5e6, 4e6):
        expected = ladder.gain_db(frequency, synthesis["k"], a1=synthesis["a"][0], a2=synthesis["a"][1])
        assert network.gain_db(frequency) == pytest.approx(expected, abs=1e-9)
    assert abs(network.response(0.0)) == pytest.approx(1.0, rel=1e-9)


def perturbation(caps, gain, frequency):
    """First-order change of V3 from the finite-gain terms, around the ideal network."""
    ideal = model.Ladder(caps)
    matrix, zi = ideal.matrix(frequency)
    states = np.linalg.solve(matrix, ideal.input_vector(zi))
    change = np.zeros((3, 3), dtype=complex)
    for row, name in enumerate(model.INTEGRATORS):
        cint = caps[f"{name}.cint"]
        branches = sum(caps[b] for b, spec in model.BRANCHES.items() if spec[0] == name)
        change[row, row] = (cint + branches) / gain - cint / gain * zi
    return -np.linalg.solve(matrix, change @ states)[2]


@pytest.mark.parametrize("gain", [300.0, 1000.0])
def test_finite_gain_moves_the_500k_gain_by_the_first_order_error(gain):
    caps = ideal_caps()
    ideal = model.Ladder(caps)
    finite = model.Ladder(caps, uniform(gain))
    for frequency in (100e3, 500e3):
        first_order = perturbation(caps, gain, frequency)
        exact = finite.response(frequency) - ideal.response(frequency)
        assert abs(exact - first_order) < 0.1 * abs(first_order)
    reference = ideal.response(100e3) + perturbation(caps, gain, 100e3)
    predicted = 20 * math.log10(abs(ideal.response(500e3) + perturbation(caps, gain, 500e3)) / abs(reference))
    shift = finite.gain_db(500e3) - ideal.gain_db(500e3)
    assert shift < 0
    assert shift == pytest.approx(predicted - ideal.gain_db(500e3), rel=0.1)


def test_finite_gain_error_scales_with_one_over_gain():
    caps = ideal_caps()
    ideal = model.Ladder(caps).gain_db(500e3)
    half = model.Ladder(caps, uniform(1000.0)).gain_db(500e3) - ideal
    full = model.Ladder(caps, uniform(2000.0)).gain_db(500e3) - ideal
    assert half / full == pytest.approx(2.0, rel=0.02)


def test_dc_gain_with_finite_gain_matches_its_closed_form():
    caps = ideal_caps()
    gain = 500.0
    network = model.Ladder(caps, uniform(gain))
    loss = {name: sum(caps[b] for b, spec in model.BRANCHES.items() if spec[0] == name) / gain
            for name in model.INTEGRATORS}
    d1 = caps["int1.cdamp_now"] + caps["int1.cdamp_late"] + loss["int1"]
    d3 = caps["int3.cdamp_now"] + caps["int3.cdamp_late"] + loss["int3"]
    v1_per_v3 = (loss["int2"] * d3 / caps["int3.cv2"] + caps["int2.cv3"]) / caps["int2.cv1"]
    expected = caps["int1.cin"] / (d1 * v1_per_v3 + caps["int1.cfb"] * d3 / caps["int3.cv2"])
    assert network.response(0.0).real == pytest.approx(expected, rel=1e-9)


def test_time_domain_agrees_with_the_response():
    caps = ideal_caps()
    parameters = uniform(1000.0, crossover=30e6, slew=3e8)
    network = model.Ladder(caps, parameters)
    frequency = 500e3
    periods = np.arange(400)
    tone = 1e-3 * np.sin(2 * np.pi * frequency * periods / model.FS)
    output = network.simulate(tone)[-200:]
    measured = np.sqrt(2 * np.mean(output ** 2))
    assert measured == pytest.approx(1e-3 * abs(network.response(frequency)), rel=0.01)


def test_slewing_limits_a_large_step():
    caps = ideal_caps()
    network = model.Ladder(caps, uniform(1000.0, crossover=30e6, slew=1e6))
    assert network.settle("int1", 0.0, 1.0) == pytest.approx(1e6 * model.SETTLE_TIME)
    fast = model.Ladder(caps, uniform(1000.0, crossover=30e6, slew=1e12))
    expected = 1.0 - math.exp(-2 * math.pi * 30e6 * model.SETTLE_TIME)
    assert fast.settle("int1", 0.0, 1.0) == pytest.approx(expected, rel=1e-3)


def test_kt_over_c_of_one_capacitor():
    assert math.sqrt(model.kt_over_c(1e-12, 27.0)) == pytest.approx(64.36e-6, rel=1e-3)
    assert model.kt_over_c(2e-12, 27.0) == pytest.approx(model.kt_over_c(1e-12, 27.0) / 2)


def test_white_noise_aliases_by_its_bandwidth_over_half_the_clock():
    # a single-pole spectrum of 20 nV/rtHz with a 30 MHz corner holds pi/2 * 30 MHz of bandwidth,
    # so after sampling its density in 0 to 5 MHz is pi/2 * 30 / 5 = 9.42 times its own
    frequency = np.geomspace(1e3, 1e11, 4000)
    floor, corner = (20e-9) ** 2, 30e6
    density = floor / (1 + (frequency / corner) ** 2)
    sampled = model.alias(frequency, density, model.band_grid())
    assert np.all(sampled / floor == pytest.approx(math.pi / 2 * corner / 5e6, rel=0.02))


def test_a_spectrum_below_half_the_clock_stays_where_it_is():
    frequency = np.geomspace(1e3, 1e10, 2000)
    density = np.where(frequency < 1e6, 1e-16, 0.0)
    grid = np.array([10e3, 300e3])
    assert model.alias(frequency, density, grid) == pytest.approx([1e-16, 1e-16], rel=0.01)


SPECTRUM = np.geomspace(1e3, 10e9, 141)


def spectra(integrating=None, holding=None, flicker=None, gate=None, network=None):
    """Noise of every OTA in both phases: density, flicker, gate and network parts (V2/Hz at the output)."""
    zero = np.zeros_like(SPECTRUM)
    parts = {"integrating": integrating, "holding": holding}
    block = {}
    for role in ("integrating", "holding"):
        density = zero if parts[role] is None else parts[role]
        block[role] = {"frequency": SPECTRUM, "density": density,
                       "flicker": zero if flicker is None or role == "holding" and holding is None else flicker,
                       "gate": zero if gate is None or role == "holding" else gate,
                       "network": zero if network is None or parts[role] is None else network}
    return block


def ota_only(caps, name, block):
    parameters = uniform(math.inf)
    for other in model.INTEGRATORS:
        parameters["integrators"][other]["noise"] = block if other == name else spectra()
    return model.noise(model.Ladder(caps), parameters, 27.0)


def noise_gain(caps, name):
    now, others = model.own_branches(caps, name)
    return (caps[f"{name}.cint"] + now + caps[f"{name}.parasitic"] + others) / (caps[f"{name}.cint"] + now)


@pytest.mark.parametrize("name", model.INTEGRATORS)
def test_flicker_refers_to_the_input_as_an_offset_does(name):
    # R10: a slow error of the summing node moves the state once, as offset() has it, whatever
    # the phase in which the branches read the output
    caps = ideal_caps()
    caps[f"{name}.parasitic"] = 0.3e-12
    gain = noise_gain(caps, name)
    flicker = np.where(SPECTRUM < 5e6, 1e-11 / SPECTRUM * gain ** 2, 0.0)
    block = spectra(integrating=flicker, flicker=flicker)
    block["holding"].update(density=flicker / gain ** 2, flicker=flicker / gain ** 2)
    result = ota_only(caps, name, block)
    grid, density = result["density"]
    offsets = [0.0, 0.0, 0.0]
    offsets[model.INTEGRATORS.index(name)] = 1.0
    _output, per_volt = model.offset(model.Ladder(caps), offsets)
    expected = 1e-11 / grid[0] * per_volt ** 2
    assert density[0] == pytest.approx(expected, rel=0.01)
    assert result["ota_white"] == pytest.approx(0.0, abs=1e-12)


def test_damping_branch_in_the_integrating_phase_keeps_no_noise_charge():
    # R11: in p2 cdamp_now lies between the output and the summing node, in parallel with Cint.
    # By hand, with Cp = 0, e at the summing node leaves the charge e (cin + cfb + cdamp_late) on
    # the state, and the output shows e (Ctotal / (cint + cdamp_now)).
    caps = ideal_caps()
    white = np.full_like(SPECTRUM, 1e-17)
    result = ota_only(caps, "int1", spectra(integrating=white))
    by_hand = (caps["int1.cint"] + caps["int1.cdamp_now"]) / (
        caps["int1.cint"] + caps["int1.cin"] + caps["int1.cfb"] + caps["int1.cdamp_now"] + caps["int1.cdamp_late"])
    charge = caps["int1.cin"] + caps["int1.cfb"] + caps["int1.cdamp_late"]
    network = model.Ladder(caps)
    grid, density = result["density"]
    sampled = model.alias(SPECTRUM, white, grid[:1])[0]
    gain = abs(network.states(grid[0], lambda zi: model.unit(0))[2])
    expected = sampled * by_hand ** 2 * charge ** 2 * gain ** 2 / abs(network.response(grid[0])) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-3)


def test_output_load_samples_its_own_kt_over_c():
    # R12: the 2 pF load, both sides, read at the end of p2
    caps = ideal_caps()
    result = ota_only(caps, "int1", spectra())
    network = model.Ladder(caps)
    grid = model.band_grid()
    signal = np.array([abs(network.response(f)) for f in grid])
    density = 2 * model.BOLTZMANN * 300.15 / 2e-12 / 5e6 / signal ** 2
    assert result["load"] == pytest.approx(math.sqrt(np.trapezoid(density, grid)), rel=1e-6)
    assert result["load"] == pytest.approx(21.8e-6, rel=0.03)


def test_int3_holds_without_the_load_that_the_benches_reset():
    # R13: every bench resets the 2 pF load in p1, so int3's holding-phase deck has none
    from bench import blocks, inplace
    holding = inplace.deck("int3", "p1", load=False)
    integrating = inplace.deck("int3", "p2", load=True)
    assert "clp" not in holding and "clp lp 0 2p" in integrating
    # the load's kT/C is the model's own term, so its resistors make no noise in the deck
    assert "rlp outp lp 100 noisy=0" in integrating and "rln outn ln 100 noisy=0" in integrating
    assert blocks.noise_deck("int3", "p1", "xdut.xota.cmc")[0].count("clp") == 0
    assert blocks.noise_deck("int3", "p2", "xdut.xota.cmc")[0].count("clp lp 0 2p") == 1
    with pytest.raises(ValueError, match="drives no sampling load"):
        inplace.deck("int1", "p2", control="xdut.xota.cmc", load=True)


def test_summing_node_current_is_charge_and_not_voltage():
    # R14: gate tunnelling shot noise into the summing node, 1/f^2 at the output through
    # Cint + Cnow, adds only its charge over a period
    caps = ideal_caps()
    current = 1e-28
    feedback = caps["int1.cint"] + caps["int1.cdamp_now"]
    gate = current / (2 * np.pi * SPECTRUM * feedback) ** 2
    result = ota_only(caps, "int1", spectra(integrating=gate, gate=gate))
    network = model.Ladder(caps)
    grid = model.band_grid()
    output = np.array([abs(network.states(f, lambda zi: model.unit(0))[2] / network.response(f)) ** 2 for f in grid])
    expected = math.sqrt(np.trapezoid(current * model.PERIOD / 2 / 5e6 * output, grid))
    assert result["gate"] == pytest.approx(expected, rel=0.02)
    assert result["ota_flicker"] == 0.0 and result["ota_white"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", model.INTEGRATORS)
def test_network_noise_is_left_to_the_kt_over_c(name):
    # R17: the branch switches' channel noise in the in-place spectra is the branches' kT/C,
    # which the model counts, so only the OTA's share enters as OTA noise
    caps = ideal_caps()
    white = np.where(SPECTRUM < 100e6, 1e-17, 0.0)
    switches = np.where(SPECTRUM < 100e6, 0.4e-17, 0.0)
    alone = ota_only(caps, name, spectra(integrating=white, holding=white))
    both = ota_only(caps, name, spectra(integrating=white + switches, holding=white + switches, network=switches))
    assert both["ota_white"] == pytest.approx(alone["ota_white"], rel=1e-9)
    assert both["total"] == pytest.approx(alone["total"], rel=1e-9)
    assert both["ktc"] == pytest.approx(alone["ktc"], rel=1e-12)
    unsplit = ota_only(caps, name, spectra(integrating=white + switches, holding=white + switches))
    assert unsplit["ota_white"] == pytest.approx(alone["ota_white"] * math.sqrt(1.4), rel=1e-6)


def test_spectrum_without_its_network_part_fails(tmp_path):
    block = spectra(integrating=np.full_like(SPECTRUM, 1e-17))
    for role in block.values():
        del role["network"]
    with pytest.raises(model.ModelError, match="has no network"):
        ota_only(ideal_caps(), "int2", block)
    path = tmp_path / "blocks.json"
    data = uniform(1000.0, crossover=30e6, slew=3e8)
    for name in model.INTEGRATORS:
        data["integrators"][name]["noise"] = {role: {key: np.asarray(value).tolist() for key, value in spectrum.items()}
                                              for role, spectrum in block.items()}
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="has no network spectrum"):
        model.read_parameters(path)


def test_capacitors_come_from_the_netlist():
    capacitors = model.Capacitors.from_netlist(ROOT / "ip")
    caps = capacitors.ladder()
    kit = capacitors.kit
    side = 84.80
    expected = kit["area"] * side * side + kit["perimeter"] * 4 * side
    assert caps["int2.cint"] == pytest.approx(expected, rel=1e-9)
    assert caps["int2.cint"] == pytest.approx(10.8e-12, rel=0.01)
    assert caps["int3.parasitic"] == pytest.approx(48e-15 * kit["parasitic"], rel=1e-9, abs=0)


def test_corner_section_scales_the_capacitors(tmp_path):
    capacitors = model.Capacitors.from_netlist(ROOT / "ip")
    root = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {root}/cornerCAP.lib cap_wcs\n")
    slow = model.Capacitors.from_netlist(ROOT / "ip", header)
    assert slow.kit["area"] == pytest.approx(1.1 * capacitors.kit["area"], rel=1e-9)
    header.write_text(".lib nokit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(model.ModelError, match="no cornerCAP.lib section"):
        model.Capacitors.from_netlist(ROOT / "ip", header)


def test_mismatch_draws_are_fixed_by_the_seed():
    capacitors = model.Capacitors.from_netlist(ROOT / "ip")
    first = capacitors.ladder(capacitors.mismatch(3))
    again = capacitors.ladder(capacitors.mismatch(3))
    other = capacitors.ladder(capacitors.mismatch(4))
    assert first == again
    assert first != other
    # one sigma of a 84.80 um square is 1 % / 84.80
    spread = [capacitors.ladder(capacitors.mismatch(seed))["int2.cint"] for seed in range(200)]
    assert np.std(spread) / np.mean(spread) == pytest.approx(0.01 / 84.80 / math.sqrt(2), rel=0.2)


def test_trim_transfer_steps_one_lsb_a_code():
    capacitors = model.Capacitors.from_netlist(ROOT / "ip")
    network = model.Ladder(capacitors.ladder())
    codes, outputs = model.trim_transfer(network, model.trim_dac(capacitors), 0.6)
    steps = np.diff(outputs)
    assert np.all(steps > 0)
    lsb = (outputs[-1] - outputs[0]) / 63
    assert 0.9e-3 < lsb < 1.1e-3
    assert outputs[31] < 0 < outputs[32]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.read_parameters(tmp_path / "absent.json")


def test_garbled_parameter_files_fail(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{ not json")
    with pytest.raises(model.ModelError, match="not a parameter file"):
        model.read_parameters(path)
    good = uniform(1000.0, crossover=30e6, slew=3e8)
    for name, key, value in (("int2", "dc_gain", -5.0), ("int3", "crossover_hz", "fast"),
                             ("int1", "slew_v_per_s", None)):
        broken = json.loads(json.dumps(good))
        broken["integrators"][name][key] = value
        path.write_text(json.dumps(broken))
        with pytest.raises(model.ModelError, match=f"{name}.{key}"):
            model.read_parameters(path)
    del good["integrators"]["int3"]
    path.write_text(json.dumps(good))
    with pytest.raises(model.ModelError, match="no parameters for int3"):
        model.read_parameters(path)


def test_garbled_noise_spectrum_fails(tmp_path):
    path = tmp_path / "blocks.json"
    data = uniform(1000.0, crossover=30e6, slew=3e8)
    data["integrators"]["int1"]["noise"] = {"integrating": {"frequency": [1, 2, 3], "density": [1, 1]}}
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="not a spectrum"):
        model.read_parameters(path)


def test_netlist_without_an_integrator_fails():
    with pytest.raises(model.ModelError, match="no subcircuit int1"):
        model.Capacitors.from_netlist(CASES / "model_no_int1.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no netlist"):
        model.Capacitors.from_netlist(tmp_path / "absent.spice")


def test_offset_of_the_first_ota_refers_to_the_input_by_its_branches():
    caps = ideal_caps()
    network = model.Ladder(caps)
    branches = sum(caps[b] for b, spec in model.BRANCHES.items() if spec[0] == "int1")
    output, referred = model.offset(network, (1e-3, 0.0, 0.0))
    assert referred == pytest.approx(1e-3 * branches / caps["int1.cin"], rel=1e-9)
    assert output == pytest.approx(referred * abs(network.response(0.0)), rel=1e-9)


def test_switch_charge_adds_like_an_input_charge():
    caps = ideal_caps()
    network = model.Ladder(caps)
    charge = 2e-15
    _output, referred = model.offset(network, (0.0, 0.0, 0.0), (charge, 0.0, 0.0))
    assert referred == pytest.approx(charge / caps["int1.cin"], rel=1e-9)
    later = model.offset(network, (0.0, 0.0, 0.0), (0.0, 0.0, charge))[1]
    assert abs(later) != pytest.approx(abs(referred), rel=0.01)


def test_the_netlist_gives_both_modes():
    capacitors = model.Capacitors.from_netlist(ROOT / "ip")
    narrow, wide = capacitors.ladder(), capacitors.ladder(mode="1m")
    assert wide["int1.cint"] == narrow["int1.cint"]
    assert wide["int2.cint"] / narrow["int2.cint"] == pytest.approx(66 / 175, rel=2e-3)
    assert wide["int3.cint"] / narrow["int3.cint"] == pytest.approx(64 / 109, rel=2e-3)
    assert {k: v for k, v in wide.items() if not k.endswith("cint")} == \
        {k: v for k, v in narrow.items() if not k.endswith("cint")}


def test_an_unknown_mode_fails():
    with pytest.raises(model.ModelError, match="no mode"):
        model.Capacitors.from_netlist(ROOT / "ip").ladder(mode="2m")
