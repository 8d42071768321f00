import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from amacc import plots
from amacc.plots import PlotError
from amacc.waveform import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases" / "plots"
TT_CODES = [7.605931, 7.834005, 8.061338, 8.280297, 8.505080, 8.733046, 8.960151, 9.181592]
CORNERS = {
    "tt": {"process": "tt", "vdd": 5.0, "temp": 27.0},
    "ss_cold": {"process": "ss", "vdd": 4.5, "temp": -40.0},
    "ff_hot": {"process": "ff", "vdd": 5.5, "temp": 85.0},
}


def sweep_level(code, temp, vdd):
    # the rule that wrote sweep/levels.csv
    return 8.5 + 0.22 * (code - 4) - 0.004 * (temp - 27) + (0.1 if vdd == 4.5 else 0.0)


# printed figures

def test_read_codes():
    assert plots.read_codes(CASES / "codes/spec/codes/tt") == pytest.approx(TT_CODES, abs=1e-9)


def test_read_codes_keeps_corners_apart():
    low = plots.read_codes(CASES / "codes/spec/codes/ff_hot")
    high = plots.read_codes(CASES / "codes/spec/codes/ss_cold")
    assert low[0] == pytest.approx(7.3) and high[0] == pytest.approx(7.9875)
    assert low[7] == pytest.approx(8.84) and high[7] == pytest.approx(9.5202)


def test_read_codes_skips_log_lines():
    figures = plots.read_figures(CASES / "codes/spec/codes/tt/command.log")
    assert "temp" not in figures and "total" not in figures and "trip4" not in figures
    assert figures["range_v"] == "1.5e+00"


@pytest.mark.parametrize(
    "folder, message",
    [
        ("codes_failed", "no line 'trip3_v = ...'"),
        ("codes_garbled", "trip5_v is '8.733046e\\+00x', not a number"),
        ("missing", "cannot read"),
    ],
)
def test_read_codes_rejects(folder, message):
    with pytest.raises(PlotError, match=message) as error:
        plots.read_codes(CASES / folder)
    assert str(plots.shown(CASES / folder / "command.log")) in str(error.value)


def test_figure_rejects_non_finite(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trip_trimmed_v = nan\ntrim_code = 4.5\n")
    figures = plots.read_figures(path)
    with pytest.raises(PlotError, match="trip_trimmed_v is nan"):
        plots.figure(figures, "trip_trimmed_v", path)
    with pytest.raises(PlotError, match="not a trim code"):
        plots.code_figure(figures, "trim_code", path)


def test_later_line_wins(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim_code = 4\ntrim_code = 3\n")
    assert plots.code_figure(plots.read_figures(path), "trim_code", path) == 3


# netlists of a run

def test_netlists():
    extracted, schematic = plots.netlists(CASES / "codes/spec/codes/tt")
    assert extracted == ["amacc_trigger", "amacc_latch"]
    assert schematic == ["amacc_pass", "amacc_ls_up"]
    described = plots.describe(CASES / "codes/spec/codes/tt")
    assert "extracted amacc_trigger, amacc_latch; schematic amacc_pass, amacc_ls_up" in described


def test_netlists_rejects(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.netlists(tmp_path)
    (tmp_path / "cells.spice").write_text("* kit cells only\n.subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    with pytest.raises(PlotError, match="no amacc cells"):
        plots.netlists(tmp_path)


# trim at each temperature

def test_read_trim_sweep():
    code, levels, folders = plots.read_trim_sweep(CASES / "trim", "tt")
    assert code == 4
    assert levels == pytest.approx([8.6887, 8.598, 8.50508, 8.406, 8.22068])
    assert [folder.name for folder in folders] == [f"tt_temp_{temp:.1f}" for temp in plots.TEMPERATURES]


def test_read_trim_sweep_subset_in_given_order():
    _, levels, _ = plots.read_trim_sweep(CASES / "trim", "tt", temperatures=(85, -40))
    assert levels == pytest.approx([8.22068, 8.6887])


def test_read_trim_sweep_missing_temperature():
    with pytest.raises(PlotError, match="no tt run at 125 C"):
        plots.read_trim_sweep(CASES / "trim", "tt", temperatures=(-40, 125))
    with pytest.raises(PlotError, match="no ss_cold run"):
        plots.read_trim_sweep(CASES / "trim", "ss_cold")


def test_read_trim_sweep_rejects_code_change(tmp_path):
    shutil.copytree(CASES / "trim", tmp_path / "trim")
    log = tmp_path / "trim/spec/trim/tt_temp_85.0/command.log"
    log.write_text(log.read_text().replace("trim_code = 4", "trim_code = 5"))
    with pytest.raises(PlotError, match=r"trim code differs between temperatures \(\[4, 5\]\)"):
        plots.read_trim_sweep(tmp_path / "trim", "tt")


# model sweep

def test_read_model():
    rows, codes = plots.read_model(CASES / "sweep/levels.csv")
    assert len(rows) == 64
    assert codes == {"tt": 4, "ss_cold": 2}


def test_model_codes_picks_temperature_and_supply():
    rows, _ = plots.read_model(CASES / "sweep/levels.csv")
    levels = plots.model_codes(rows, "tt", 27.0, 5.0)
    assert levels == pytest.approx([sweep_level(code, 27, 5.0) for code in range(8)], abs=1e-6)
    assert plots.model_codes(rows, "tt", 27.0, 4.5)[4] == pytest.approx(8.6)
    assert plots.model_codes(rows, "tt", -40.0, 5.0)[0] == pytest.approx(sweep_level(0, -40, 5.0), abs=1e-6)
    assert plots.model_codes(rows, "ss_cold", -40.0, 4.5)[0] == pytest.approx(sweep_level(0, -40, 4.5) + 0.3, abs=1e-6)


def test_model_temperature():
    rows, _ = plots.read_model(CASES / "sweep/levels.csv")
    temps, levels = plots.model_temperature(rows, "tt", 4, 5.0)
    assert temps == [-40.0, 27.0, 85.0]
    # falls 4 mV/C
    assert levels == pytest.approx([8.768, 8.5, 8.268], abs=1e-6)
    _, supplied = plots.model_temperature(rows, "tt", 4, 4.5)
    assert supplied[1] == pytest.approx(8.6)


def test_model_rejects_missing_points():
    rows, _ = plots.read_model(CASES / "sweep/levels.csv")
    with pytest.raises(PlotError, match="no ff_hot level at 85 C, 5.5 V for code 0, 1"):
        plots.model_codes(rows, "ff_hot", 85.0, 5.5)
    with pytest.raises(PlotError, match="no ss_cold level at 27 C"):
        plots.model_codes(rows, "ss_cold", 27.0, 4.5)
    with pytest.raises(PlotError, match="0 tt temperatures at 5.5 V"):
        plots.model_temperature(rows, "tt", 4, 5.5)


def test_read_model_missing(tmp_path):
    with pytest.raises(PlotError, match="levels.csv is missing; run make sweep, or pass --without-model"):
        plots.read_model(tmp_path / "levels.csv")
    shutil.copy(CASES / "sweep/levels.csv", tmp_path)
    with pytest.raises(PlotError, match="codes.csv is missing"):
        plots.read_model(tmp_path / "levels.csv")


@pytest.mark.parametrize(
    "name, text, message",
    [
        ("levels.csv", "corner,process,temp,code,trip_v\ntt,tt,27,4,8.5\n", "header lacks vdd"),
        ("levels.csv", "corner,process,temp,vdd,code,trip_v\n", "no data rows"),
        ("levels.csv", "corner,process,temp,vdd,code,trip_v\ntt,tt,27,5.0,4,high\n", ":2: field is not a number"),
        ("levels.csv", "corner,process,temp,vdd,code,trip_v\ntt,tt,27,5.0,4.5,8.5\n", ":2: field is not a number"),
        ("levels.csv", "corner,process,temp,vdd,code,trip_v\ntt,tt,27,5.0,4,nan\n", ":2: field is not finite"),
        ("levels.csv", "corner,process,temp,vdd,code,trip_v\ntt,tt,27,5.0,8,8.5\n", "code 8 is outside"),
        ("codes.csv", "corner,process,untrimmed_v\ntt,tt,8.5\n", "header lacks trim_code"),
        ("codes.csv", "corner,process,untrimmed_v,trim_code\ntt,tt,8.5,four\n", "'four', not a code"),
        ("codes.csv", "corner,process,untrimmed_v,trim_code\ntt,tt,8.5,9\n", "trim_code 9 is outside"),
        ("codes.csv", "corner,process,untrimmed_v,trim_code\ntt,tt,8.5,4\ntt,tt,8.5,3\n", "second production code 3"),
    ],
)
def test_read_model_rejects(tmp_path, name, text, message):
    for table in ("levels.csv", "codes.csv"):
        shutil.copy(CASES / "sweep" / table, tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(PlotError, match=message) as error:
        plots.read_model(tmp_path / "levels.csv")
    assert name in str(error.value)


# waveforms and drawing

def test_cycle_events():
    record = read_wrdata(CASES / "cycle/spec/cycle/tt/cycle.txt", ["v(pad)", "v(xdut.gate)", "v(release_lv)"])
    tripped, released, retripped = plots.cycle_events(record["time"], record["v(xdut.gate)"], 5.0)
    assert tripped == pytest.approx(240.5e-6)
    assert released == pytest.approx(442.5e-6)
    assert retripped == pytest.approx(530.5e-6)
    # half of a 4 V supply is crossed later on the falling edges and earlier on the rising one
    tripped, released, _ = plots.cycle_events(record["time"], record["v(xdut.gate)"], 4.0)
    assert tripped == pytest.approx(240.6e-6)
    assert released == pytest.approx(442.4e-6)


def test_cycle_events_without_release():
    time = np.array([0.0, 10e-6, 240e-6, 241e-6, 600e-6])
    gate = np.array([0.0, 5.0, 5.0, 0.0, 0.0])
    with pytest.raises(PlotError, match="no rise"):
        plots.cycle_events(time, gate, 5.0)


def image_size(path):
    assert path.stat().st_size < 60e3
    height, width = matplotlib.image.imread(path).shape[:2]
    return width, height


@pytest.mark.parametrize("bench, draw", [("surge10", plots.plot_surge10), ("cycle", plots.plot_cycle)])
def test_plot_waves(tmp_path, capsys, bench, draw):
    draw(CASES / bench, CORNERS, tmp_path / f"{bench}.png")
    assert image_size(tmp_path / f"{bench}.png") == (640, 400)
    printed = capsys.readouterr().out
    assert f"{bench} at tt from {plots.shown(CASES / bench / 'spec' / bench / 'tt')} (extracted amacc_trigger" in printed


def test_plot_codes(tmp_path, capsys):
    plots.plot_codes(CASES / "codes", CORNERS, tmp_path / "codes.png")
    assert image_size(tmp_path / "codes.png") == (640, 400)
    printed = capsys.readouterr().out
    for corner in CORNERS:
        assert f"codes at {corner} from {plots.shown(CASES / 'codes/spec/codes' / corner)}" in printed
    assert "no model markers" in printed


def test_plot_codes_model_without_corner(tmp_path):
    model = ("sweep/levels.csv", plots.read_model(CASES / "sweep/levels.csv"))
    with pytest.raises(PlotError, match="no ff_hot level at 85 C"):
        plots.plot_codes(CASES / "codes", CORNERS, tmp_path / "codes.png", model)


def test_plot_waves_garbled(tmp_path):
    shutil.copytree(CASES / "surge10", tmp_path / "surge10")
    wave = tmp_path / "surge10/spec/surge10/tt/surge10.txt"
    wave.write_text(wave.read_text().replace("v(cc)", "v(pad_n)"))
    with pytest.raises(MeasureError, match="header"):
        plots.plot_surge10(tmp_path / "surge10", CORNERS, tmp_path / "surge10.png")
    with pytest.raises(PlotError, match="no run folder"):
        plots.plot_cycle(tmp_path / "cycle", CORNERS, tmp_path / "cycle.png")


def test_read_model_bench():
    levels = plots.read_model_bench(CASES / "model/spec/model/tt")
    assert levels == pytest.approx([7.62, 7.85, 8.07, 8.29, 8.51, 8.74, 8.96, 9.19])


def test_read_model_bench_rejects(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "model")
    log = tmp_path / "model/spec/model/tt/command.log"
    log.write_text(log.read_text().replace("model_trip6_v", "model_trip_6_v"))
    with pytest.raises(PlotError, match="no line 'model_trip6_v = ...'"):
        plots.read_model_bench(log.parent)
