import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amacc import circuit
from amacc.spice import SimulationError, run

ROOT = Path(__file__).parent.parent


def surge(peak, step=1e-9, stop=200e-6):
    time = np.arange(0.0, stop, step)
    return time, np.array([circuit.surge_value(moment, peak, start=0.0) for moment in time])


# surge wave

def test_surge_peak_matches_the_request():
    for peak in (7.0, 10.0):
        _, wave = surge(peak, step=5e-9, stop=10e-6)
        assert wave.max() == pytest.approx(peak, rel=0.005)


def test_surge_front_and_half_value_times():
    # IEC 61000-4-5: front 1.67 times the 30 to 90 % rise, 1.2 us; half value 50 us
    time, wave = surge(1.0, step=2e-9, stop=120e-6)
    top = wave.argmax()
    rise_30 = np.interp(0.3, wave[:top], time[:top])
    rise_90 = np.interp(0.9, wave[:top], time[:top])
    half = np.interp(-0.5, -wave[top:], time[top:])
    assert 1.67 * (rise_90 - rise_30) == pytest.approx(1.2e-6, rel=0.1)
    assert half == pytest.approx(50e-6, rel=0.05)


def test_surge_is_zero_before_its_start():
    assert circuit.surge_value(10e-6, 10.0, start=30e-6) == 0.0
    assert circuit.surge_value(31e-6, 10.0, start=30e-6) > 0.0


def test_surge_expression_sums_every_start():
    text = circuit.surge_source(30e-6, 320e-6, peak=10.0)
    assert text.startswith("bsource source 0 v = ")
    assert text.count("time < ") == 2
    assert "10.37*" in text


# ngspice runner

RC_DECK = """
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
"""


def test_run_reads_a_known_rc_response(tmp_path):
    wave = run("rc", RC_DECK, ["v(out)"], folder=tmp_path)
    # one time constant after the step, 1 - 1/e
    assert np.interp(1e-6 + 0.5e-9, wave["time"], wave["v(out)"]) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert wave["v(out)"][-1] == pytest.approx(1 - math.exp(-5), abs=0.01)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError):
        run("broken", "r1 in out\n.tran 10n 1u", ["v(out)"], folder=tmp_path)


def test_run_fails_on_a_missing_vector(tmp_path):
    with pytest.raises(SimulationError):
        run("missing", RC_DECK, ["v(nowhere)"], folder=tmp_path)


# command line

def test_bench_needs_signoff_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "amacc.bench", "trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_bench_rejects_an_unknown_name():
    done = subprocess.run([sys.executable, "-m", "amacc.bench", "nobench"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "usage" in done.stderr


# sustained over-voltage

from amacc import bench
from amacc.waveform import MeasureError

VDD, VLOGIC = 5.0, 1.8


def sustained_record(let_go_v=7.9, release_fall_us=515.0, ramp=True, gate_held=0.04):
    """Pad, gate, release and flag of a held guard that lets go once the falling pad reaches let_go_v."""
    _, low_at = bench.sustained_source(9.0, 7.0 if ramp else None)
    time = np.linspace(0.0, low_at + bench.SUSTAINED_SETTLE, 6711)
    pad = np.where(time < 40e-6, 0.0, 9.0)
    if ramp:
        pad = np.where(time > 400e-6, np.maximum(9.0 - (time - 400e-6) * 1e4, 7.0), pad)
    pad = np.where(time > low_at - 1e-6, 0.0, pad)
    let_go = 400e-6 + (9.0 - let_go_v) / 1e4 if ramp else low_at - 0.5e-6
    gate = np.where((time > 41.2e-6) & (time < let_go), gate_held, VDD - 0.15)
    release = np.where((time > 242e-6) & (time < release_fall_us * 1e-6), VLOGIC, 0.0)
    flag = np.where((time > 41.5e-6) & (time < let_go), 0.0, VLOGIC)
    return time, pad, gate, release, flag, low_at


def test_sustained_figures_known_ramp():
    time, pad, gate, release, flag, low_at = sustained_record()
    figures = bench.sustained_figures(time, pad, gate, release, flag, VDD, VLOGIC, low_at)
    assert figures["trip_us"] == pytest.approx(1.2, abs=0.1)
    assert figures["release_us"] == pytest.approx(200.8, abs=0.1)
    assert figures["gate_max_v"] == pytest.approx(0.04)
    assert figures["release_level_v"] == pytest.approx(7.9, abs=0.002)
    assert figures["rearm_droop_v"] == pytest.approx(0.15)
    assert figures["rearm_flag_ratio"] == pytest.approx(1.0)


def test_sustained_figures_step_has_no_level():
    time, pad, gate, release, flag, low_at = sustained_record(ramp=False, release_fall_us=1e6)
    figures = bench.sustained_figures(time, pad, gate, release, flag, VDD, VLOGIC, low_at)
    assert "release_level_v" not in figures
    assert figures["gate_max_v"] == pytest.approx(0.04)


def test_sustained_figures_read_a_gate_lifted_through_the_release():
    time, pad, gate, release, flag, low_at = sustained_record()
    gate = np.where((time > 250e-6) & (time < 260e-6), 3.3, gate)
    figures = bench.sustained_figures(time, pad, gate, release, flag, VDD, VLOGIC, low_at)
    assert figures["gate_max_v"] == pytest.approx(3.3)
    # the lifted gate is not a let-go, which is read only once the pad falls
    assert figures["release_level_v"] == pytest.approx(7.9, abs=0.002)


def test_sustained_figures_need_a_release():
    time, pad, gate, release, flag, low_at = sustained_record()
    with pytest.raises(MeasureError, match="release never rose"):
        bench.sustained_figures(time, pad, gate, release * 0, flag, VDD, VLOGIC, low_at)


def test_sustained_figures_reject_a_level_read_after_release():
    time, pad, gate, release, flag, low_at = sustained_record(release_fall_us=450.0)
    with pytest.raises(MeasureError, match="after release had fallen"):
        bench.sustained_figures(time, pad, gate, release, flag, VDD, VLOGIC, low_at)


def test_sustained_figures_reject_a_garbled_record():
    time, pad, gate, release, flag, low_at = sustained_record()
    gate[5000] = np.nan
    with pytest.raises(MeasureError):
        bench.sustained_figures(time, pad, gate, release, flag, VDD, VLOGIC, low_at)


def test_sustained_source_ramps_at_the_trip_slew():
    source, low_at = bench.sustained_source(9.0, 7.0)
    assert source.startswith("vsource source 0 pwl(")
    assert low_at == pytest.approx(400e-6 + 200e-6 + 1e-6)
    assert bench.sustained_source(9.5)[1] == pytest.approx(401e-6)
