import pytest

from amacc import circuit, waveform
from amacc.spice import SimulationError


def points(source):
    words = source.split("pwl(")[1].rstrip(")").split()
    values = [float(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


def slope(first, second):
    return (second[1] - first[1]) / (second[0] - first[0])


# pad source

def test_whole_ramp_is_the_bench_ramp():
    source, stop = circuit.ramp_source()
    assert points(source) == [(0.0, 0.0), (30e-6, 0.0), (pytest.approx(50e-6), 6.0), (pytest.approx(500e-6), 10.5)]
    assert stop == pytest.approx(500e-6)


def test_window_is_fast_to_its_start_and_slow_through_it():
    source, stop = circuit.ramp_source(8.2, 8.8)
    found = points(source)
    assert found[2][1] == 8.2 and found[3][1] == 8.8
    assert slope(found[1], found[2]) == pytest.approx(0.3e6)
    assert slope(found[2], found[3]) == pytest.approx(10e3)
    assert stop == pytest.approx(found[3][0])


# window and its fall-back

def ramps(monkeypatch, levels):
    """Replaces the simulation by a list of results, one a run, and records each run's window."""
    calls = []

    def fake(name, code, production, slow_from=circuit.RAMP_START_V, slow_to=circuit.RAMP_STOP_V):
        calls.append((name, slow_from, slow_to))
        level = levels[len(calls) - 1]
        if level is None:
            raise waveform.MeasureError("pass gate never falls")
        return level

    monkeypatch.setattr(circuit, "ramp_wave", fake)
    return calls


def test_a_trip_inside_the_window_takes_one_run(monkeypatch):
    calls = ramps(monkeypatch, [8.52])
    assert circuit.trip_ramp("trimmed", 4, expected=8.5) == 8.52
    assert calls == [("trimmed", pytest.approx(8.2), pytest.approx(8.8))]


def test_a_trip_before_the_slow_part_runs_the_whole_ramp(monkeypatch):
    calls = ramps(monkeypatch, [8.25, 8.27])
    assert circuit.trip_ramp("trimmed", 4, expected=8.5) == 8.27
    assert calls[1] == ("trimmed_whole", circuit.RAMP_START_V, circuit.RAMP_STOP_V)


def test_no_trip_in_the_window_runs_the_whole_ramp(monkeypatch):
    calls = ramps(monkeypatch, [None, 9.1])
    assert circuit.trip_ramp("trimmed", 4, expected=8.5) == 9.1
    assert len(calls) == 2


def test_no_trip_on_the_whole_ramp_fails(monkeypatch):
    ramps(monkeypatch, [None, None])
    with pytest.raises(SimulationError, match="never falls"):
        circuit.trip_ramp("trimmed", 4, expected=8.5)


def test_an_expected_level_off_the_ramp_runs_the_whole_ramp(monkeypatch):
    calls = ramps(monkeypatch, [7.9])
    assert circuit.trip_ramp("trip0", 0, expected=11.0) == 7.9
    assert calls == [("trip0", circuit.RAMP_START_V, circuit.RAMP_STOP_V)]


def test_a_window_that_starts_at_the_ramp_start_keeps_an_early_trip(monkeypatch):
    calls = ramps(monkeypatch, [6.05])
    assert circuit.trip_ramp("trip0", 0, expected=6.2) == 6.05
    assert len(calls) == 1
