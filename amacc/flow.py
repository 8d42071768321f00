import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from amacc.spice import ROOT, SimulationError, setting

RESULTS = ROOT / "build/flow/results/sky130hd/amacc_logic/base"
LOGS = ROOT / "build/flow/logs/sky130hd/amacc_logic/base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

STA_MINUTES = 5

LIBERTY = re.compile(r"read_liberty -corner (\w+) (\S+)")
DERATE_LINE = re.compile(r"set_timing_derate\s+(.*?)\s*(\S+)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


def corner_libraries(text):
    """Liberty files of each corner, as the flow's final report read them."""
    libraries = {}
    for line in text.splitlines():
        match = LIBERTY.fullmatch(line.strip())
        if match:
            libraries.setdefault(match[1], []).append(match[2])
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowError(f"the flow read no Liberty for corner {', '.join(missing)}")
    return libraries


def check_derate(text):
    """The SDC must derate early and late cell and net delays by exactly 5%."""
    found = {}
    for line in text.splitlines():
        match = DERATE_LINE.fullmatch(line.strip())
        if match is None:
            continue
        options = match[1].split()
        sides = [side for side in DERATE if f"-{side}" in options]
        if len(sides) != 1:
            raise FlowError(f"derate without one of -early and -late: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"derate not understood: {line.strip()!r}") from None
        if not math.isclose(value, DERATE[sides[0]], abs_tol=1e-6):
            raise FlowError(f"{sides[0]} derate {value} is not {DERATE[sides[0]]}")
        # a derate that names no delay type covers cells and nets
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in options]
        for kind in kinds or ("cell_delay", "net_delay"):
            found[sides[0], kind] = value
    for side in DERATE:
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in found:
                raise FlowError(f"no {side} derate on {kind.replace('_', ' ')}s in the SDC")


def parse_slack(text):
    """Worst setup and hold slack, in ns, from report_worst_slack."""
    slack = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if match is None:
            continue
        if match[1] in slack:
            raise FlowError(f"worst slack {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"slack not understood: {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path: {line.strip()!r}")
        slack[match[1]] = value
    missing = [kind for kind in ("max", "min") if kind not in slack]
    if missing:
        raise FlowError(f"no worst slack {', '.join(missing)} in the report")
    return {"setup": slack["max"], "hold": slack["min"]}


def route_violations(metrics):
    """Violations left by the detailed router, from its metrics."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route violations not understood: {value!r}")
    return value


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing; run make flow")
    return path.read_text()


def corner_slack(folder, corner, libraries):
    """Time the final design with one corner's Liberty loaded."""
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [
        f"read_db {RESULTS / '6_final.odb'}",
        f"read_sdc {RESULTS / '6_final.sdc'}",
        f"read_spef {RESULTS / '6_final.spef'}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    script.write_text("\n".join(lines) + "\n")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", script.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{script}: openroad ran past {STA_MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\[?ERROR|Error", line)]
    if done.returncode != 0 or errors:
        raise FlowError(f"{script}: openroad failed ({errors[0] if errors else 'exit code ' + str(done.returncode)}); see {log}")
    return parse_slack(done.stdout)


def main():
    folder = Path(setting("DIR"))
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not installed")
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"{RESULTS / name} is missing; run make flow")

    check_derate(read(RESULTS / "6_final.sdc"))
    libraries = corner_libraries(read(LOGS / "6_report.log"))
    violations = route_violations(read(LOGS / "5_2_route.json"))

    for corner in CORNERS:
        slack = corner_slack(folder, corner, libraries[corner])
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
