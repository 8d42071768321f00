from pathlib import Path

import numpy as np
import pytest

from amacc import vconn
from amacc.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "vconn"
PORTS = ["vconn_a", "pad_cell_a", "on_a", "limit_n_a", "vdd5", "vlogic", "0"]


def devices(name="leaves.spice"):
    return dict(vconn.vconn_devices({"name": "xvc_a", "ports": PORTS}, (CASES / name).read_text()))


# oxide scan

def test_leaf_ports_map_to_the_bench_and_inner_nets_to_the_instance():
    found = devices()
    assert found["amacc_vconn_switch.xv2"] == ["pad_cell_a", "xvc_a.gv", "xvc_a.mid", "xvc_a.mid"]
    assert found["amacc_vconn_enable.xpull"] == ["xvc_a.xenable.shift", "0", "vdd5", "vdd5"]


def test_continuation_lines_are_joined():
    assert devices()["amacc_vconn_enable.xdown"] == ["xvc_a.xenable.shift", "on_a", "0", "0"]


def test_resistors_are_not_scanned():
    assert not any(name.endswith("xrgs") for name in devices())


def test_missing_leaf_fails():
    text = (CASES / "leaves.spice").read_text().replace("amacc_vconn_gate", "amacc_vconn_other")
    with pytest.raises(SimulationError, match="amacc_vconn_gate"):
        vconn.vconn_devices({"name": "xvc_a", "ports": PORTS}, text)


def test_oxide_takes_the_largest_difference_from_the_gate():
    found = [("one", ["d", "g", "s", "0"])]
    wave = {"v(d)": np.array([0.0, 1.0]), "v(g)": np.array([5.0, -1.0]), "v(s)": np.array([4.0, 4.0])}
    assert vconn.oxide_max(wave, found) == (pytest.approx(5.0), "one")


# loop break

def test_loop_break_renames_the_cells_and_moves_the_mirror_gate():
    text = vconn.loop_cells((CASES / "leaves.spice").read_text())
    assert "xmirror pull_c sense_b vss vss" in text
    assert "lbreak sense_n sense_b 1e6" in text
    assert ".subckt amacc_vconn_limit_loop" in text and ".subckt amacc_vconn_loop" in text


def test_loop_break_needs_the_mirror():
    with pytest.raises(SimulationError, match="mirror"):
        vconn.loop_cells((CASES / "leaves_no_mirror.spice").read_text())
