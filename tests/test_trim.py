import math
import re
from pathlib import Path

import pytest

from amacc import trim

TRIGGER = Path(__file__).parent.parent / "ip" / "amacc_trigger.spice"


def test_shift_is_zero_at_the_untrimmed_code():
    assert trim.shift(trim.UNTRIMMED_CODE) == 0.0


def test_shift_rises_with_code():
    shifts = [trim.shift(code) for code in range(8)]
    assert shifts[0] < 0 < shifts[7]
    assert all(low < high for low, high in zip(shifts, shifts[1:]))


def test_shift_known_value():
    # code 0: r = 142 / 191
    ratio = 142 / 191
    expected = 1.78 * (ratio - 1) + 4 * 0.81 * (math.sqrt(ratio) - 1)
    assert trim.shift(0) == pytest.approx(expected, abs=1e-9)
    assert trim.shift(0) == pytest.approx(-0.903, abs=0.001)


def test_shift_follows_its_parameters():
    assert trim.shift(7, resistive=0.0, overdrive=0.0) == 0.0
    assert trim.shift(7, resistive=2 * trim.RESISTIVE_V, overdrive=0.0) == pytest.approx(2 * trim.shift(7, overdrive=0.0))


def test_production_code_at_target():
    assert trim.production_code(8.5) == 4


def test_production_code_high_and_low_untrimmed():
    # a high untrimmed level needs a low code, and the reverse
    assert trim.production_code(8.5 + 0.903) == 0
    assert trim.production_code(8.5 - 0.676) == 7
    assert trim.production_code(8.5 + 0.2255) == 3
    assert trim.production_code(8.5 - 0.2283) == 5


def test_production_code_picks_the_nearest():
    # half of the 0.2255 V step below code 4 lies at 8.6128 V
    assert trim.production_code(8.605) == 4
    assert trim.production_code(8.620) == 3


def test_production_code_saturates_out_of_reach():
    assert trim.production_code(12.0) == 0
    assert trim.production_code(5.0) == 7


@pytest.mark.parametrize("level", [math.nan, math.inf])
def test_production_code_rejects_a_bad_measurement(level):
    with pytest.raises(ValueError):
        trim.production_code(level)


@pytest.mark.parametrize("code", [-1, 8])
def test_shift_rejects_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        trim.shift(code)


def test_tap_units_match_the_netlist():
    text = TRIGGER.read_text()
    segments = [len(re.findall(rf"(?m)^xr{code}_\d+ ", text)) for code in range(8)]
    below = [sum(segments[code:]) for code in range(8)]
    assert tuple(below) == trim.TAP_UNITS
