import math
import re

import numpy as np
import pytest

from bench import trim as trim_bench
from bench import decks
from opaleap import measure, trim


def test_end_code_figures_known_answer():
    lsb, offset = 0.976e-3, 4.2e-3
    level = {c: offset + (c - 31.5) * lsb for c in (0, 63, 31)}
    level[32] = level[31] + 1.1 * lsb
    figures = trim_bench.end_code_figures(level[0], level[63], level[31], level[32])
    assert figures["lsb"] == pytest.approx(lsb, rel=1e-9)
    assert figures["untrimmed"] == pytest.approx(offset, rel=1e-9)
    assert figures["range"] == pytest.approx(31.5 * lsb, rel=1e-9)
    assert figures["headroom"] == pytest.approx(31.5 * lsb - offset, rel=1e-9)
    assert figures["dnl_31_32"] == pytest.approx(1.1, rel=1e-9)


def test_headroom_takes_the_smaller_side_in_both_orders():
    lsb = 1e-3
    high = trim_bench.end_code_figures(-31.5 * lsb + 5e-3, 31.5 * lsb + 5e-3, 0, lsb)
    low = trim_bench.end_code_figures(-31.5 * lsb - 5e-3, 31.5 * lsb - 5e-3, 0, lsb)
    assert high["headroom"] == pytest.approx(31.5 * lsb - 5e-3)
    assert low["headroom"] == pytest.approx(31.5 * lsb - 5e-3)


def test_reversed_end_codes_fail():
    with pytest.raises(measure.MeasureError):
        trim_bench.end_code_figures(0.03, -0.03, 0, 0.001)


def line(offset, lsb):
    return offset - 31.5 * lsb, offset + 31.5 * lsb


def test_searched_code_cancels_the_offset():
    lsb = 0.976e-3
    for code in (0, 7, 31, 32, 50, 63):
        offset = -(code - 31.5) * lsb
        assert trim_bench.searched_code(*line(offset, lsb)) == code
    assert trim_bench.searched_code(*line(0.5, lsb)) == 0
    assert trim_bench.searched_code(*line(-0.5, lsb)) == 63


def test_searched_code_is_the_nearest_code_on_the_line():
    random = np.random.default_rng(5)
    for lsb in (0.9524e-3, 0.976e-3, 1.0e-3):
        for offset in random.uniform(-40e-3, 40e-3, 300):
            ideal = 31.5 - offset / lsb
            if abs(ideal - math.floor(ideal) - 0.5) < 1e-6:
                continue
            expected = int(min(63, max(0, round(ideal))))
            assert trim_bench.searched_code(*line(offset, lsb)) == expected


def test_line_that_the_search_refuses_still_gets_its_nearest_code(capsys):
    # an LSB of 1.2 mV is beyond the DAC's rows, so the search fails the steps
    lsb = 1.2e-3
    offset = -(20 - 31.5) * lsb
    assert trim_bench.searched_code(*line(offset, lsb)) == 20
    assert "refuses the line" in capsys.readouterr().err


def test_searched_code_rejects_a_broken_line():
    with pytest.raises(trim.TrimError):
        trim_bench.searched_code(0.7, 0.8)


def test_code_sources_step_every_bit():
    text = decks.code_sources([(0.0, 0), (5e-6, 63), (9e-6, 32)], 1.2)
    lines = text.splitlines()
    assert len(lines) == 6
    assert lines[0] == "vt0 t0 0 pwl(0 0 5e-06 0 5.002e-06 1.2 9e-06 1.2 9.002e-06 0)"
    assert lines[5] == "vt5 t5 0 pwl(0 0 5e-06 0 5.002e-06 1.2)"


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1


def test_fixture_takes_the_trim_pins_and_the_supply():
    codes = decks.code_sources([(0.0, 0), (5e-6, 63)], 1.2)
    text = decks.fixture("vdd vdd 0 pwl(0 1.08 1e-06 1.32)", codes=codes)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("vdd ")] == ["vdd vdd 0 pwl(0 1.08 1e-06 1.32)"]
    assert [line for line in lines if re.match(r"vt\d ", line)] == codes.splitlines()
    assert ".subckt opaleap" in text and ".include" not in text


def test_fixture_without_the_pins_fails(monkeypatch, tmp_path):
    broken = tmp_path / "fixture.sp"
    broken.write_text(decks.FIXTURE.read_text().replace("vt3 t3 0 0\n", ""))
    monkeypatch.setattr(decks, "FIXTURE", broken)
    with pytest.raises(decks.SimulationError):
        decks.fixture(codes=decks.code_sources([(0.0, 0)], 1.2))


def test_fixture_without_the_supply_line_fails(monkeypatch, tmp_path):
    broken = tmp_path / "fixture.sp"
    broken.write_text(decks.FIXTURE.read_text().replace("vdd vdd 0 {vdd}", "vdd vdd 0 1.2"))
    monkeypatch.setattr(decks, "FIXTURE", broken)
    with pytest.raises(decks.SimulationError):
        decks.fixture("vdd vdd 0 pwl(0 1.08 1e-06 1.32)")


def test_response_and_distortion_decks_share_the_fixture():
    fixture = decks.deck_text(decks.FIXTURE, title=False)
    for name in ("response", "distortion"):
        text = decks.deck_text(decks.ROOT / "bench" / f"{name}.sp")
        assert fixture in text
        assert not any(line.lower() in (".end", ".include") or line.startswith("opaleap ")
                       for line in text.splitlines())
        assert f"wrdata {name}.txt" in text


def test_missing_deck_fails(tmp_path):
    with pytest.raises(decks.SimulationError):
        decks.deck_text(tmp_path / "absent.sp")
