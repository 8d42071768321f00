import csv
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np

from amacc.spice import ROOT
from amacc.vconn import SHORT_AT
from amacc.waveform import MeasureError, read_wrdata

matplotlib.use("Agg")

CONFIG = "signoff/amacc.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
RUNS = ROOT / "build/plots"
FIGURES = ROOT / "doc/figures"
SHORT_VECTORS = ["i(vpad_short)", "v(pad_short)", "v(limit_n_short)", "v(on_short)", "v(fault_n)", "v(xvc_short.gv)"]


class PlotError(Exception):
    pass


def simulate(bench):
    out = RUNS / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--schematic", "-j", "3", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or "gave no value" in done.stdout:
        raise PlotError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return out / "spec" / bench


def read_drop(folder):
    path = folder / "drop.csv"
    try:
        with open(path) as table:
            rows = [(float(row["current_a"]), float(row["drop_v"])) for row in csv.DictReader(table)]
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return np.array(rows)


def plot_drop(folder):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = read_drop(folder / corner)
        axes.plot(rows[:, 0] * 1e3, rows[:, 1] * 1e3, "o-", color=COLORS[corner], label=corner)
    axes.axhline(250, color="gray", linestyle="--", label="limit at 200 mA")
    axes.set_xlabel("switch current (mA)")
    axes.set_ylabel("vconn minus pad (mV)")
    axes.set_title("VCONN switch drop, vconn at 4.5 V")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURES / "vconn_drop.png", dpi=100)
    plt.close(figure)


def plot_short(folder):
    figure, (current_axes, gate_axes) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        try:
            wave = read_wrdata(folder / corner / "vconn_short.txt", SHORT_VECTORS)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        time = (wave["time"] - SHORT_AT) * 1e6
        shown = (time >= -10) & (time <= 80)
        current_axes.plot(time[shown], wave["i(vpad_short)"][shown], color=COLORS[corner], label=corner)
        gate_axes.plot(time[shown], wave["v(xvc_short.gv)"][shown], color=COLORS[corner], label=corner)
    current_axes.set_ylabel("switch current (A)")
    current_axes.set_title("Short of the pad to vss through 0.5 ohm, controller co-simulated")
    gate_axes.set_ylabel("gv (V)")
    gate_axes.set_xlabel("time after the short (us)")
    for axes in (current_axes, gate_axes):
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURES / "vconn_short.png", dpi=100)
    plt.close(figure)


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    plot_drop(simulate("vconn_curves"))
    plot_short(simulate("vconn_short"))


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
