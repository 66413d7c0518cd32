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


def channel_current(unit, errors, level, conductance=0.0, volts=0.7, vref=0.7):
    """uA of one channel at a level: the model's own equation, written out for the tests."""
    on = THERMOMETER[level]
    return sum(n * (unit * (1 + error) + conductance * (volts - vref)) * bit
               for n, error, bit in zip(SEGMENTS, errors, on))


def synthetic_run(unit=0.4, errors_i=(0, 0, 0, 0), errors_q=(0, 0, 0, 0), conductance=1e-3,
                  voltages=(0.66, 0.66, 0.68, 0.72, 0.79), slope=1 / 300.15):
    """Windows, temperature points and output step of a circuit that obeys the model exactly."""
    vref = voltages[0]
    levels = {"i": (0, 0, 1, 2, 3), "q": (0, 3, 2, 1, 0)}
    windows = {}
    for window in range(5):
        level_i, level_q = levels["i"][window], levels["q"][window]
        # each output's voltage falls with its current, as behind the diode load
        v_i = voltages[{0: 0, 1: 2, 2: 3, 3: 4}[level_i]]
        v_q = voltages[{0: 0, 1: 2, 2: 3, 3: 4}[level_q]]
        windows[window] = (channel_current(unit, errors_i, level_i, conductance, v_i, vref),
                           channel_current(unit, errors_q, level_q, conductance, v_q, vref), v_i, v_q)
    points = {}
    for kelvin in model.TEMPERATURES_K:
        scale = 1 + slope * (kelvin - 300.15)
        points[kelvin] = (channel_current(unit * scale, errors_i, 0), channel_current(unit * scale, errors_q, 0),
                          vref, vref)
    shift = [windows[0], (channel_current(unit, errors_i, 0, conductance, vref - 0.2, vref),
                          channel_current(unit, errors_q, 0, conductance, vref - 0.2, vref),
                          vref - 0.2, vref - 0.2)]
    return windows, points, shift


# fit, known answers

def test_segments_difference_the_thermometer():
    assert model.segments((25, 21, 14, 5)) == (5, 9, 7, 4)
    assert model.segments((10.0, 8.0, 5.0, 1.0)) == (1.0, 4.0, 3.0, 2.0)
    assert model.segments((12.0, 7.0, 4.0, 1.0)) == (1.0, 3.0, 3.0, 5.0)


def test_one_unit_out_of_i_segment_1_is_found():
    # Errors are taken against the unit of both channels, which is 49/50 of 0.4 uA here.
    windows, points, shift = synthetic_run(errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, shift)
    assert fitted["err_i1"] == pytest.approx(8 / 9 * 50 / 49 - 1, abs=1e-9)
    for name in ("err_i0", "err_i2", "err_i3", "err_q0", "err_q1", "err_q2", "err_q3"):
        assert fitted[name] == pytest.approx(50 / 49 - 1, abs=1e-9), name


def test_unit_is_taken_against_both_channels():
    # One unit out of I segment 1 lowers the common unit by 1/50, which the other segments see
    windows, points, shift = synthetic_run(errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, shift)
    assert fitted["unit_at_corner_ua"] == pytest.approx(0.4 * 49 / 50, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.4e-6 * 49 / 50, rel=1e-9)


def test_segments_of_the_two_channels_are_not_swapped():
    windows, points, shift = synthetic_run(errors_i=(0.02, 0, 0, 0), errors_q=(0, 0, 0, -0.04))
    fitted = model.fit(windows, points, shift)
    # both against the common unit, 0.12% low
    assert fitted["err_i0"] == pytest.approx(1.02 / 0.9988 - 1, abs=1e-9)
    assert fitted["err_i0"] > 0.015
    assert fitted["err_q3"] < -0.035
    assert abs(fitted["err_q0"]) < 0.005
    assert abs(fitted["err_i3"]) < 0.005


def test_slope_and_unit_current_at_27_c():
    windows, points, shift = synthetic_run(unit=0.4, slope=1 / 300.15)
    fitted = model.fit(windows, points, shift)
    assert fitted["slope"] == pytest.approx(1 / 300.15, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.4e-6, rel=1e-9)

    windows, points, shift = synthetic_run(unit=0.8, slope=0.5 / 300.15)
    fitted = model.fit(windows, points, shift)
    assert fitted["slope"] == pytest.approx(0.5 / 300.15, rel=1e-9)
    assert fitted["iunit"] == pytest.approx(0.8e-6, rel=1e-9)


def test_output_resistance_of_one_unit():
    # 4 nS a unit is 250 MOhm
    windows, points, shift = synthetic_run(conductance=4e-3, errors_i=(0, -1 / 9, 0, 0))
    fitted = model.fit(windows, points, shift)
    assert fitted["rout"] == pytest.approx(250e6, rel=1e-6)
    assert fitted["vref"] == pytest.approx(0.66)
    # the level currents are corrected to vref before the segments are taken
    assert fitted["err_i1"] == pytest.approx(8 / 9 * 50 / 49 - 1, abs=1e-9)
    assert fitted["err_q2"] == pytest.approx(50 / 49 - 1, abs=1e-9)


def test_output_step_that_moves_nothing_fails():
    windows, points, shift = synthetic_run()
    shift[1] = shift[0]
    with pytest.raises(model.ModelError, match="moved"):
        model.fit(windows, points, shift)


def test_rising_current_on_a_falling_output_fails():
    windows, points, shift = synthetic_run(conductance=-4e-3)
    with pytest.raises(model.ModelError, match="conductance"):
        model.fit(windows, points, shift)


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
    windows, _, _ = synthetic_run()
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
    windows, _, _ = synthetic_run()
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
    windows, _, _ = synthetic_run()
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


def test_windows_table_is_read(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n"
                 + "".join(f"{w} 10 2 0.66 0.78\n" for w in range(5)))
    rows = model.read_rows(path, ("window", "i_ua", "q_ua", "v_i", "v_q"))
    assert model.windows_from(rows)[4] == (10.0, 2.0, 0.66, 0.78)


def test_missing_window_fails(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n"
                 + "".join(f"{w} 10 2 0.66 0.78\n" for w in range(4)))
    with pytest.raises(model.ModelError, match="windows \\[4\\]"):
        model.windows_from(model.read_rows(path, ("window", "i_ua", "q_ua", "v_i", "v_q")))


def test_window_left_at_its_start_value_fails(tmp_path):
    path = write(tmp_path / "windows.dat", "window i_ua q_ua v_i v_q\n"
                 + "".join(f"{w} 10 2 0.66 0.78\n" for w in range(4)) + "4 0 0 -1 -1\n")
    with pytest.raises(model.ModelError, match="never measured"):
        model.windows_from(model.read_rows(path, ("window", "i_ua", "q_ua", "v_i", "v_q")))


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
    with pytest.raises(model.ModelError, match="233.15"):
        model.temperatures_from([{"temp_k": 358.15, "i_ua": 12, "q_ua": 12, "v_i": 0.6, "v_q": 0.6},
                                 {"temp_k": 300.15, "i_ua": 10, "q_ua": 10, "v_i": 0.6, "v_q": 0.6}])


def test_output_step_at_another_temperature_fails():
    rows = [{"shift_v": 0.0, "temp_k": 300.15, "i_ua": 10, "q_ua": 10, "v_i": 0.66, "v_q": 0.66},
            {"shift_v": 0.2, "temp_k": 233.15, "i_ua": 10, "q_ua": 10, "v_i": 0.46, "v_q": 0.46}]
    with pytest.raises(model.ModelError, match="233.15"):
        model.shift_from(rows, 300.15)
    rows[1]["temp_k"] = 300.15
    assert model.shift_from(rows, 300.15)[1] == (10, 10, 0.46, 0.46)


# the model's equations in ngspice

def test_one_unit_out_of_i_segment_1_gives_1_20_deg(tmp_path):
    """Known answer of the compiled model: levels 24, 20, 13 and 5 against 25, 21, 14 and 5."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert model.OSDI.is_file(), f"{model.OSDI} is missing: run make model"
    deck = tmp_path / "one_unit_out.sp"
    shutil.copy(CASES / "model_one_unit_out.sp", deck)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{model.OSDI}'\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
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
