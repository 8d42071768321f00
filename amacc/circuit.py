import math
import sys

from amacc import model, trim, waveform
from amacc.spice import KIT_CELLS, ROOT, SimulationError, corner_vdd, run, setting

SURGE_START = 30e-6
RAMP_START_V = 6.0
RAMP_STOP_V = 10.5
RAMP_SLEW = 10e3  # V/s, 10 mV/us

# the latch sets at a fold, so a trip ramp needs a fine step to be converged. halving this one moved no level
# by more than 0.2 mV at tt and at ss_cold, nor at ss, -40 C, 4.5 V with passives low
TRIP_STEP = "0.1u"

# the ramp is slow only from WINDOW_V under the level that the model expects to WINDOW_V over it, so the
# trigger path has 30 us at 10 mV/us before the trip. over the eight codes at tt the window moved no level
# by more than 0.1 mV from the whole ramp's. a trip outside the window is measured again on the whole ramp
# from 6 V
WINDOW_V = 0.3
SETTLED_V = 0.1
FAST_SLEW = RAMP_START_V / 20e-6


# 1.2/50 us open-circuit wave of IEC 61000-4-5
SURGE_GAIN = 1.037
SURGE_TAIL = 68.22e-6
SURGE_FRONT = 0.4074e-6


def surge_value(time, peak, start=SURGE_START):
    if time < start:
        return 0.0
    return peak * SURGE_GAIN * (math.exp(-(time - start) / SURGE_TAIL) - math.exp(-(time - start) / SURGE_FRONT))


def surge_expression(peak, start=SURGE_START):
    return (f"(time < {start} ? 0 : {peak * SURGE_GAIN}*(exp(-(time-{start})/{SURGE_TAIL})"
            f"-exp(-(time-{start})/{SURGE_FRONT})))")


def surge_source(*starts, peak):
    return "bsource source 0 v = " + " + ".join(surge_expression(peak, start) for start in starts)


def pwl_source(points):
    """Pad source through the given (time, volts) corners."""
    return f"vsource source 0 pwl({' '.join(f'{time:.9g} {volts:.9g}' for time, volts in points)})"


def ramp_source(slow_from=RAMP_START_V, slow_to=RAMP_STOP_V):
    """Pad source that rises from 0 V at 30 us to slow_from as fast as the bench's edge to 6 V, then at 10 mV/us."""
    points = [(0.0, 0.0), (SURGE_START, 0.0), (SURGE_START + slow_from / FAST_SLEW, slow_from)]
    points.append((points[-1][0] + (slow_to - slow_from) / RAMP_SLEW, slow_to))
    return pwl_source(points), points[-1][0]


def deck(code, source, analysis, production=False, vlogic=True, timer=None, release=False):
    """Header, circuit and bench fixtures around one amacc instance. Without a timer a kit inverter holds
    release low, or high with release set."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f'.include "{setting("HEADER")}"']

    # production conditions override the corner's temperature and supply
    if production:
        lines += [f".temp {trim.PRODUCTION_TEMP}", f".param vdd={trim.PRODUCTION_VDD}"]
    if not vlogic:
        lines += [".param vlogic=0"]

    lines += [
        f'.include "{setting("NETLIST")}"',
        f'.include "{ROOT / "ip/amacc.spice"}"',
        f'.include "{ROOT / "ip/amacc_vconn.spice"}"',
        f'.include "{KIT_CELLS}"',
        f'.include "{ROOT / "benches/fixture.spice"}"',
        "",
        "* supplies",
        "vsupply vdd5 0 pwl(0 0 10u {vdd})",
        "vlogic vlogic 0 pwl(0 0 10u {vlogic})",
        "",
        "* pad drive, bond pad, cc load, flag load and the idle VCONN switch",
        source,
        "rsource source pad 42",
        "xfixture pad cc trip_n_lv vlogic 0 amacc_fixture",
        "xvconn pad vdd5 vlogic 0 amacc_vconn_idle",
        "* the guard's own pad pin, through an ammeter",
        "vguard pad pad_guard 0",
        "",
        "* trim pins",
        *(f"rtrim{bit} trim{bit} {'vdd5' if bits[bit] else '0'} 1k" for bit in range(3)),
        "",
    ]
    if timer is None:
        lines += [
            f"* release held {'high' if release else 'low'} by a kit inverter",
            f"xrelease {'0' if release else 'vlogic'} 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1",
        ]
    else:
        lines += [f'.include "{ROOT / "benches/timer.spice"}"', f"xtimer trip_n_lv release_lv vlogic 0 amacc_timer_bench count={timer}"]
    lines += [
        "",
        "xdut pad_guard cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc",
        analysis,
    ]
    return "\n".join(lines)


def ramp_wave(name, code, production, slow_from=RAMP_START_V, slow_to=RAMP_STOP_V):
    """Pad and pass gate on one ramp, the run ended once the gate is down."""
    source, stop = ramp_source(slow_from, slow_to)
    vdd = trim.PRODUCTION_VDD if production else corner_vdd()
    analysis = "\n".join([
        f".tran 0.1u {stop:.9g} 0 {TRIP_STEP}",
        "* nothing after the trip is read, so the run stops there",
        ".control",
        f"stop when time > {SURGE_START + 20e-6:.9g} when v(xdut.gate) < {vdd / 10:.6g}",
        ".endc",
    ])
    wave = run(name, deck(code, source, analysis, production), ["v(pad)", "v(xdut.gate)"])
    return waveform.trip_level(wave["time"], wave["v(pad)"], wave["v(xdut.gate)"], vdd)


def trip_ramp(name, code, production=False, expected=None):
    """Trip level on the 10 mV/us ramp, slow only around the expected level when one is given."""
    if expected is not None and RAMP_START_V < expected < RAMP_STOP_V:
        slow_from = max(RAMP_START_V, expected - WINDOW_V)
        try:
            level = ramp_wave(name, code, production, slow_from, min(RAMP_STOP_V, expected + WINDOW_V))
            if slow_from == RAMP_START_V or level >= slow_from + SETTLED_V:
                return level
            missed = f"tripped at {level:.4g} V"
        except waveform.MeasureError:
            missed = "did not trip"
        print(f"{name}: the ramp around the expected {expected:.4g} V {missed}, so it runs again from {RAMP_START_V} V",
              file=sys.stderr)
        name = f"{name}_whole"
    try:
        return ramp_wave(name, code, production)
    except waveform.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def trim_with_prediction():
    """Untrimmed level, production code, and the model's level at that code, all at 27 C and 5 V."""
    parameters, _ = model.fit("production", temp=trim.PRODUCTION_TEMP, vdd=trim.PRODUCTION_VDD)
    levels = parameters.levels()
    untrimmed = trip_ramp("untrimmed", trim.UNTRIMMED_CODE, production=True, expected=levels[trim.UNTRIMMED_CODE])
    code = trim.production_code(untrimmed, levels)
    print(f"trip_untrimmed_v = {untrimmed:.6g}")
    print(f"trim_code = {code}")
    return untrimmed, code, trim.predicted(untrimmed, levels)[code]


def production_trim():
    untrimmed, code, _ = trim_with_prediction()
    return untrimmed, code
