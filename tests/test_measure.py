import math

import numpy as np
import pytest

from opaleap import measure

PERIOD = 100e-9
VDD = 1.2


def phase(time, rise, fall, edge=0.5e-9):
    """Trapezoid phase line, high from rise to fall within each period."""
    local = np.mod(time, PERIOD)
    up = np.clip((local - rise) / edge, 0, 1)
    down = np.clip((fall - local) / edge, 0, 1)
    return VDD * np.minimum(up, down)


def clocked_record(periods, held, dip=None):
    """Output held at held[n] through the end of p2 of period n.

    With dip, the output falls to dip times its value at the start of p2 and
    recovers with a 3.5 ns time constant, and sits at 0 (reset) during p1, as the
    sampling load does to it.
    """
    time = np.arange(0, periods * PERIOD, 0.05e-9)
    p2 = phase(time, 52e-9, 98e-9)
    p2e = phase(time, 52e-9, 96.5e-9)
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    out = np.asarray(held, dtype=float)[index]
    if dip is not None:
        local = np.mod(time, PERIOD)
        in_p2 = local >= 52e-9
        settle = 1 - (1 - dip) * np.exp(-(local - 52e-9) / 3.5e-9)
        out = np.where(in_p2, out * settle, 0.0)
    return time, out, p2, p2e


def write_record(path, time, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for i, t in enumerate(time):
            handle.write(" ".join([f"{t:.12e}"] + [f"{columns[n][i]:.12e}" for n in names]) + "\n")


def test_samples_land_between_p2e_and_p2_falls():
    time, out, p2, p2e = clocked_record(4, [1, 2, 3, 4])
    instants = measure.end_of_p2_times(time, p2e, p2, VDD / 2)
    assert len(instants) == 4
    local = np.mod(instants, PERIOD)
    assert np.all(local > 96.5e-9) and np.all(local < 98e-9)
    assert np.allclose(measure.sample(time, out, instants), [1, 2, 3, 4])


def test_sample_of_dipped_output_is_the_held_value():
    held = [0.010] * 20
    time, out, p2, p2e = clocked_record(20, held, dip=0.45)
    instants = measure.end_of_p2_times(time, p2e, p2, VDD / 2)
    values = measure.sample(time, out, instants)
    assert values == pytest.approx(0.010, rel=1e-4)
    average = measure.whole_period_average(time, out, 0, PERIOD, 19)
    assert average < 0.5 * 0.010


def test_p2e_falling_after_p2_is_refused():
    time, out, p2, p2e = clocked_record(3, [0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.end_of_p2_times(time, p2, p2e, VDD / 2)


def test_coherent_amplitudes_of_known_tones():
    n = np.arange(100)
    record = 0.05 * np.sin(2 * np.pi * n / 100 + 0.3) + 0.025 * np.cos(2 * np.pi * 5 * n / 100)
    record += 0.002 * np.sin(2 * np.pi * 15 * n / 100)
    amplitudes = measure.coherent_amplitudes(record, (1, 5, 15))
    assert amplitudes == pytest.approx([0.05, 0.025, 0.002], abs=1e-12)
    assert measure.db(amplitudes[1] / amplitudes[0]) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("function, periods, first, names", [
    (measure.response, 150, 100, ("gain_500k_db", "atten_1m5_db")),
    (measure.response_1m, 100, 50, ("gain_1m_db", "atten_3m_db")),
])
def test_response_figures_from_a_record(tmp_path, function, periods, first, names):
    n = np.arange(periods)
    # reference, cutoff and stop tones (bins 1, 5 and 15) with gains 1, 0.7 and 0.04
    held = (0.05 * np.sin(2 * np.pi * n / first) + 0.7 * 0.05 * np.sin(2 * np.pi * 5 * n / first)
            + 0.04 * 0.1 * np.sin(2 * np.pi * 15 * n / first))
    time, out, p2, p2e = clocked_record(periods, held)
    path = tmp_path / "response.txt"
    write_record(path, time[::4], {"v(outp)": 0.6 + out[::4] / 2, "v(outn)": 0.6 - out[::4] / 2,
                                   "v(p2)": p2[::4], "v(xdut.p2e)": p2e[::4]})
    figures = function(path, VDD, skip=10e-9, count=first)
    assert figures[names[0]] == pytest.approx(20 * math.log10(0.7), abs=1e-3)
    assert figures[names[1]] == pytest.approx(-20 * math.log10(0.04), abs=1e-2)


def test_distortion_sign_and_scale():
    n = np.arange(100)
    record = 0.2 * np.sin(2 * np.pi * 2 * n / 100) + 0.002 * np.sin(2 * np.pi * 6 * n / 100)
    fundamental, third = measure.coherent_amplitudes(record, (2, 6))
    assert measure.db(third / fundamental) == pytest.approx(-40.0, abs=1e-6)


def test_worst_in_both_orders():
    assert measure.worst([61.0, 58.0], key=min) == 58.0
    assert measure.worst([58.0, 61.0], key=min) == 58.0
    assert measure.worst([1.2, 3.4]) == 3.4
    assert measure.worst([3.4, 1.2]) == 3.4
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(outp)"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp)\n0 0.6\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="could not convert"):
        measure.read_wrdata(path, ["v(outp)"])


def test_short_line_and_missing_column_fail(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp)\n0 0.6\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(path, ["v(outp)"])
    path.write_text("time v(outp)\n0 0.6\n1e-9 0.6\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(path, ["v(outn)"])


def test_command_line_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["response"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def startup_record(tmp_path, common_mode):
    periods = len(common_mode)
    time, _, p2, p2e = clocked_record(periods, np.zeros(periods))
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    level = np.asarray(common_mode)[index]
    vdd = np.minimum(time / 200e-9, 1.0) * VDD
    columns = {"v(vdd)": vdd, "v(p2)": p2, "v(xdut.p2e)": p2e}
    for name in ("xdut.v1", "xdut.v2", "out"):
        columns[f"v({name}p)"] = level + 0.01
        columns[f"v({name}n)"] = level - 0.01
    path = tmp_path / "startup.txt"
    write_record(path, time[::4], {name: value[::4] for name, value in columns.items()})
    return path


def test_startup_time_is_the_first_sample_that_stays_in_band(tmp_path):
    # supply reaches 1.08 V at 180 ns; the common mode is 50 mV off until period 12,
    # dips back out at period 15 and stays within 10 mV from period 16
    level = [0.55] * 12 + [0.595] * 3 + [0.58] + [0.605] * 14
    figures = measure.startup(startup_record(tmp_path, level), VDD, 0.6)
    settled = 16 * PERIOD + 97.25e-9
    assert figures["settle_us"] == pytest.approx((settled - 180e-9) * 1e6, abs=2e-3)


def test_startup_never_settled_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="still"):
        measure.startup(startup_record(tmp_path, [0.55] * 10), VDD, 0.6)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    # |T| = 1 where f is about sqrt(1e9 * 1e6 ... ) solved below independently
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, 1000, 1e3, 1e6)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    pm, crossover, dc = measure.phase_margin(frequency, loop)
    assert crossover == pytest.approx(low, rel=2e-3)
    assert pm == pytest.approx(expected, abs=0.2)
    assert 50 < pm < 53


def test_phase_margin_refuses_positive_feedback_and_low_gain():
    frequency = np.logspace(2, 10, 801)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(frequency, -loop)
    with pytest.raises(measure.MeasureError, match="below one"):
        measure.phase_margin(frequency, loop / 2000)


def capacitive_integrator(frequency, gm=1e-3, output_conductance=0.0, cf=5e-12, ca=3e-12, cb=2e-12):
    """Impedance matrix of a transconductor with capacitive feedback, summing node first."""
    s = 2j * np.pi * np.asarray(frequency)
    y = np.array([[s * (cf + ca), -s * cf], [gm - s * cf, s * (cf + cb) + output_conductance]])
    z = np.linalg.inv(np.moveaxis(y, 2, 0))
    return z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]


def test_return_ratio_of_capacitive_integrator():
    frequency = np.array([1e5, 1e6, 1e7])
    gm, cf, ca, cb = 1e-3, 5e-12, 3e-12, 2e-12
    loop = measure.return_ratio(*capacitive_integrator(frequency, gm, 0.0, cf, ca, cb))
    expected = gm * cf / (2j * np.pi * frequency * (cf * ca + cf * cb + ca * cb))
    assert np.allclose(loop, expected, rtol=1e-9)


def test_return_ratio_margin_of_single_pole_loop():
    frequency = np.logspace(4, 9, 400)
    loop = measure.return_ratio(*capacitive_integrator(frequency, output_conductance=1e-6))
    margin, crossover, _ = measure.phase_margin(frequency, loop)
    # gm beta / (2 pi C_eff): 1e-3 * 5/8 / (2 pi * (2p + 15/8 p))
    assert abs(crossover - 1e-3 * 5 / 8 / (2 * np.pi * 3.875e-12)) < 0.01 * crossover
    assert 89 < margin < 90.5


def test_return_ratio_sign_of_positive_feedback():
    frequency = np.logspace(4, 9, 50)
    loop = measure.return_ratio(*capacitive_integrator(frequency, gm=-1e-3, output_conductance=1e-6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def test_return_ratio_singular_matrix_fails():
    zero = np.zeros(3, dtype=complex)
    with pytest.raises(measure.MeasureError):
        measure.return_ratio(zero, zero, zero, zero)


def test_int1_loop_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.int1_loop(tmp_path)


def test_distortion_window_must_hold_whole_periods(tmp_path):
    path = tmp_path / "distortion.txt"
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.distortion(path, VDD, tone=300e3, count=50)


def test_distortion_of_one_period_of_a_tone(tmp_path):
    periods = 120
    n = np.arange(periods)
    held = 0.2 * np.sin(2 * np.pi * n / 50) + 0.002 * np.sin(2 * np.pi * 3 * n / 50)
    time, out, p2, p2e = clocked_record(periods, held)
    path = tmp_path / "distortion.txt"
    write_record(path, time[::4], {"v(outp)": 0.6 + out[::4] / 2, "v(outn)": 0.6 - out[::4] / 2,
                                   "v(p2)": p2[::4], "v(xdut.p2e)": p2e[::4]})
    figures = measure.distortion(path, VDD, tone=200e3, skip=10e-9, count=50)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=1e-3)


def test_switch_edge_inside_the_integrating_phase_is_counted():
    time = np.arange(0, 400e-9, 0.1e-9)
    line = phase(time, 2e-9, 48e-9)
    # one rise while the line is low, one fall while it is high
    control = VDD * (np.clip((time - 60e-9) / 0.3e-9, 0, 1) - np.clip((time - 210e-9) / 0.3e-9, 0, 1))
    assert measure.phase_overlaps(time, control, line, VDD) == (2, 1)


def test_switch_edge_between_samples_is_still_judged():
    # the control jumps rail to rail between two time steps while the line is high
    time = np.array([0, 10e-9, 20e-9, 30e-9, 40e-9])
    line = np.array([0, VDD, VDD, VDD, 0])
    control = np.array([0, 0, VDD, VDD, VDD])
    assert measure.phase_overlaps(time, control, line, VDD) == (1, 1)


def settling_record(decay, edge=1e-6, end=9e-6, amplitude=0.1, tone=400e3):
    instants = np.arange(0.05e-6, end, 100e-9)
    steady = amplitude * np.sin(2 * np.pi * tone * instants)
    transient = np.where(instants > edge, 0.5 * amplitude * np.exp(-(instants - edge) / decay), 0.0)
    return instants, steady + transient


def test_settling_after_a_mode_edge():
    instants, out = settling_record(0.5e-6)
    settle, amplitude = measure.settling_after(instants, out, 1e-6, 9e-6)
    # 0.5 exp(-t / 0.5 us) falls below 1 % at 0.5 ln(50) = 1.96 us
    assert settle == pytest.approx(1.96e-6, abs=0.11e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_a_segment_that_never_settles_fails():
    instants, out = settling_record(4e-6)
    with pytest.raises(measure.MeasureError, match="still"):
        measure.settling_after(instants, out, 1e-6, 9e-6)
