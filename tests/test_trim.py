import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from opaleap import trim

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
LSB = trim.LSB


def device_for(trimmed, residual_lsb, **kw):
    """Simulated device whose output at the code trimmed is residual_lsb LSB."""
    return trim.SimulatedDevice(-(trimmed - 31.5) * LSB + residual_lsb * LSB, **kw)


class Faulty:
    """Tester that spoils one reading of the device that it wraps."""

    def __init__(self, device, reading, spoil):
        self.device = device
        self.reading = reading
        self.spoil = spoil
        self.count = 0

    def set_code(self, code):
        self.device.set_code(code)

    def read(self, count):
        values = self.device.read(count)
        self.count += 1
        if self.count == self.reading:
            values = self.spoil(values)
        return values


class Weighted:
    """Device whose trim bits carry the weights given (LSB) and whose channel reads sample(output)."""

    def __init__(self, offset, weights, lsb=LSB, noise=trim.NOISE, seed=0, sample=lambda output: output):
        self.offset = offset
        self.weights = weights
        self.lsb = lsb
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.sample = sample
        self.code = trim.START_CODE
        self.integrators = trim.Settling(self.output(self.code))

    def output(self, code):
        moved = sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)
        return self.offset + (moved - 31.5) * self.lsb

    def set_code(self, code):
        self.code = code
        self.integrators.drive(self.output(code))

    def read(self, count):
        return [self.sample(self.integrators.step() + self.random.normal(0.0, self.noise)) for _ in range(count)]


def binary(**changed):
    """Nominal bit weights (LSB), with bit=weight pairs such as b3=-8."""
    weights = [2.0 ** bit for bit in range(trim.BITS)]
    for name, weight in changed.items():
        weights[int(name[1:])] = weight
    return weights


def carried(step, bridge=0.0):
    """Weights whose 31 to 32 step is step LSB on the end-code line, bits 0 to 2 scaled by 1 + bridge."""
    weights = [2.0 ** bit * (1 + bridge if bit < 3 else 1) for bit in range(trim.BITS - 1)]
    msb = 32 + (step - 1) / 2
    return [weight * (63 - msb) / sum(weights) for weight in weights] + [msb]


def status(capsys, *argv):
    code = trim.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


# known offsets

@pytest.mark.parametrize("offset_mv, code", [(4.2, 27), (-7.3, 39), (0.2, 31), (-0.3, 32)])
def test_both_signs_of_offset(offset_mv, code):
    device = trim.SimulatedDevice(offset_mv * 1e-3, seed=1)
    result = trim.search(device)
    assert result.code == code
    assert abs(result.offset) < LSB / 2
    assert result.offset == pytest.approx(offset_mv * 1e-3 + (code - 31.5) * LSB, abs=0.05e-3)
    assert device.code == code
    assert not result.at_end


@pytest.mark.parametrize("code", [1, 15, 16, 31, 32, 47, 48, 62])
@pytest.mark.parametrize("residual", [-0.3, 0.3])
def test_every_bit_boundary(code, residual):
    device = device_for(code, residual, seed=2)
    assert trim.search(device).code == code


def test_offset_that_needs_code_0():
    device = device_for(0, -0.3)
    result = trim.search(device)
    assert result.code == 0
    assert result.offset == pytest.approx(-0.3 * LSB, abs=0.05e-3)
    assert result.at_end


def test_offset_that_needs_code_63():
    device = device_for(63, 0.3)
    result = trim.search(device)
    assert result.code == 63
    assert result.offset == pytest.approx(0.3 * LSB, abs=0.05e-3)
    assert result.at_end


# beyond the reach, the end code's residual judges the part

@pytest.mark.parametrize("code, residual", [(63, -0.2), (0, 0.2), (63, -1.5), (0, 1.5)])
def test_offset_just_outside_the_reach_passes_at_the_end_code(code, residual):
    device = device_for(code, residual)
    result = trim.search(device)
    assert result.code == code
    assert result.at_end
    assert result.offset == pytest.approx(residual * LSB, abs=0.05e-3)
    assert abs(result.offset) <= trim.TRIMMED_LIMIT
    assert device.code == code


@pytest.mark.parametrize("code, residual, start", [(63, -2.0, 32), (0, 2.0, 32), (63, -2.0, 17)])
def test_offset_outside_the_reach_by_more_than_the_limit_fails(code, residual, start):
    device = device_for(code, residual, code=start)
    with pytest.raises(trim.OutOfRange, match="beyond the 1.5 mV limit") as failure:
        trim.search(device, start=start)
    assert failure.value.code == code
    assert device.code == start


def test_tighter_limit_fails_the_end_code():
    device = device_for(0, 0.25, code=20)
    assert trim.search(device).code == 0
    with pytest.raises(trim.OutOfRange, match="0.2 mV limit"):
        trim.search(device_for(0, 0.25, code=20), start=20, limit=0.2e-3)


def test_residual_beyond_the_limit_inside_the_reach_fails():
    device = trim.SimulatedDevice(4e-3, lsb=4e-3, code=32)
    with pytest.raises(trim.TrimError, match="code 30 is -1.9.. mV, beyond the 1.5 mV limit"):
        trim.search(device)
    assert device.code == 32


# ladder step response

def test_step_response_group_delay():
    response = trim.step_response(400)
    assert response[-1] == pytest.approx(1.0, abs=1e-6)
    delay = np.sum(1.0 - response)
    assert 5.5 <= delay <= 7.0
    assert delay * 100e-9 == pytest.approx(0.60e-6, abs=0.05e-6)


@pytest.mark.xfail(strict=False, reason="the ladder model overshoots and reads 2.7 % above its final "
                                        "value 20 periods after a step, not below it")
def test_step_response_is_short_after_20_periods():
    response = trim.step_response(400)
    assert 1.0 - response[20] > 0.01


def test_step_response_not_settled_after_20_periods():
    response = trim.step_response(400)
    assert abs(1.0 - response[20]) > 0.01


def test_least_discard_is_where_a_half_reach_step_settles():
    error = np.abs(1.0 - trim.step_response(200)) * 31.5 * LSB
    assert np.max(error[trim.LEAST_DISCARD:]) < 0.1e-3
    assert error[trim.LEAST_DISCARD - 1] >= 0.1e-3
    assert trim.LEAST_DISCARD <= trim.DISCARD <= trim.LONGEST_READ


def test_half_reach_step_settles_within_the_discard():
    response = trim.step_response(trim.DISCARD + trim.AVERAGE)
    half_reach = 31.5 * LSB
    assert np.max(np.abs(1.0 - response[trim.DISCARD:])) * half_reach < 0.1e-3


def test_early_reads_fail_the_part():
    with pytest.raises(trim.PartFailure, match="code 32 to 48"):
        trim.search(device_for(47, -0.3, noise=0), discard=0)
    assert trim.search(device_for(47, -0.3, noise=0)).code == 47


# garbled readings

@pytest.mark.parametrize("reading", [1, 2, 6])
@pytest.mark.parametrize("spoil", [
    lambda values: values[:-1],
    lambda values: values[:3] + ["0.1V"] + values[4:],
    lambda values: values[:3] + [None] + values[4:],
    lambda values: values[:3] + [math.nan] + values[4:],
    lambda values: values[:3] + [math.inf] + values[4:],
    lambda values: values[:3] + [0.9] + values[4:],
    lambda values: "0.001",
    lambda values: 0.001,
], ids=["short", "text", "none", "nan", "inf", "out_of_range", "string", "scalar"])
def test_garbled_reading_fails_and_restores_the_start_code(reading, spoil):
    device = trim.SimulatedDevice(-12.5e-3, code=32)
    with pytest.raises(trim.TrimError):
        trim.search(Faulty(device, reading, spoil))
    assert device.code == 32


def test_tester_fault_is_reported_as_trim_error():
    device = trim.SimulatedDevice(3e-3, code=20)

    def timeout(values):
        raise OSError("channel 3 timed out")

    with pytest.raises(trim.TrimError, match="timed out"):
        trim.search(Faulty(device, 4, timeout), start=20)
    assert device.code == 20


def test_bad_start_code_fails_before_any_change():
    device = trim.SimulatedDevice(0.0)
    with pytest.raises(ValueError):
        trim.search(device, start=64)
    assert device.code == 32


# recorded devices

def test_recorded_device_gives_the_simulated_code():
    result = trim.search(trim.RecordedDevice(CASES / "trim_recorded.csv"))
    assert result.code == 44
    assert abs(result.offset) < LSB / 2


def test_recorded_garbled_sample_fails():
    device = trim.RecordedDevice(CASES / "trim_garbled.csv")
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(device)
    assert device.code == 32


# command line

def test_command_line_simulated(capsys):
    assert trim.main(["--offset-mv", "4.2", "--seed", "3"]) == 0
    out = capsys.readouterr().out
    assert "code = 27\n" in out
    assert "offset_trimmed_mv = " in out


def test_command_line_out_of_range(capsys):
    assert trim.main(["--offset-mv", "-33", "--lsb-mv", "0.976"]) == 1
    err = capsys.readouterr().err
    assert "still below zero" in err
    assert "1.5 mV limit" in err


@pytest.mark.parametrize("offset_mv, code", [(31, 0), (-31, 63)])
def test_command_line_just_outside_the_reach(capsys, offset_mv, code):
    assert trim.main(["--offset-mv", str(offset_mv), "--noise-mv", "0"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"code = {code}" in out
    assert "end_code = yes" in out
    residual = math.copysign(abs(offset_mv) - 31.5 * LSB * 1e3, offset_mv)
    assert f"offset_trimmed_mv = {residual:.4f}" in out


def test_command_line_tester_limit(capsys):
    assert trim.main(["--offset-mv", "31", "--limit-mv", "0.2"]) == 1
    assert "0.2 mV limit" in capsys.readouterr().err


def test_command_line_recorded_garbled(capsys):
    assert trim.main(["--recorded", str(CASES / "trim_garbled.csv")]) == trim.UNUSABLE
    assert "'ovf', not a number" in capsys.readouterr().err


def test_command_line_missing_file(capsys):
    assert trim.main(["--recorded", str(CASES / "absent.csv")]) == trim.UNUSABLE
    assert "absent.csv" in capsys.readouterr().err


# bad inputs of the command line

def refused(capsys, *argv):
    with pytest.raises(SystemExit) as stop:
        trim.main(list(argv))
    assert stop.value.code not in (0, None)
    return capsys.readouterr().err


def test_empty_recorded_name_is_refused(capsys):
    assert "argument --recorded: an empty name is no file" in refused(capsys, "--recorded", "")


def test_recorded_file_with_a_byte_order_mark(capsys):
    assert trim.main(["--recorded", str(CASES / "trim_bom.csv")]) == 0
    assert "code = 44" in capsys.readouterr().out.splitlines()


def test_binary_file_names_the_file(capsys):
    assert trim.main(["--recorded", str(CASES / "trim_binary.csv")]) == trim.UNUSABLE
    assert f"{CASES / 'trim_binary.csv'}:1: not UTF-8 text (byte 0xee)" in capsys.readouterr().err


def test_truncated_file_names_the_file_and_line(capsys):
    assert trim.main(["--recorded", str(CASES / "trim_truncated.csv")]) == trim.UNUSABLE
    err = capsys.readouterr().err
    assert f"{CASES / 'trim_truncated.csv'}:4: the row of code 40 ends after 71 samples" in err


def test_nan_sample_names_the_file_and_line(capsys):
    assert trim.main(["--recorded", str(CASES / "trim_nan.csv")]) == trim.UNUSABLE
    assert f"{CASES / 'trim_nan.csv'}:3: code 48: sample 59 is nan" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-0.976", "nan", "x"])
def test_lsb_not_above_zero_is_refused(capsys, value):
    assert "argument --lsb-mv:" in refused(capsys, "--offset-mv", "4.2", f"--lsb-mv={value}")


@pytest.mark.parametrize("discard", ["0", "32"])
def test_discard_shorter_than_the_settling_is_refused(capsys, discard):
    err = refused(capsys, "--offset-mv", "4.2", "--discard", discard, "--average", "1")
    assert f"argument --discard: {discard} periods is fewer than {trim.LEAST_DISCARD}" in err


def test_least_discard_gives_the_right_code(capsys):
    assert trim.main(["--offset-mv", "4.2", "--seed", "3", "--discard", str(trim.LEAST_DISCARD),
                      "--average", "1"]) == 0
    assert "code = 27" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("option", ["--discard", "--average"])
def test_reading_longer_than_the_bound_is_refused(capsys, option):
    err = refused(capsys, "--offset-mv", "4.2", option, str(trim.LONGEST_READ + 1))
    assert f"argument {option}: {trim.LONGEST_READ + 1} periods is more than {trim.LONGEST_READ}" in err


def test_billion_sample_discard_stops_at_once():
    run = subprocess.run([sys.executable, "-m", "opaleap.trim", "--offset-mv", "4.2", "--discard", "1000000000"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert "argument --discard" in run.stderr


@pytest.mark.parametrize("options, named", [
    (["--seed", "3"], "--seed"),
    (["--lsb-mv", "1.0", "--noise-mv", "0"], "--lsb-mv and --noise-mv"),
])
def test_simulated_device_options_with_a_recording_are_refused(capsys, options, named):
    err = refused(capsys, "--recorded", str(CASES / "trim_recorded.csv"), *options)
    assert f"argument --recorded: not allowed with {named}" in err


def test_bad_inputs_leave_no_traceback():
    for argv in (["--recorded", ""], ["--recorded", str(CASES / "trim_binary.csv")],
                 ["--offset-mv", "4.2", "--lsb-mv", "0"], ["--offset-mv", "4.2", "--start", "64"]):
        run = subprocess.run([sys.executable, "-m", "opaleap.trim", *argv],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert run.returncode != 0, argv
        assert "Traceback" not in run.stderr, argv


def test_module_entry_prints_the_code():
    run = subprocess.run([sys.executable, "-m", "opaleap.trim", "--recorded", str(CASES / "trim_recorded.csv")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "code = 44" in run.stdout.splitlines()


# response of the trim

@pytest.mark.parametrize("lsb", [trim.LSB_LOW, trim.LSB_HIGH])
@pytest.mark.parametrize("step, bridge", [(0.5, 0.0), (1.5, 0.0), (0.5, 0.04), (1.5, -0.04)])
@pytest.mark.parametrize("offset_lsb", [-30.5, -12.8, -0.2, 0.3, 7.6, 30.5])
def test_good_part_at_the_edges_of_the_dac_rows_passes(lsb, step, bridge, offset_lsb):
    weights = carried(step, bridge)
    assert weights[5] - sum(weights[:5]) == pytest.approx(step)
    device = Weighted(offset_lsb * lsb, weights, lsb=lsb, seed=4)
    result = trim.search(device)
    assert abs(result.offset) <= lsb * (0.5 + abs(step - 1))


@pytest.mark.parametrize("average", [1, trim.AVERAGE])
@pytest.mark.parametrize("codes", [-16, -8, -4, -2, -1, 1, 2, 4, 8, 16])
def test_step_band_holds_every_good_step(average, codes):
    low, high = trim.step_band(codes, average)
    for lsb in (trim.LSB_LOW, trim.LSB_HIGH):
        assert low < codes * lsb - trim.STEP_ERROR and codes * lsb + trim.STEP_ERROR < high


@pytest.mark.parametrize("codes", [-16, -8, -4, -2, -1, 1, 2, 4, 8, 16])
def test_step_band_holds_no_stuck_or_reversed_step(codes):
    low, high = trim.step_band(codes)
    assert not low <= 0.0 <= high
    assert not low <= -codes * LSB <= high


def test_single_sample_reading_still_finds_a_dead_first_step():
    low, high = trim.step_band(16, average=1)
    assert not low <= 0.0 <= high


@pytest.mark.parametrize("offset_mv", [-0.5, 0.5, -1.4, 1.4])
def test_stuck_trim_pins_fail_with_no_response(offset_mv):
    device = Weighted(offset_mv * 1e-3, [0.0] * trim.BITS, seed=5)
    with pytest.raises(trim.PartFailure, match="no response") as failure:
        trim.search(device)
    assert failure.value.reason == "no_response"
    assert device.code == trim.START_CODE


@pytest.mark.parametrize("noise", [0.0, trim.NOISE, 3 * trim.NOISE])
@pytest.mark.parametrize("offset_mv", [-12.5, 3.0])
def test_dead_channel_fails_with_no_response(noise, offset_mv):
    channel = np.random.default_rng(6)
    device = Weighted(offset_mv * 1e-3, binary(), sample=lambda output: channel.normal(0.0, noise))
    with pytest.raises(trim.PartFailure, match="tester channel is dead or the trim pins are stuck") as failure:
        trim.search(device)
    assert failure.value.reason == "no_response"


@pytest.mark.parametrize("offset_mv", [-12.5, -0.2, 4.2, 20.0])
def test_swapped_polarity_fails_with_wrong_sign(offset_mv):
    device = Weighted(offset_mv * 1e-3, binary(), seed=9, sample=lambda output: -output)
    with pytest.raises(trim.PartFailure, match="polarity is swapped") as failure:
        trim.search(device)
    assert failure.value.reason == "wrong_sign"


@pytest.mark.parametrize("bit", range(5))
@pytest.mark.parametrize("offset_mv", [-12.5, -3.0, 4.2, 10.0])
def test_reversed_bit_fails_and_is_named(bit, offset_mv):
    device = Weighted(offset_mv * 1e-3 + 2 ** bit * LSB, binary(**{f"b{bit}": -2.0 ** bit}), seed=bit)
    with pytest.raises(trim.PartFailure) as failure:
        trim.search(device)
    assert failure.value.reason == "wrong_bit"
    assert f"t{bit}" in str(failure.value).split(":")[0]


@pytest.mark.parametrize("bit", range(5))
def test_dead_bit_fails_and_is_named(bit):
    device = Weighted(-3e-3 + 2 ** (bit - 1) * LSB, binary(**{f"b{bit}": 0.0}), seed=bit)
    with pytest.raises(trim.PartFailure) as failure:
        trim.search(device)
    assert failure.value.reason == "wrong_bit"
    assert f"t{bit}" in str(failure.value).split(":")[0]


@pytest.mark.parametrize("offset_mv, weight", [(12.0, 0.0), (45.0, -32.0)], ids=["dead", "reversed"])
def test_broken_msb_fails(offset_mv, weight):
    device = Weighted(offset_mv * 1e-3, binary(b5=weight), seed=10)
    assert device.output(32) < 0
    with pytest.raises(trim.PartFailure, match="t5") as failure:
        trim.search(device)
    assert failure.value.reason == "wrong_bit"


def test_broken_msb_fails_when_the_search_crosses_it():
    device = Weighted(40e-3, binary(b5=0.0), seed=10)
    assert device.output(32) > 0
    with pytest.raises(trim.PartFailure, match="t5") as failure:
        trim.search(device)
    assert failure.value.reason == "wrong_bit"


class Logged:
    """Tester that logs the codes set and the codes read of the device that it wraps."""

    def __init__(self, device):
        self.device = device
        self.set = []
        self.read_codes = []

    def set_code(self, code):
        self.set.append(code)
        self.device.set_code(code)

    def read(self, count):
        if not self.read_codes or self.read_codes[-1][1] != len(self.set):
            self.read_codes.append((self.set[-1], len(self.set)))
        return self.device.read(count)

    @property
    def readings(self):
        return [code for code, _ in self.read_codes]


# the reading with t5 cleared

@pytest.mark.parametrize("code, residual", [(32, -0.3), (33, -0.3), (33, 0.3), (44, -0.3), (44, 0.3),
                                            (62, -0.3), (62, 0.3), (63, -0.3), (63, 0.3)])
def test_search_holding_t5_reads_it_cleared_and_ends_at_its_code(code, residual):
    tester = Logged(device_for(code, residual, seed=11))
    result = trim.search(tester)
    assert result.code == code
    assert all(read & trim.MSB for read in tester.readings[:-1])
    assert tester.readings[-1] == code - 32
    assert tester.set[-1] == code and tester.device.code == code


@pytest.mark.parametrize("code, residual", [(0, -0.3), (1, 0.3), (16, -0.3), (31, 0.3), (32, 0.3)])
def test_search_that_clears_t5_reads_nothing_more(code, residual):
    tester = Logged(device_for(code, residual, seed=11))
    assert trim.search(tester).code == code
    assert 16 in tester.readings
    assert tester.device.code == code


@pytest.mark.parametrize("code, residual", [(63, -0.2), (63, -1.5), (32, -0.45), (0, 0.2), (0, 1.5)])
def test_good_part_at_each_end_of_the_reach_passes(code, residual):
    tester = Logged(device_for(code, residual, seed=12))
    result = trim.search(tester)
    assert result.code == code and result.at_end == (code != 32)
    assert (tester.readings[-1] == code - 32) == (code >= 32)
    assert tester.device.code == code


def test_at_most_seven_readings():
    # the neighbour above a code is always the last trial refused, so the reading with t5
    # cleared is at most the seventh, as is the reading of code 0
    counts = {}
    for index, offset in enumerate(np.linspace(-33e-3, 33e-3, 661)):
        tester = Logged(trim.SimulatedDevice(offset, seed=index))
        try:
            trim.search(tester)
        except trim.PartFailure:
            pass
        counts[len(tester.readings)] = counts.get(len(tester.readings), 0) + 1
    assert max(counts) == 7 and min(counts) == 6


def test_least_discard_settles_the_t5_reading():
    for code in (32, 45, 62):
        device = device_for(code, -0.3, noise=0)
        assert trim.search(device, discard=trim.LEAST_DISCARD, average=1).code == code


# at 1.5, 11.5 and 23 mV the dead t5 takes the gain of the steps to 0.25
@pytest.mark.parametrize("offset_mv", [1.0, 1.5, 6.0, 11.5, 12.0, 20.0, 23.0, 28.0])
def test_dead_msb_fails_and_is_named(offset_mv):
    tester = Logged(Weighted(offset_mv * 1e-3, binary(b5=0.0), seed=13))
    assert tester.device.output(32) < 0
    with pytest.raises(trim.PartFailure, match="does not move the output") as failure:
        trim.search(tester)
    assert failure.value.reason == "wrong_bit"
    assert "t5" in str(failure.value).split(":")[0]
    assert tester.device.code == trim.START_CODE


@pytest.mark.parametrize("offset_mv", [33.0, 40.0, 45.0, 55.0, 60.0])
def test_reversed_msb_fails_and_is_named(offset_mv):
    tester = Logged(Weighted(offset_mv * 1e-3, binary(b5=-32.0), seed=14))
    assert tester.device.output(32) < 0
    with pytest.raises(trim.PartFailure, match="moves the output the wrong way") as failure:
        trim.search(tester)
    assert failure.value.reason == "wrong_bit"
    assert "t5" in str(failure.value).split(":")[0]
    assert tester.device.code == trim.START_CODE


def test_recorded_part_reads_code_12_and_ends_at_44():
    tester = Logged(trim.RecordedDevice(CASES / "trim_recorded.csv"))
    assert trim.search(tester).code == 44
    assert tester.readings == [32, 48, 40, 44, 46, 45, 12]
    assert tester.device.code == 44


def test_appended_rows_say_so():
    for name in ("trim_recorded.csv", "trim_bom.csv", "trim_missing_code.csv", "trim_bit_reversed.csv",
                 "trim_end_of_reach.csv", "trim_stuck_negative.csv"):
        lines = (CASES / name).read_text(encoding="utf-8-sig").splitlines()
        note = next(number for number, line in enumerate(lines) if line.startswith("# appended by"))
        assert "generated" in lines[note] and "t5 cleared" in lines[note], name
        assert lines[note + 1].split(",")[0] in lines[note], name
        assert note + 2 == len(lines), name


def test_oversized_lsb_fails_with_wrong_step():
    with pytest.raises(trim.PartFailure, match="4.10 times as far as expected") as failure:
        trim.search(trim.SimulatedDevice(4e-3, lsb=4e-3, code=32))
    assert failure.value.reason == "wrong_step"


def test_garbled_reading_is_unusable_input_and_not_a_failed_part():
    device = trim.SimulatedDevice(-12.5e-3, code=32)
    with pytest.raises(trim.UnusableInput):
        trim.search(Faulty(device, 2, lambda values: values[:3] + ["0.1V"] + values[4:]))


def test_tester_fault_is_unusable_input():
    device = trim.SimulatedDevice(3e-3, code=20)

    def timeout(values):
        raise OSError("channel 3 timed out")

    with pytest.raises(trim.UnusableInput):
        trim.search(Faulty(device, 4, timeout), start=20)


@pytest.mark.parametrize("limit", [0.0, trim.LARGEST_LIMIT * 1.001, 1.5])
def test_limit_beyond_half_the_reach_is_refused(limit):
    with pytest.raises(ValueError):
        trim.search(trim.SimulatedDevice(0.0), limit=limit)


# broken parts and channels, recorded

BROKEN = [
    ("trim_dead_noise.csv", "no_response"),
    ("trim_dead_zero.csv", "no_response"),
    ("trim_stuck_positive.csv", "no_response"),
    ("trim_stuck_negative.csv", "no_response"),
    ("trim_bit_reversed.csv", "wrong_bit"),
    ("trim_swapped.csv", "wrong_sign"),
]


@pytest.mark.parametrize("name, reason", BROKEN)
def test_broken_recording_fails_with_its_reason(capsys, name, reason):
    code, out, err = status(capsys, "--recorded", str(CASES / name))
    assert code == trim.FAILED
    assert out == [f"reason = {reason}"]
    assert err.startswith("trim: ") and "unusable" not in err


def test_reversed_bit_recording_names_the_bit(capsys):
    code, out, err = status(capsys, "--recorded", str(CASES / "trim_bit_reversed.csv"))
    assert "bit 1 (t1) moves the output the wrong way: code 44 to 46" in err


@pytest.mark.parametrize("name", [name for name, reason in BROKEN if name != "trim_swapped.csv"])
def test_broken_recording_passes_without_the_response_check(monkeypatch, capsys, name):
    monkeypatch.setattr(trim, "response_fault", lambda readings, average: None)
    code, out, err = status(capsys, "--recorded", str(CASES / name))
    assert code == trim.TRIMMED
    assert any(line.startswith("code = ") for line in out)


def test_recorded_part_just_inside_the_reach_passes(capsys):
    code, out, err = status(capsys, "--recorded", str(CASES / "trim_end_of_reach.csv"))
    assert code == trim.TRIMMED
    assert "code = 63" in out and "end_code = yes" in out


def test_recorded_good_part_passes(capsys):
    code, out, err = status(capsys, "--recorded", str(CASES / "trim_recorded.csv"))
    assert code == trim.TRIMMED
    assert out == ["code = 44", "offset_trimmed_mv = -0.3138", "end_code = no"]


@pytest.mark.parametrize("name, found", [
    ("absent.csv", "absent.csv"),
    ("trim_garbled.csv", "not a number"),
    ("trim_missing_code.csv", "no recording for code 40"),
    ("trim_truncated.csv", "ends after 71 samples"),
])
def test_unusable_recording_exits_3(capsys, name, found):
    code, out, err = status(capsys, "--recorded", str(CASES / name))
    assert code == trim.UNUSABLE
    assert out == []
    assert err.startswith("trim: unusable input: ") and found in err


def test_generated_recordings_say_so():
    for name, reason in BROKEN + [("trim_end_of_reach.csv", None), ("trim_missing_code.csv", None)]:
        lines = (CASES / name).read_text().splitlines()
        assert lines[1].startswith("# generated by tests/cases/trim_cases.py"), name


# exit statuses

def test_part_beyond_the_reach_gives_its_nearest_end_code(capsys):
    code, out, err = status(capsys, "--offset-mv", "-33", "--noise-mv", "0")
    assert code == trim.FAILED
    assert out == ["reason = beyond_reach", "nearest_end_code = 63"]
    assert "still below zero" in err


def test_residual_beyond_a_tight_limit_fails_without_an_end_code(capsys):
    code, out, err = status(capsys, "--offset-mv", "4.5", "--noise-mv", "0", "--limit-mv", "0.1")
    assert code == trim.FAILED
    assert out == ["reason = beyond_limit"]
    assert "code 27 is 0.108 mV, beyond the 0.1 mV limit" in err


@pytest.mark.parametrize("value", ["1500", "15.38", "0"])
def test_limit_beyond_half_the_reach_is_a_usage_error(capsys, value):
    assert "argument --limit-mv:" in refused(capsys, "--offset-mv", "100", "--limit-mv", value)


def test_limit_of_half_the_reach_is_taken(capsys):
    code, out, err = status(capsys, "--offset-mv", "4.2", "--limit-mv", "15.37")
    assert code == trim.TRIMMED


def test_help_gives_the_statuses_and_the_recording(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--help"])
    assert stop.value.code == 0
    out = capsys.readouterr().out
    for line in ("  0  trimmed", "  1  failed part", "  2  usage error", "  3  input that can't be used"):
        assert line in out
    assert "differential output (outp - outn) in volts" in out
    assert f"first {trim.DISCARD} samples of a row and averages the next {trim.AVERAGE}" in out
    assert "at most seven codes" in out
    for reason in trim.REASONS:
        assert f"  {reason} " in out


@pytest.mark.parametrize("argv, expected", [
    (["--recorded", str(CASES / "trim_recorded.csv")], 0),
    (["--recorded", str(CASES / "trim_stuck_negative.csv")], 1),
    (["--offset-mv", "100", "--limit-mv", "1500"], 2),
    (["--recorded", str(CASES / "trim_missing_code.csv")], 3),
])
def test_module_exit_statuses(argv, expected):
    run = subprocess.run([sys.executable, "-m", "opaleap.trim", *argv],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == expected, run.stderr
    assert "Traceback" not in run.stderr
