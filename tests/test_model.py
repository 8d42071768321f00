import math
import shutil
from pathlib import Path

import pytest

from amacc import model, trim
from amacc.waveform import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases" / "model"
UNIT = 6e3


def parameters(**changes):
    values = dict(
        set_v=1.2,
        r_lim=15 * UNIT,
        r_tap=tuple(units * UNIT for units in trim.TAP_UNITS),
        sg_current=(0.8e-6, 1.2e-6, 1.6e-6, 2.0e-6, 2.4e-6),
        sg_v=(1.5, 1.6, 1.7, 1.8, 1.9),
    )
    values.update(changes)
    return model.Parameters(**values)


def sweep(name="trigger.txt"):
    return model.read_sweep(CASES / name, model.trigger_vectors())


# the equation

def test_trip_level_known_answer():
    # code 4: I_t = 1.2 / 882k, V_SG between 1.2 uA (1.6 V) and 1.6 uA (1.7 V) in ln I
    current = 1.2 / (147 * UNIT)
    sg = 1.6 + 0.1 * math.log(current / 1.2e-6) / math.log(1.6 / 1.2)
    expected = 1.2 * (15 + 190) / 147 + 3 * sg
    assert model.DIODES == 3
    assert parameters().trip_current(4) == pytest.approx(1.36054e-6, rel=1e-5)
    assert parameters().trip_level(4) == pytest.approx(expected, abs=1e-9)
    assert parameters().trip_level(4) == pytest.approx(6.60441, abs=1e-4)


def test_trip_level_terms_add():
    base = parameters()
    current = base.trip_current(7)

    # the resistive share scales with R_lim + R_ladder
    wider = parameters(r_lim=2 * 15 * UNIT)
    assert wider.trip_level(7) - base.trip_level(7) == pytest.approx(current * 15 * UNIT, rel=1e-9)

    # every diode adds its V_SG
    raised = parameters(sg_v=tuple(value + 0.1 for value in base.sg_v))
    assert raised.trip_level(7) - base.trip_level(7) == pytest.approx(3 * 0.1, rel=1e-9)


def test_levels_rise_with_code():
    levels = parameters().levels()
    assert len(levels) == 8
    assert all(low < high for low, high in zip(levels, levels[1:]))


def test_ladder_is_the_code_0_tap():
    assert parameters().r_ladder == 190 * UNIT


def test_sg_interpolates_in_ln_current():
    # the geometric mean of 0.8 and 1.2 uA lies halfway in ln I
    assert parameters().sg(math.sqrt(0.8e-6 * 1.2e-6)) == pytest.approx(1.55, abs=1e-12)
    assert parameters().sg(2.4e-6) == pytest.approx(1.9)


@pytest.mark.parametrize("current", [0.5e-6, 3e-6])
def test_sg_refuses_to_extrapolate(current):
    with pytest.raises(ValueError, match="outside the fitted table"):
        parameters().sg(current)


@pytest.mark.parametrize("changes", [
    dict(r_tap=(1e6,) * 7),
    dict(set_v=-1.2),
    dict(r_lim=math.nan),
    dict(sg_current=(1.2e-6, 0.8e-6, 1.6e-6, 2.0e-6, 2.4e-6)),
    dict(sg_v=(1.5, 1.6)),
])
def test_parameters_reject_bad_values(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


@pytest.mark.parametrize("code", [-1, 8])
def test_trip_level_rejects_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        parameters().trip_level(code)


# agreement figures

def test_errors_pick_the_largest_in_both_orders():
    circuit = [8.0 + 0.2 * code for code in range(8)]
    high_first = list(circuit)
    high_first[0] += 0.05
    high_first[4] += 0.01
    assert model.errors(high_first, circuit) == pytest.approx((0.05, 0.04))
    high_last = list(circuit)
    high_last[7] -= 0.07
    high_last[4] -= 0.01
    assert model.errors(high_last, circuit) == pytest.approx((0.07, 0.06))


def test_errors_ignore_a_common_offset():
    circuit = [8.0 + 0.2 * code for code in range(8)]
    shifted = [level + 0.03 for level in circuit]
    trip_error, step_error = model.errors(shifted, circuit)
    assert trip_error == pytest.approx(0.03)
    assert step_error == pytest.approx(0.0, abs=1e-12)


def test_errors_need_every_code():
    with pytest.raises(ValueError):
        model.errors([8.5] * 7, [8.5] * 8)


# fits on simulation output

def test_trigger_fit_known_answer():
    # ideal parts: 6 kohm units, R_lim of 15 units, the taps of the four-diode ladder and a diode table of 1.5 to 1.9 V
    fitted = model.trigger_parameters(sweep(), 1.2)
    assert fitted.set_v == 1.2
    assert fitted.r_lim == pytest.approx(90e3, rel=1e-9)
    assert fitted.r_tap == pytest.approx([units * UNIT for units in (191, 176, 163, 152, 142, 133, 125, 118)], rel=1e-9)
    assert fitted.sg_current == pytest.approx((0.8e-6, 1.2e-6, 1.6e-6, 2.0e-6, 2.4e-6), rel=1e-9)
    assert fitted.sg_v == pytest.approx((1.5, 1.6, 1.7, 1.8, 1.9), abs=1e-9)


def test_source_resistance_known_answer():
    # sense over current is 852 kohm and the diode adds 250 kohm each, so the pad sees 2236 kohm
    assert model.source_resistance(sweep()) == pytest.approx(852e3 * (1 - 852 / 2236), rel=1e-9)


def test_trigger_fit_needs_sense_to_reach_the_set_level():
    with pytest.raises(MeasureError, match="never reaches"):
        model.trigger_parameters(sweep(), 2.2)


def test_set_level_known_answer():
    ramp = read_wrdata(CASES / "latch.txt", model.LATCH_VECTORS)
    # trip_n falls through 2.5 V halfway from 4 V to 1 V, where the source is at 1.22 V
    assert model.set_level(ramp, 5.0) == pytest.approx(1.22, abs=1e-12)
    # through 2 V two thirds of the way
    assert model.set_level(ramp, 4.0) == pytest.approx(1.2 + 0.04 * 2 / 3, abs=1e-12)


def test_set_level_fails_when_the_latch_never_sets():
    ramp = read_wrdata(CASES / "latch_unset.txt", model.LATCH_VECTORS)
    with pytest.raises(MeasureError, match="never sets"):
        model.set_level(ramp, 5.0)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("trigger_short_header.txt", "header"),
    ("trigger_text_field.txt", "not a number"),
    ("trigger_short_row.txt", "fields, expected"),
])
def test_bad_sweep_output_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        sweep(name)


# decks

def test_trigger_deck_ties_the_trim_pins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = model.trigger_deck(temp=-40, vdd=4.5)
    assert ".temp -40" in text and ".param vdd=4.5" in text and ".param mc_mm_switch=0" in text
    # code 6 is trim2 trim1 trim0 = 1 1 0
    assert "rtrim0_6 trim0_6 0 1k" in text
    assert "rtrim1_6 trim1_6 vdd5 1k" in text
    assert "rtrim2_6 trim2_6 vdd5 1k" in text
    assert text.count("amacc_trigger") == 8
    assert text.count("sky130_fd_pr__model__parasitic__diode_ps2nw") == 24


# report

def copy_cases(tmp_path):
    for name in ("sweep", "trim", "garbled"):
        shutil.copytree(CASES / "report" / name, tmp_path / name)
    return tmp_path


def points():
    rows = model.read_csv(CASES / "report/sweep/spec/sweep/tt/levels.csv", model.LEVEL_COLUMNS)
    return model.levels_by_point(rows)


def test_trimmed_levels_follow_the_code():
    # 8.9 V untrimmed takes code 2, two 0.2 V steps down
    trimmed = model.trimmed_levels(8.9, points())
    assert trimmed[(27.0, 5.0)] == pytest.approx(8.5)
    assert trimmed[(-40.0, 4.5)] == pytest.approx(9.0)
    assert trimmed[(85.0, 5.5)] == pytest.approx(8.0)


def test_trim_yield_known_answer():
    # 9.6 V takes code 0 and lands at 8.8 V, outside 8.75 V at 27 C and 9.2 V cold
    shares = model.trim_yield([8.5, 8.9, 9.6], points())
    assert shares == pytest.approx({"27c": 2 / 3, "range": 1.0, "stretch": 2 / 3})
    assert model.trim_yield([9.6, 8.5], points()) == pytest.approx({"27c": 0.5, "range": 1.0, "stretch": 0.5})


def test_report_gathers_levels_and_samples(tmp_path, capsys):
    folder = copy_cases(tmp_path)
    model.report(folder / "sweep", [folder / "trim"])
    text = capsys.readouterr().out
    assert "| tt | tt | 8.5000 | 4 | 8.5000 | 8.0000 | 9.0000 |" in text
    assert "| tt | 3 | 8.5000 | 9.6000 | 67% | 100% | 67% |" in text
    assert (folder / "sweep/summary.md").read_text() == text
    gathered = model.read_csv(folder / "sweep/levels.csv", model.LEVEL_COLUMNS)
    assert len(gathered) == 24
    assert model.read_csv(folder / "sweep/codes.csv", model.CODE_COLUMNS)[0]["trim_code"] == "4"


def test_report_fails_on_a_garbled_log(tmp_path):
    folder = copy_cases(tmp_path)
    with pytest.raises(MeasureError, match="not a number"):
        model.report(folder / "sweep", [folder / "garbled"])


def test_report_fails_without_sweep_output(tmp_path):
    with pytest.raises(MeasureError, match="no spec/sweep"):
        model.report(tmp_path, [])


def test_report_fails_without_samples(tmp_path):
    folder = copy_cases(tmp_path)
    with pytest.raises(MeasureError, match="no spec/trim"):
        model.report(folder / "sweep", [tmp_path / "empty"])


def test_report_fails_on_a_missing_code(tmp_path):
    folder = copy_cases(tmp_path)
    levels = folder / "sweep/spec/sweep/tt/levels.csv"
    levels.write_text("".join(line for line in levels.read_text().splitlines(keepends=True) if ",27,5.0,3," not in line))
    with pytest.raises(MeasureError, match="miss a code"):
        model.report(folder / "sweep", [])
