from pathlib import Path

import pytest

from amacc import timer
from amacc.timer import TimerError

CASES = Path(__file__).parent / "cases" / "timer"
ROOT = Path(__file__).parent.parent


def text(name):
    return (CASES / name).read_text()


# self-checking bench output

def test_check_reads_a_clean_run():
    figures = timer.parse_check(text("check_pass.txt"))
    assert figures == {"cases": 317, "checks": 9255, "releases": 162, "failures": 0}


def test_check_counts_failures_with_their_lines():
    figures = timer.parse_check(text("check_two_failures.txt"))
    assert figures["failures"] == 2
    assert figures["cases"] == 40


@pytest.mark.parametrize("name", [
    "check_lost_mismatch.txt",
    "check_no_failures_line.txt",
    "check_stray_line.txt",
    "check_no_release.txt",
    "check_twice.txt",
])
def test_check_rejects_bad_output(name):
    with pytest.raises(TimerError):
        timer.parse_check(text(name))


def test_check_rejects_empty_output():
    with pytest.raises(TimerError, match="no cases"):
        timer.parse_check("")


def test_check_does_not_take_reset_output():
    with pytest.raises(TimerError):
        timer.parse_check(text("reset_pass.txt"))


# reset test output

def test_reset_reads_a_clean_run():
    assert timer.parse_reset(text("reset_pass.txt")) == {"checks": 27, "unknown_outputs": 0}


def test_reset_counts_unknown_outputs():
    assert timer.parse_reset(text("reset_three_unknown.txt"))["unknown_outputs"] == 3


@pytest.mark.parametrize("name", ["reset_garbled.txt", "reset_no_checks.txt", "check_pass.txt"])
def test_reset_rejects_bad_output(name):
    with pytest.raises(TimerError):
        timer.parse_reset(text(name))


# VCONN controller bench output

def test_vconn_check_reads_a_clean_run():
    figures = timer.parse_vconn_check(text("vconn_check_pass.txt"))
    assert figures == {"cases": 219, "checks": 53562, "faults": 124, "failures": 0}


def test_vconn_check_counts_failures_with_their_lines():
    assert timer.parse_vconn_check(text("vconn_check_two_failures.txt"))["failures"] == 2


@pytest.mark.parametrize("name", [
    "vconn_check_lost_mismatch.txt",
    "vconn_check_no_fault.txt",
    "vconn_check_no_faults_line.txt",
    "check_pass.txt",
    "reset_pass.txt",
])
def test_vconn_check_rejects_bad_output(name):
    with pytest.raises(TimerError):
        timer.parse_vconn_check(text(name))


def test_timer_check_does_not_take_vconn_output():
    with pytest.raises(TimerError):
        timer.parse_check(text("vconn_check_pass.txt"))


def test_vconn_reset_reads_a_clean_run():
    assert timer.parse_reset(text("vconn_reset_pass.txt")) == {"checks": 180, "unknown_outputs": 0}


def test_vconn_reset_rejects_a_stray_line():
    with pytest.raises(TimerError, match="not understood"):
        timer.parse_reset(text("vconn_reset_stray_line.txt"))


# figures of the timer command

def test_figures_keep_the_timer_apart(tmp_path, monkeypatch, capsys):
    outputs = {
        "check": text("check_two_failures.txt"),
        "reset": text("reset_three_unknown.txt"),
        "vconn_check": text("vconn_check_two_failures.txt"),
        "vconn_reset": text("vconn_reset_pass.txt"),
    }
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(timer, "views", lambda: {"rtl": ([], []), "routed": ([], [])})
    monkeypatch.setattr(timer, "simulate", lambda folder, name, bench, sources, options: outputs[name.rsplit("_", 1)[0]])
    timer.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["failures"] == "4" and printed["unknown_outputs"] == "6"
    assert printed["cases"] == "80" and printed["checks"] == str(2 * (1200 + 27))
    assert printed["failures_rtl"] == "2" and printed["unknown_outputs_routed"] == "3"
    assert printed["vconn_ctl_failures"] == "4" and printed["vconn_ctl_unknown_outputs"] == "0"
    assert printed["vconn_ctl_failures_routed"] == "2" and printed["vconn_ctl_cases"] == "438"
    assert printed["vconn_ctl_checks"] == str(2 * (53562 + 180)) and printed["vconn_ctl_faults"] == "248"


# running the benches

def test_rtl_bench_runs_clean(tmp_path):
    sources, options = timer.SOURCES, ["-Wall"]
    check = timer.parse_check(timer.simulate(tmp_path, "check", timer.CHECK_BENCH, sources, options))
    reset = timer.parse_reset(timer.simulate(tmp_path, "reset", timer.RESET_BENCH, sources, options))
    assert check["failures"] == 0 and check["cases"] > 300
    assert reset["unknown_outputs"] == 0


def test_vconn_rtl_bench_runs_clean(tmp_path):
    sources, options = timer.SOURCES, ["-Wall"]
    check = timer.parse_vconn_check(timer.simulate(tmp_path, "check", timer.VCONN_CHECK_BENCH, sources, options))
    reset = timer.parse_reset(timer.simulate(tmp_path, "reset", timer.VCONN_RESET_BENCH, sources, options))
    assert check["failures"] == 0 and check["cases"] > 200 and check["faults"] > 0
    assert reset["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module reset_timer (input logic clk);\n    assign = ;\nendmodule\n")
    with pytest.raises(TimerError, match="iverilog failed"):
        timer.simulate(tmp_path, "broken", timer.CHECK_BENCH, [broken], [])


def test_missing_routed_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(timer, "ROUTED", tmp_path / "6_final.v")
    with pytest.raises(TimerError, match="make flow"):
        timer.main()


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(timer.shutil, "which", lambda tool: None)
    with pytest.raises(TimerError, match="not installed"):
        timer.main()
