import pytest

from opaleap import decks, measure, trim_bench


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


def test_predicted_code_cancels_the_offset():
    lsb = 0.976e-3
    for code in (0, 7, 31, 32, 50, 63):
        offset = -(code - 31.5) * lsb
        assert trim_bench.predicted_code(offset, lsb) == code
    assert trim_bench.predicted_code(0.5, lsb) == 0
    assert trim_bench.predicted_code(-0.5, lsb) == 63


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
