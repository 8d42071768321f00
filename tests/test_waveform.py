import math
from pathlib import Path

import numpy as np
import pytest

from amacc.waveform import (
    MeasureError,
    average,
    crossing,
    peak,
    read_wrdata,
    release_time,
    steps,
    trip_level,
    trough,
    value_at,
    worst,
)

CASES = Path(__file__).parent / "cases" / "waveform"
PAD_GATE = ["v(pad)", "v(xdut.gate)"]

RAMP_TIME = [0.0, 1.0, 2.0, 3.0]
RAMP = [0.0, 2.0, 4.0, 6.0]
TRIANGLE_TIME = [0.0, 1.0, 2.0]
TRIANGLE = [0.0, 4.0, 0.0]


# reading wrdata files

def test_read_wrdata_columns():
    record = read_wrdata(CASES / "pad_gate.txt", PAD_GATE)
    assert list(record) == ["time", "v(pad)", "v(xdut.gate)"]
    assert record["time"] == pytest.approx([0.0, 1e-6, 2e-6, 2e-6, 3e-6])
    assert record["v(pad)"] == pytest.approx([0.0, 2.0, 4.0, 4.0, 6.0])
    assert record["v(xdut.gate)"] == pytest.approx([5.0, 5.0, 5.0, 1.0, 0.0])


def test_read_wrdata_keeps_given_names():
    record = read_wrdata(CASES / "pad_gate.txt", ["V(PAD)", "v(XDUT.GATE)"])
    assert list(record) == ["time", "V(PAD)", "v(XDUT.GATE)"]
    assert record["V(PAD)"][-1] == pytest.approx(6.0)


def test_read_wrdata_trip_at_repeated_time():
    record = read_wrdata(CASES / "pad_gate.txt", PAD_GATE)
    level = trip_level(record["time"], record["v(pad)"], record["v(xdut.gate)"], 5.0)
    assert level == pytest.approx(4.0)


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("missing.txt", PAD_GATE, "cannot read"),
        ("empty.txt", PAD_GATE, "empty"),
        ("header_only.txt", ["v(pad)"], "0 data rows"),
        ("one_row.txt", ["v(pad)"], "1 data rows"),
        ("no_header.txt", PAD_GATE, "header"),
        ("no_singlescale.txt", PAD_GATE, "header"),
        ("pad_gate.txt", ["v(pad)"], "header"),
        ("pad_gate.txt", ["v(xdut.gate)", "v(pad)"], "header"),
        ("pad_gate.txt", ["v(pad)", "v(xdut.gate)", "i(vpad)"], "header"),
        ("pad_gate.txt", ["v(pad)", "v(pad) - v(xdut.gate)"], "one word"),
        ("text_field.txt", PAD_GATE, "not a number"),
        ("nan_field.txt", PAD_GATE, "not finite"),
        ("short_row.txt", PAD_GATE, "2 fields"),
        ("decreasing_time.txt", PAD_GATE, "backward"),
    ],
)
def test_read_wrdata_rejects(name, names, message):
    with pytest.raises(MeasureError, match=message) as error:
        read_wrdata(CASES / name, names)
    assert name in str(error.value)


def test_read_wrdata_names_bad_line(tmp_path):
    path = tmp_path / "late.txt"
    path.write_text(" time v(pad)\n 0 0\n 1e-6 1\n 2e-6 2\n 1.5e-6 3\n")
    with pytest.raises(MeasureError, match="late.txt:5: time goes backward"):
        read_wrdata(path, ["v(pad)"])


# crossings

def test_crossing_ramp():
    assert crossing(RAMP_TIME, RAMP, 3.0, "rise") == pytest.approx(1.5)
    assert crossing(RAMP_TIME, RAMP, 5.0, "rise") == pytest.approx(2.5)


def test_crossing_triangle_edges():
    assert crossing(TRIANGLE_TIME, TRIANGLE, 1.0, "rise") == pytest.approx(0.25)
    assert crossing(TRIANGLE_TIME, TRIANGLE, 1.0, "fall") == pytest.approx(1.75)


def test_crossing_after():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 4.0, 0.0, 4.0, 0.0]
    assert crossing(time, values, 1.0, "rise", after=0.5) == pytest.approx(2.25)
    assert crossing(time, values, 1.0, "rise", after=0.25) == pytest.approx(2.25)
    assert crossing(time, values, 1.0, "fall", after=2.0) == pytest.approx(3.75)


def test_crossing_repeated_time():
    assert crossing([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 5.0, 5.0], 2.5, "rise") == pytest.approx(1.0)


def test_crossing_missing():
    with pytest.raises(MeasureError, match="no fall"):
        crossing(RAMP_TIME, RAMP, 3.0, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        crossing(RAMP_TIME, RAMP, 7.0, "rise")
    with pytest.raises(MeasureError, match="no rise"):
        crossing(RAMP_TIME, RAMP, 3.0, "rise", after=2.0)
    with pytest.raises(MeasureError, match="outside"):
        crossing(RAMP_TIME, RAMP, 3.0, "rise", after=4.0)


@pytest.mark.parametrize("edge", ["rising", "up", "Rise", None])
def test_crossing_bad_edge(edge):
    with pytest.raises(MeasureError, match="edge"):
        crossing(RAMP_TIME, RAMP, 3.0, edge)


# sampling and windows

def test_value_at():
    assert value_at(RAMP_TIME, RAMP, 1.25) == pytest.approx(2.5)
    assert value_at(RAMP_TIME, RAMP, 0.0) == pytest.approx(0.0)
    assert value_at(RAMP_TIME, RAMP, 3.0) == pytest.approx(6.0)
    assert value_at([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 5.0, 5.0], 0.5) == pytest.approx(0.0)
    assert value_at([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 5.0, 5.0], 1.5) == pytest.approx(5.0)


@pytest.mark.parametrize("when", [-0.1, 3.1])
def test_value_at_outside(when):
    with pytest.raises(MeasureError, match="outside"):
        value_at(RAMP_TIME, RAMP, when)


def test_peak_and_trough():
    assert peak(TRIANGLE_TIME, TRIANGLE) == pytest.approx(4.0)
    assert trough(TRIANGLE_TIME, TRIANGLE) == pytest.approx(0.0)
    assert trough(TRIANGLE_TIME, TRIANGLE, 0.5, 1.5) == pytest.approx(2.0)


def test_peak_interpolated_edge():
    assert peak(TRIANGLE_TIME, TRIANGLE, 0.0, 0.5) == pytest.approx(2.0)
    assert peak(TRIANGLE_TIME, TRIANGLE, 1.5, 2.0) == pytest.approx(2.0)
    assert peak(TRIANGLE_TIME, TRIANGLE, 0.25, 0.75) == pytest.approx(3.0)
    assert trough(RAMP_TIME, RAMP, 1.25, 2.5) == pytest.approx(2.5)


def test_average_ramp():
    assert average(RAMP_TIME, RAMP, 0.0, 3.0) == pytest.approx(3.0)
    assert average(RAMP_TIME, RAMP, 0.5, 1.5) == pytest.approx(2.0)
    assert average(RAMP_TIME, RAMP, 2.0, 3.0) == pytest.approx(5.0)


def test_average_sine():
    time = np.linspace(0.0, 1.0, 2001)
    values = 1.0 + np.sin(2 * np.pi * time)
    assert average(time, values, 0.0, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert average(time, values, 0.0, 0.5) == pytest.approx(1.0 + 2 / np.pi, abs=1e-5)
    assert average(time, values, 0.5, 1.0) == pytest.approx(1.0 - 2 / np.pi, abs=1e-5)


@pytest.mark.parametrize(
    "start, stop, message",
    [
        (1.0, 1.0, "empty or inverted"),
        (2.0, 1.0, "empty or inverted"),
        (-0.5, 1.0, "outside"),
        (1.0, 3.5, "outside"),
        (4.0, 5.0, "outside"),
    ],
)
def test_window_rejects(start, stop, message):
    for measure in (peak, trough, average):
        with pytest.raises(MeasureError, match=message):
            measure(RAMP_TIME, RAMP, start, stop)


def test_record_rejects_mismatch():
    with pytest.raises(MeasureError, match="shape"):
        peak(RAMP_TIME, RAMP[:3])
    with pytest.raises(MeasureError, match="non-finite"):
        value_at(RAMP_TIME, [0.0, math.nan, 4.0, 6.0], 1.0)


# trip and release

def _guard_run():
    # pad ramps at 1 V/us, gate falls 6.0 to 6.4 us and recovers 8.0 to 8.4 us
    time = np.linspace(0.0, 10e-6, 101)
    pad = time * 1e6
    gate = np.interp(time, [0.0, 6.0e-6, 6.4e-6, 8.0e-6, 8.4e-6, 10e-6], [5.0, 5.0, 0.0, 0.0, 5.0, 5.0])
    return time, pad, gate


def test_trip_level():
    time, pad, gate = _guard_run()
    assert trip_level(time, pad, gate, 5.0) == pytest.approx(6.2)
    assert trip_level(time, pad, gate, 2.5) == pytest.approx(6.3)


def test_trip_level_ignores_power_up():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pad = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    gate = np.array([0.0, 5.0, 5.0, 0.0, 0.0])
    assert trip_level(time, pad, gate, 5.0) == pytest.approx(2.5)


def test_trip_level_never_falls():
    time, pad, _ = _guard_run()
    with pytest.raises(MeasureError, match="never falls"):
        trip_level(time, pad, np.full_like(time, 5.0), 5.0)


def test_release_time():
    time, pad, gate = _guard_run()
    assert release_time(time, gate, 5.0, 6.2e-6) == pytest.approx(8.2e-6)
    assert release_time(time, gate, 5.0, 0.0) == pytest.approx(8.2e-6)
    with pytest.raises(MeasureError, match="never rises"):
        release_time(time, gate, 5.0, 8.5e-6)


# trim steps and worst case

def test_steps():
    assert steps([5.0, 5.1, 5.3, 5.35]) == pytest.approx((0.35, 0.05, 0.2))


def test_steps_largest_first_and_last():
    assert steps([5.0, 5.3, 5.4, 5.45]) == pytest.approx((0.45, 0.05, 0.3))
    assert steps([5.0, 5.05, 5.15, 5.45]) == pytest.approx((0.45, 0.05, 0.3))


def test_steps_keeps_sign():
    assert steps([5.0, 5.2, 5.1, 5.4]) == pytest.approx((0.4, -0.1, 0.3))
    assert steps([5.4, 5.0]) == pytest.approx((-0.4, -0.4, -0.4))


@pytest.mark.parametrize("levels", [[], [5.0], [5.0, math.nan], [5.0, math.inf, 5.2], ["high", 5.0]])
def test_steps_rejects(levels):
    with pytest.raises(MeasureError):
        steps(levels)


def test_worst():
    assert worst([1.0, 3.0]) == 3.0
    assert worst([3.0, 1.0]) == 3.0
    assert worst([1.0, 3.0], key="min") == 1.0
    assert worst([3.0, 1.0], key="min") == 1.0
    assert worst([-2.0, -5.0]) == -2.0


def test_worst_magnitude_keeps_the_sign():
    assert worst([0.5, -2.0], key="magnitude") == -2.0
    assert worst([-2.0, 0.5], key="magnitude") == -2.0
    assert worst([-0.5, 2.0], key="magnitude") == 2.0
    assert worst([2.0, -0.5], key="magnitude") == 2.0


@pytest.mark.parametrize(
    "values, key",
    [([], "max"), ([], "min"), ([], "magnitude"), ([1.0, math.nan], "max"), ([math.inf, 1.0], "min"),
     ([math.nan, 1.0], "magnitude"), ([1.0, 3.0], "median")],
)
def test_worst_rejects(values, key):
    with pytest.raises(MeasureError):
        worst(values, key=key)
