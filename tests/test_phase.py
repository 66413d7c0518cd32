import math
from pathlib import Path

import pytest

from nenbias import phase

CASES = Path(__file__).parent / "cases"
UNITS = (25, 21, 14, 5)


def ideal_states(unit_ua=0.4):
    states = {}
    for k in range(16):
        quadrant, step = k >> 2, k & 3
        level = step if quadrant % 2 == 0 else 3 - step
        states[k] = (UNITS[level] * unit_ua, UNITS[3 - level] * unit_ua,
                     (k >> 3) ^ ((k >> 2) & 1), k >> 3)
    return states


# known answers

def test_ideal_counts_give_quantisation_error_only():
    figures = phase.summary(ideal_states())
    assert figures["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert figures["rms_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert figures["amplitude_pp_db"] == pytest.approx(0.08774, abs=1e-4)


def test_common_scale_moves_nothing():
    figures = phase.summary(ideal_states(unit_ua=0.2))
    assert figures["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)


def test_i_doubled_in_one_state():
    states = ideal_states()
    states[0] = (20.0, 2.0, 0, 0)
    error = phase.summary(states)["errors"][0]
    assert error == pytest.approx(math.degrees(math.atan2(2.0, 20.0)) - 11.25, abs=1e-9)
    assert error == pytest.approx(-5.5394, abs=1e-3)


def test_wrong_sign_bit_lands_in_other_quadrant():
    states = ideal_states()
    states[0] = (10.0, 2.0, 1, 0)
    assert phase.summary(states)["errors"][0] == pytest.approx(157.4399, abs=1e-3)
    states[0] = (10.0, 2.0, 0, 1)
    assert phase.summary(states)["errors"][0] == pytest.approx(-22.5601, abs=1e-3)


def test_swapped_i_and_q_is_caught():
    states = ideal_states()
    for k, (i_ua, q_ua, neg_i, neg_q) in list(states.items()):
        states[k] = (q_ua, i_ua, neg_i, neg_q)
    figures = phase.summary(states)
    assert figures["errors"][0] == pytest.approx(67.4399, abs=1e-3)
    assert figures["worst_phase_deg"] > 60.0


def test_wrap_folds_both_ways():
    assert phase.wrap(190.0) == pytest.approx(-170.0)
    assert phase.wrap(-190.0) == pytest.approx(170.0)
    assert phase.wrap(180.0) == pytest.approx(180.0)
    assert phase.wrap(348.75 - 11.25) == pytest.approx(-22.5)


def test_state_fifteen_near_zero_degrees():
    # 348.75 degrees sits next to the wrap, so a small error must stay small
    states = ideal_states()
    i_ua, q_ua, neg_i, neg_q = states[15]
    assert (neg_i, neg_q) == (0, 1)
    assert abs(phase.summary(states)["errors"][15]) < 0.1


# the worst state, with unequal errors in both orders

@pytest.mark.parametrize("first, last", [(1.0, 3.0), (3.0, 1.0), (-3.0, 1.0), (1.0, -3.0)])
def test_worst_is_largest_magnitude_in_either_order(first, last):
    states = ideal_states()
    for k, error in ((2, first), (13, last)):
        angle = math.radians(phase.ideal_phase(k) + error)
        states[k] = (abs(math.cos(angle)) * 10.0, abs(math.sin(angle)) * 10.0,
                     int(math.cos(angle) < 0), int(math.sin(angle) < 0))
    figures = phase.summary(states)
    expected_word = 2 if abs(first) > abs(last) else 13
    assert figures["worst_word"] == expected_word
    assert figures["worst_phase_deg"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("small, large", [(9.0, 11.0), (11.0, 9.0)])
def test_amplitude_ripple_in_either_order(small, large):
    # words 0 and 3 share the largest magnitude, so the scaled pair sets both ends
    states = ideal_states()
    states[0] = tuple(value * small / 10.0 if n < 2 else value for n, value in enumerate(states[0]))
    states[3] = tuple(value * large / 10.0 if n < 2 else value for n, value in enumerate(states[3]))
    expected = 20.0 * math.log10(max(small, large) / min(small, large))
    assert phase.summary(states)["amplitude_pp_db"] == pytest.approx(expected, abs=1e-9)


# bench tables

def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def test_states_table_round_trip(tmp_path, monkeypatch, capsys):
    (tmp_path / "states.dat").write_text((CASES / "states_ideal.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert phase.main(["states"]) == 0
    printed = printed_figures(capsys)
    assert printed["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert printed["idd_ua"] == pytest.approx(26.75, abs=1e-6)
    assert printed["idd_spread_ua"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_current_is_worst_state_in_either_order(order, tmp_path, monkeypatch, capsys):
    lines = (CASES / "states_ideal.dat").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    currents = [row[-1] for row in rows][::order]
    text = "\n".join([lines[0]] + [" ".join(row[:-1] + [idd]) for row, idd in zip(rows, currents)])
    (tmp_path / "states.dat").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase.main(["states"]) == 0
    assert printed_figures(capsys)["idd_ua"] == pytest.approx(26.75, abs=1e-6)


def test_mismatch_table_uses_first_quadrant(tmp_path, monkeypatch, capsys):
    (tmp_path / "mismatch.dat").write_text((CASES / "mismatch_ideal.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase.main(["mismatch"]) == 0
    printed = printed_figures(capsys)
    assert printed["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert printed["pair_21_14_error_deg"] == pytest.approx(-0.05993, abs=1e-4)


# bad input must fail

@pytest.mark.parametrize("name", ["states_short.dat", "states_garbled.dat"])
def test_bad_tables_fail(name, tmp_path, monkeypatch, capsys):
    (tmp_path / "states.dat").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase.main(["states"]) == 1
    assert "phase:" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["states", "mismatch", "array"])
def test_missing_table_fails(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase.main([bench]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    (tmp_path / "states.dat").write_text("k i_ua q_ua neg_i\n0 10 2 0\n")
    with pytest.raises(phase.MeasurementError, match="neg_q"):
        phase.read_table(tmp_path / "states.dat")


def test_not_finite_value_fails(tmp_path):
    text = (CASES / "states_ideal.dat").read_text().replace("26.600", "nan")
    (tmp_path / "states.dat").write_text(text)
    with pytest.raises(phase.MeasurementError, match="not finite"):
        phase.read_table(tmp_path / "states.dat", extra=("idd_ua",))


def test_repeated_word_fails():
    rows = [{"k": 3.0, "i_ua": 2.0, "q_ua": 10.0, "neg_i": 0.0, "neg_q": 0.0}] * 2
    with pytest.raises(phase.MeasurementError, match="twice"):
        phase.states_from(rows, 1.2)


@pytest.mark.parametrize("volts", [-1.0, 0.6, 1.5])
def test_sign_bit_off_logic_level_fails(volts):
    rows = [{"k": 3.0, "i_ua": 2.0, "q_ua": 10.0, "neg_i": volts, "neg_q": 0.0}]
    with pytest.raises(phase.MeasurementError, match="logic level"):
        phase.states_from(rows, 1.2)


@pytest.mark.parametrize("i_ua", [0.0, -1.0, float("nan")])
def test_dead_output_fails(i_ua):
    states = ideal_states()
    states[6] = (i_ua, 8.4, 1, 0)
    with pytest.raises(phase.MeasurementError, match="positive"):
        phase.summary(states)


def test_unknown_bench_is_refused(capsys):
    assert phase.main(["settle"]) == 2


# the array alone

def write_array(tmp_path, monkeypatch, lines):
    (tmp_path / "array.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def array_lines():
    return (CASES / "array_ideal.dat").read_text().splitlines()


def test_array_table_known_answer(tmp_path, monkeypatch, capsys):
    write_array(tmp_path, monkeypatch, array_lines())
    assert phase.main(["array"]) == 0
    printed = printed_figures(capsys)
    assert printed["rms_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert printed["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert printed["amplitude_pp_db"] == pytest.approx(0.08774, abs=1e-4)


def test_array_i_doubled(tmp_path, monkeypatch, capsys):
    lines = array_lines()
    rows = [line.split() for line in lines[1:]]
    doubled = [" ".join([k, f"{2 * float(i_ua):.4f}", q_ua, neg_i, neg_q]) for k, i_ua, q_ua, neg_i, neg_q in rows]
    write_array(tmp_path, monkeypatch, [lines[0]] + doubled)
    assert phase.main(["array"]) == 0
    # word 2 reads 28 units of I against 21 of Q, 36.87 degrees against 56.25
    assert printed_figures(capsys)["worst_phase_deg"] == pytest.approx(19.3801, abs=1e-3)


def test_array_swapped_columns(tmp_path, monkeypatch, capsys):
    lines = array_lines()
    write_array(tmp_path, monkeypatch, ["k q_ua i_ua neg_i neg_q"] + lines[1:])
    assert phase.main(["array"]) == 0
    assert printed_figures(capsys)["worst_phase_deg"] == pytest.approx(67.4399, abs=1e-3)


@pytest.mark.parametrize("first, last", [(0.5, 2.0), (2.0, 0.5)])
def test_array_worst_in_either_order(first, last, tmp_path, monkeypatch, capsys):
    lines = array_lines()
    for k, error in ((1, first), (14, last)):
        angle = math.radians(phase.ideal_phase(k) + error)
        neg_i, neg_q = lines[k + 1].split()[3:]
        lines[k + 1] = f"{k} {abs(math.cos(angle)) * 10:.9f} {abs(math.sin(angle)) * 10:.9f} {neg_i} {neg_q}"
    write_array(tmp_path, monkeypatch, lines)
    assert phase.main(["array"]) == 0
    printed = printed_figures(capsys)
    assert printed["worst_phase_deg"] == pytest.approx(2.0, abs=1e-6)
    assert printed["rms_phase_deg"] > 0.5


@pytest.mark.parametrize("damage", ["drop", "garble", "header"])
def test_bad_array_tables_fail(damage, tmp_path, monkeypatch, capsys):
    lines = array_lines()
    if damage == "drop":
        del lines[9]
    elif damage == "garble":
        lines[3] = lines[3].replace("8.4000", "8.4x00")
    else:
        lines[0] = "k i_ua q_ua neg_i"
    write_array(tmp_path, monkeypatch, lines)
    assert phase.main(["array"]) == 1
    assert "phase:" in capsys.readouterr().err
