import numpy as np
import pytest

from amacc import vconn_limit
from amacc.spice import SimulationError

VLOGIC = 1.8
WINDOW = (130e-6, 150e-6)


def run(current, flag=0.0):
    time = np.linspace(0.0, 150e-6, 1501)
    level = np.where(time < 100e-6, 0.2, current(time))
    flag = np.where(time < 100e-6, VLOGIC, flag)
    return time, level, flag


def test_settled_level_is_the_window_average():
    time, current, flag = run(lambda time: 0.45 + 1e-4 * np.sin(time * 2e6))
    assert vconn_limit.regulated_level(time, current, flag, VLOGIC, WINDOW) == pytest.approx(0.45, abs=1e-4)


def test_soft_start_before_the_window_is_not_read():
    time, current, flag = run(lambda time: np.full_like(time, 0.45))
    current[time < 120e-6] = 1.5
    assert vconn_limit.regulated_level(time, current, flag, VLOGIC, WINDOW) == pytest.approx(0.45)


def test_drifting_current_fails():
    time, current, flag = run(lambda time: 0.40 + 1e3 * (time - 100e-6))
    with pytest.raises(SimulationError, match="not settled"):
        vconn_limit.regulated_level(time, current, flag, VLOGIC, WINDOW)


def test_flag_high_in_the_window_fails():
    time, current, flag = run(lambda time: np.full_like(time, 0.45), flag=0.0)
    flag[time > 140e-6] = VLOGIC
    with pytest.raises(SimulationError, match="does not regulate"):
        vconn_limit.regulated_level(time, current, flag, VLOGIC, WINDOW)
