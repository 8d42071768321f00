from pathlib import Path

import numpy as np
import pytest

from amacc import vconn
from amacc.spice import SimulationError, run

CASES = Path(__file__).parent / "cases" / "vconn"


def scanned(netlist=None, bench=None):
    netlist = netlist or (CASES / "stress.spice").read_text()
    bench = bench or (CASES / "stress_bench.spice").read_text()
    return {name: (kind, nodes) for name, kind, nodes in vconn.stress_devices(bench, netlist)}


def ramp(*values):
    return np.array(values, dtype=float)


# stress scan

def test_leaf_nested_through_the_guard_top_maps_to_the_bench():
    assert scanned()["xguard_a.xpass.x0"] == ("n", ["cc_a", "xguard_a.gate", "pad_a", "0"])
    assert scanned()["xguard_a.xls_up.x0"] == ("thin", ["xguard_a.xls_up.release_n", "release_a", "vlogic", "vlogic"])


def test_vconn_leaves_and_mims_map_to_the_bench():
    found = scanned()
    assert found["xvc_a.xswitch.xv2"] == ("p", ["pad_a", "xvc_a.gv", "xvc_a.mid", "xvc_a.mid"])
    assert found["xvc_a.xgate.xmiller"] == ("mim", ["pad_a", "xvc_a.gv"])


def test_resistors_diodes_pnps_and_logic_are_not_scanned():
    assert set(scanned()) == {"xguard_a.xpass.x0", "xguard_a.xls_up.x0", "xvc_a.xswitch.xv2", "xvc_a.xgate.xmiller"}


def test_missing_leaf_fails():
    text = (CASES / "stress.spice").read_text().replace(".subckt amacc_ls_up", ".subckt amacc_ls_other")
    with pytest.raises(SimulationError, match="amacc_ls_up"):
        scanned(netlist=text)


def test_bench_without_the_guard_fails():
    with pytest.raises(SimulationError, match="no amacc to scan"):
        scanned(bench="xvc_a vconn_a pad_a 0 amacc_vconn\n")


def test_unrated_mosfet_fails():
    text = (CASES / "stress.spice").read_text().replace("nfet_g5v0d10v5", "nfet_20v0")
    with pytest.raises(SimulationError, match="nfet_20v0"):
        scanned(netlist=text)


def test_nfet_source_is_the_lower_end_in_both_orders():
    wave = {"v(a)": ramp(0.0, 8.0), "v(b)": ramp(8.0, 0.0), "v(g)": ramp(6.0, 6.0)}
    for nodes in (["a", "g", "b", "0"], ["b", "g", "a", "0"]):
        figures = vconn.device_stress(wave, "n", nodes)
        assert figures["gate"] == pytest.approx(6.0)
        assert figures["drain"] == pytest.approx(8.0)


def test_pfet_source_is_the_higher_end_in_both_orders():
    wave = {"v(a)": ramp(9.0, 2.0), "v(b)": ramp(2.0, 9.0), "v(g)": ramp(5.0, 5.0), "v(w)": ramp(9.0, 9.0)}
    for nodes in (["a", "g", "b", "w"], ["b", "g", "a", "w"]):
        figures = vconn.device_stress(wave, "p", nodes)
        assert figures["gate"] == pytest.approx(4.0)
        assert figures["drain"] == pytest.approx(7.0)


def test_gate_to_body_counts_as_gate():
    wave = {"v(d)": ramp(1.0), "v(g)": ramp(1.0), "v(s)": ramp(1.0), "v(w)": ramp(7.5)}
    assert vconn.device_stress(wave, "p", ["d", "g", "s", "w"]) == {"gate": pytest.approx(6.5), "drain": pytest.approx(6.5)}


def test_mim_reads_across_its_plates_either_sign():
    wave = {"v(top)": ramp(3.0, -2.0), "v(bottom)": ramp(0.0, 4.0)}
    assert vconn.device_stress(wave, "mim", ["top", "bottom"]) == {"mim": pytest.approx(6.0)}
    assert vconn.device_stress(wave, "mim", ["top", "0"]) == {"mim": pytest.approx(3.0)}


def test_worst_is_picked_in_either_order():
    wave = {"v(low)": ramp(0.0, 4.0), "v(high)": ramp(0.0, 5.2)}
    devices = [("small", "mim", ["low", "0"]), ("large", "mim", ["high", "0"])]
    for order in (devices, devices[::-1]):
        worst, _ = vconn.worst_stress(wave, order)
        assert worst["mim"] == (pytest.approx(5.2), "large")


def test_missing_vector_fails():
    with pytest.raises(SimulationError, match=r"v\(gone\)"):
        vconn.device_stress({"v(top)": ramp(1.0)}, "mim", ["top", "gone"])


# off hold

def test_off_hold_reads_only_inside_its_windows():
    time = np.linspace(0.0, 100e-6, 1001)
    current = np.zeros_like(time)
    current[(time > 10e-6) & (time < 15e-6)] = 5e-3    # edge, outside
    current[(time > 40e-6) & (time < 42e-6)] = 2e-5    # inside the first window
    current[(time > 80e-6) & (time < 81e-6)] = 3e-5    # inside the second
    current[(time > 95e-6)] = -1e-3                    # reverse, not from vconn
    assert vconn.off_hold(time, current, [(20e-6, 50e-6), (60e-6, 100e-6)]) == pytest.approx(3e-5)
    assert vconn.off_hold(time, current, [(20e-6, 50e-6)]) == pytest.approx(2e-5)


# loop break

def test_loop_break_renames_the_cells_and_moves_the_mirror_gate():
    text = vconn.loop_cells((CASES / "leaves.spice").read_text())
    assert "xmirror pull_c sense_b vss vss" in text
    assert "lbreak sense_n sense_b 1e6" in text
    assert ".subckt amacc_vconn_limit_loop" in text and ".subckt amacc_vconn_loop" in text


def test_loop_break_needs_the_mirror():
    with pytest.raises(SimulationError, match="mirror"):
        vconn.loop_cells((CASES / "leaves_no_mirror.spice").read_text())


# edge grid of the surge bench

def test_edge_grid_steps_no_coarser_than_its_spacing_on_the_edge(tmp_path):
    grid = vconn.edge_grid("a", [(2e-6, 3e-6, 0.05e-6)])
    deck = "\n".join(["vin in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1n", *grid, ".tran 10n 10u 0 1u"])
    time = run("grid", deck, ["v(out)"], folder=tmp_path)["time"]
    edge = time[(time >= 2e-6) & (time <= 3e-6)]
    assert edge[0] == pytest.approx(2e-6) and edge[-1] == pytest.approx(3e-6)
    assert np.diff(edge).max() <= 0.05e-6 * 1.001
    # and the largest step holds away from it
    assert np.diff(time[time >= 4e-6]).max() > 0.5e-6
