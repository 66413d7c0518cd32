import shutil
import subprocess
from pathlib import Path

import pytest

from nenbias import logic
from nenbias.coupling import NetlistError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FAULTS = ROOT / "tests" / "faults"

# 16 x 33 strobes of four checks, and 16 resets of five, after the power-up check
CHECKS = 16 * 33 * 4 + 16 * 5 + 1


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def command(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return logic.main([])


# summary

def test_passing_summary():
    assert logic.read_summary((CASES / "logic_pass.log").read_text()) == (2193, 0, [])


def test_failures_are_counted():
    checks, failures, failed = logic.read_summary((CASES / "logic_three_failures.log").read_text())
    assert (checks, failures) == (2193, 3)
    assert failed[2].startswith("FAIL reset asserted, word 7 to word 0")


def test_garbled_summary_fails():
    with pytest.raises(logic.LogicError, match="not read"):
        logic.read_summary((CASES / "logic_garbled.log").read_text())


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.read_summary((CASES / "logic_no_summary.log").read_text())


def test_summary_against_failure_lines():
    text = (CASES / "logic_three_failures.log").read_text().replace(", 3 failures", ", 2 failures")
    with pytest.raises(logic.LogicError, match="counts 2 failures"):
        logic.read_summary(text)


def test_two_summaries_fail():
    text = (CASES / "logic_pass.log").read_text()
    with pytest.raises(logic.LogicError, match="2 summaries"):
        logic.read_summary(text + text)


def test_summary_without_checks_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.read_summary("phase_register_tb: 0 checks, 0 failures\n")


# register ports

def test_register_outputs_of_the_rtl():
    assert logic.register_outputs(logic.RTL.read_text()) == [
        "seg_i0", "seg_i1", "seg_i2", "seg_i3", "seg_q0", "seg_q1", "seg_q2", "seg_q3", "neg_i", "neg_q"]


def test_shared_declaration_and_rising_range():
    text = "module phase_register (input logic strobe, output logic [0:1] seg_i, seg_q, output wire neg_i);"
    assert logic.register_outputs(text) == ["seg_i0", "seg_i1", "seg_q0", "seg_q1", "neg_i"]


def test_commented_port_is_ignored():
    text = "module phase_register (\n  // output logic [3:0] seg_x,\n  output logic [1:0] seg_i /* , seg_q */\n);"
    assert logic.register_outputs(text) == ["seg_i0", "seg_i1"]


@pytest.mark.parametrize("text", ["module other (output logic a);",
                                  "module phase_register (output logic [3:] seg_i);",
                                  "module phase_register (input logic strobe);"])
def test_unread_port_list_fails(text):
    with pytest.raises(logic.LogicError):
        logic.register_outputs(text)


# interface

def test_interface_matches():
    rtl = logic.RTL.read_text()
    assert logic.interface_mismatches(rtl, (CASES / "logic_seg_drivers.spice").read_text()) == []
    assert logic.interface_mismatches(rtl, (ROOT / "cells" / "seg_drivers.spice").read_text()) == []


def test_missing_segment_input():
    found = logic.interface_mismatches(logic.RTL.read_text(), (CASES / "logic_no_seg_q2.spice").read_text())
    assert found == ["interface: register output seg_q2 is no port of seg_drivers"]


def test_extra_segment_input():
    netlist = (CASES / "logic_seg_drivers.spice").read_text().replace("seg_q3", "seg_q3 seg_i4")
    found = logic.interface_mismatches(logic.RTL.read_text(), netlist)
    assert found == ["interface: seg_drivers input seg_i4 has no register output"]


def test_netlist_without_seg_drivers_fails():
    netlist = (CASES / "logic_seg_drivers.spice").read_text().replace("seg_drivers", "other_drivers")
    with pytest.raises(NetlistError, match="no subcircuit seg_drivers"):
        logic.interface_mismatches(logic.RTL.read_text(), netlist)


# testbench on Icarus

def test_clean_register_passes(tmp_path):
    assert logic.run_bench(tmp_path)[:2] == (CHECKS, 0)


@pytest.mark.parametrize("fault, seen", [
    ("register_neg_i_from_phase3.patch", "expected word 4: I 5, Q 25 units, neg_i 1, neg_q 0"),
    ("register_neg_q_undriven.patch", "power-up reset, word 0 to word 0: output unknown or floating")])
def test_planted_fault_fails(tmp_path, fault, seen):
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=tmp_path, check=True, capture_output=True)
    checks, failures, failed = logic.run_bench(tmp_path, rtl=tmp_path / "rtl" / "phase_register.sv")
    assert checks == CHECKS
    assert failures > 0
    assert any(seen in line for line in failed)


@pytest.mark.parametrize("bench, message", [("logic_no_summary_tb.sv", "no summary"),
                                            ("logic_fatal_tb.sv", "vvp exited with 1"),
                                            ("logic_broken_tb.sv", "iverilog exited")])
def test_broken_testbench_fails(tmp_path, bench, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.run_bench(tmp_path, bench=CASES / bench)


def test_hung_testbench_times_out(tmp_path):
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.run_bench(tmp_path, bench=CASES / "logic_hang_tb.sv", timeout=2)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        logic.run_bench(tmp_path)


# the command

def test_command_prints_zero_failures(tmp_path, monkeypatch, capsys):
    assert command(monkeypatch, tmp_path, CASES / "logic_seg_drivers.spice") == 0
    assert printed_figures(capsys) == {"interface_mismatches": 0.0, "failures": 0.0}


def test_command_counts_a_missing_input(tmp_path, monkeypatch, capsys):
    assert command(monkeypatch, tmp_path, CASES / "logic_no_seg_q2.spice") == 0
    assert printed_figures(capsys) == {"interface_mismatches": 1.0, "failures": 1.0}


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    assert command(monkeypatch, tmp_path, tmp_path / "cells.spice") == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_command_without_environment_fails(tmp_path, monkeypatch, capsys, variable):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "logic_seg_drivers.spice"))
    monkeypatch.delenv(variable)
    assert logic.main([]) == 1
    assert f"{variable} is not set" in capsys.readouterr().err


def test_command_without_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert command(monkeypatch, tmp_path, CASES / "logic_seg_drivers.spice") == 1
    assert "not installed" in capsys.readouterr().err
