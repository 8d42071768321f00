import os
import subprocess
from pathlib import Path

from amacc.waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def corner_vdd():
    return float(setting("VDD"))


def run(name, body, vectors, folder=None, minutes=20, scale="time"):
    """Run one deck in the run folder and return its waveforms."""
    folder = Path(folder or setting("DIR"))
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    data.unlink(missing_ok=True)
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
    ])
    deck.write_text(f"* amacc {name}\n{body}\n{control}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines() + done.stderr.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({bad[0] if bad else 'exit code ' + str(done.returncode)}); see {log}")
    try:
        return read_wrdata(data, vectors, scale)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
