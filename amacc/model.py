"""Trip level of the guard against trim code, process, supply and temperature.

The latch sets when its sense input, a tap of the trigger's ladder, reaches
V_set. The trigger current then flows through the current limit, the diode
stack and the whole ladder, so

    V_trip(code) = V_set (R_lim + R_ladder) / R_tap(code) + N V_SG(I_t, T),
    I_t = V_set / R_tap(code),

where R_tap(code) is the ladder below the selected tap, R_ladder = R_tap(0)
and N is the number of drawn diodes. Every parameter is fitted from block
simulations at one process corner, temperature and supply: V_set from the
latch alone, the resistances and V_SG(I) of one diode from the trigger alone.
"""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amacc import trim, waveform
from amacc.spice import SimulationError, corner_vdd, run, setting
from amacc.waveform import MeasureError

DIODES = 3
CODES = range(len(trim.TAP_UNITS))

# trigger sweep, pad held by dc
PAD_START_V = 5.0
PAD_STOP_V = 12.0
PAD_STEP_V = 0.1

# latch ramp
# the source ramps at 4 mV/us, about the code-4 tap's slew under the 10 mV/us pad ramp of trip_ramp
SET_START_V = 0.6
SET_STOP_V = 1.8
SET_SLEW = 4e3
SET_STEPS = (50e-9, 25e-9)
SET_TOLERANCE_V = 1e-3

# sweep grid
SWEEP_TEMPS = (-40, 0, 27, 50, 85)
SWEEP_VDDS = (4.5, 5.0, 5.5)

# trim limits of the specification
LIMITS_27C = (8.25, 8.75)
LIMITS_RANGE = (7.5, 9.5)
LIMITS_STRETCH = (7.8, 9.2)

LEVEL_COLUMNS = ["corner", "process", "temp", "vdd", "code", "trip_v"]
CODE_COLUMNS = ["corner", "process", "untrimmed_v", "trim_code"]


def check_code(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to {len(CODES) - 1}")
    return code


@dataclass(frozen=True)
class Parameters:
    """Model parameters at one process corner, temperature and supply (volts, ohms, amperes)."""

    set_v: float
    r_lim: float
    r_tap: tuple
    sg_current: tuple
    sg_v: tuple

    def __post_init__(self):
        values = [self.set_v, self.r_lim, *self.r_tap, *self.sg_current, *self.sg_v]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"model parameters are not all finite numbers: {self}")
        if len(self.r_tap) != len(CODES):
            raise ValueError(f"{len(self.r_tap)} tap resistances, expected {len(CODES)}")
        if self.set_v <= 0 or self.r_lim <= 0 or min(self.r_tap) <= 0:
            raise ValueError(f"set voltage and resistances must be positive: {self}")
        if len(self.sg_current) < 2 or len(self.sg_current) != len(self.sg_v):
            raise ValueError("the source-gate table needs at least two currents, each with its voltage")
        if min(self.sg_current) <= 0 or np.any(np.diff(self.sg_current) <= 0):
            raise ValueError("the source-gate table's currents must be positive and rising")

    @property
    def r_ladder(self):
        return self.r_tap[0]

    def sg(self, current):
        """V_SG of one diode at a current, interpolated in ln I within the fitted table."""
        low, high = self.sg_current[0], self.sg_current[-1]
        if not low <= current <= high:
            raise ValueError(f"diode current {current:.4g} A is outside the fitted table {low:.4g} to {high:.4g} A")
        return float(np.interp(math.log(current), np.log(self.sg_current), self.sg_v))

    def trip_current(self, code):
        """I_t = V_set / R_tap(code)."""
        return self.set_v / self.r_tap[check_code(code)]

    def trip_level(self, code):
        """V_trip = V_set (R_lim + R_ladder) / R_tap(code) + N V_SG(I_t)."""
        resistive = self.set_v * (self.r_lim + self.r_ladder) / self.r_tap[check_code(code)]
        return resistive + DIODES * self.sg(self.trip_current(code))

    def levels(self):
        return [self.trip_level(code) for code in CODES]


def errors(model_levels, circuit_levels):
    """Largest |model - circuit| over the codes, absolute and relative to the untrimmed code."""
    model_levels = np.asarray(model_levels, dtype=float)
    circuit_levels = np.asarray(circuit_levels, dtype=float)
    if model_levels.shape != (len(CODES),) or circuit_levels.shape != (len(CODES),):
        raise ValueError(f"expected {len(CODES)} levels from the model and the circuit alike")
    difference = model_levels - circuit_levels
    step = difference - difference[trim.UNTRIMMED_CODE]
    return waveform.worst(np.abs(difference)), waveform.worst(np.abs(step))


# block decks

def conditions(temp, vdd):
    lines = [f'.include "{setting("HEADER")}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [".param mc_mm_switch=0", f'.include "{setting("NETLIST")}"', ""]
    return lines


def trigger_vectors():
    vectors = []
    for code in CODES:
        vectors += [f"i(vcurrent{code})", f"v(sense{code})", f"v(stack0_{code})"]
    return vectors + [f"v(stack1_{trim.UNTRIMMED_CODE})"]


def trigger_deck(temp=None, vdd=None):
    """Eight triggers, one a code, on one pad held by a dc sweep."""
    lines = conditions(temp, vdd) + ["* supply and pad", "vsupply vdd5 0 {vdd}", "vpad pad 0 0"]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        stack = " ".join(f"stack{node}_{code}" for node in range(DIODES))
        lines += [
            "",
            f"* code {code}",
            f"vcurrent{code} pad pad{code} 0",
            *(f"rtrim{bit}_{code} trim{bit}_{code} {'vdd5' if bits[bit] else '0'} 1k" for bit in range(3)),
            *(f"dwell{node + 1}_{code} 0 stack{node}_{code} sky130_fd_pr__model__parasitic__diode_ps2nw area=89.64 pj=53.1"
              for node in range(DIODES)),
            f"xtrigger{code} pad{code} sense{code} trim0_{code} trim1_{code} trim2_{code} {stack} ladder{code} vdd5 0 amacc_trigger",
        ]
    lines += ["", f".dc vpad {PAD_START_V} {PAD_STOP_V} {PAD_STEP_V}"]
    return "\n".join(lines)


LATCH_VECTORS = ["v(source)", "v(trip_n)"]


def latch_deck(resistance, step, temp=None, vdd=None):
    """The latch alone, its sense ramped through the tap's source resistance."""
    start = 30e-6
    stop = start + (SET_STOP_V - SET_START_V) / SET_SLEW
    return "\n".join(conditions(temp, vdd) + [
        "* supply",
        "vsupply vdd5 0 pwl(0 0 10u {vdd})",
        "",
        "* sense ramp, reset held low",
        f"vsource source 0 pwl(0 0 20u 0 {start} {SET_START_V} {stop} {SET_STOP_V})",
        f"rsource source sense {resistance:.6g}",
        "rreset reset_hv 0 1k",
        "",
        "xdut sense trip_n reset_hv vdd5 0 amacc_latch",
        f".tran 0.1u {stop:.6g} 0 {step:.6g}",
    ])


def pad_first(record, source):
    """A dc wrdata record with its swept source renamed 'pad', which must rise."""
    pad = record.pop("v-sweep")
    if np.any(np.diff(pad) <= 0):
        raise MeasureError(f"{source}: the swept pad voltage does not rise from row to row")
    record["pad"] = pad
    return record


def read_sweep(path, names):
    """Columns of a dc wrdata file, keyed by vector name and 'pad' for the swept source."""
    return pad_first(waveform.read_wrdata(path, names, scale="v-sweep"), path)


def run_sweep(name, body, vectors):
    """Run one dc deck in the run folder and return its columns."""
    return pad_first(run(name, body, vectors, minutes=10, scale="v-sweep"), name)


# fits

def rising(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} does not rise with the pad voltage")
    return values


def tap_point(sweep, code, set_v):
    """Pad, stack0 and current where the sense of a code reaches V_set."""
    sense = rising(sweep[f"v(sense{code})"], f"sense at code {code}")
    if not sense[0] <= set_v <= sense[-1]:
        raise MeasureError(f"sense at code {code} spans {sense[0]:.4g} to {sense[-1]:.4g} V and never reaches "
                           f"the set level {set_v:.4g} V")
    current = float(np.interp(set_v, sense, sweep[f"i(vcurrent{code})"]))
    if current <= 0:
        raise MeasureError(f"trigger current at code {code} is {current:.4g} A at the set level")
    return float(np.interp(set_v, sense, sweep["pad"])), float(np.interp(set_v, sense, sweep[f"v(stack0_{code})"])), current


def diode_table(sweep):
    """Currents and V_SG of diode 1 at the untrimmed code, positive currents only."""
    code = trim.UNTRIMMED_CODE
    current = sweep[f"i(vcurrent{code})"]
    voltage = sweep[f"v(stack0_{code})"] - sweep[f"v(stack1_{code})"]
    kept = current > 0
    if np.count_nonzero(kept) < 2:
        raise MeasureError("the diode carries current at fewer than two sweep points")
    return tuple(rising(current[kept], "trigger current")), tuple(voltage[kept])


def source_resistance(sweep):
    """Thevenin resistance at the untrimmed code's sense, R_tap (1 - d sense / d pad), over the latch ramp."""
    code = trim.UNTRIMMED_CODE
    sense = sweep[f"v(sense{code})"]
    window = (sense >= SET_START_V) & (sense <= SET_STOP_V)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"sense at code {code} spends fewer than two sweep points within {SET_START_V} to {SET_STOP_V} V")
    r_tap = np.polyfit(sweep[f"i(vcurrent{code})"][window], sense[window], 1)[0]
    gain = np.polyfit(sweep["pad"][window], sense[window], 1)[0]
    if not (r_tap > 0 and 0 < gain < 1):
        raise MeasureError(f"tap resistance {r_tap:.4g} ohm or divider gain {gain:.4g} is out of range")
    return float(r_tap * (1 - gain))


def set_level(ramp, vdd):
    """Ramp source voltage where trip_n falls through half the supply."""
    try:
        when = waveform.crossing(ramp["time"], ramp["v(trip_n)"], vdd / 2, "fall")
    except MeasureError as error:
        raise MeasureError(f"latch never sets: {error}") from None
    return waveform.value_at(ramp["time"], ramp["v(source)"], when)


def trigger_parameters(sweep, set_v):
    """R_lim, R_tap for every code and the diode table, with the sense of each code at V_set."""
    r_tap = []
    for code in CODES:
        _, _, current = tap_point(sweep, code, set_v)
        r_tap.append(set_v / current)
    pad, stack0, current = tap_point(sweep, trim.UNTRIMMED_CODE, set_v)
    sg_current, sg_v = diode_table(sweep)
    return Parameters(set_v=set_v, r_lim=(pad - stack0) / current, r_tap=tuple(r_tap), sg_current=sg_current, sg_v=sg_v)


def fit(name, temp=None, vdd=None):
    """Parameters from block simulations; temp and vdd default to the corner's own."""
    supply = corner_vdd() if vdd is None else vdd
    sweep = run_sweep(f"{name}_trigger", trigger_deck(temp, vdd), trigger_vectors())
    resistance = source_resistance(sweep)

    sets = []
    for number, step in enumerate(SET_STEPS):
        ramp = run(f"{name}_latch{number}", latch_deck(resistance, step, temp, vdd), LATCH_VECTORS)
        sets.append(set_level(ramp, supply))
    change = sets[-1] - sets[0]
    if abs(change) > SET_TOLERANCE_V:
        raise SimulationError(f"{name}: the latch set level moved {change * 1e3:.3g} mV when its step was halved")

    details = {"set_step_change_v": change, "set_source_kohm": resistance / 1e3}
    return trigger_parameters(sweep, sets[-1]), details


def print_parameters(parameters, details):
    code = trim.UNTRIMMED_CODE
    current = parameters.trip_current(code)
    print(f"set_v = {parameters.set_v:.6g}")
    print(f"set_step_change_v = {details['set_step_change_v']:.3g}")
    print(f"set_source_kohm = {details['set_source_kohm']:.6g}")
    print(f"r_lim_kohm = {parameters.r_lim / 1e3:.6g}")
    print(f"r_ladder_kohm = {parameters.r_ladder / 1e3:.6g}")
    for tap in CODES:
        print(f"r_tap{tap}_kohm = {parameters.r_tap[tap] / 1e3:.6g}")
    print(f"trip_current{code}_ua = {current * 1e6:.6g}")
    print(f"sg_v = {parameters.sg(current):.6g}")


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# report over the sweep and mismatch runs

def levels_by_point(rows):
    """{(temp, vdd): [level at each code]} from level rows of one corner."""
    points = {}
    for row in rows:
        try:
            point = (float(row["temp"]), float(row["vdd"]))
            code, level = int(row["code"]), float(row["trip_v"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"level row {row} is not a temperature, supply, code and level") from None
        points.setdefault(point, [math.nan] * len(CODES))[check_code(code)] = level
    for point, levels in points.items():
        if not all(math.isfinite(level) for level in levels):
            raise MeasureError(f"levels at {point[0]:g} C and {point[1]:g} V miss a code or are not finite")
    return points


def production_levels(points):
    key = (float(trim.PRODUCTION_TEMP), float(trim.PRODUCTION_VDD))
    if key not in points:
        raise MeasureError(f"the levels have no point at {key[0]:g} C and {key[1]:g} V, where trim is set")
    return points[key]


def trimmed_levels(untrimmed, points):
    """{(temp, vdd): trimmed level} for one untrimmed measurement at 27 C and 5 V.

    The model's change from the untrimmed code at production conditions to the
    production code at each point is added to the measured level.
    """
    production = production_levels(points)
    code = trim.production_code(untrimmed, production)
    return {point: untrimmed + levels[code] - production[trim.UNTRIMMED_CODE] for point, levels in points.items()}


def within(values, limits):
    return all(limits[0] <= value <= limits[1] for value in values)


def trim_yield(samples, points):
    """Shares of untrimmed samples whose trimmed levels meet the 27 C, range and stretch limits."""
    if not samples:
        raise MeasureError("no untrimmed samples to judge")
    key = (float(trim.PRODUCTION_TEMP), float(trim.PRODUCTION_VDD))
    passed = {"27c": 0, "range": 0, "stretch": 0}
    for untrimmed in samples:
        trimmed = trimmed_levels(untrimmed, points)
        passed["27c"] += within([trimmed[key]], LIMITS_27C)
        passed["range"] += within(trimmed.values(), LIMITS_RANGE)
        passed["stretch"] += within(trimmed.values(), LIMITS_STRETCH)
    return {name: count / len(samples) for name, count in passed.items()}


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != columns:
                raise MeasureError(f"{path}: columns are {reader.fieldnames}, expected {columns}")
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def read_figure(path, name):
    """The last 'name = number' line of a command log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    values = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name and "=" in line]
    if not values:
        raise MeasureError(f"{path}: no '{name} = ' line")
    try:
        value = float(values[-1])
    except ValueError:
        raise MeasureError(f"{path}: '{name} = {values[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: '{name} = {values[-1]}' is not finite")
    return value


def untrimmed_samples(folder):
    """{corner: [untrimmed level of each mismatch sample]} from a trim run folder."""
    samples = {}
    logs = sorted(Path(folder).glob("spec/trim/*_sample_*/command.log"))
    for log in logs:
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        samples.setdefault(corner, []).append(read_figure(log, "trip_untrimmed_v"))
    return samples


def report(sweep_folder, trim_folders):
    sweep_folder = Path(sweep_folder)
    level_files = sorted(sweep_folder.glob("spec/sweep/*/levels.csv"))
    if not level_files:
        raise MeasureError(f"{sweep_folder}: no spec/sweep/*/levels.csv; run the sweep bench there first")

    level_rows, code_rows = [], []
    for path in level_files:
        level_rows += read_csv(path, LEVEL_COLUMNS)
        code_rows += read_csv(path.parent / "codes.csv", CODE_COLUMNS)
    write_csv(sweep_folder / "levels.csv", LEVEL_COLUMNS, level_rows)
    write_csv(sweep_folder / "codes.csv", CODE_COLUMNS, code_rows)

    samples = {}
    for folder in trim_folders:
        found = untrimmed_samples(folder)
        if not found:
            raise MeasureError(f"{folder}: no spec/trim/*_sample_*/command.log; run the trim bench there with --samples")
        for corner, levels in found.items():
            samples.setdefault(corner, []).extend(levels)

    lines = [
        "# Trip level over temperature and supply",
        "",
        f"Levels are the model's, fitted at {', '.join(f'{temp} C' for temp in SWEEP_TEMPS)} and "
        f"{', '.join(f'{vdd} V' for vdd in SWEEP_VDDS)}. A trimmed level is the untrimmed level measured at "
        f"{trim.PRODUCTION_TEMP} C and {trim.PRODUCTION_VDD} V plus the model's change from code "
        f"{trim.UNTRIMMED_CODE} at those conditions to the production code at each point.",
        "",
        "| Corner | Process | Untrimmed (V) | Code | Trimmed at 27 C, 5 V (V) | Trimmed min (V) | Trimmed max (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    yields = []
    key = (float(trim.PRODUCTION_TEMP), float(trim.PRODUCTION_VDD))
    for code_row in code_rows:
        corner = code_row["corner"]
        points = levels_by_point([row for row in level_rows if row["corner"] == corner])
        try:
            untrimmed, code = float(code_row["untrimmed_v"]), int(code_row["trim_code"])
        except ValueError:
            raise MeasureError(f"codes row {code_row} has no untrimmed level or code") from None
        if trim.production_code(untrimmed, production_levels(points)) != code:
            raise MeasureError(f"{corner}: the sweep's code {code} is not the model's pick at {untrimmed:.4g} V")
        trimmed = trimmed_levels(untrimmed, points)
        lines.append(f"| {corner} | {code_row['process']} | {untrimmed:.4f} | {code} | {trimmed[key]:.4f} | "
                     f"{min(trimmed.values()):.4f} | {max(trimmed.values()):.4f} |")
        if trim_folders:
            if corner not in samples:
                raise MeasureError(f"{corner}: the trim folders hold no mismatch samples of this corner")
            shares = trim_yield(samples[corner], points)
            yields.append(f"| {corner} | {len(samples[corner])} | {min(samples[corner]):.4f} | {max(samples[corner]):.4f} | "
                          f"{shares['27c']:.0%} | {shares['range']:.0%} | {shares['stretch']:.0%} |")

    lines += [
        "",
        "## Trim yield",
        "",
        "The untrimmed spread is the set of untrimmed levels at 27 C and 5 V that the trim bench recorded for its "
        "mismatch samples. Each sample is trimmed as in production, and its trimmed level is taken as its untrimmed "
        "level plus the model's change at the corner's process, so mismatch is assumed to shift every code and "
        f"point alike. A sample passes at 27 C when its trimmed level lies within {LIMITS_27C[0]} to {LIMITS_27C[1]} V "
        f"at 27 C and 5 V, and over the range or stretch when it lies within {LIMITS_RANGE[0]} to {LIMITS_RANGE[1]} V "
        f"or {LIMITS_STRETCH[0]} to {LIMITS_STRETCH[1]} V at every point of the sweep.",
        "",
    ]
    if yields:
        lines += ["| Corner | Samples | Untrimmed min (V) | Untrimmed max (V) | Yield 27 C | Yield range | Yield stretch |",
                  "|---|---|---|---|---|---|---|", *yields]
    else:
        lines.append("No mismatch run was given, so no yield is computed.")
    text = "\n".join(lines) + "\n"
    (sweep_folder / "summary.md").write_text(text)
    print(text, end="")


def main(argv):
    if len(argv) < 2 or argv[0] != "report":
        print("usage: python3 -m amacc.model report SWEEP_FOLDER [TRIM_FOLDER...]", file=sys.stderr)
        return 2
    try:
        report(argv[1], argv[2:])
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
