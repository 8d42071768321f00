import re
from pathlib import Path

import pytest

from amacc import flow, timer
from amacc.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent


def text(name):
    return (CASES / name).read_text()


# slack reports

def test_slack_reads_setup_and_hold():
    assert flow.parse_slack(text("sta_slow.log")) == {"setup": 9.5, "hold": 0.3184}


def test_slack_keeps_a_negative_sign():
    assert flow.parse_slack(text("sta_negative_setup.log")) == {"setup": -0.042, "hold": 1.25}


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_no_hold.log", "sta_garbled.log"])
def test_slack_rejects_bad_reports(name):
    with pytest.raises(FlowError):
        flow.parse_slack(text(name))


def test_slack_rejects_a_repeated_line():
    with pytest.raises(FlowError, match="twice"):
        flow.parse_slack(text("sta_slow.log") + "worst slack min 0.5\n")


# derate

@pytest.mark.parametrize("name", ["final.sdc", "final_split.sdc"])
def test_derate_of_five_percent_passes(name):
    flow.check_derate(text(name))


@pytest.mark.parametrize("name", ["final_cells_only.sdc", "final_ten_percent.sdc", "final_no_derate.sdc"])
def test_derate_missing_or_wrong_fails(name):
    with pytest.raises(FlowError):
        flow.check_derate(text(name))


def test_derate_with_early_and_late_swapped_fails():
    swapped = text("final.sdc").replace("-early", "-swap").replace("-late", "-early").replace("-swap", "-late")
    with pytest.raises(FlowError):
        flow.check_derate(swapped)


# corner libraries and route

def test_libraries_follow_their_corners():
    libraries = flow.corner_libraries(text("report.log"))
    assert [Path(path).name for path in libraries["slow"]] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [Path(path).name for path in libraries["fast"]] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_libraries_missing_a_corner_fail():
    with pytest.raises(FlowError, match="fast"):
        flow.corner_libraries(text("report_slow_only.log"))


def test_route_violations_take_the_final_count():
    assert flow.route_violations(text("route_clean.json")) == 0
    assert flow.route_violations(text("route_three.json")) == 3


@pytest.mark.parametrize("name", ["route_no_total.json", "route_truncated.json"])
def test_route_report_missing_or_garbled_fails(name):
    with pytest.raises(FlowError):
        flow.route_violations(text(name))


def test_unbuilt_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "results")
    with pytest.raises(FlowError, match="make flow"):
        flow.main()


# design and constraints

def test_results_follow_the_design_name():
    config = (ROOT / "flow/config.mk").read_text()
    name = re.search(r"^export DESIGN_NAME = (\w+)$", config, re.MULTILINE)[1]
    assert (ROOT / "rtl" / f"{name}.sv").is_file()
    assert flow.RESULTS.parent.name == name and flow.LOGS.parent.name == name
    assert timer.ROUTED.parent == flow.RESULTS


def constrained_ports(text, command):
    ports = set()
    for line in text.splitlines():
        if line.startswith(command):
            for group in re.findall(r"get_ports \{([^}]*)\}", line):
                ports.update(re.sub(r"\[\*\]", "", group).split())
    return ports


def test_every_port_of_the_top_has_a_delay():
    source = (ROOT / "rtl/amacc_logic.sv").read_text()
    ports = dict((name, kind) for kind, name in re.findall(r"(input|output)\s+logic\s+(?:\[[^]]*\]\s*)?(\w+)", source))
    sdc = (ROOT / "flow/constraint.sdc").read_text()
    inputs = {name for name, kind in ports.items() if kind == "input"} - {"clk"}
    outputs = {name for name, kind in ports.items() if kind == "output"}
    assert {"vconn_en", "limit_n_lv", "on_lv", "vconn_fault_n_lv"} <= inputs | outputs
    assert constrained_ports(sdc, "set_input_delay") == inputs
    assert constrained_ports(sdc, "set_output_delay") == outputs
