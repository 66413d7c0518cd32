import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nenbias import model, phase

CASES = Path(__file__).parent / "cases"
SEGMENTS = (5, 9, 7, 4)
# segments on at levels 0 to 3
THERMOMETER = ((1, 1, 1, 1), (1, 1, 1, 0), (1, 1, 0, 0), (1, 0, 0, 0))


def channel_current(unit, errors, level, conductance=0.0, volts=0.65, vref=0.65):
    """uA of one channel at a level: the model's own equation, written out for the tests."""
    on = THERMOMETER[level]
    return sum(n * (unit * (1 + error) + conductance * (volts - vref)) * bit
               for n, error, bit in zip(SEGMENTS, errors, on))


def synthetic_run(unit=0.4, errors_i=(0, 0, 0, 0), errors_q=(0, 0, 0, 0), conductance=1e-3,
                  voltages=(0.66, 0.68, 0.72, 0.79), slope=1 / 300.15, vhold=0.65):
    """Windows, held temperature points and hold steps of a circuit that obeys the model exactly.

    Windows 0 to 3 hold both outputs at vhold; windows 4 to 7 put each output at the voltage of
    its level (`voltages`, levels 0 to 3), as behind the diode load.
    """
    fit_levels = {"i": (0, 1, 2, 3), "q": (3, 2, 1, 0)}
    judged_levels = {"i": (3, 2, 1, 0), "q": (0, 1, 2, 3)}
    windows = {}
    for window in range(4):
        level_i, level_q = fit_levels["i"][window], fit_levels["q"][window]
        windows[window] = (channel_current(unit, errors_i, level_i, conductance, vhold, vhold),
                           channel_current(unit, errors_q, level_q, conductance, vhold, vhold), vhold, vhold)
    for window in range(4):
        level_i, level_q = judged_levels["i"][window], judged_levels["q"][window]
        v_i, v_q = voltages[level_i], voltages[level_q]
        windows[4 + window] = (channel_current(unit, errors_i, level_i, conductance, v_i, vhold),
                               channel_current(unit, errors_q, level_q, conductance, v_q, vhold), v_i, v_q)
    points = {}
    for kelvin in model.FIT_KELVIN:
        scale = 1 + slope * (kelvin - 300.15)
        points[kelvin] = (channel_current(unit * scale, errors_i, 0), channel_current(unit * scale, errors_q, 0),
                          vhold, vhold)
    hold = [(channel_current(unit, errors_i, 0, conductance, volts, vhold),
             channel_current(unit, errors_q, 0, conductance, volts, vhold), volts, volts)
            for volts in (vhold - 0.15, vhold, vhold + 0.15)]
    return windows, points, hold


# fit, known answers

def test_segments_difference_the_thermometer():
    assert model.segments((25, 21, 14, 5)) == (5, 9, 7, 4)
    assert model.segments((10.0, 8.0, 5.0, 1.0)) == (1.0, 4.0, 3.0, 2.0)
    assert model.segments((12.0, 7.0, 4.0, 1.0)) == (1.0, 3.0, 3.0, 5.0)


def test_one_unit_out_of_i_segment_1_is_found():
    # Errors are taken against the unit of both channels, which is 49/50 of 0.4 uA here.
    windows, points, hold = synthetic_run(errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, hold)
    assert fitted["err_i1"] == pytest.approx(8 / 9 * 50 / 49 - 1, abs=1e-9)
    for name in ("err_i0", "err_i2", "err_i3", "err_q0", "err_q1", "err_q2", "err_q3"):
        assert fitted[name] == pytest.approx(50 / 49 - 1, abs=1e-9), name


def test_unit_is_taken_against_both_channels():
    # One unit out of I segment 1 lowers the common unit by 1/50, which the other segments see
    windows, points, hold = synthetic_run(errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, hold)
    assert fitted["unit_at_corner_ua"] == pytest.approx(0.4 * 49 / 50, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.4e-6 * 49 / 50, rel=1e-9)


def test_segments_of_the_two_channels_are_not_swapped():
    windows, points, hold = synthetic_run(errors_i=(0.02, 0, 0, 0), errors_q=(0, 0, 0, -0.04))
    fitted = model.fit(windows, points, hold)
    # both against the common unit, 0.12% low
    assert fitted["err_i0"] == pytest.approx(1.02 / 0.9988 - 1, abs=1e-9)
    assert fitted["err_i0"] > 0.015
    assert fitted["err_q3"] < -0.035
    assert abs(fitted["err_q0"]) < 0.005
    assert abs(fitted["err_i3"]) < 0.005


def test_slope_and_unit_current_at_27_c():
    windows, points, hold = synthetic_run(unit=0.4, slope=1 / 300.15)
    fitted = model.fit(windows, points, hold)
    assert fitted["slope"] == pytest.approx(1 / 300.15, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.4e-6, rel=1e-9)

    windows, points, hold = synthetic_run(unit=0.8, slope=0.5 / 300.15)
    fitted = model.fit(windows, points, hold)
    assert fitted["slope"] == pytest.approx(0.5 / 300.15, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.8e-6, rel=1e-9)


def test_output_resistance_of_one_unit():
    # 4 nS a unit is 250 MOhm
    windows, points, hold = synthetic_run(conductance=4e-3, errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, hold)
    assert fitted["rout"] == pytest.approx(250e6, rel=1e-6)
    assert fitted["vref"] == pytest.approx(0.65)
    assert fitted["err_i1"] == pytest.approx(8 / 9 * 50 / 49 - 1, abs=1e-9)
    assert fitted["err_q2"] == pytest.approx(50 / 49 - 1, abs=1e-9)


def test_held_levels_are_corrected_to_vref():
    # A held window 1.5 mV off the hold moves I level 1 by 21 units * 4 nS * 1.5 mV.
    errors_i = (0, -1 / 9, 0, 0)
    windows, points, hold = synthetic_run(conductance=4e-3, errors_i=errors_i)
    i_ua, q_ua, _, v_q = windows[1]
    windows[1] = (channel_current(0.4, errors_i, 1, 4e-3, 0.6515), q_ua, 0.6515, v_q)
    assert windows[1][0] - i_ua == pytest.approx(21 * 4e-3 * 1.5e-3)
    fitted = model.fit(windows, points, hold)
    assert fitted["err_i1"] == pytest.approx(8 / 9 * 50 / 49 - 1, abs=1e-9)
    assert fitted["err_i2"] == pytest.approx(50 / 49 - 1, abs=1e-9)


def test_fit_never_sees_the_judged_windows():
    windows, points, hold = synthetic_run(conductance=4e-3, errors_q=(0, 0, 0.03, 0))
    fitted = model.fit(windows, points, hold)
    for window in range(4, 8):
        windows[window] = (1.0, 1.0, 0.9, 0.9)
    assert model.fit(windows, points, hold) == fitted


def test_hold_step_that_moves_nothing_fails():
    windows, points, hold = synthetic_run()
    hold[2] = hold[0]
    with pytest.raises(model.ModelError, match="moved"):
        model.fit(windows, points, hold)


def test_rising_current_on_a_falling_output_fails():
    windows, points, hold = synthetic_run(conductance=-4e-3)
    with pytest.raises(model.ModelError, match="conductance"):
        model.fit(windows, points, hold)


# comparison

def test_transistor_states_follow_the_codes():
    windows, _, _ = synthetic_run(conductance=0.0)
    states = model.transistor_states(windows)
    assert states[0] == pytest.approx((10.0, 2.0, 0, 0))
    assert states[1] == pytest.approx((8.4, 5.6, 0, 0))
    assert states[4] == pytest.approx((2.0, 10.0, 1, 0))
    assert states[8] == pytest.approx((10.0, 2.0, 1, 1))
    assert states[12] == pytest.approx((2.0, 10.0, 0, 1))
    assert phase.summary(states)["rms_phase_deg"] == pytest.approx(0.05993, abs=1e-4)


def test_compare_finds_the_worst_state_in_both_orders():
    windows, _, _ = synthetic_run(conductance=0.0)
    transistors = model.transistor_states(windows)
    behaviour = dict(transistors)
    behaviour[1] = (8.4, 5.7, 0, 0)
    behaviour[2] = (5.6, 8.45, 0, 0)
    figures = model.compare(transistors, behaviour)
    shift_1 = phase.phase_error(1, 8.4, 5.7, 0, 0) - phase.phase_error(1, *transistors[1])
    assert figures["state_difference_word"] == 1
    assert figures["state_difference_signed_deg"] == pytest.approx(shift_1)
    assert figures["state_difference_signed_deg"] > 0

    behaviour[1], behaviour[2] = (8.4, 5.65, 0, 0), (5.6, 8.2, 0, 0)
    figures = model.compare(transistors, behaviour)
    assert figures["state_difference_word"] == 2
    assert figures["state_difference_signed_deg"] < 0
    assert figures["state_difference_deg"] == pytest.approx(abs(figures["state_difference_signed_deg"]))


def test_agreement_is_the_magnitude_of_the_rms_difference():
    windows, _, _ = synthetic_run(conductance=0.0)
    transistors = model.transistor_states(windows)
    behaviour = {k: (i * (24 / 25 if k in (0, 7, 8, 15) else 1), q, ni, nq)
                 for k, (i, q, ni, nq) in transistors.items()}
    figures = model.compare(transistors, behaviour)
    assert figures["agreement_deg"] == pytest.approx(
        figures["model_rms_phase_deg"] - figures["transistor_rms_phase_deg"])
    assert figures["agreement_deg"] > 0
    figures = model.compare(behaviour, transistors)
    assert figures["agreement_deg"] > 0


def test_full_scale_error_of_either_channel():
    windows, _, _ = synthetic_run(conductance=0.0)
    transistors = model.transistor_states(windows)
    behaviour = dict(transistors)
    behaviour[3] = (2.0, 10.2, 0, 0)
    assert model.compare(transistors, behaviour)["fullscale_error_pct"] == pytest.approx(2.0)
    behaviour = dict(transistors)
    behaviour[0] = (9.9, 2.0, 0, 0)
    assert model.compare(transistors, behaviour)["fullscale_error_pct"] == pytest.approx(1.0)


# bench data

def write(path, text):
    path.write_text(text)
    return path


WINDOW_COLUMNS = ("window", "i_ua", "q_ua", "v_i", "v_q")


def window_lines(count):
    """Windows 0 to 3 held at 0.65 V, the rest at load voltages."""
    return "".join(f"{w} 10 2 {0.65 if w < 4 else 0.66} {0.65 if w < 4 else 0.78}\n" for w in range(count))


def test_windows_table_is_read(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n" + window_lines(8))
    windows = model.windows_from(model.read_rows(path, WINDOW_COLUMNS))
    assert windows[7] == (10.0, 2.0, 0.66, 0.78)
    assert windows[0] == (10.0, 2.0, 0.65, 0.65)


def test_missing_window_fails(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n" + window_lines(7))
    with pytest.raises(model.ModelError, match="windows \\[7\\]"):
        model.windows_from(model.read_rows(path, WINDOW_COLUMNS))


def test_window_left_at_its_start_value_fails(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n" + window_lines(7) + "7 0 0 -1 -1\n")
    with pytest.raises(model.ModelError, match="never measured"):
        model.windows_from(model.read_rows(path, WINDOW_COLUMNS))


def test_fit_window_off_the_hold_fails(tmp_path):
    lines = window_lines(8).splitlines()
    lines[2] = "2 10 2 0.65 0.70"
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n" + "\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="window 2 .* not held at 0.65 V"):
        model.windows_from(model.read_rows(path, WINDOW_COLUMNS))


def test_garbled_and_missing_tables_fail(tmp_path):
    columns = ("window", "i_ua", "q_ua", "v_i", "v_q")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_rows(tmp_path / "absent.dat", columns)
    path = write(tmp_path / "bad.dat", "window i_ua q_ua v_i v_q\n0 10 two 0.66 0.78\n")
    with pytest.raises(model.ModelError, match="line 2"):
        model.read_rows(path, columns)
    path = write(tmp_path / "short.dat", "window i_ua q_ua v_i v_q\n0 10 2 0.66\n")
    with pytest.raises(model.ModelError, match="4 fields"):
        model.read_rows(path, columns)
    path = write(tmp_path / "header.dat", "window i_ua q_ua v_q v_i\n0 10 2 0.66 0.78\n")
    with pytest.raises(model.ModelError, match="header"):
        model.read_rows(path, columns)
    path = write(tmp_path / "nan.dat", "window i_ua q_ua v_i v_q\n0 10 nan 0.66 0.78\n")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_rows(path, columns)


def test_temperature_point_missing_fails():
    rows = [{"temp_k": 358.15, "i_ua": 12, "q_ua": 12, "v_i": 0.65, "v_q": 0.65},
            {"temp_k": 300.15, "i_ua": 10, "q_ua": 10, "v_i": 0.65, "v_q": 0.65}]
    with pytest.raises(model.ModelError, match="233.15"):
        model.temperatures_from(rows, model.FIT_KELVIN, 0.65)
    rows.append({"temp_k": 233.15, "i_ua": 8, "q_ua": 8, "v_i": 0.65, "v_q": 0.65})
    assert model.temperatures_from(rows, model.FIT_KELVIN, 0.65)[233.15] == (8, 8, 0.65, 0.65)


def test_fit_temperature_off_the_hold_fails():
    rows = [{"temp_k": kelvin, "i_ua": 10, "q_ua": 10, "v_i": 0.65, "v_q": 0.65} for kelvin in model.FIT_KELVIN]
    rows[1]["v_q"] = 0.67
    with pytest.raises(model.ModelError, match="300.15 K .* not held"):
        model.temperatures_from(rows, model.FIT_KELVIN, 0.65)
    # the judged points sit on the loads, at any voltage
    rows = [{"temp_k": kelvin, "i_ua": 10, "q_ua": 10, "v_i": 0.67, "v_q": 0.69} for kelvin in model.JUDGED_KELVIN]
    assert model.temperatures_from(rows, model.JUDGED_KELVIN)[273.15] == (10, 10, 0.67, 0.69)


def hold_rows(kelvin=300.15):
    return [{"hold_v": volts, "temp_k": kelvin, "i_ua": 10, "q_ua": 10, "v_i": volts, "v_q": volts}
            for volts in model.HOLD_V]


def test_hold_steps_at_another_temperature_fail():
    with pytest.raises(model.ModelError, match="233.15"):
        model.hold_from(hold_rows(233.15), 300.15)
    assert model.hold_from(hold_rows(), 300.15)[2] == (10, 10, 0.8, 0.8)


def test_hold_steps_missing_or_not_held_fail():
    rows = hold_rows()
    with pytest.raises(model.ModelError, match="hold steps are"):
        model.hold_from(rows[:2], 300.15)
    rows[0]["v_i"] = 0.47
    with pytest.raises(model.ModelError, match="not held at 0.5 V"):
        model.hold_from(rows, 300.15)


def test_full_scale_at_the_judged_temperatures_in_both_orders():
    transistors = {333.15: (11.0, 11.0), 273.15: (9.0, 9.0)}
    model_points = {333.15: (11.055, 11.0), 273.15: (9.0, 8.91)}
    figures = model.compare_temperatures(transistors, model_points)
    assert figures["fullscale_0_60_error_pct"] == pytest.approx(1.0)
    assert figures["fullscale_0_60_signed_pct"] == pytest.approx(-1.0)
    assert figures["fullscale_0_60_worst_c"] == pytest.approx(0.0)

    model_points = {333.15: (11.0, 10.78), 273.15: (9.09, 9.0)}
    figures = model.compare_temperatures(transistors, model_points)
    assert figures["fullscale_0_60_error_pct"] == pytest.approx(2.0)
    assert figures["fullscale_0_60_signed_pct"] == pytest.approx(-2.0)
    assert figures["fullscale_0_60_worst_c"] == pytest.approx(60.0)


# the model's equations in ngspice

def run_case(tmp_path, case):
    """ngspice on a deck of tests/cases with the compiled model, in tmp_path."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing: run make model"
    deck = tmp_path / case
    shutil.copy(CASES / case, deck)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{model.OSDI}'\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr


def test_one_unit_out_of_i_segment_1_gives_1_20_deg(tmp_path):
    """Known answer of the compiled model: levels 24, 20, 13 and 5 against 25, 21, 14 and 5."""
    run_case(tmp_path, "model_one_unit_out.sp")
    rows = phase.read_table(tmp_path / "levels.dat")
    pairs = {int(row["k"]): (row["i_ua"], row["q_ua"]) for row in rows}
    assert len(pairs) == 4
    assert pairs[0] == pytest.approx((9.6, 2.0), rel=1e-6)
    assert pairs[2] == pytest.approx((5.2, 8.4), rel=1e-6)

    states = {}
    for k in range(16):
        quadrant, step = k >> 2, k & 3
        level = step if quadrant % 2 == 0 else 3 - step
        states[k] = pairs[level] + ((k >> 3) ^ ((k >> 2) & 1), k >> 3)
    assert phase.summary(states)["rms_phase_deg"] == pytest.approx(1.2018, abs=1e-3)


def test_power_down_turns_both_outputs_off(tmp_path):
    """Known answer of the compiled model at full scale: pd high gives no current, pd low 25 units.

    The outputs sit at 0.7 V against a vref of 0.65 V, so each of the 25 units adds
    50 mV / 250 MOhm = 0.2 nA, and pd must turn that term off too.
    """
    run_case(tmp_path, "model_powerdown.sp")
    _, rows = phase.read_rows(tmp_path / "powerdown.dat", ("pd", "i_ua", "q_ua", "vec_i", "vec_q"))
    points = {int(row["pd"]): row for row in rows}
    assert sorted(points) == [0, 1] and len(rows) == 2

    off = points[1]
    assert abs(off["i_ua"]) < 1e-3 and abs(off["q_ua"]) < 1e-3
    assert abs(off["vec_i"]) < 1e-4 and abs(off["vec_q"]) < 1e-4

    on = points[0]
    full_ua = 25 * (0.4 + 0.05 / 250e6 * 1e6)
    assert on["i_ua"] == pytest.approx(full_ua, rel=1e-6)
    assert on["q_ua"] == pytest.approx(full_ua, rel=1e-6)
    # 1 V for 10 uA, I negative
    assert on["vec_i"] == pytest.approx(-full_ua / 10, rel=1e-6)
    assert on["vec_q"] == pytest.approx(full_ua / 10, rel=1e-6)


# power-down table of the model bench

POWERDOWN_COLUMNS = ("i_ua", "q_ua", "v_i", "v_q")


def test_power_down_figure_is_the_larger_current_in_na(tmp_path):
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n1.5e-06 -2.5e-06 1.19 1.19\n")
    assert model.powerdown_from(model.read_rows(path, POWERDOWN_COLUMNS)) == pytest.approx(2.5e-3)
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n0 0 1.19 1.19\n")
    assert model.powerdown_from(model.read_rows(path, POWERDOWN_COLUMNS)) == 0


def test_power_down_table_missing_garbled_or_unmeasured_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_rows(tmp_path / "model_powerdown.dat", POWERDOWN_COLUMNS)
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n0 zero 1.19 1.19\n")
    with pytest.raises(model.ModelError, match="line 2"):
        model.read_rows(path, POWERDOWN_COLUMNS)
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n")
    with pytest.raises(model.ModelError, match="0 points"):
        model.powerdown_from(model.read_rows(path, POWERDOWN_COLUMNS))
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n0 0 1.19 1.19\n0 0 1.19 1.19\n")
    with pytest.raises(model.ModelError, match="2 points"):
        model.powerdown_from(model.read_rows(path, POWERDOWN_COLUMNS))
    # the bench's start values
    path = write(tmp_path / "model_powerdown.dat", "i_ua q_ua v_i v_q\n-1 -1 -1 -1\n")
    with pytest.raises(model.ModelError, match="never measured"):
        model.powerdown_from(model.read_rows(path, POWERDOWN_COLUMNS))


# code table of the model deck

def test_word_codes_follow_the_quadrants():
    assert model.word_code(0) == (0, 3, 0, 0)
    assert model.word_code(1) == (1, 2, 0, 0)
    assert model.word_code(4) == (3, 0, 1, 0)
    assert model.word_code(8) == (0, 3, 1, 1)
    assert model.word_code(12) == (3, 0, 0, 1)
    assert model.word_code(15) == (0, 3, 0, 1)


def test_thermometer_levels():
    units = [sum(n for segment, n in enumerate(SEGMENTS) if model.segment_on(level, segment))
             for level in range(4)]
    assert units == [25, 21, 14, 5]


def test_code_sources_switch_at_the_word_edges():
    lines = {line.split()[0]: line.split()[6:] for line in model.code_sources().splitlines()
             if line.startswith("v")}
    assert lines["vseg_i0"] == []
    assert lines["vneg_q"] == ["8e-06", "{vdd*0}", "8.0002e-06", "{vdd*1}"]
    # I segment 3 is off at levels 1 to 3: words 1 to 6 and 9 to 14
    assert lines["vseg_i3"][0::2] == ["1e-06", "1.0002e-06", "7e-06", "7.0002e-06",
                                       "9e-06", "9.0002e-06", "1.5e-05", "1.50002e-05"]
    assert lines["vseg_q3"][1] == "{vdd*0}" and lines["vseg_q3"][3] == "{vdd*1}"
