from pathlib import Path

import pytest

from nenbias import coupling

CASES = Path(__file__).parent / "cases"
FF = 1e-15


def only(**values):
    result = dict.fromkeys(coupling.GATES, 0.0)
    for gate, femtofarads in values.items():
        result[gate] = femtofarads * FF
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
    assert found["on_i1"] == pytest.approx(3.0 * FF)
    assert found["off_i1"] == pytest.approx(1.0 * FF)
    assert found["on_q2"] == pytest.approx(0.5 * FF)
    assert sum(found.values()) == pytest.approx(4.5 * FF)
    # I from 5 to 14 units turns segment 1 on: +3 fF on on_i1, -1 fF off off_i1
    start, end, worst = coupling.worst_change(found)
    assert abs(worst) == pytest.approx(2.0 * FF)


def test_equal_pairs_cancel():
    found = dict.fromkeys(coupling.GATES, 1.0 * FF)
    assert abs(coupling.worst_change(found)[2]) == pytest.approx(0.0, abs=1e-21)


def test_rise_and_fall_signs():
    found = only(on_i3=2.0)
    # word 0 has every I segment on, word 1 drops segment 3, so on_i3 falls
    assert coupling.change_coupling(found, 0, 1) == pytest.approx(-2.0 * FF)
    assert coupling.change_coupling(found, 1, 0) == pytest.approx(2.0 * FF)
    assert coupling.change_coupling(found, 0, 15) == 0.0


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

def test_command_prints_both_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_small.spice"))
    assert coupling.main([]) == 0
    printed = printed_figures(capsys)
    assert printed["vbn_coupling_ff"] == pytest.approx(2.0, abs=1e-6)
    assert printed["vbn_gate_total_ff"] == pytest.approx(4.5, abs=1e-6)


def test_schematic_has_no_coupling(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(__file__).parents[1] / "cells" / "sink_array.spice"))
    assert coupling.main([]) == 0
    assert printed_figures(capsys)["vbn_coupling_ff"] == 0.0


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
