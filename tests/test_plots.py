import importlib.util
import math
import os
import pathlib
import re
import shutil
import struct

import numpy as np
import pytest

from opaleap import model

ROOT = pathlib.Path(__file__).parent.parent
FIXTURES = ROOT / "tests" / "cases" / "plots"
PNG = b"\x89PNG\r\n\x1a\n"
# process, capacitor section, temperature and supply of each corner
CORNERS = {"tt": ("tt", "cap_typ", 27, 1.2), "slow_cold": ("ss", "cap_wcs", -20, 1.08),
           "fast_hot": ("ff", "cap_bcs", 85, 1.32)}

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def printed(path):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def fake_noise(ladder, parameters, temperature_c, dac_capacitance=0.0):
    """Densities of the noise interface whose totals are the fixture's printed figures."""
    corner = next(name for name, settings in CORNERS.items() if settings[2] == temperature_c)
    figures = printed(FIXTURES / f"noise_{corner}" / "command.log")
    grid = np.geomspace(1e3, 500e3, 400)
    shapes = {"ktc": np.ones_like(grid), "ota_white": np.ones_like(grid) * (1 + (grid / 300e3) ** 2),
              "ota_flicker": 1e3 / grid}
    result, parts = {}, {}
    for key, shape in shapes.items():
        result[key] = figures[f"{key}_uvrms"] * 1e-6
        parts[key] = shape * result[key] ** 2 / np.trapezoid(shape, grid)
    result["total"] = figures["input_noise_uvrms"] * 1e-6
    result["density"] = (grid, sum(parts.values()))
    result["parts"] = parts
    return result


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """The fixture runs laid out as signoff leaves them, with the kit's header and the
    project's schematic cells added."""
    folder = tmp_path / "runs"
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    cells = "".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in ("int1", "int2", "int3", "trimdac"))
    for corner, (process, capacitors, temperature, vdd) in CORNERS.items():
        for bench in ("response", "noise"):
            place = folder / f"{bench}_{corner}" / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(FIXTURES / f"{bench}_{corner}" / "command.log", place)
            shutil.copy(FIXTURES / "blocks.json", place)
            (place / "header.spice").write_text(
                f"* {corner}\n.lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerCAP.lib {capacitors}\n"
                f".temp {temperature}\n.param vdd={vdd}\n.param vref=0.6\n")
            (place / "cells.spice").write_text(cells)

        # the model figures follow the model of the work tree, so a change to its equations
        # leaves this test alone
        run = plots.Run(folder / f"response_{corner}", "response", corner)
        _, _, ladder = run.ladder()
        text = run.log.read_text()
        text = re.sub(r"^model_gain_500k_db = .*$", f"model_gain_500k_db = {ladder.gain_db(500e3):.4f}", text,
                      flags=re.M)
        text = re.sub(r"^model_atten_1m5_db = .*$", f"model_atten_1m5_db = {-ladder.gain_db(1.5e6):.4f}", text,
                      flags=re.M)
        text = re.sub(r"^model_phase_500k_deg = .*$", f"model_phase_500k_deg = {ladder.phase_deg(500e3):.3f}", text,
                      flags=re.M)
        run.log.write_text(text)
        place = folder / f"response1m_{corner}" / "spec" / "response_1m" / corner
        place.mkdir(parents=True)
        shutil.copy(FIXTURES / f"response_1m_{corner}" / "command.log", place)
        shutil.copy(FIXTURES / "blocks_1m.json", place)
        shutil.copy(folder / f"response_{corner}" / "spec" / "response" / corner / "header.spice", place)
        (place / "cells.spice").write_text(cells)
        wide = plots.Run(folder / f"response1m_{corner}", "response_1m", corner)
        _, _, ladder = wide.ladder("1m")
        wide.log.write_text(re.sub(r"^model_gain_1m_db = .*$",
                                   f"model_gain_1m_db = {ladder.gain_db(1e6, reference=200e3):.4f}",
                                   wide.log.read_text(), flags=re.M))
    monkeypatch.setattr(model, "noise", fake_noise)
    return folder


def draw(runs, tmp_path, *options):
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    return plots.main([str(runs), "--out", str(out), *options]), out


def test_plots_are_small_pngs_with_their_footers(runs, tmp_path, capsys):
    status, out = draw(runs, tmp_path)
    assert status == 0, capsys.readouterr().err
    for name, width_range in (("response.png", (700, 800)), ("phase.png", (700, 800)), ("trim.png", (600, 700)),
                              ("noise.png", (900, 1000)), ("modes.png", (700, 800))):
        data = (out / name).read_bytes()
        assert data.startswith(PNG)
        width, height = struct.unpack(">II", data[16:24])
        assert width_range[0] <= width <= width_range[1], name
        assert 380 <= height <= 600, name
        assert 5_000 < len(data) < 100_000, name
        assert b"every block schematic" in data
        assert b"model.py" in data
    assert b"bench response" in (out / "response.png").read_bytes()
    assert b"bench response" in (out / "phase.png").read_bytes()
    assert b"bench noise" in (out / "noise.png").read_bytes()
    assert b"bench response_1m" in (out / "modes.png").read_bytes()
    assert str(runs / "response_tt").encode() in (out / "trim.png").read_bytes()


def test_response_option_names_the_runs(runs, tmp_path, capsys):
    for corner in CORNERS:
        (runs / f"response_{corner}").rename(runs / f"other_{corner}")
    status, _ = draw(runs, tmp_path, "--response", str(runs / "other_{corner}"))
    assert status == 0, capsys.readouterr().err


@pytest.mark.parametrize("run, bench, figure", [
    ("response_slow_cold", "response", "atten_1m5_db"),
    ("response_fast_hot", "response", "phase_1m5_deg"),
    ("response_tt", "response", "gain_error_db"),
    ("noise_fast_hot", "noise", "ota_flicker_uvrms"),
])
def test_run_missing_a_figure_stops(runs, tmp_path, capsys, run, bench, figure):
    corner = run.split("_", 1)[1]
    log = runs / run / "spec" / bench / corner / "command.log"
    log.write_text(re.sub(rf"^{figure} = .*\n", "", log.read_text(), flags=re.M))
    status, out = draw(runs, tmp_path)
    err = capsys.readouterr().err
    assert status == 1
    assert f"run {runs / run} ({bench} at {corner}) printed no {figure}" in err
    assert not list(out.iterdir())


def test_missing_run_stops(runs, tmp_path, capsys):
    shutil.rmtree(runs / "noise_tt")
    status, out = draw(runs, tmp_path)
    assert status == 1
    assert "no run of bench noise at corner tt" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_run_that_disagrees_with_the_model_stops(runs, tmp_path, capsys):
    log = runs / "response_fast_hot" / "spec" / "response" / "fast_hot" / "command.log"
    figure = printed(log)["model_gain_500k_db"]
    log.write_text(re.sub(r"^model_gain_500k_db = .*$", f"model_gain_500k_db = {figure + 0.05:.4f}",
                          log.read_text(), flags=re.M))
    status, out = draw(runs, tmp_path)
    err = capsys.readouterr().err
    assert status == 1
    assert f"run {runs / 'response_fast_hot'} (response at fast_hot) printed model_gain_500k_db" in err
    assert not list(out.iterdir())


def test_noise_figure_that_disagrees_with_the_model_stops(runs, tmp_path, capsys, monkeypatch):
    def louder(*args, **kwargs):
        result = fake_noise(*args, **kwargs)
        result["ota_flicker"] *= 1.02
        result["total"] = math.sqrt(sum(result[key] ** 2 for key in ("ktc", "ota_white", "ota_flicker")))
        return result

    monkeypatch.setattr(model, "noise", louder)
    status, _ = draw(runs, tmp_path)
    assert status == 1
    assert "(noise at tt) printed ota_flicker_uvrms = 69.3, and opaleap/model.py gives 70.69" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["ota_white", "parts"])
def test_noise_model_without_the_parts_stops(runs, tmp_path, capsys, monkeypatch, missing):
    def older(*args, **kwargs):
        result = fake_noise(*args, **kwargs)
        del result[missing]
        return result

    monkeypatch.setattr(model, "noise", older)
    status, out = draw(runs, tmp_path)
    assert status == 1
    assert f"opaleap.model.noise() returns no '{missing}'" in capsys.readouterr().err
    assert not list(out.iterdir())
