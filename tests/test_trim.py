import math
import re
from pathlib import Path

import pytest

from amacc import trim

TRIGGER = Path(__file__).parent.parent / "ip" / "amacc_trigger.spice"

# model levels with unequal steps, 9.0 V at the untrimmed code
LEVELS = [8.1, 8.3, 8.55, 8.8, 9.0, 9.25, 9.45, 9.7]


def test_prediction_is_the_untrimmed_level_at_code_4():
    assert trim.predicted(8.4, LEVELS)[trim.UNTRIMMED_CODE] == pytest.approx(8.4, abs=1e-12)


def test_prediction_known_answer():
    # untrimmed 8.4 V, model 9.0 V at code 4, so every level moves down 0.6 V
    assert trim.predicted(8.4, LEVELS) == pytest.approx([7.5, 7.7, 7.95, 8.2, 8.4, 8.65, 8.85, 9.1])


def test_production_code_at_target():
    assert trim.production_code(8.5, LEVELS) == 4


def test_production_code_high_and_low_untrimmed():
    # a high untrimmed level needs a low code, and the reverse
    assert trim.production_code(8.5 + 0.9, LEVELS) == 0
    assert trim.production_code(8.5 - 0.7, LEVELS) == 7
    assert trim.production_code(8.5 + 0.2, LEVELS) == 3
    assert trim.production_code(8.5 - 0.25, LEVELS) == 5


def test_production_code_picks_the_nearest():
    # half of the 0.2 V step from code 4 down to code 3 lies 0.1 V above the target
    assert trim.production_code(8.59, LEVELS) == 4
    assert trim.production_code(8.61, LEVELS) == 3
    # and half of the 0.25 V step up to code 5 lies 0.125 V below it
    assert trim.production_code(8.38, LEVELS) == 4
    assert trim.production_code(8.37, LEVELS) == 5


def test_production_code_saturates_out_of_reach():
    assert trim.production_code(12.0, LEVELS) == 0
    assert trim.production_code(5.0, LEVELS) == 7


@pytest.mark.parametrize("level", [math.nan, math.inf])
def test_production_code_rejects_a_bad_measurement(level):
    with pytest.raises(ValueError):
        trim.production_code(level, LEVELS)


@pytest.mark.parametrize("levels", [LEVELS[:7], LEVELS[:4] + [math.nan] + LEVELS[5:]])
def test_production_code_rejects_bad_model_levels(levels):
    with pytest.raises(ValueError):
        trim.production_code(8.5, levels)


def test_tap_units_match_the_netlist():
    text = TRIGGER.read_text()
    segments = [len(re.findall(rf"(?m)^xr{code}_\d+ ", text)) for code in range(8)]
    below = [sum(segments[code:]) for code in range(8)]
    assert tuple(below) == trim.TAP_UNITS
