import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from amacc.spice import ROOT
from amacc.waveform import MeasureError, crossing, read_wrdata

matplotlib.use("Agg")

CONFIG = "signoff/amacc.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-40, 0, 27, 50, 85)
CODES = range(8)
LEVEL_COLUMNS = ("corner", "process", "temp", "vdd", "code", "trip_v")
CODE_COLUMNS = ("corner", "trim_code")
FIGURES = ("codes", "temperature", "surge10", "cycle")
CYCLE_SETTLED = 200e-6

COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
TRACES = {"pad": "tab:blue", "gate": "tab:green", "cc": "tab:red", "release": "tab:purple"}


class PlotError(Exception):
    pass


# corners

def read_corners(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{shown(path)}: cannot read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{shown(path)}: not TOML ({error})") from None

    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{shown(path)}: corner entry lacks a name, process, vdd or temp: {entry}") from None
    if not corners:
        raise PlotError(f"{shown(path)}: no [[corner]] entries")
    return corners


# printed figures

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(path):
    """Every 'name = value' line of a bench log; a later line wins."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{shown(path)}: cannot read ({error.strerror or error})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{shown(path)}: no line '{name} = ...'")
    try:
        value = float(figures[name])
    except ValueError:
        raise PlotError(f"{shown(path)}: {name} is '{figures[name]}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{shown(path)}: {name} is {value}")
    return value


def code_figure(figures, name, path):
    value = figure(figures, name, path)
    if value != int(value) or int(value) not in CODES:
        raise PlotError(f"{shown(path)}: {name} is {figures[name]}, not a trim code 0 to {len(CODES) - 1}")
    return int(value)


# run folders

def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)}: no run folder; run signoff sim {CONFIG} {bench} --corner {corner}")
    return folder


def netlists(folder):
    """The project's cells in a run, extracted and schematic."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{shown(path)}: cannot read ({error.strerror or error})") from None
    extracted, schematic = [], []
    for previous, line in zip([""] + lines, lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or not fields[1].startswith("amacc_"):
            continue
        (extracted if "extracted" in previous.lower() else schematic).append(fields[1])
    if not extracted and not schematic:
        raise PlotError(f"{shown(path)}: no amacc cells")
    return extracted, schematic


def describe(folder, shown_as=None):
    extracted, schematic = netlists(folder)
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return f"{shown_as or shown(folder)} ({'; '.join(parts)})"


def read_codes(folder):
    path = Path(folder) / "command.log"
    figures = read_figures(path)
    return [figure(figures, f"trip{code}_v", path) for code in CODES]


def read_model_bench(folder):
    path = Path(folder) / "command.log"
    figures = read_figures(path)
    return [figure(figures, f"model_trip{code}_v", path) for code in CODES]


def read_trim(folder):
    path = Path(folder) / "command.log"
    figures = read_figures(path)
    return code_figure(figures, "trim_code", path), figure(figures, "trip_trimmed_v", path)


def read_trim_sweep(runs, corner, temperatures=TEMPERATURES):
    """Trimmed trip level at each temperature of a --at temp run."""
    base = Path(runs) / "spec" / "trim"
    found = {}
    for folder in sorted(base.glob(f"{corner}_temp_*")):
        try:
            temp = float(folder.name[len(f"{corner}_temp_"):])
        except ValueError:
            continue
        found[temp] = folder
    missing = [temp for temp in temperatures if float(temp) not in found]
    if missing:
        raise PlotError(f"{shown(base)}: no {corner} run at {', '.join(f'{temp:g}' for temp in missing)} C; "
                        f"run signoff sim {CONFIG} trim --corner {corner} --at temp=...")

    folders = [found[float(temp)] for temp in temperatures]
    results = [read_trim(folder) for folder in folders]
    codes = {code for code, _ in results}
    if len(codes) != 1:
        raise PlotError(f"{shown(base)}: {corner} trim code differs between temperatures ({sorted(codes)}), "
                        "but production trim is at 27 C alone")
    return codes.pop(), [level for _, level in results], folders


# model sweep

def read_table(path, expected):
    """Numbered rows of one of the sweep's csv tables, with stripped fields."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{shown(path)} is missing; run make sweep, or pass --without-model to leave out the model's figure") from None
    except OSError as error:
        raise PlotError(f"{shown(path)}: cannot read ({error.strerror or error})") from None

    reader = csv.DictReader(text.splitlines())
    columns = [name.strip() for name in reader.fieldnames or []]
    absent = [name for name in expected if name not in columns]
    if absent:
        raise PlotError(f"{shown(path)}: header lacks {', '.join(absent)}; expected {','.join(expected)}")
    return [(number, {key.strip(): (value or "").strip() for key, value in row.items() if key is not None})
            for number, row in enumerate(reader, start=2)]


def read_levels(path):
    rows = []
    for number, row in read_table(path, LEVEL_COLUMNS):
        try:
            entry = {
                "corner": row["corner"],
                "process": row["process"],
                "temp": float(row["temp"]),
                "vdd": float(row["vdd"]),
                "code": int(row["code"]),
                "trip_v": float(row["trip_v"]),
            }
        except ValueError:
            raise PlotError(f"{shown(path)}:{number}: field is not a number in '{','.join(row.values())}'") from None
        if not all(math.isfinite(entry[name]) for name in ("temp", "vdd", "trip_v")):
            raise PlotError(f"{shown(path)}:{number}: field is not finite in '{','.join(row.values())}'")
        if entry["code"] not in CODES:
            raise PlotError(f"{shown(path)}:{number}: code {entry['code']} is outside 0 to {len(CODES) - 1}")
        rows.append(entry)
    if not rows:
        raise PlotError(f"{shown(path)}: no data rows")
    return rows


def _near(value, target):
    return abs(value - target) <= 1e-6 * max(1.0, abs(target))


def model_codes(rows, corner, temp, vdd):
    """Model trip level at every code at one temperature and supply."""
    chosen = {row["code"]: row["trip_v"] for row in rows
              if row["corner"] == corner and _near(row["temp"], temp) and _near(row["vdd"], vdd)}
    missing = [code for code in CODES if code not in chosen]
    if missing:
        raise PlotError(f"model sweep has no {corner} level at {temp:g} C, {vdd:g} V for code "
                        f"{', '.join(map(str, missing))}")
    return [chosen[code] for code in CODES]


def read_production_codes(path):
    """{corner: production code} from the sweep's codes table."""
    codes = {}
    for number, row in read_table(path, CODE_COLUMNS):
        try:
            code = int(row["trim_code"])
        except ValueError:
            raise PlotError(f"{shown(path)}:{number}: trim_code is '{row['trim_code']}', not a code") from None
        if code not in CODES:
            raise PlotError(f"{shown(path)}:{number}: trim_code {code} is outside 0 to {len(CODES) - 1}")
        if codes.get(row["corner"], code) != code:
            raise PlotError(f"{shown(path)}:{number}: {row['corner']} has a second production code {code}")
        codes[row["corner"]] = code
    if not codes:
        raise PlotError(f"{shown(path)}: no data rows")
    return codes


def read_model(levels_path):
    """Levels and production codes of the model sweep, whose codes table lies beside its levels."""
    levels_path = Path(levels_path)
    return read_levels(levels_path), read_production_codes(levels_path.with_name("codes.csv"))


def model_temperature(rows, corner, code, vdd):
    """Model trip level against temperature at one code and supply."""
    chosen = {}
    for row in rows:
        if row["corner"] == corner and row["code"] == code and _near(row["vdd"], vdd):
            if row["temp"] in chosen and chosen[row["temp"]] != row["trip_v"]:
                raise PlotError(f"model sweep gives {corner} two levels at {row['temp']:g} C, {vdd:g} V, code {code}")
            chosen[row["temp"]] = row["trip_v"]
    if len(chosen) < 2:
        raise PlotError(f"model sweep has {len(chosen)} {corner} temperatures at {vdd:g} V, code {code}; at least 2 needed")
    temps = sorted(chosen)
    return temps, [chosen[temp] for temp in temps]


# simulations

def simulate(bench, out, corners, at=None, samples=None):
    out = Path(out)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "2", "--out", str(shown(out))]
    if at:
        command += ["--at", at]
    if samples is not None:
        command += ["--samples", str(samples)]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    print(f"running {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    # a missed row still leaves its data, so only the readers decide whether a figure can be drawn
    if done.returncode != 0:
        print(f"signoff sim {bench} exited {done.returncode}; see {log}", flush=True)


# drawing

def new_axes(columns=1, widths=None):
    figure_, axes = plt.subplots(1, columns, figsize=(6.4, 4.0), dpi=100,
                                 gridspec_kw={"width_ratios": widths} if widths else None)
    for axis in np.atleast_1d(axes):
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=9)
    return figure_, axes


def save(figure_, path, sources):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Description": "; ".join(sources), "Software": None})
    plt.close(figure_)
    print(f"{shown(path)}: {'; '.join(sources)}", flush=True)


def signed(value):
    # a typographic minus, as on the axes
    return f"{value:g}".replace("-", "\N{MINUS SIGN}")


def legend(axis, corners, styles, corner_label, location):
    """One entry for each corner's colour, then one for each line style."""
    handles = [plt.Line2D([], [], color=COLORS[name], linewidth=2) for name in CORNERS]
    labels = [corner_label(name, corners[name]) for name in CORNERS]
    for label, style in styles:
        handles.append(plt.Line2D([], [], color="0.3", **style))
        labels.append(label)
    axis.legend(handles, labels, fontsize=8, loc=location)


TRANSISTOR_STYLE = {"marker": "o", "markersize": 4, "linewidth": 1.2}
MODEL_MARKER = {"marker": "x", "markersize": 7, "markeredgewidth": 1.4, "linestyle": "none"}
MODEL_LINE = {"linestyle": "--", "linewidth": 1.2}


def plot_codes(runs, corners, path, model=None, model_runs=None):
    figure_, axis = new_axes()
    sources = []
    for name in CORNERS:
        folder = run_folder(runs, "codes", name)
        axis.plot(CODES, read_codes(folder), color=COLORS[name], **TRANSISTOR_STYLE)
        sources.append(f"codes at {name} from {describe(folder)}")

        if model_runs is not None:
            bench = run_folder(model_runs, "model", name)
            modelled = read_model_bench(bench)
            sources.append(f"model at {name} from {shown(bench)}")
        elif model is not None:
            corner = corners[name]
            modelled = model_codes(model[1][0], name, corner["temp"], corner["vdd"])
            sources.append(f"model at {name} from {model[0]}")
        else:
            continue
        axis.plot(CODES, modelled, color=COLORS[name], **MODEL_MARKER)

    styles = [("transistors", TRANSISTOR_STYLE)]
    if model is None and model_runs is None:
        sources.append("no model markers, as neither the model sweep nor --model-bench was given")
    else:
        styles.append(("model", MODEL_MARKER))

    axis.set_xlabel("trim code")
    axis.set_ylabel("trip level (V)")
    axis.set_xticks(list(CODES))
    legend(axis, corners, styles, lambda name, corner: f"{name}, {signed(corner['temp'])} °C, {corner['vdd']:g} V", "upper left")
    save(figure_, path, sources)


def plot_temperature(runs, corners, path, model):
    levels_path, (rows, production) = model
    figure_, axis = new_axes()
    sources = []
    codes = {}
    for name in CORNERS:
        codes[name], levels, folders = read_trim_sweep(runs, name)
        axis.plot(TEMPERATURES, levels, color=COLORS[name], **TRANSISTOR_STYLE)
        pattern = folders[0].parent / f"{name}_temp_*"
        sources.append(f"trim at {name}, code {codes[name]}, from {describe(folders[0], shown(pattern))}")

        if name not in production:
            raise PlotError(f"{shown(levels_path.with_name('codes.csv'))}: no production code for {name}")
        vdd = corners[name]["vdd"]
        temps, modelled = model_temperature(rows, name, production[name], vdd)
        axis.plot(temps, modelled, color=COLORS[name], **MODEL_LINE)
        sources.append(f"model at {name}, {vdd:g} V, code {production[name]}, from {levels_path}")

    def corner_label(name, corner):
        if production[name] == codes[name]:
            return f"{name}, {corner['vdd']:g} V, code {codes[name]}"
        return f"{name}, {corner['vdd']:g} V, code {codes[name]} (model {production[name]})"

    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("trimmed trip level (V)")
    legend(axis, corners, [("transistors", TRANSISTOR_STYLE), ("model", MODEL_LINE)], corner_label, "best")
    save(figure_, path, sources)


def plot_surge10(runs, corners, path):
    folder = run_folder(runs, "surge10", "tt")
    wave = read_wrdata(folder / "surge10.txt", ["v(pad)", "v(xdut.gate)", "v(cc)"])
    level = figure(read_figures(folder / "command.log"), "trip_trimmed_v", folder / "command.log")
    time = wave["time"] * 1e6

    # the trip takes a microsecond of a 150 us record, so the right panel widens the surge's first 2 us
    try:
        onset = crossing(time, wave["v(pad)"], 0.5, "rise")
    except MeasureError as error:
        raise PlotError(f"{shown(folder / 'surge10.txt')}: no surge on the pad: {error}") from None
    figure_, (whole, start) = new_axes(2, widths=[3, 2])
    for axis, (low, high) in ((whole, (time[0], time[-1])), (start, (onset - 0.2, onset + 1.8))):
        axis.plot(time, wave["v(pad)"], color=TRACES["pad"], linewidth=1.2, label="pad")
        axis.plot(time, wave["v(xdut.gate)"], color=TRACES["gate"], linewidth=1.2, label="pass gate")
        axis.plot(time, wave["v(cc)"], color=TRACES["cc"], linewidth=1.2, label="cc")
        axis.set_xlim(low, high)
        axis.set_xlabel("time (µs)")
    start.axhline(level, color="0.4", linestyle=":", linewidth=1)
    start.annotate(f"trip level {level:.2f} V", (onset - 0.15, level), xytext=(0, 3), textcoords="offset points", fontsize=8)
    whole.set_ylabel("voltage (V)")
    start.tick_params(labelleft=False)
    start.sharey(whole)
    whole.set_ylim(-0.5, 11)
    whole.legend(fontsize=8, loc="upper right")
    save(figure_, path, [f"surge10 at tt from {describe(folder)}"])


def cycle_events(time, gate, vdd):
    """Trip, release and second trip of the cycle bench, where the pass gate crosses half the supply."""
    # the gate rises at power-up too, so the search starts after it, ahead of the first surge at 240 us
    try:
        tripped = crossing(time, gate, vdd / 2, "fall", CYCLE_SETTLED)
        released = crossing(time, gate, vdd / 2, "rise", tripped)
        retripped = crossing(time, gate, vdd / 2, "fall", released)
    except MeasureError as error:
        raise PlotError(f"cycle has no trip, release and second trip: {error}") from None
    return tripped, released, retripped


def plot_cycle(runs, corners, path):
    folder = run_folder(runs, "cycle", "tt")
    wave = read_wrdata(folder / "cycle.txt", ["v(pad)", "v(xdut.gate)", "v(release_lv)"])
    time, gate = wave["time"], wave["v(xdut.gate)"]
    tripped, released, retripped = cycle_events(time, gate, corners["tt"]["vdd"])

    figure_, axis = new_axes()
    axis.plot(time * 1e6, wave["v(pad)"], color=TRACES["pad"], linewidth=1.2, label="pad")
    axis.plot(time * 1e6, gate, color=TRACES["gate"], linewidth=1.2, label="pass gate")
    axis.plot(time * 1e6, wave["v(release_lv)"], color=TRACES["release"], linewidth=1.2, label="release_lv")
    for when, text in ((tripped, "trip"), (released, f"release\n{(released - tripped) * 1e6:.0f} µs later"),
                       (retripped, "trip")):
        axis.axvline(when * 1e6, color="0.4", linestyle=":", linewidth=1)
        axis.annotate(text, (when * 1e6, 10.6), xytext=(3, 0), textcoords="offset points", fontsize=8, va="top")
    axis.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    axis.set_ylim(-0.5, 11)
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=8, loc="upper left")
    save(figure_, path, [f"cycle at tt from {describe(folder)}"])


# command line

NAMES = {"codes": "amacc_trip_codes.png", "temperature": "amacc_trip_temperature.png",
         "surge10": "amacc_surge10.png", "cycle": "amacc_cycle.png"}


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m amacc.plots", description="Simulate and draw the datasheet's plots.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots", help="run folders (default build/plots)")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc/figures", help="PNG folder (default doc/figures)")
    parser.add_argument("--levels", type=Path, default=ROOT / "build/sweep/levels.csv",
                        help="model sweep levels, with codes.csv beside them (default build/sweep/levels.csv)")
    parser.add_argument("--reuse", action="store_true", help="read the run folders as they are, without simulating")
    parser.add_argument("--without-model", action="store_true",
                        help="draw neither the temperature plot nor model markers, while the model sweep is missing")
    parser.add_argument("--model-bench", action="store_true",
                        help="mark the codes plot from the model bench, run at each corner, in place of the sweep")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=list(FIGURES), help="draw these plots alone")
    options = parser.parse_args(argv)
    for name in ("runs", "figures", "levels"):
        setattr(options, name, getattr(options, name).resolve())

    wanted = [name for name in options.only if not (options.without_model and name == "temperature")]
    runs = options.runs
    failed = []

    def fail(name, error):
        print(f"error: {NAMES[name]} not drawn: {error}", file=sys.stderr, flush=True)
        failed.append(NAMES[name])

    try:
        corners = read_corners(ROOT / "signoff/corners.toml")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    absent = [name for name in CORNERS if name not in corners]
    if absent:
        print(f"error: signoff/corners.toml lacks {', '.join(absent)}", file=sys.stderr)
        return 1

    # the sweep is read before any simulation, so a missing one fails in seconds and its trim runs are skipped
    model = None
    if not options.without_model and ("temperature" in wanted or options.levels.exists()):
        try:
            model = (shown(options.levels), read_model(options.levels))
        except PlotError as error:
            if "temperature" in wanted:
                fail("temperature", error)
                wanted.remove("temperature")
            if "codes" in wanted and options.levels.exists() and not options.model_bench:
                fail("codes", error)
                wanted.remove("codes")

    if not options.reuse:
        if "codes" in wanted:
            simulate("codes", runs / "codes", CORNERS)
            if options.model_bench:
                simulate("model", runs / "model", CORNERS)
        if "temperature" in wanted:
            simulate("trim", runs / "trim", CORNERS, at="temp=" + ",".join(map(str, TEMPERATURES)), samples=0)
        for bench in ("surge10", "cycle"):
            if bench in wanted:
                simulate(bench, runs / bench, ["tt"])

    for name in wanted:
        target = options.figures / NAMES[name]
        try:
            if name == "codes":
                plot_codes(runs / "codes", corners, target, model, runs / "model" if options.model_bench else None)
            elif name == "temperature":
                plot_temperature(runs / "trim", corners, target, model)
            elif name == "surge10":
                plot_surge10(runs / "surge10", corners, target)
            else:
                plot_cycle(runs / "cycle", corners, target)
        except (PlotError, MeasureError) as error:
            fail(name, error)

    if failed:
        print(f"error: {len(failed)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
