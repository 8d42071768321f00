import math
import re
import sys
from pathlib import Path

import numpy as np

from amacc import waveform
from amacc.bench import LATCHED_PULSE, link_logic
from amacc.bench import main as bench_main
from amacc.circuit import SURGE_FRONT, SURGE_START, SURGE_TAIL, surge_expression
from amacc.spice import KIT_CELLS, ROOT, SimulationError, corner_vdd, run, setting

PARENT = ROOT / "ip/amacc_vconn.spice"
GUARD = ROOT / "ip/amacc.spice"

# turn-on bench timing
# after the pad has risen, the sink takes gv the rest of the way down to vss, which at ss and 85 C lasts
# until about 700 us, so the steady figures are read later
ON_AT = 50e-6
HEAVY = (720e-6, 870e-6)
SETTLED = (900e-6, 950e-6)
VLOGIC_FALL = 1000e-6
VDD5_FALL = 900e-6
# off-state vconn levels, by name, and the window of the off-state bench. the hold's bias settles over
# hundreds of us as its cascode's gate charges, and the pad current with it
OFF_LEVELS = {"0": 0.0, "45": 4.5, "55": 5.5}
LEAK_SETTLED = (900e-6, 950e-6)
LEAK_EARLIER = (700e-6, 750e-6)
LEAK_DRIFT = 5e-9

# short bench timing, with vconn_en rising after the controller's reset
ENABLE_AT = 20e-6
SHORT_AT = 400e-6

# reverse and surge bench timing
DRIVE_AT = 400e-6
SURGE_AT = 400e-6


def deck(body, guard=False, controller=False):
    includes = [setting("HEADER"), setting("NETLIST"), PARENT]
    if guard:
        includes += [ROOT / "ip/amacc.spice", ROOT / "benches/fixture.spice"]
    if controller:
        includes.append(ROOT / "benches/vconn_ctl.spice")
    includes.append(KIT_CELLS)
    return "\n".join([*(f'.include "{path}"' for path in includes), body])


def supplies(vlogic_fall=None):
    vlogic = "pwl(0 0 10u {vlogic})" if vlogic_fall is None else \
        f"pwl(0 0 10u {{vlogic}} {vlogic_fall} {{vlogic}} {vlogic_fall + 1e-6} 0)"
    return [
        "* supplies",
        "vsupply vdd5 0 pwl(0 0 10u {vdd})",
        f"vlogic vlogic 0 {vlogic}",
    ]


def vconn_case(name, level, on, load="cable", supply="vdd5"):
    """One amacc_vconn on its own pad, fed from a vconn source of 0.1 ohm with 10 uF at the pin.

    on is the on_lv drive: "low", "controller" (on_NAME driven from outside), or a time at which on_lv rises. The switch current is i(vpad_NAME),
    from the cell's pad pin into the pad, and the current into the vconn pin is i(vpin_NAME).
    """
    lines = [
        f"vvconn_{name} vconn_source_{name} 0 pwl(0 0 10u {level})",
        f"rvconn_{name} vconn_source_{name} vconn_{name} 0.1",
        f"cvconn_{name} vconn_{name} 0 10u",
        f"vpin_{name} vconn_{name} vconn_pin_{name} 0",
    ]
    if on == "low":
        lines.append(f"xon_{name} vlogic 0 0 vlogic vlogic on_{name} sky130_fd_sc_hd__inv_1")
    elif on == "controller":
        pass
    else:
        lines += [
            f"venable_{name} enable_{name} 0 pwl(0 0 {on} 0 {on + 10e-9} 1)",
            f"bon_{name} on_in_{name} 0 v = v(vlogic)*v(enable_{name})",
            f"xon_{name} on_in_{name} 0 0 vlogic vlogic on_{name} sky130_fd_sc_hd__buf_1",
        ]
    lines += [
        f"xvc_{name} vconn_pin_{name} pad_cell_{name} on_{name} limit_n_{name} {supply} vlogic 0 amacc_vconn",
        f"xlimit_{name} limit_n_{name} 0 0 vlogic vlogic limit_out_{name} sky130_fd_sc_hd__buf_1",
        f"vpad_{name} pad_cell_{name} pad_{name} 0",
    ]
    if load == "cable":
        lines += [f"rload_{name} pad_{name} 0 25", f"cload_{name} pad_{name} 0 1u"]
    return lines


# stress of every device of both cells

THICK = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5")
THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")
SCANNED = ("amacc", "amacc_vconn")
FIGURES = ("gate", "drain", "mim", "thin")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [instance lines])} of every subcircuit in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def instance_nodes(words):
    """Nodes and subcircuit name of an x line, parameters left out."""
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1]


def device_kind(model):
    """n, p, thin or mim for a device that the scan reads, None for any other kit device."""
    if match := THICK.fullmatch(model):
        return match.group(1)
    if THIN.fullmatch(model):
        return "thin"
    if MIM.fullmatch(model):
        return "mim"
    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        raise SimulationError(f"{model} has no rating in the stress scan")
    return None


def stress_devices(bench_text, netlist_text):
    """(device, kind, nodes) of every MOSFET and MIM inside each amacc and amacc_vconn instance of a bench,
    with every node named as the bench sees it."""
    cells = subcircuits(netlist_text)
    devices = []

    def expand(path, cell, nodes):
        if cell not in cells:
            raise SimulationError(f"{cell}, instantiated as {path}, is not in the netlist")
        ports, lines = cells[cell]
        if len(ports) != len(nodes):
            raise SimulationError(f"{path} gives {cell} {len(nodes)} nodes for {len(ports)} ports")
        nets = dict(zip(ports, nodes))
        before = len(devices)
        for words in lines:
            if not words[0].lower().startswith("x"):
                continue
            terminals, model = instance_nodes(words)
            inner = f"{path}.{words[0]}".lower()
            named = [nets.get(node, "0" if node == "0" else f"{path}.{node}".lower()) for node in terminals]
            kind = device_kind(model)
            if kind:
                devices.append((inner, kind, named))
            elif not model.startswith(("sky130_fd_pr__", "sky130_fd_sc_")):
                expand(inner, model, named)
        if len(devices) == before:
            raise SimulationError(f"{cell} at {path} holds no MOSFET or MIM")

    found = set()
    for line in logical_lines(bench_text):
        words = line.split()
        if words[0].lower().startswith("x"):
            nodes, cell = instance_nodes(words)
            if cell in SCANNED:
                found.add(cell)
                expand(words[0].lower(), cell, [node.lower() for node in nodes])
    for cell in SCANNED:
        if cell not in found:
            raise SimulationError(f"the bench has no {cell} to scan")
    return devices


def stress_vectors(devices):
    return sorted({f"v({node})" for _, _, nodes in devices for node in nodes if node != "0"})


def device_stress(wave, kind, nodes):
    """{figure: largest voltage} of one device over a run."""
    def voltage(node):
        if node == "0":
            return 0.0
        if f"v({node})" not in wave:
            raise SimulationError(f"v({node}) is not in the run's vectors")
        return wave[f"v({node})"]

    def largest(*differences):
        return max(float(np.max(np.abs(difference))) for difference in differences)

    if kind == "mim":
        first, second = (voltage(node) for node in nodes[:2])
        return {"mim": largest(first - second)}
    drain, gate, source, bulk = (voltage(node) for node in nodes[:4])
    if kind == "thin":
        return {"thin": largest(gate - drain, gate - source, gate - bulk, drain - source, drain - bulk, source - bulk)}

    # the electrical source is the lower end of an nfet's channel and the higher end of a pfet's
    low, high = np.minimum(drain, source), np.maximum(drain, source)
    source, drain = (low, high) if kind == "n" else (high, low)
    return {"gate": largest(gate - source, gate - bulk),
            "drain": largest(gate - drain, drain - source, drain - bulk, source - bulk)}


def worst_stress(wave, devices):
    """{figure: (largest value, device)} over every device, and each device's figures."""
    worst, table = {}, []
    for name, kind, nodes in devices:
        figures = device_stress(wave, kind, nodes)
        table.append((name, kind, figures))
        for figure, value in figures.items():
            if figure not in worst or value > worst[figure][0]:
                worst[figure] = (value, name)
    return worst, table


# benches

def bench_vconn():
    vdd, vlogic = corner_vdd(), float(setting("VLOGIC"))
    body = [
        *supplies(vlogic_fall=VLOGIC_FALL),
        "",
        "* turn-on into the cable's load, then 250 mA, then vlogic falls",
        *vconn_case("on", "{vdd}", ON_AT),
        f"vheavy heavy 0 pwl(0 0 {HEAVY[0]} 0 {HEAVY[0] + 10e-6} 1 {HEAVY[1] - 10e-6} 1 {HEAVY[1]} 0)",
        "bheavy pad_on 0 i = v(heavy)*max(0, 0.25 - v(pad_on)/25)",
        "",
        "* drop at 200 mA with vconn at 4.5 V, a sink that follows the pad below 4 V so the turn-on can start",
        *vconn_case("drop", "4.5", ON_AT, load=None),
        "cload_drop pad_drop 0 1u",
        "bload_drop pad_drop 0 i = 0.2*min(1, max(0, v(pad_drop)/4))",
        "",
        "* on, then its own vdd5 falls to 0 V in 10 us with vconn still up",
        f"vsupply_loss vdd5_loss 0 pwl(0 0 10u {{vdd}} {VDD5_FALL} {{vdd}} {VDD5_FALL + 10e-6} 0)",
        *vconn_case("loss", "{vdd}", ON_AT, supply="vdd5_loss"),
        "",
        ".options abstol=1e-13",
        f".tran 0.1u {VLOGIC_FALL + 20e-6} 0 0.5u",
    ]
    vectors = ["v(vconn_on)", "v(pad_on)", "v(on_on)", "i(vpad_on)", "i(vpin_on)", "v(limit_n_on)",
               "v(vconn_drop)", "v(pad_drop)", "i(vpad_drop)", "i(vpad_loss)"]
    wave = run("vconn", deck("\n".join(body)), vectors)
    time = wave["time"]

    drop = wave["v(vconn_drop)"] - wave["v(pad_drop)"]
    print(f"drop_current_ma = {waveform.average(time, wave['i(vpad_drop)'], *SETTLED) * 1e3:.6g}")
    print(f"drop_v = {waveform.average(time, drop, *SETTLED):.6g}")

    started = waveform.crossing(time, wave["v(on_on)"], vlogic / 2, "rise", ON_AT - 1e-6)
    ratio = wave["v(pad_on)"] / np.maximum(wave["v(vconn_on)"], 1e-3)
    reached = waveform.crossing(time, ratio, 0.9, "rise", started)
    print(f"on_time_us = {(reached - started) * 1e6:.6g}")
    print(f"inrush_peak_a = {waveform.peak(time, wave['i(vpad_on)'], started, HEAVY[0]):.6g}")

    limit_low = waveform.trough(time, wave["v(limit_n_on)"], 20e-6, SETTLED[1])
    print(f"heavy_current_ma = {waveform.average(time, wave['i(vpad_on)'], HEAVY[0] + 20e-6, HEAVY[1] - 10e-6) * 1e3:.6g}")
    print(f"limit_free_ratio = {limit_low / vlogic:.6g}")

    # current into the vconn pin less what leaves by the pad
    supply = waveform.average(time, wave["i(vpin_on)"] - wave["i(vpad_on)"], *SETTLED)
    print(f"on_supply_ua = {supply * 1e6:.6g}")

    loss = waveform.value_at(time, wave["i(vpad_on)"], VLOGIC_FALL + 1e-6 + 10e-6)
    print(f"vlogic_loss_ma = {abs(loss) * 1e3:.6g}")
    loss = waveform.value_at(time, wave["i(vpad_loss)"], VDD5_FALL + 10e-6 + 10e-6)
    print(f"vdd5_loss_ma = {abs(loss) * 1e3:.6g}")


def bench_vconn_leak():
    body = [
        *supplies(),
        "",
        "* off, the pad raised to 5.5 V once the supplies are up, vconn at 0 V, 4.5 V and 5.5 V. with the pad at",
        "* 5.5 V from the start, the drain pnps conduct into the unpowered cell and the run stops at its first step",
        *(line for name, level in OFF_LEVELS.items() for line in [*vconn_case(f"off{name}", level, "low", load=None),
                                                                    f"vhold{name} pad_off{name} 0 pwl(0 0 20u 0 30u 5.5)"]),
        "",
        ".options abstol=1e-13",
        f".tran 0.1u {LEAK_SETTLED[1]} 0 0.5u",
    ]
    wave = run("vconn_leak", deck("\n".join(body)), [f"i(vhold{name})" for name in OFF_LEVELS])
    time = wave["time"]

    # a source that feeds the circuit carries a negative branch current
    leak = []
    for name in OFF_LEVELS:
        current = -wave[f"i(vhold{name})"]
        level = waveform.average(time, current, *LEAK_SETTLED)
        # the hold's cascode gate still creeps up by a few mV, which moves the reading by a few nA at most
        drift = abs(waveform.average(time, current, *LEAK_EARLIER) - level)
        if drift > LEAK_DRIFT:
            raise SimulationError(f"off{name}: the pad current moves {drift * 1e9:.3g} nA into its window, so it has not settled")
        leak.append(level)
        print(f"off{name}_pad_ua = {leak[-1] * 1e6:.6g}")
    print(f"off_pad_ua = {max(leak) * 1e6:.6g}")


# the limit loop is broken at the gate of its pull-up mirror: sense_n is the mirror diode's own low-impedance
# node and the mirror's gate a bare gate, so the break loads neither side. the inductor closes the loop at dc,
# so the operating point is the regulating one, and the capacitor injects the test signal
LOOP_MIRROR = re.compile(r"^(xmirror\s+\S+\s+)sense_n(\s)", re.IGNORECASE | re.MULTILINE)
LOOP_BREAK = ["lbreak sense_n sense_b 1e6", "cinject sense_b inject 1", "vinject inject vss dc 0 ac 1"]


def loop_cells(netlist_text):
    """Copies of the limit and of amacc_vconn with the limit loop broken, from the netlist being signed off."""
    match = re.search(r"^\.subckt amacc_vconn_limit\b.*?^\.ends\b[^\n]*", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise SimulationError("amacc_vconn_limit is not in the netlist")
    limit, count = LOOP_MIRROR.subn(r"\1sense_b\2", match.group(0))
    if count != 1:
        raise SimulationError(f"the limit has {count} pull-up mirror lines driven from sense_n, so its loop cannot be broken there")
    limit = re.sub(r"^(\.ends)\b.*$", "\n".join(LOOP_BREAK) + "\n.ends amacc_vconn_limit_loop", limit, flags=re.MULTILINE)
    limit = re.sub(r"^(\.subckt\s+)amacc_vconn_limit\b", r"\1amacc_vconn_limit_loop", limit, flags=re.IGNORECASE)
    parent = PARENT.read_text()
    parent = re.sub(r"\bamacc_vconn_limit\b", "amacc_vconn_limit_loop", parent)
    parent = re.sub(r"\bamacc_vconn\b", "amacc_vconn_loop", parent)
    return limit + "\n" + parent


def phase_margin(name, load, pad):
    netlist = open(setting("NETLIST")).read()
    vdd = corner_vdd()
    body = "\n".join([
        *(f'.include "{path}"' for path in (setting("HEADER"), setting("NETLIST"), KIT_CELLS)),
        loop_cells(netlist),
        "vsupply vdd5 0 {vdd}",
        "vlogic vlogic 0 {vlogic}",
        "vvconn vconn_source 0 {vdd}",
        "rvconn vconn_source vconn 0.1",
        "cvconn vconn 0 10u",
        "von on_lv 0 {vlogic}",
        "xloop vconn pad on_lv limit_n_lv vdd5 vlogic 0 amacc_vconn_loop",
        *load,
        "* the off switch, gv near mid, is also a dc solution, so the operating point starts near the regulating",
        "* one. with gv alone set, or with the default 100 iterations, the 5 ohm case gives up on newton steps",
        "* from there, and source stepping then lands on the off switch",
        f".nodeset v(xloop.gv)={vdd - 2.2:.3g} v(xloop.mid)={vdd - 0.45:.3g} v(xloop.xlimit.r)={vdd - 0.42:.3g} v(pad)={pad:.3g}",
        ".options itl1=500",
        ".ac dec 40 100 100meg",
    ])
    vectors = ["vdb(xloop.xlimit.sense_n)", "vp(xloop.xlimit.sense_n)", "vdb(xloop.xlimit.sense_b)", "vp(xloop.xlimit.sense_b)"]
    wave = run(name, body, vectors, scale="frequency")
    frequency = wave["frequency"]
    # return ratio -v(sense_n)/v(sense_b), positive at low frequency for negative feedback
    gain = wave[vectors[0]] - wave[vectors[2]]
    phase = np.degrees(np.unwrap(wave[vectors[1]] - wave[vectors[3]] + np.pi))
    phase -= 360 * np.round(phase[0] / 360)
    if gain[0] <= 0:
        raise SimulationError(f"{name}: the limit loop has no gain at {frequency[0]:g} Hz, so it does not regulate there")
    crossed = np.nonzero(gain <= 0)[0]
    if crossed.size == 0:
        raise SimulationError(f"{name}: the loop gain never falls to 0 dB below {frequency[-1]:g} Hz")
    index = crossed[0]
    share = gain[index - 1] / (gain[index - 1] - gain[index])
    unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    print(f"{name}_unity_khz = {unity / 1e3:.6g}")
    print(f"{name}_dc_gain_db = {gain[0]:.6g}")
    print(f"phase_margin_deg = {margin:.6g}")


def bench_vconn_short():
    link_logic(setting("DIR"), "vconn_ctl")
    body = [
        *supplies(),
        "",
        "* the controller turns the switch on, then the pad is shorted to vss through 0.5 ohm",
        f"venable vconn_en_in 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 10e-9} 1)",
        "bvconn_en vconn_en 0 v = v(vlogic)*v(vconn_en_in)",
        "xctl vconn_en vlogic limit_n_short on_short fault_n vlogic 0 amacc_vconn_ctl_bench",
        *vconn_case("short", "{vdd}", "controller"),
        "* the short's conductance ramps to 2 S (0.5 ohm) in 10 ns",
        f"vshort short 0 pwl(0 0 {SHORT_AT} 0 {SHORT_AT + 10e-9} 2)",
        "bshort pad_short 0 i = v(pad_short)*v(short)",
        "",
        "* at ff and 85 C the step into the short stalls the solver inside mv1 at reltol 1e-6, with trapezoidal",
        "* and with gear steps alike, and with the controller's bridges also at 1e-5 unless abstol and vntol are",
        "* eased. nothing read here is finer than 10 uA or 10 mV. with the limit's capacitor's well in mid's",
        "* junction it stalled there again 0.3 us after the short at a largest step of 0.1 us, and runs at 0.05 us",
        ".options reltol=1e-5 abstol=1e-10 vntol=1e-5 method=gear",
        f".tran 0.02u {SHORT_AT + 300e-6} 0 0.05u",
    ]
    wave = run("vconn_short", deck("\n".join(body), controller=True),
               ["i(vpad_short)", "v(pad_short)", "v(limit_n_short)", "v(on_short)", "v(fault_n)", "v(xvc_short.gv)"])
    time, current = wave["time"], wave["i(vpad_short)"]

    print(f"peak_a = {waveform.peak(time, current, SHORT_AT, SHORT_AT + 2e-6):.6g}")
    # the band holds at both ends of the window, so both are judged
    print(f"limit_a = {waveform.trough(time, current, SHORT_AT + 10e-6, SHORT_AT + 40e-6):.6g}")
    print(f"limit_a = {waveform.peak(time, current, SHORT_AT + 10e-6, SHORT_AT + 40e-6):.6g}")

    opened = waveform.crossing(time, current, 1e-3, "fall", SHORT_AT + 2e-6)
    print(f"fault_us = {(opened - SHORT_AT) * 1e6:.6g}")
    print(f"retry_ma = {waveform.peak(time, np.abs(current), opened + 1e-6, opened + 200e-6) * 1e3:.6g}")

    # the pad sits near the limit's 0.45 A times the load
    phase_margin("loop_short", ["rload pad 0 25", "cload pad 0 1u", "rshort pad 0 0.5"], pad=0.23)
    phase_margin("loop_heavy", ["rload pad 0 5", "cload pad 0 1u"], pad=2.3)


def guard_case(name):
    """The guard at code 4 on the same pad, with its own bond pad, cc load and flag load."""
    return [
        f"rtrim0_{name} trim0_{name} 0 1k",
        f"rtrim1_{name} trim1_{name} 0 1k",
        f"rtrim2_{name} trim2_{name} vdd5 1k",
        f"xrelease_{name} vlogic 0 0 vlogic vlogic release_{name} sky130_fd_sc_hd__inv_1",
        f"xfixture_{name} pad_{name} cc_{name} flag_{name} vlogic 0 amacc_fixture",
        f"xguard_{name} pad_{name} cc_{name} trim0_{name} trim1_{name} trim2_{name} release_{name} flag_{name} vdd5 vlogic 0 amacc",
    ]


def stress_run(name, body, extra, worst, options=""):
    """Run one case with both cells on its pad, print the stress of their devices, fold it into worst
    ({figure: (value, device, run)}) and return the wave of the extra vectors."""
    netlist = "\n".join(Path(path).read_text() for path in (setting("NETLIST"), GUARD, PARENT))
    devices = stress_devices("\n".join(body), netlist)
    vectors = stress_vectors(devices) + extra
    saves = [".save " + " ".join(vectors[index:index + 10]) for index in range(0, len(vectors), 10)]
    wave = run(name, deck("\n".join([options, *supplies(), "", *body, *saves]), guard=True), vectors)

    found, table = worst_stress(wave, devices)
    for figure in FIGURES:
        if figure not in found:
            raise SimulationError(f"{name}: no device for the {figure} figure")
        value, device = found[figure]
        print(f"{name}_stress_{figure}_v = {value:.6g}")
        print(f"  at {device}")
        if figure not in worst or value > worst[figure][0]:
            worst[figure] = (value, device, name)
    with open(Path(setting("DIR")) / "stress.csv", "a") as record:
        for device, kind, figures in table:
            record.write(",".join([name, device, kind, *(f"{figures[figure]:.6g}" if figure in figures else "" for figure in FIGURES)]) + "\n")
    return wave


def off_hold(time, current, windows):
    """Largest current from vconn into the off cell over the windows, each (start, stop)."""
    return max(waveform.peak(time, current, start, stop) for start, stop in windows)


def off_case(name):
    """One amacc_vconn held off, its current from vconn i(vpin_NAME)."""
    return [
        "* vconn on vdd5 through its own ammeter, and the pad pin straight on the pad. the -10 V surge stalled",
        "* at ss_cold at the guard's well diode with a 0 V source at the pad pin, and also with vconn fed as in",
        "* the VCONN-on cases, through 0.1 ohm with 10 uF",
        f"vpin_{name} vdd5 vconn_pin_{name} 0",
        f"xon_{name} vlogic 0 0 vlogic vlogic on_{name} sky130_fd_sc_hd__inv_1",
        f"xvc_{name} vconn_pin_{name} pad_{name} on_{name} limit_n_{name} vdd5 vlogic 0 amacc_vconn",
        f"xlimit_{name} limit_n_{name} 0 0 vlogic vlogic limit_out_{name} sky130_fd_sc_hd__buf_1",
    ]


# the off switch is judged from 5 us after each pad edge, and the open-circuit surge peaks about 2.1 us
# after its start
EDGE_SETTLE = 5e-6
# steps no coarser than EDGE_STEP (NEGATIVE_EDGE_STEP in a negative surge) from 1 us before each edge to
# EDGE_SPAN after it, and COARSE between the edges
EDGE_STEP = 0.05e-6
NEGATIVE_EDGE_STEP = 0.01e-6
EDGE_SPAN = 10e-6
COARSE = "0.5u"
SURGE_PEAK = SURGE_FRONT * SURGE_TAIL / (SURGE_TAIL - SURGE_FRONT) * math.log(SURGE_TAIL / SURGE_FRONT)


def edge_window(at, spacing):
    """The fine window of edge_grid around an edge that starts at at."""
    return (at - 1e-6, at + EDGE_SPAN, spacing)


def edge_grid(name, windows):
    """A source that only sets breakpoints: ngspice steps onto every corner of a pwl source, so each
    window (start, stop, spacing) is simulated at steps no coarser than its spacing, and the run's largest
    step holds only between the edges. its node is tied down by its own resistor and loads nothing else."""
    points = [0.0]
    for start, stop, spacing in windows:
        count = int(round((stop - start) / spacing))
        points += [start + index * spacing for index in range(count + 1)]
    words = " ".join(f"{time:.9g} 0" for time in sorted(set(points)))
    return [f"vgrid_{name} grid_{name} 0 pwl({words})", f"rgrid_{name} grid_{name} 0 1meg"]


def bench_vconn_surge():
    (Path(setting("DIR")) / "stress.csv").write_text("run,device,kind," + ",".join(f"{figure}_v" for figure in FIGURES) + "\n")
    worst, hold = {}, []

    # pad driven to 9 V through 2 ohm from the pad's own level with a 1 us rise, by a switch that only
    # closes while the drive is above the pad, so the drive lets go of the pad when it falls
    drive = [
        *vconn_case("rev", "{vdd}", ON_AT),
        *guard_case("rev"),
        f"vdrive drive 0 pwl(0 0 10u {{vdd}} {DRIVE_AT} {{vdd}} {DRIVE_AT + 1e-6} 9 {DRIVE_AT + 30e-6} 9 {DRIVE_AT + 31e-6} 0)",
        "sdrive drive pad_rev drive pad_rev drive_switch",
        ".model drive_switch sw(vt=0 vh=0.01 ron=2 roff=1e9)",
        *edge_grid("rev", [edge_window(DRIVE_AT, EDGE_STEP), edge_window(DRIVE_AT + 30e-6, EDGE_STEP)]),
        f".tran 0.01u {DRIVE_AT + 150e-6} 0 {COARSE}",
    ]
    wave = stress_run("rev", drive, ["v(pad_rev)", "v(vconn_rev)", "i(vpad_rev)", "i(vpin_rev)"], worst)
    time = wave["time"]

    crossed = waveform.crossing(time, wave["v(pad_rev)"] - wave["v(vconn_rev)"], 0.0, "rise", DRIVE_AT - 1e-6)
    reverse = -wave["i(vpad_rev)"]
    window = (time >= crossed) & (time <= DRIVE_AT + 30e-6) & (reverse >= 1e-3)
    last = time[window].max() if window.any() else crossed
    print(f"reverse_off_us = {(last - crossed) * 1e6:.6g}")
    back = np.maximum(-wave["i(vpin_rev)"], 0.0)
    inside = (time >= DRIVE_AT) & (time <= DRIVE_AT + 31e-6)
    charge = float(np.sum((back[inside][1:] + back[inside][:-1]) / 2 * np.diff(time[inside])))
    print(f"reverse_charge_uc = {charge * 1e6:.6g}")
    print(f"reverse_peak_a = {waveform.peak(time, reverse, DRIVE_AT, DRIVE_AT + 31e-6):.6g}")
    print(f"after_drive_drop_v = {waveform.value_at(time, wave['v(vconn_rev)'] - wave['v(pad_rev)'], time[-1]):.6g}")

    # surges with VCONN on reach the loaded pad through a coupling capacitor, so the generator does not load
    # the pad before the surge
    # a forward-biased n-well junction of the guard's trigger stalls the solver on a negative surge unless the
    # run is at reltol 1e-3 with gear steps and a 0.01 us step on the edge, as in the guard's own bench
    negative = ".options reltol=1e-3 method=gear"
    for polarity, peak in (("pos", 10.0), ("neg", -10.0)):
        step, fine = ("0.002u", NEGATIVE_EDGE_STEP) if peak < 0 else ("0.01u", EDGE_STEP)
        on = f"{polarity}_on"
        body = [
            *vconn_case(on, "{vdd}", ON_AT),
            *guard_case(on),
            f"bsource_{on} source_{on} 0 v = {surge_expression(peak, SURGE_AT)}",
            f"rsource_{on} source_{on} coupled_{on} 42",
            f"ccouple_{on} coupled_{on} pad_{on} 0.5u",
            *edge_grid(on, [edge_window(SURGE_AT, fine)]),
            f".tran {step} {SURGE_AT + 200e-6} 0 {COARSE}",
        ]
        wave = stress_run(on, body, [f"v(pad_{on})", f"i(vpin_{on})"], worst, negative if peak < 0 else "")
        time, pad = wave["time"], wave[f"v(pad_{on})"]
        print(f"{on}_pad_max_v = {waveform.peak(time, pad, SURGE_AT, time[-1]):.6g}")
        print(f"{on}_pad_min_v = {waveform.trough(time, pad, SURGE_AT, time[-1]):.6g}")
        print(f"{on}_vconn_max_ma = {waveform.peak(time, np.abs(wave[f'i(vpin_{on})']), SURGE_AT, time[-1]) * 1e3:.6g}")

        off = f"{polarity}_off"
        body = [
            *off_case(off),
            *guard_case(off),
            f"bsource_{off} source_{off} 0 v = {surge_expression(peak, SURGE_START)}",
            f"rsource_{off} source_{off} pad_{off} 42",
            *edge_grid(off, [edge_window(SURGE_START, fine)]),
            f".tran {step} {SURGE_START + 200e-6} 0 {COARSE}",
        ]
        wave = stress_run(off, body, [f"v(pad_{off})", f"i(vpin_{off})"], worst, negative if peak < 0 else "")
        time, pad = wave["time"], wave[f"v(pad_{off})"]
        print(f"{off}_pad_max_v = {waveform.peak(time, pad, SURGE_START, time[-1]):.6g}")
        print(f"{off}_pad_min_v = {waveform.trough(time, pad, SURGE_START, time[-1]):.6g}")
        opened = SURGE_START + SURGE_PEAK + (EDGE_SETTLE if peak < 0 else 0.0)
        hold.append(off_hold(time, wave[f"i(vpin_{off})"], [(opened, time[-1])]))
        print(f"{off}_off_hold_ma = {hold[-1] * 1e3:.6g}")

    # the hold bench's pulse, the guard tripped and holding, VCONN off
    times = [float(word) for word in re.search(r"pwl\(([^)]*)\)", LATCHED_PULSE).group(1).split()[0::2]]
    _, _, rise_end, fall_start, fall_end = times
    body = [
        *off_case("pulse"),
        *guard_case("pulse"),
        LATCHED_PULSE,
        "rsource_pulse source pad_pulse 42",
        ".tran 0.1u 140u 0 0.1u",
    ]
    wave = stress_run("pulse", body, ["v(pad_pulse)", "i(vpin_pulse)"], worst)
    time = wave["time"]
    windows = [(rise_end + EDGE_SETTLE, fall_start), (fall_end + EDGE_SETTLE, time[-1])]
    hold.append(off_hold(time, wave["i(vpin_pulse)"], windows))
    print(f"pulse_off_hold_ma = {hold[-1] * 1e3:.6g}")

    print(f"off_hold_ma = {max(hold) * 1e3:.6g}")
    for figure in FIGURES:
        value, device, where = worst[figure]
        print(f"stress_{figure}_v = {value:.6g}")
        print(f"  at {device} in {where}")


# drop against current, with vconn at 4.5 V, in steps of 25 mA once the switch has settled
CURVE_STEPS = [0.025 * step for step in range(1, 13)]
CURVE_START = 900e-6
CURVE_DWELL = 40e-6


def bench_vconn_curves():
    points = " ".join(f"{CURVE_START + index * CURVE_DWELL + 1e-6} {current}"
                      f" {CURVE_START + (index + 1) * CURVE_DWELL} {current}" for index, current in enumerate(CURVE_STEPS))
    body = [
        *supplies(),
        "",
        "* a sink that follows the pad below 4 V, so the turn-on can start",
        *vconn_case("curve", "4.5", ON_AT, load=None),
        "cload_curve pad_curve 0 1u",
        f"vcurrent current 0 pwl(0 0 {CURVE_START} {CURVE_STEPS[0]} {points})",
        "bload_curve pad_curve 0 i = v(current)*min(1, max(0, v(pad_curve)/4))",
        f".tran 0.1u {CURVE_START + len(CURVE_STEPS) * CURVE_DWELL} 0 0.5u",
    ]
    wave = run("vconn_curves", deck("\n".join(body)), ["v(vconn_curve)", "v(pad_curve)", "i(vpad_curve)"])
    time = wave["time"]
    rows = []
    for index, _ in enumerate(CURVE_STEPS):
        end = CURVE_START + (index + 1) * CURVE_DWELL
        window = (end - 10e-6, end - 1e-6)
        current = waveform.average(time, wave["i(vpad_curve)"], *window)
        drop = waveform.average(time, wave["v(vconn_curve)"] - wave["v(pad_curve)"], *window)
        rows.append((current, drop))
        print(f"drop_{round(current * 1e3):d}ma_v = {drop:.6g}")
    with open(f"{setting('DIR')}/drop.csv", "w") as table:
        table.write("current_a,drop_v\n")
        table.writelines(f"{current:.6g},{drop:.6g}\n" for current, drop in rows)


BENCHES = {"vconn": bench_vconn, "vconn_leak": bench_vconn_leak, "vconn_short": bench_vconn_short, "vconn_surge": bench_vconn_surge,
           "vconn_curves": bench_vconn_curves}


if __name__ == "__main__":
    sys.exit(bench_main(sys.argv[1:], BENCHES, "amacc.vconn"))
