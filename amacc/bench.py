import sys
from pathlib import Path

from amacc import model, waveform
from amacc.circuit import RAMP_SLEW, SURGE_START, deck, pwl_source, production_trim, surge_source, trim_with_prediction, trip_ramp
from amacc.spice import KIT_CELLS, ROOT, SimulationError, corner_vdd, run, setting


def bench_trim():
    _, code, expected = trim_with_prediction()
    print(f"trip_trimmed_v = {trip_ramp('trimmed', code, expected=expected):.6g}")


def bench_surge7():
    _, code = production_trim()
    vdd = corner_vdd()
    wave = run("surge7", deck(code, surge_source(SURGE_START, peak=7.0), ".tran 0.1u 200u 0 0.2u"), ["v(pad)", "v(xdut.gate)"])
    low = waveform.trough(wave["time"], wave["v(xdut.gate)"], SURGE_START, wave["time"][-1])
    print(f"gate_droop_v = {vdd - low:.6g}")


def bench_surge10():
    _, code, expected = trim_with_prediction()
    level = trip_ramp("trimmed", code, expected=expected)
    print(f"trip_trimmed_v = {level:.6g}")
    wave = run("surge10", deck(code, surge_source(SURGE_START, peak=10.0), ".tran 0.02u 150u 0 0.05u"), ["v(pad)", "v(xdut.gate)", "v(cc)"])
    time = wave["time"]
    crossed = waveform.crossing(time, wave["v(pad)"], level, "rise", SURGE_START)
    low = waveform.crossing(time, wave["v(xdut.gate)"], 0.3, "fall", SURGE_START)
    print(f"trip_delay_us = {(low - crossed) * 1e6:.6g}")
    print(f"rd_peak_v = {waveform.peak(time, wave['v(cc)'], SURGE_START, time[-1]):.6g}")


# a 10.5 V pulse trips every code, then the pad sits at 0 V
LATCHED_PULSE = f"vsource source 0 pwl(0 0 {SURGE_START} 0 {SURGE_START + 2e-6} 10.5 {SURGE_START + 12e-6} 10.5 {SURGE_START + 14e-6} 0)"

# the pulse trips by the top of its edge, so this window holds the 100 us after the trip
LATCHED_WINDOW = (SURGE_START + 3e-6, SURGE_START + 103e-6)


def bench_hold():
    _, code = production_trim()
    wave = run("hold", deck(code, surge_source(SURGE_START, peak=10.0), ".tran 0.1u 200u 0 0.2u", vlogic=False),
               ["v(pad)", "v(xdut.gate)", "i(vsupply)"])
    time, gate = wave["time"], wave["v(xdut.gate)"]

    # the surge10 row gives the gate 1 us to fall, so the hold window opens there
    tripped = waveform.crossing(time, gate, corner_vdd() / 2, "fall", SURGE_START)
    gate_max = [waveform.peak(time, gate, tripped + 1e-6, tripped + 100e-6)]
    current = -waveform.average(time, wave["i(vsupply)"], tripped + 80e-6, tripped + 100e-6)
    print(f"surge_gate_max_v = {gate_max[0]:.6g}")
    print(f"tripped_current_ua = {current * 1e6:.6g}")

    # the pad returns to 0 V with vlogic up and release still low, at both end codes and the production code
    supply, pad, trigger = [], [], []
    for latched in sorted({0, 7, code}):
        wave = run(f"latched{latched}", deck(latched, LATCHED_PULSE, ".options abstol=1e-15\n.tran 0.2u 140u 0 0.2u"),
                   ["v(xdut.gate)", "i(vsupply)", "i(vsource)", "i(vguard)"])
        time = wave["time"]
        gate_max.append(waveform.peak(time, wave["v(xdut.gate)"], *LATCHED_WINDOW))
        print(f"latched_gate_max{latched}_v = {gate_max[-1]:.6g}")
        supply.append(-waveform.average(time, wave["i(vsupply)"], 120e-6, 140e-6) * 1e6)
        pad.append(waveform.average(time, wave["i(vsource)"], 120e-6, 140e-6) * 1e6)
        trigger.append(-waveform.average(time, wave["i(vguard)"], 120e-6, 140e-6) * 1e6)
        print(f"latched_supply{latched}_ua = {supply[-1]:.6g}")
        print(f"latched_pad{latched}_ua = {pad[-1]:.6g}")
        print(f"latched_trigger{latched}_ua = {trigger[-1]:.6g}")
    worst_gate = waveform.worst(gate_max)
    print(f"gate_max_v = {worst_gate:.6g}")

    # a guard that let go has no latched current, so those rows get no value and fail
    if worst_gate > corner_vdd() / 2:
        print("latched currents are withheld: the guard did not hold every trip", file=sys.stderr)
        return
    print(f"latched_supply_ua = {waveform.worst(supply):.6g}")
    print(f"latched_pad_ua = {waveform.worst(pad, key='magnitude'):.6g}")
    print(f"latched_trigger_ua = {waveform.worst(trigger, key='magnitude'):.6g}")


def bench_leak():
    _, code = production_trim()
    source = f"vsource source 0 pwl(0 0 {SURGE_START} 0 {SURGE_START + 10e-6} 5.5)"
    # tight tolerances, because the figure is the nanoamp difference of two milliamp currents
    wave = run("leak", deck(code, source, ".options reltol=1e-6 abstol=1e-15\n.tran 0.2u 100u 0 0.5u"),
               ["i(vsource)", "v(cc)"])
    time = wave["time"]
    pad = -waveform.average(time, wave["i(vsource)"], 80e-6, 100e-6)
    load = waveform.average(time, wave["v(cc)"], 80e-6, 100e-6) / 5.1e3
    print(f"pad_current_ua = {(pad - load) * 1e6:.6g}")


def link_logic(folder, name):
    built = ROOT / f"build/rtl/{name}.vvp"
    if not built.exists():
        raise SimulationError(f"{built} is missing; run make rtl")
    # ngspice lowers the case of sim_args, so the logic sits in the run folder under a lower-case name
    link = Path(folder) / f"{name.lower()}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)


def link_timer(folder):
    link_logic(folder, "reset_timer")


def bench_cycle():
    _, code = production_trim()
    vdd = corner_vdd()
    link_timer(setting("DIR"))

    # the first surge comes more than 200 clock periods after the timer's reset, so a
    # timer that counts at rest releases before it
    first, second = 240e-6, 530e-6
    wave = run("cycle", deck(code, surge_source(first, second, peak=10.0), ".tran 0.05u 600u 0 0.1u", timer=200),
               ["v(pad)", "v(xdut.gate)", "v(release_lv)"])
    time, gate, release = wave["time"], wave["v(xdut.gate)"], wave["v(release_lv)"]
    vlogic = float(setting("VLOGIC"))

    early = waveform.peak(time, release, 20e-6, first)
    tripped = waveform.crossing(time, gate, vdd / 2, "fall", first)
    released = waveform.release_time(time, gate, vdd, tripped)
    retripped = waveform.crossing(time, gate, vdd / 2, "fall", second)
    print(f"release_early_v = {early:.6g}")
    print(f"second_trip_us = {(retripped - second) * 1e6:.6g}")
    if early < 0.1 * vlogic and retripped < second + 5e-6:
        print(f"release_us = {(released - tripped) * 1e6:.6g}")
    else:
        print("release_us is withheld: release came before the surge, or the second surge did not trip", file=sys.stderr)


# a pad held above the trip level from before the trip to well past the timer's release. the 9.5 V pad then
# steps back to 0 V; the 9.0 V pad first falls at 10 mV/us to 7 V with release still high, which finds the
# level at which the held guard lets go, then steps to 0 V
SUSTAINED_RISE = 40e-6
SUSTAINED_FALL = 400e-6
SUSTAINED_EDGE = 1e-6
SUSTAINED_SETTLE = 70e-6
SUSTAINED_RUNS = ((9.0, 7.0), (9.5, None))


def sustained_source(level, ramp_to=None):
    points = [(0, 0), (SUSTAINED_RISE, 0), (SUSTAINED_RISE + SUSTAINED_EDGE, level), (SUSTAINED_FALL, level)]
    if ramp_to is not None:
        points.append((SUSTAINED_FALL + (level - ramp_to) / RAMP_SLEW, ramp_to))
    points.append((points[-1][0] + SUSTAINED_EDGE, 0))
    return pwl_source(points), points[-1][0]


def sustained_figures(time, pad, gate, release, flag, vdd, vlogic, low_at):
    """Highest gate from the trip until the pad starts to fall, the pad level where the gate rises again while
    release is high, and the gate's and flag's lowest 60 to 70 us after the pad is back at 0 V, which it
    reached at low_at. A run whose timer never released while the pad was high proves nothing, so it raises."""
    tripped = waveform.crossing(time, gate, vdd / 2, "fall", SUSTAINED_RISE)
    if waveform.peak(time, release, tripped, SUSTAINED_FALL) < vlogic / 2:
        raise waveform.MeasureError("release never rose while the pad was held high")
    # the surge10 row gives the gate 1 us to fall, so the window opens there
    figures = {
        "trip_us": (tripped - SUSTAINED_RISE) * 1e6,
        "release_us": (waveform.crossing(time, release, vlogic / 2, "rise", tripped) - tripped) * 1e6,
        "gate_max_v": waveform.peak(time, gate, tripped + 1e-6, SUSTAINED_FALL),
    }
    let_go = waveform.crossing(time, gate, vdd / 2, "rise", SUSTAINED_FALL)
    if let_go < low_at - SUSTAINED_EDGE:
        if waveform.value_at(time, release, let_go) < vlogic / 2:
            raise waveform.MeasureError("the guard let go after release had fallen, so the level is not the held guard's")
        figures["release_level_v"] = waveform.value_at(time, pad, let_go)
    settled = (low_at + SUSTAINED_SETTLE - 10e-6, low_at + SUSTAINED_SETTLE)
    figures["rearm_droop_v"] = vdd - waveform.trough(time, gate, *settled)
    figures["rearm_flag_ratio"] = waveform.trough(time, flag, *settled) / vlogic
    return figures


def bench_sustained():
    _, code = production_trim()
    vdd, vlogic = corner_vdd(), float(setting("VLOGIC"))
    link_timer(setting("DIR"))

    worst = {}
    for level, ramp_to in SUSTAINED_RUNS:
        name = f"sustained_{level:g}v".replace(".", "p")
        source, low_at = sustained_source(level, ramp_to)
        # the run goes 1 us past the settled window, so the window's end is inside the record
        analysis = f".tran 0.1u {low_at + SUSTAINED_SETTLE + 1e-6:.9g} 0 0.2u"
        wave = run(name, deck(code, source, analysis, timer=200),
                   ["v(pad)", "v(xdut.gate)", "v(release_lv)", "v(trip_n_lv)"])
        figures = sustained_figures(wave["time"], wave["v(pad)"], wave["v(xdut.gate)"], wave["v(release_lv)"],
                                    wave["v(trip_n_lv)"], vdd, vlogic, low_at)
        if ramp_to is not None and "release_level_v" not in figures:
            raise waveform.MeasureError(f"{name}: the guard still held when the pad reached {ramp_to:g} V")
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.6g}")
            worst.setdefault(figure, []).append(value)
    print(f"gate_max_v = {waveform.worst(worst['gate_max_v']):.6g}")
    print(f"release_level_v = {waveform.worst(worst['release_level_v']):.6g}")
    print(f"rearm_droop_v = {waveform.worst(worst['rearm_droop_v']):.6g}")
    print(f"rearm_flag_ratio = {waveform.worst(worst['rearm_flag_ratio'], key='min'):.6g}")


# the pad rises from 6 V to 10.5 V and falls back to 6 V at 10 mV/us with release held high throughout, as when
# the timer's clock stops or vlogic falls while release is high
HELD_LOW_V = 6.0
HELD_HIGH_V = 10.5


def bench_release_held():
    _, code = production_trim()
    vdd = corner_vdd()
    sweep = (HELD_HIGH_V - HELD_LOW_V) / RAMP_SLEW
    top = SURGE_START + 20e-6 + sweep
    points = [(0, 0), (SURGE_START, 0), (SURGE_START + 20e-6, HELD_LOW_V), (top, HELD_HIGH_V),
              (top + sweep, HELD_LOW_V)]
    wave = run("release_held", deck(code, pwl_source(points), f".tran 0.1u {points[-1][0]:.9g} 0 0.2u", release=True),
               ["v(pad)", "v(xdut.gate)"])
    time, pad, gate = wave["time"], wave["v(pad)"], wave["v(xdut.gate)"]
    off = waveform.crossing(time, gate, vdd / 2, "fall", SURGE_START + 20e-6)
    on = waveform.crossing(time, gate, vdd / 2, "rise", off)
    print(f"rise_level_v = {waveform.value_at(time, pad, off):.6g}")
    print(f"fall_level_v = {waveform.value_at(time, pad, on):.6g}")


# the supplies rise one after another in every order, vdd5 and vlogic over 100 us and vconn over 10 us
# and over 100 us, and once with vconn left at 0 V
STARTS = (10e-6, 130e-6, 250e-6)
VCONN_RAMPS = (10e-6, 100e-6)
ORDERS = [("vdd5", "vlogic", "vconn"), ("vdd5", "vconn", "vlogic"), ("vlogic", "vdd5", "vconn"),
          ("vlogic", "vconn", "vdd5"), ("vconn", "vdd5", "vlogic"), ("vconn", "vlogic", "vdd5")]


def startup_deck(body_file, parameters, analysis):
    return "\n".join([
        f'.include "{setting("HEADER")}"',
        f'.include "{setting("NETLIST")}"',
        *(f'.include "{ROOT / path}"' for path in ("ip/amacc.spice", "ip/amacc_vconn.spice", "benches/fixture.spice",
                                                    "benches/vconn_ctl.spice")),
        f'.include "{KIT_CELLS}"',
        *(f".param {name}={value}" for name, value in parameters.items()),
        (ROOT / body_file).read_text(),
        analysis,
    ])


def bench_startup():
    _, code = production_trim()
    vdd, vlogic = corner_vdd(), float(setting("VLOGIC"))

    guard = ["v(xa.gate)", "v(xb.gate)", "v(flag_b)", "v(vdd5_c)", "v(xc.xdriver.hold)", "v(cc_c)", "v(cc_d)", "v(cc_e)"]
    wave = run("startup", startup_deck("benches/startup.spice", {"pad_code": code}, ".tran 0.1u 230u 0 0.2u"), guard)
    time = wave["time"]

    droop = max(vdd - waveform.trough(time, wave["v(xa.gate)"], 15e-6, time[-1]),
                vdd - waveform.trough(time, wave["v(xb.gate)"], 35e-6, time[-1]))
    print(f"gate_droop_v = {droop:.6g}")
    print(f"flag_min_ratio = {waveform.trough(time, wave['v(flag_b)'], 10e-6, time[-1]) / vlogic:.6g}")

    # the power-up hold lets the gate go where its monitor crosses half the ramping supply
    released = waveform.crossing(time, wave["v(xc.xdriver.hold)"] - wave["v(vdd5_c)"] / 2, 0.0, "fall", 40e-6)
    print(f"hold_release_v = {waveform.value_at(time, wave['v(vdd5_c)'], released):.6g}")
    print(f"pad_code = {code}")
    for figure, node in (("cc_max_v", "v(cc_c)"), ("cc_fast_max_v", "v(cc_d)"), ("cc_cycle_max_v", "v(cc_e)")):
        print(f"{figure} = {waveform.peak(time, wave[node]):.6g}")


def bench_vconn_startup():
    """The VCONN cell and its controller over every power-up order. It needs nothing of the guard's trim, so
    it runs as a bench of its own, beside the guard's power-up cases rather than after them."""
    vdd, vlogic = corner_vdd(), float(setting("VLOGIC"))
    # d_cosim runs one Icarus simulation a process, so every order of the VCONN path is its own run
    link_logic(setting("DIR"), "vconn_ctl")
    cases = [(order, vdd, ramp) for ramp in VCONN_RAMPS for order in ORDERS] + [(ORDERS[0], 0.0, VCONN_RAMPS[-1])]
    current, flags = [], []
    for number, (order, level, ramp) in enumerate(cases, 1):
        parameters = {f"{supply}_at": STARTS[order.index(supply)] for supply in ("vdd5", "vlogic", "vconn")}
        parameters |= {"vconn_level": level, "vconn_ramp": ramp}
        wave = run(f"vconn_order{number}", startup_deck("benches/startup_vconn.spice", parameters, ".tran 0.2u 380u 0 0.5u"),
                   ["i(vpad)", "v(limit_n)", "v(fault_n)", "v(vlogic)"])
        time = wave["time"]
        current.append(waveform.peak(time, abs(wave["i(vpad)"])))
        # the flags are read while vlogic is up
        powered = waveform.crossing(time, wave["v(vlogic)"], 0.99 * vlogic, "rise")
        for flag in ("v(limit_n)", "v(fault_n)"):
            flags.append(waveform.trough(time, wave[flag], powered, time[-1]) / vlogic)
        print(f"vconn_order{number}_ma = {current[-1] * 1e3:.6g}")
        print(f"  {', '.join(order)} with vconn over {ramp * 1e6:g} us to {level:g} V")
    print(f"vconn_max_ma = {max(current) * 1e3:.6g}")
    print(f"vconn_flag_min_ratio = {min(flags):.6g}")


def bench_model():
    parameters, details = model.fit("model")
    model.print_parameters(parameters, details)

    model_levels = parameters.levels()
    circuit_levels = []
    for code in model.CODES:
        circuit_levels.append(trip_ramp(f"trip{code}", code, expected=model_levels[code]))
        print(f"circuit_trip{code}_v = {circuit_levels[-1]:.6g}")
    for code in model.CODES:
        print(f"model_trip{code}_v = {model_levels[code]:.6g}")

    trip_error, step_error = model.errors(model_levels, circuit_levels)
    print(f"trip_error_v = {trip_error:.6g}")
    print(f"step_error_v = {step_error:.6g}")


def bench_codes():
    # the model's levels at the corner only place each ramp's slow part, so every level read is the circuit's
    parameters, _ = model.fit("codes")
    expected = parameters.levels()
    levels = []
    for code in model.CODES:
        levels.append(trip_ramp(f"trip{code}", code, expected=expected[code]))
        print(f"trip{code}_v = {levels[-1]:.6g}")
    span, low, high = waveform.steps(levels)
    print(f"range_v = {span:.6g}")
    print(f"step_min_v = {low:.6g}")
    print(f"step_max_v = {high:.6g}")


def bench_sweep():
    corner, process = setting("CORNER"), setting("PROCESS")
    untrimmed, code = production_trim()

    rows = []
    for temp in model.SWEEP_TEMPS:
        for vdd in model.SWEEP_VDDS:
            parameters, _ = model.fit(f"sweep_{temp}c_{vdd}v", temp, vdd)
            rows += [{"corner": corner, "process": process, "temp": temp, "vdd": vdd, "code": tap, "trip_v": f"{level:.6g}"}
                     for tap, level in enumerate(parameters.levels())]

    folder = Path(setting("DIR"))
    model.write_csv(folder / "levels.csv", model.LEVEL_COLUMNS, rows)
    model.write_csv(folder / "codes.csv", model.CODE_COLUMNS,
                    [{"corner": corner, "process": process, "untrimmed_v": f"{untrimmed:.6g}", "trim_code": code}])

    trimmed = model.trimmed_levels(untrimmed, model.levels_by_point(rows))
    print(f"trimmed_min_v = {min(trimmed.values()):.6g}")
    print(f"trimmed_max_v = {max(trimmed.values()):.6g}")


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv, benches=BENCHES, module="amacc.bench"):
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except (SimulationError, waveform.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
