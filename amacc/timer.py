import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from amacc.spice import ROOT, SimulationError, setting

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
ROUTED = ROOT / "build/flow/results/sky130hd/amacc_logic/base/6_final.v"
SOURCES = [ROOT / "rtl" / name for name in ("amacc_logic.sv", "reset_timer.sv", "vconn_ctl.sv")]
CHECK_BENCH = ROOT / "rtl/tb/reset_timer_tb.sv"
RESET_BENCH = ROOT / "rtl/tb/reset_timer_reset_tb.sv"
VCONN_CHECK_BENCH = ROOT / "rtl/tb/vconn_ctl_tb.sv"
VCONN_RESET_BENCH = ROOT / "rtl/tb/vconn_ctl_reset_tb.sv"

# a hang guard only, since every bench stops after a fixed number of cases
RUN_MINUTES = 10

FIGURE = re.compile(r"([a-z_]+) = (\d+)")


class TimerError(Exception):
    pass


def parse(text, names, note, total):
    """Read the figures of one bench, in which every line must be known.

    Lines that start with `note` each report one failed check, and their
    number must equal the figure `total`.
    """
    figures = {}
    notes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(note):
            notes += 1
            continue
        match = FIGURE.fullmatch(line.strip())
        if match is None or match[1] not in names:
            raise TimerError(f"line {number} not understood: {line!r}")
        if match[1] in figures:
            raise TimerError(f"{match[1]} printed twice")
        figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise TimerError(f"no {', '.join(missing)} in the bench output")
    if notes != figures[total]:
        raise TimerError(f"{total} is {figures[total]} but {notes} lines start with {note.strip()!r}")
    if figures["checks"] == 0:
        raise TimerError("the bench made no checks")
    return figures


def parse_check(text):
    figures = parse(text, ("cases", "checks", "releases", "failures"), "mismatch: ", "failures")
    if figures["cases"] == 0 or figures["releases"] == 0:
        raise TimerError("the bench ran no case with a release")
    return figures


def parse_reset(text):
    return parse(text, ("checks", "unknown_outputs"), "unknown: ", "unknown_outputs")


def parse_vconn_check(text):
    figures = parse(text, ("cases", "checks", "faults", "failures"), "mismatch: ", "failures")
    if figures["cases"] == 0 or figures["faults"] == 0:
        raise TimerError("the VCONN bench ran no case with a fault")
    return figures


def simulate(folder, name, bench, sources, options):
    """Compile one bench with the sources of a view and return what it printed."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *options, "-o", str(program), str(bench), *map(str, sources)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise TimerError(f"{name}: iverilog failed; see {log}")
    try:
        done = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise TimerError(f"{name}: vvp ran past {RUN_MINUTES} minutes") from None
    with log.open("a") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimerError(f"{name}: vvp exited with code {done.returncode}; see {log}")
    return done.stdout + done.stderr


def views():
    if not ROUTED.is_file():
        raise TimerError(f"{ROUTED} is missing; run make flow")
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for path in kit:
        if not path.is_file():
            raise TimerError(f"{path} is missing")
    # the kit's functional models, with a unit delay on each register
    return {
        "rtl": (SOURCES, ["-Wall"]),
        "routed": ([ROUTED, *kit], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }


def main():
    folder = Path(setting("DIR"))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TimerError(f"{tool} is not installed")

    timer, vconn = {}, {}
    for view, (sources, options) in views().items():
        timer[view] = (
            parse_check(simulate(folder, f"check_{view}", CHECK_BENCH, sources, options)),
            parse_reset(simulate(folder, f"reset_{view}", RESET_BENCH, sources, options)),
        )
        vconn[view] = (
            parse_vconn_check(simulate(folder, f"vconn_check_{view}", VCONN_CHECK_BENCH, sources, options)),
            parse_reset(simulate(folder, f"vconn_reset_{view}", VCONN_RESET_BENCH, sources, options)),
        )

    # the unprefixed figures stay the reset timer's own
    for prefix, results in (("", timer), ("vconn_ctl_", vconn)):
        for view, (check, reset) in results.items():
            print(f"{prefix}failures_{view} = {check['failures']}")
            print(f"{prefix}unknown_outputs_{view} = {reset['unknown_outputs']}")
        print(f"{prefix}cases = {sum(check['cases'] for check, _ in results.values())}")
        print(f"{prefix}checks = {sum(check['checks'] + reset['checks'] for check, reset in results.values())}")
        print(f"{prefix}failures = {sum(check['failures'] for check, _ in results.values())}")
        print(f"{prefix}unknown_outputs = {sum(reset['unknown_outputs'] for _, reset in results.values())}")
    print(f"vconn_ctl_faults = {sum(check['faults'] for check, _ in vconn.values())}")


if __name__ == "__main__":
    try:
        main()
    except (TimerError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
