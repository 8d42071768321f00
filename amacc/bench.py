import math
import sys
from pathlib import Path

from amacc import model, trim, waveform
from amacc.spice import KIT_CELLS, ROOT, SimulationError, run, setting

SURGE_START = 30e-6
RAMP_START_V = 6.0
RAMP_STOP_V = 10.5
RAMP_SLEW = 10e3  # V/s, 10 mV/us
PRODUCTION_TEMP = 27
PRODUCTION_VDD = 5.0

# the latch sets at a fold, so a trip ramp needs a fine step to be converged
TRIP_STEP = "0.05u"


def corner_vdd():
    return float(setting("VDD"))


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
        lines += [f".temp {PRODUCTION_TEMP}", f".param vdd={PRODUCTION_VDD}"]
    if not vlogic:
        lines += [".param vlogic=0"]

    lines += [
        f'.include "{setting("NETLIST")}"',
        f'.include "{ROOT / "ip/amacc.spice"}"',
        f'.include "{KIT_CELLS}"',
        f'.include "{ROOT / "benches/fixture.spice"}"',
        "",
        "* supplies",
        "vsupply vdd5 0 pwl(0 0 10u {vdd})",
        "vlogic vlogic 0 pwl(0 0 10u {vlogic})",
        "",
        "* pad drive, bond pad, cc load and flag load",
        source,
        "rsource source pad 42",
        "xfixture pad cc trip_n_lv vlogic 0 amacc_fixture",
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
    vdd = PRODUCTION_VDD if production else corner_vdd()
    try:
        return waveform.trip_level(wave["time"], wave["v(pad)"], wave["v(xdut.gate)"], vdd)
    except waveform.MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None


def production_trim():
    untrimmed = trip_ramp("untrimmed", trim.UNTRIMMED_CODE, production=True)
    parameters, _ = model.fit("production", temp=PRODUCTION_TEMP, vdd=PRODUCTION_VDD)
    code = trim.production_code(untrimmed, parameters.levels())
    print(f"trip_untrimmed_v = {untrimmed:.6g}")
    print(f"trim_code = {code}")
    return untrimmed, code


def bench_trim():
    _, code = production_trim()
    print(f"trip_trimmed_v = {trip_ramp('trimmed', code):.6g}")


def bench_surge7():
    _, code = production_trim()
    vdd = corner_vdd()
    wave = run("surge7", deck(code, surge_source(SURGE_START, peak=7.0), ".tran 0.1u 200u 0 0.2u"), ["v(pad)", "v(xdut.gate)"])
    low = waveform.trough(wave["time"], wave["v(xdut.gate)"], SURGE_START, wave["time"][-1])
    print(f"gate_droop_v = {vdd - low:.6g}")


def bench_surge10():
    _, code = production_trim()
    level = trip_ramp("trimmed", code)
    print(f"trip_trimmed_v = {level:.6g}")
    wave = run("surge10", deck(code, surge_source(SURGE_START, peak=10.0), ".tran 0.02u 150u 0 0.05u"), ["v(pad)", "v(xdut.gate)", "v(cc)"])
    time = wave["time"]
    crossed = waveform.crossing(time, wave["v(pad)"], level, "rise", SURGE_START)
    low = waveform.crossing(time, wave["v(xdut.gate)"], 0.3, "fall", SURGE_START)
    print(f"trip_delay_us = {(low - crossed) * 1e6:.6g}")
    print(f"rd_peak_v = {waveform.peak(time, wave['v(cc)'], SURGE_START, time[-1]):.6g}")


def bench_hold():
    _, code = production_trim()
    wave = run("hold", deck(code, surge_source(SURGE_START, peak=10.0), ".tran 0.1u 200u 0 0.2u", vlogic=False),
               ["v(pad)", "v(xdut.gate)", "i(vsupply)"])
    time, gate = wave["time"], wave["v(xdut.gate)"]

    # the surge10 row gives the gate 1 us to fall, so the hold window opens there
    tripped = waveform.crossing(time, gate, corner_vdd() / 2, "fall", SURGE_START)
    print(f"gate_max_v = {waveform.peak(time, gate, tripped + 1e-6, tripped + 100e-6):.6g}")
    current = -waveform.average(time, wave["i(vsupply)"], tripped + 80e-6, tripped + 100e-6)
    print(f"tripped_current_ua = {current * 1e6:.6g}")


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


def link_timer(folder):
    built = ROOT / "build/rtl/reset_timer.vvp"
    if not built.exists():
        raise SimulationError(f"{built} is missing; run make rtl")
    # ngspice lowers the case of sim_args, so the timer sits in the run folder under a lower-case name
    link = Path(folder) / "reset_timer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)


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


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m amacc.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (SimulationError, waveform.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
