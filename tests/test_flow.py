from pathlib import Path

import pytest

from nenbias import flow

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def swap_corners(report):
    return report.replace(" slow ", " corner ").replace(" fast ", " slow ").replace(" corner ", " fast ")


# block slacks

def test_known_report_gives_worst_of_both_corners():
    period, paths = flow.parse_timing(text("flow_paths.rpt"), "path")
    assert period == 20.0
    worst = flow.worst_slacks(paths)
    assert worst["setup"] == pytest.approx(12.573853, abs=1e-6)
    assert worst["hold"] == pytest.approx(0.295373, abs=1e-6)


def test_swapped_corners_give_the_same_worst():
    _, paths = flow.parse_timing(swap_corners(text("flow_paths.rpt")), "path")
    worst = flow.worst_slacks(paths)
    assert worst["setup"] == pytest.approx(12.573853, abs=1e-6)
    assert worst["hold"] == pytest.approx(0.295373, abs=1e-6)


def test_negative_slack_is_kept():
    report = text("flow_paths.rpt").replace("0.711283", "-0.042000")
    _, paths = flow.parse_timing(report, "path")
    assert flow.worst_slacks(paths)["hold"] == pytest.approx(-0.042, abs=1e-9)


def test_missing_corner_fails():
    report = "\n".join(line for line in text("flow_paths.rpt").splitlines()
                       if " fast hold " not in line)
    _, paths = flow.parse_timing(report, "path")
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.worst_slacks(paths)


@pytest.mark.parametrize("bad", [
    "path slow setup {phase[2]} {seg_q[3]$_DFF_PN0_/D}",
    "path slow setup {phase[2]} {seg_q[3]$_DFF_PN0_/D} nan",
    "path typical setup {phase[2]} {seg_q[3]$_DFF_PN0_/D} 1.0",
    "path slow setup {phase[2] {seg_q[3]$_DFF_PN0_/D} 1.0",
    "Error: timing.tcl, 12 no such file",
])
def test_garbled_line_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text("flow_paths.rpt") + bad + "\n", "path")


def test_report_without_period_fails():
    report = text("flow_paths.rpt").replace("period 20.000000\n", "")
    with pytest.raises(flow.FlowError, match="period"):
        flow.parse_timing(report, "path")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "path")


def test_pin_report_is_not_a_block_report():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.parse_timing(text("flow_pins.rpt"), "path")


# phase setup and hold at the pins

def test_known_pin_report_gives_setup_and_hold_times():
    setup, hold = flow.pin_times(*flow.parse_timing(text("flow_pins.rpt"), "pin"))
    assert setup == pytest.approx(20.0 - 18.883865, abs=1e-6)
    assert hold == pytest.approx(-0.178643, abs=1e-6)


def test_pin_times_take_the_worst_corner_in_both_orders():
    setup, hold = flow.pin_times(*flow.parse_timing(swap_corners(text("flow_pins.rpt")), "pin"))
    assert setup == pytest.approx(1.116135, abs=1e-6)
    assert hold == pytest.approx(-0.178643, abs=1e-6)
    report = text("flow_pins.rpt").replace("0.574349", "0.012000")
    assert flow.pin_times(*flow.parse_timing(report, "pin"))[1] == pytest.approx(-0.012, abs=1e-9)


def test_positive_hold_time_from_negative_slack():
    report = text("flow_pins.rpt").replace("0.178643", "-0.050000")
    assert flow.pin_times(*flow.parse_timing(report, "pin"))[1] == pytest.approx(0.05, abs=1e-9)


def test_missing_phase_bit_fails():
    report = "\n".join(line for line in text("flow_pins.rpt").splitlines()
                       if "fast hold {phase[3]}" not in line)
    with pytest.raises(flow.FlowError, match=r"phase\[3\] fast hold"):
        flow.pin_times(*flow.parse_timing(report, "pin"))


def test_pin_path_from_another_port_fails():
    report = text("flow_pins.rpt") + "pin slow hold rst_n {neg_q$_DFF_PN0_/RESET_B} 0.4\n"
    with pytest.raises(flow.FlowError, match="rst_n"):
        flow.pin_times(*flow.parse_timing(report, "pin"))


# router

def test_route_gives_the_last_count():
    assert flow.route_violations(text("flow_route.log")) == 0


def test_route_count_left_over():
    log = text("flow_route.log")
    assert flow.route_violations(log.replace("violations = 0.", "violations = 3.")) == 3
    reversed_counts = log.replace("violations = 4.", "violations = x.")
    reversed_counts = reversed_counts.replace("violations = 0.", "violations = 4.")
    reversed_counts = reversed_counts.replace("violations = x.", "violations = 0.")
    assert flow.route_violations(reversed_counts) == 4


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(text("flow_route_cut.log"))
    log = text("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="completed"):
        flow.route_violations(log)


# interface

def test_register_matches_analog_top():
    outputs = flow.module_outputs(text("flow_register.v"), "phase_register")
    assert outputs == ["neg_i", "neg_q"] + [f"seg_i{bit}" for bit in range(4)] + \
        [f"seg_q{bit}" for bit in range(4)]
    ports = flow.subckt_ports(text("flow_cells.spice"), "seg_drivers")
    assert ports[:4] == ["vdd", "vss", "pdb", "seg_i0"]
    assert flow.interface_mismatches(outputs, ports) == 0


def test_one_line_subckt_with_parameters():
    ports = flow.subckt_ports(text("flow_cells.spice"), "seg_drivers")
    netlist = f".SUBCKT Seg_Drivers {' '.join(ports)} params: wn=1u\nxn_in segb seg vss vss n\n.ends\n"
    assert flow.subckt_ports(netlist, "seg_drivers") == ports
    assert len(ports) == 27


def test_renamed_segment_counts_both_sides():
    outputs = flow.module_outputs(text("flow_register.v"), "phase_register")
    ports = flow.subckt_ports(text("flow_cells.spice").replace("seg_q3", "seg_q4"), "seg_drivers")
    assert flow.interface_mismatches(outputs, ports) == 2


def test_narrow_bus_is_a_mismatch():
    verilog = text("flow_register.v").replace("output [3:0] seg_q;", "output [2:0] seg_q;")
    outputs = flow.module_outputs(verilog, "phase_register")
    ports = flow.subckt_ports(text("flow_cells.spice"), "seg_drivers")
    assert flow.interface_mismatches(outputs, ports) == 1


def test_segment_as_input_is_a_mismatch():
    verilog = text("flow_register.v").replace("output [3:0] seg_i;", "input [3:0] seg_i;")
    outputs = flow.module_outputs(verilog, "phase_register")
    ports = flow.subckt_ports(text("flow_cells.spice"), "seg_drivers")
    assert flow.interface_mismatches(outputs, ports) == 4


def test_missing_subckt_or_module_fails():
    with pytest.raises(flow.FlowError, match="seg_drivers"):
        flow.subckt_ports(text("flow_cells.spice").replace("seg_drivers", "sink_array"), "seg_drivers")
    with pytest.raises(flow.FlowError):
        flow.module_outputs(text("flow_register.v"), "nenbias")
    with pytest.raises(flow.FlowError):
        flow.module_outputs(text("flow_register.v").replace("endmodule", ""), "phase_register")


# command

def test_command_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "flow_cells.spice"))
    assert flow.main([]) != 0


def test_command_with_bad_netlist_fails_before_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert flow.main([]) != 0
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "flow").exists()
