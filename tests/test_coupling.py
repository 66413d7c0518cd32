from pathlib import Path

import pytest

from nenbias import coupling

CASES = Path(__file__).parent / "cases"
FF = 1e-15


def only(**values):
    result = dict.fromkeys(coupling.MOVING, 0.0)
    for name, femtofarads in values.items():
        result[name] = femtofarads * FF
    return result


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


# codes

def test_levels_follow_the_code_table():
    # word 4: I at 5 units (segment 0 alone), Q at 25 units
    gates = coupling.levels(4)
    assert [gates[f"on_i{s}"] for s in range(4)] == [1, 0, 0, 0]
    assert [gates[f"on_q{s}"] for s in range(4)] == [1, 1, 1, 1]
    assert all(gates[f"off_{c}{s}"] == 1 - gates[f"on_{c}{s}"] for c in "iq" for s in range(4))
    # word 1: I at 21 units, Q at 14
    gates = coupling.levels(1)
    assert [gates[f"on_i{s}"] for s in range(4)] == [1, 1, 1, 0]
    assert [gates[f"on_q{s}"] for s in range(4)] == [1, 1, 0, 0]


# known answers

def test_small_netlist_known_answer():
    found = coupling.couplings((CASES / "coupling_small.spice").read_text())
    vbn, vcas = found["vbn"], found["vcas"]
    assert vbn["on_i1"] == pytest.approx(3.0 * FF)
    assert vbn["off_i1"] == pytest.approx(1.0 * FF)
    assert vbn["on_q2"] == pytest.approx(0.5 * FF)
    assert vbn["tail_i2"] == pytest.approx(0.75 * FF)
    assert sum(vbn.values()) == pytest.approx(5.25 * FF)
    assert vcas["off_q2"] == pytest.approx(3.0 * FF)
    assert vcas["tail_q1"] == pytest.approx(1.5 * FF)
    assert vcas["iout_q"] == pytest.approx(0.25 * FF)
    assert sum(vcas.values()) == pytest.approx(4.75 * FF)
    # I from 5 to 25 units: on_i1 +3 fF, off_i1 -1 fF and on_q2 -0.5 fF, with tail_i2 adding 0.75 fF
    assert coupling.change_coupling(vbn, 3, 0) == pytest.approx(2.25 * FF)
    assert abs(coupling.worst_change(vbn)[2]) == pytest.approx(2.25 * FF)
    # Q from 25 to 5 units: off_q2 rises, tail_q1 and iout_q move
    assert coupling.change_coupling(vcas, 3, 0) == pytest.approx(4.75 * FF)
    assert abs(coupling.worst_change(vcas)[2]) == pytest.approx(4.75 * FF)


def test_static_nets_do_not_count():
    # segment 0 is on in every state, and the reference's nets never move
    found = coupling.couplings((CASES / "coupling_small.spice").read_text())
    assert "tail_ref" not in found["vbn"] and "iref" not in found["vcas"]
    assert coupling.worst_change(only(tail_i0=5.0, on_q0=5.0, off_i0=5.0))[2] == 0.0


def test_equal_pairs_cancel():
    found = only(**{gate: 1.0 for gate in coupling.GATES})
    assert abs(coupling.worst_change(found)[2]) == pytest.approx(0.0, abs=1e-21)


def test_rise_and_fall_signs():
    found = only(on_i3=2.0)
    # word 0 has every I segment on, word 1 drops segment 3, so on_i3 falls
    assert coupling.change_coupling(found, 0, 1) == pytest.approx(-2.0 * FF)
    assert coupling.change_coupling(found, 1, 0) == pytest.approx(2.0 * FF)
    assert coupling.change_coupling(found, 0, 15) == 0.0


@pytest.mark.parametrize("start, end, expected", [(0, 1, -3.0), (1, 0, 3.0)])
def test_tails_add_to_the_gates_in_either_direction(start, end, expected):
    found = only(on_i3=2.0, tail_i3=1.0)
    assert coupling.change_coupling(found, start, end) == pytest.approx(expected * FF)


def test_output_counts_only_when_its_level_changes():
    found = only(iout_i=1.0)
    # words 0 and 8 share the level pair and differ only in the sign bits
    assert coupling.change_coupling(found, 0, 8) == 0.0
    assert coupling.change_coupling(found, 0, 1) == pytest.approx(1.0 * FF)


# the worst change, with unequal values in both orders

@pytest.mark.parametrize("c_i, c_q", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_is_largest_magnitude_in_either_order(c_i, c_q):
    # on_i3 is high at I level 0 alone and on_q3 at I level 3 alone
    found = only(on_i3=c_i, on_q3=c_q)
    start, end, worst = coupling.worst_change(found)
    assert abs(worst) == pytest.approx(3.0 * FF)
    gates = (coupling.levels(start), coupling.levels(end))
    moved = "on_i3" if c_i > c_q else "on_q3"
    still = "on_q3" if c_i > c_q else "on_i3"
    assert gates[0][moved] != gates[1][moved]
    assert gates[0][still] == gates[1][still]


# the command

def test_command_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_small.spice"))
    assert coupling.main([]) == 0
    printed = printed_figures(capsys)
    assert printed["vbn_coupling_ff"] == pytest.approx(2.25, abs=1e-6)
    assert printed["vcas_coupling_ff"] == pytest.approx(4.75, abs=1e-6)
    assert printed["vbn_moving_total_ff"] == pytest.approx(5.25, abs=1e-6)
    assert printed["vcas_moving_total_ff"] == pytest.approx(4.75, abs=1e-6)


def test_schematic_has_no_coupling(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(__file__).parents[1] / "cells" / "sink_array.spice"))
    assert coupling.main([]) == 0
    printed = printed_figures(capsys)
    assert printed["vbn_coupling_ff"] == 0.0
    assert printed["vcas_coupling_ff"] == 0.0


# bad input must fail

def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "sink_array.spice"))
    assert coupling.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_unset_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_without_vbn_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_no_vbn.spice"))
    assert coupling.main([]) == 1
    assert "no net vbn" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["vcas", "tail_q3", "iout_i"])
def test_netlist_without_a_counted_net_fails(name):
    text = (CASES / "coupling_small.spice").read_text().replace(f" {name}", f" {name}x")
    with pytest.raises(coupling.NetlistError, match=f"no net {name}"):
        coupling.couplings(text)


def test_netlist_without_the_cell_fails():
    text = (CASES / "coupling_small.spice").read_text().replace("sink_array", "other_array")
    with pytest.raises(coupling.NetlistError, match="no subcircuit sink_array"):
        coupling.couplings(text)


@pytest.mark.parametrize("line", ["C9 on_i0 vbn", "C9 on_i0 vbn 1.2x3f", "C9 on_i0 vbn cap_cmim w=1u"])
def test_garbled_capacitor_fails(line):
    text = (CASES / "coupling_small.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(coupling.NetlistError):
        coupling.couplings(text)


def test_unclosed_subcircuit_fails():
    text = (CASES / "coupling_small.spice").read_text().replace(".ends", "")
    with pytest.raises(coupling.NetlistError, match="never closed"):
        coupling.couplings(text)


def test_capacitors_inside_an_instance_fail():
    text = (CASES / "coupling_small.spice").read_text().replace(
        ".ends", "X9 on_i0 vbn wiring\n.ends\n.subckt wiring a b\nC0 a b 1f\n.ends")
    with pytest.raises(coupling.NetlistError, match="inside subcircuit wiring"):
        coupling.couplings(text)


@pytest.mark.parametrize("text, farads", [("2.5f", 2.5e-15), ("0.5fF", 0.5e-15), ("1e-15", 1e-15),
                                          ("3p", 3e-12), ("1meg", 1e6), ("2m", 2e-3)])
def test_spice_values(text, farads):
    assert coupling.spice_value(text) == pytest.approx(farads)
