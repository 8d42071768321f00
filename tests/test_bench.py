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
