import math

from amacc import model, trim, waveform
from amacc.spice import KIT_CELLS, ROOT, SimulationError, corner_vdd, run, setting

SURGE_START = 30e-6
RAMP_START_V = 6.0
RAMP_STOP_V = 10.5
RAMP_SLEW = 10e3  # V/s, 10 mV/us

# the latch sets at a fold, so a trip ramp needs a fine step to be converged
TRIP_STEP = "0.05u"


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


def ramp_source():
    stop = SURGE_START + 20e-6 + (RAMP_STOP_V - RAMP_START_V) / RAMP_SLEW
    return f"vsource source 0 pwl(0 0 {SURGE_START} 0 {SURGE_START + 20e-6} {RAMP_START_V} {stop} {RAMP_STOP_V})", stop


def deck(code, source, analysis, production=False, vlogic=True, timer=None):
    """Header, circuit and bench fixtures around one amacc instance."""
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
        "",
        "* trim pins",
        *(f"rtrim{bit} trim{bit} {'vdd5' if bits[bit] else '0'} 1k" for bit in range(3)),
        "",
    ]
    if timer is None:
        lines += [
            "* release held low by a kit inverter",
            "xrelease vlogic 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1",
        ]
    else:
        lines += [f'.include "{ROOT / "benches/timer.spice"}"', f"xtimer trip_n_lv release_lv vlogic 0 amacc_timer_bench count={timer}"]
    lines += [
        "",
        "xdut pad cc trim0 trim1 trim2 release_lv trip_n_lv vdd5 vlogic 0 amacc",
        analysis,
    ]
    return "\n".join(lines)


def trip_ramp(name, code, production=False):
    source, stop = ramp_source()
    wave = run(name, deck(code, source, f".tran 0.1u {stop} 0 {TRIP_STEP}", production), ["v(pad)", "v(xdut.gate)"])
    vdd = trim.PRODUCTION_VDD if production else corner_vdd()
    try:
        return waveform.trip_level(wave["time"], wave["v(pad)"], wave["v(xdut.gate)"], vdd)
    except waveform.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def production_trim():
    untrimmed = trip_ramp("untrimmed", trim.UNTRIMMED_CODE, production=True)
    parameters, _ = model.fit("production", temp=trim.PRODUCTION_TEMP, vdd=trim.PRODUCTION_VDD)
    code = trim.production_code(untrimmed, parameters.levels())
    print(f"trip_untrimmed_v = {untrimmed:.6g}")
    print(f"trim_code = {code}")
    return untrimmed, code
