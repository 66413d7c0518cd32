import importlib
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nenbias import phase

# "yield" is a keyword, so the module cannot be imported by name
driver = importlib.import_module("nenbias.yield")

CASES = Path(__file__).parent / "cases"
SAMPLES = CASES / "yield_mismatch"
PARAMETERS = CASES / "yield_parameters.json"
HEADER = CASES / "yield_header.spice"
UNITS = (25, 21, 14, 5)

# The ten case samples have a unit of 0.38 uA (odd) or 0.42 uA (even), and I segment 1 off by
# +2% (samples 1 to 5) or -1% (6 to 10), with Q segment 1 off by as much the other way.
WORST_PLUS = 0.625457
WORST_MINUS = 0.342981


def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def ideal_parameters(**changes):
    parameters = driver.read_parameters(PARAMETERS)
    parameters.update(dict.fromkeys(driver.ERRORS, 0.0), rout=driver.IDEAL_ROUT)
    parameters.update(changes)
    return parameters


def pairs_at(offsets_deg, magnitude=10.0):
    """Level pairs whose first-quadrant words sit the given number of degrees off."""
    pairs = {}
    for level in range(4):
        angle = math.radians(phase.ideal_phase(level) + offsets_deg.get(level, 0.0))
        pairs[level] = (magnitude * math.cos(angle), magnitude * math.sin(angle))
    return pairs


def copy_samples(tmp_path):
    run = tmp_path / "mismatch"
    shutil.copytree(SAMPLES, run)
    return run


# segments and samples

def test_sample_figures_known_answer():
    # I segment 1 of 9 units 2% high, Q segment 1 2% low, unit 0.38 uA
    unit, error = 0.38, 0.02
    levels_i = [unit * (count + (9 * error if count > 5 else 0)) for count in UNITS]
    levels_q = [unit * (count - (9 * error if count > 5 else 0)) for count in UNITS]
    pairs = {k: (levels_i[k], levels_q[3 - k]) for k in range(4)}
    figures = driver.sample_figures(pairs)
    assert figures["unit_ua"] == pytest.approx(0.38, abs=1e-12)
    assert figures["errors"]["err_i1"] == pytest.approx(0.02, abs=1e-12)
    assert figures["errors"]["err_q1"] == pytest.approx(-0.02, abs=1e-12)
    for name in ("err_i0", "err_i2", "err_i3", "err_q0", "err_q2", "err_q3"):
        assert figures["errors"][name] == pytest.approx(0.0, abs=1e-12)
    assert figures["fullscale_i_ua"] == pytest.approx(0.38 * 25.18, abs=1e-12)
    assert figures["fullscale_q_ua"] == pytest.approx(0.38 * 24.82, abs=1e-12)


def test_sample_error_lands_on_its_own_segment():
    # one unit more in I segment 3, the last one a full-scale word adds
    pairs = {k: (0.4 * UNITS[k], 0.4 * UNITS[3 - k]) for k in range(4)}
    pairs[0] = (0.4 * 26, pairs[0][1])
    errors = driver.sample_figures(pairs)["errors"]
    unit = 0.4 * 51 / 50
    assert errors["err_i3"] == pytest.approx(0.4 * 5 / (4 * unit) - 1, abs=1e-12)
    assert errors["err_i0"] == pytest.approx(0.4 * 5 / (5 * unit) - 1, abs=1e-12)
    assert errors["err_i3"] > 0.2 > errors["err_i0"]


def test_spreads_known_answer():
    samples = driver.read_mismatch(SAMPLES)
    assert len(samples) == 10
    sigma = driver.spreads(driver.covariance(samples))
    # 0.02 uA about 0.40 uA, and 0.015 about the mean error, each with n - 1
    assert sigma["iunit"] == pytest.approx(0.02 * math.sqrt(10 / 9) / 0.40, rel=1e-6)
    assert sigma["err_i1"] == pytest.approx(0.015 * math.sqrt(10 / 9), rel=1e-4)
    assert sigma["err_q1"] == pytest.approx(0.015 * math.sqrt(10 / 9), rel=1e-4)
    for name in ("err_i0", "err_i2", "err_i3", "err_q0", "err_q2", "err_q3"):
        assert sigma[name] < 1e-6


def test_three_sigma_known_answer():
    assert driver.three_sigma([1, 2, 3, 4, 5]) == pytest.approx(3 + 3 * math.sqrt(2.5), abs=1e-12)
    worst = [sample["worst_phase_deg"] for sample in driver.read_mismatch(SAMPLES)]
    assert worst[:5] == [WORST_PLUS] * 5 and worst[5:] == [WORST_MINUS] * 5
    expected = (WORST_PLUS + WORST_MINUS) / 2 + 3 * (WORST_PLUS - WORST_MINUS) / 2 * math.sqrt(10 / 9)
    assert driver.three_sigma(worst) == pytest.approx(expected, abs=1e-9)
    assert driver.three_sigma(worst) == pytest.approx(0.930853, abs=1e-5)


# draws

def test_covariance_known_answer():
    samples = driver.read_mismatch(SAMPLES)
    matrix = driver.covariance(samples)
    names = ("iunit",) + driver.ERRORS
    i1, q1 = names.index("err_i1"), names.index("err_q1")
    variance = 0.015 ** 2 * 10 / 9
    assert matrix[i1, i1] == pytest.approx(variance, rel=1e-4)
    assert matrix[q1, q1] == pytest.approx(variance, rel=1e-4)
    # Q segment 1 moves against I segment 1 in every sample
    assert matrix[i1, q1] == pytest.approx(-variance, rel=1e-4)
    assert matrix[0, 0] == pytest.approx((0.02 / 0.40) ** 2 * 10 / 9, rel=1e-3)


def test_draws_follow_the_covariance():
    nominal = driver.read_parameters(PARAMETERS)
    sigma = np.array([0.05] + [0.001 * (n + 1) for n in range(len(driver.ERRORS))])
    matrix = np.diag(sigma ** 2)
    # err_i2 and err_q2 correlated at -0.8, unit and err_i0 at +0.5
    names = ("iunit",) + driver.ERRORS
    for first, second, rho in (("err_i2", "err_q2", -0.8), ("iunit", "err_i0", 0.5)):
        a, b = names.index(first), names.index(second)
        matrix[a, b] = matrix[b, a] = rho * sigma[a] * sigma[b]
    sets = driver.draw(nominal, matrix, 4000, seed=7)
    columns = [np.array([parameters["iunit"] for parameters in sets]) / nominal["iunit"] - 1]
    columns += [np.array([parameters[name] for parameters in sets]) - nominal[name] for name in driver.ERRORS]
    for n, column in enumerate(columns):
        assert column.std(ddof=1) == pytest.approx(sigma[n], rel=0.05), names[n]
        assert abs(column.mean()) < 0.1 * sigma[n], names[n]
    correlation = np.corrcoef(np.vstack(columns))
    assert correlation[names.index("err_i2"), names.index("err_q2")] == pytest.approx(-0.8, abs=0.03)
    assert correlation[0, names.index("err_i0")] == pytest.approx(0.5, abs=0.03)
    assert abs(correlation[names.index("err_i1"), names.index("err_q1")]) < 0.05
    for name in ("slope", "rout", "vref"):
        assert all(parameters[name] == nominal[name] for parameters in sets)


def test_draws_keep_the_samples_constraint():
    # In every case sample Q segment 1 is off by as much as I segment 1 the other way.
    nominal = driver.read_parameters(PARAMETERS)
    sets = driver.draw(nominal, driver.covariance(driver.read_mismatch(SAMPLES)), 500, seed=11)
    sums = np.array([parameters["err_i1"] + parameters["err_q1"] for parameters in sets])
    spread = np.array([parameters["err_i1"] for parameters in sets]).std(ddof=1)
    assert spread > 0.01
    assert np.allclose(sums, nominal["err_i1"] + nominal["err_q1"], atol=1e-9)


def test_draws_repeat_with_their_seed():
    nominal = driver.read_parameters(PARAMETERS)
    matrix = np.eye(1 + len(driver.ERRORS)) * 1e-4
    assert driver.draw(nominal, matrix, 5, seed=3) == driver.draw(nominal, matrix, 5, seed=3)
    assert driver.draw(nominal, matrix, 5, seed=3) != driver.draw(nominal, matrix, 5, seed=4)


def test_covariance_of_the_wrong_size_fails():
    nominal = driver.read_parameters(PARAMETERS)
    with pytest.raises(driver.YieldError, match="square"):
        driver.draw(nominal, np.eye(8) * 1e-4, 5, seed=3)


# words and worst cases

def test_level_pairs_give_sixteen_words():
    pairs = {level: (0.4 * UNITS[level], 0.4 * UNITS[3 - level]) for level in range(4)}
    figures = phase.summary(driver.states_from_levels(pairs))
    assert figures["rms_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert figures["worst_phase_deg"] == pytest.approx(0.05993, abs=1e-4)


def test_pair_error_reaches_its_four_words():
    figures = phase.summary(driver.states_from_levels(pairs_at({1: 2.0})))
    for k in (1, 6, 9, 14):
        assert abs(figures["errors"][k]) == pytest.approx(2.0, abs=1e-9)
    assert figures["rms_phase_deg"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.0, 3.0), (3.0, 1.0), (-3.0, 1.0), (1.0, -3.0)])
def test_draw_worst_in_either_order(first, last):
    figures = driver.draw_figures(pairs_at({1: first, 2: last}))
    assert figures["worst_phase_deg"] == pytest.approx(3.0, abs=1e-9)
    assert figures["worst_word"] in ((1, 6, 9, 14) if abs(first) > abs(last) else (2, 5, 10, 13))


def tracking_rows(deviation):
    """A sweep whose full scale follows T/300 but for deviation(temp_c, channel)."""
    rows = []
    for temp_c in range(-40, 86):
        scale = (temp_c + 273.15) / 300.15
        rows.append((float(temp_c), 10.0 * scale * (1 + deviation(temp_c, "i")),
                     10.0 * scale * (1 + deviation(temp_c, "q"))))
    return rows


def test_tracking_of_exact_ptat_is_zero():
    assert driver.tracking(tracking_rows(lambda temp_c, channel: 0.0))["tracking_pct"] < 1e-12


@pytest.mark.parametrize("cold, hot", [(0.01, -0.03), (-0.03, 0.01), (0.03, 0.01), (0.01, 0.03)])
def test_tracking_worst_in_either_order(cold, hot):
    def deviation(temp_c, channel):
        return cold if temp_c == -40 else hot if temp_c == 85 else 0.0

    figures = driver.tracking(tracking_rows(deviation))
    assert figures["tracking_i_pct"] == pytest.approx(3.0, abs=1e-9)
    assert figures["tracking_worst_temp_c"] == (-40 if abs(cold) > abs(hot) else 85)


@pytest.mark.parametrize("error_i, error_q", [(0.02, 0.005), (0.005, -0.02)])
def test_tracking_worst_channel_in_either_order(error_i, error_q):
    def deviation(temp_c, channel):
        return (error_i if channel == "i" else error_q) if temp_c == 60 else 0.0

    figures = driver.tracking(tracking_rows(deviation))
    assert figures["tracking_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["tracking_i_pct"] == pytest.approx(100 * abs(error_i), abs=1e-9)
    assert figures["tracking_q_pct"] == pytest.approx(100 * abs(error_q), abs=1e-9)


def test_tracking_without_27_c_fails():
    rows = [row for row in tracking_rows(lambda temp_c, channel: 0.0) if row[0] != 27.0]
    with pytest.raises(driver.YieldError, match="27"):
        driver.tracking(rows)


# bad input must fail

def test_missing_mismatch_table_fails(tmp_path):
    run = copy_samples(tmp_path)
    (run / "typical_sample_3" / "mismatch.dat").unlink()
    with pytest.raises(driver.YieldError, match="missing"):
        driver.read_mismatch(run)


@pytest.mark.parametrize("text, match", [
    ("worst_phase_deg = 0.62x457\n", "no number"),
    ("worst_phase_deg = nan\n", "finite"),
    ("rms_phase_deg = 0.408961\n", "0 worst_phase_deg"),
    ("worst_phase_deg = 0.625457\nworst_phase_deg = 0.625457\n", "2 worst_phase_deg"),
    ("worst_phase_deg = 0.312\n", "post.log gives"),
])
def test_bad_post_log_fails(text, match, tmp_path):
    run = copy_samples(tmp_path)
    (run / "typical_sample_2" / "post.log").write_text(text)
    with pytest.raises(driver.YieldError, match=match):
        driver.read_mismatch(run)


def test_garbled_mismatch_table_fails(tmp_path):
    run = copy_samples(tmp_path)
    table = run / "typical_sample_7" / "mismatch.dat"
    table.write_text(table.read_text().replace("8.0484", "8.04.84").replace("7.9458", "7.94.58"))
    with pytest.raises(driver.YieldError):
        driver.read_mismatch(run)


def test_short_mismatch_table_fails(tmp_path):
    run = copy_samples(tmp_path)
    table = run / "typical_sample_5" / "mismatch.dat"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(driver.YieldError, match="not 0 to 3"):
        driver.read_mismatch(run)


def test_too_few_samples_fail(tmp_path):
    run = copy_samples(tmp_path)
    shutil.rmtree(run / "typical_sample_10")
    with pytest.raises(driver.YieldError, match="fewer than 10"):
        driver.read_mismatch(run)


def test_missing_sample_in_between_fails(tmp_path):
    run = copy_samples(tmp_path)
    shutil.copytree(run / "typical_sample_1", run / "typical_sample_11")
    shutil.rmtree(run / "typical_sample_4")
    with pytest.raises(driver.YieldError, match=r"\[4\]"):
        driver.read_mismatch(run)


def test_missing_parameter_fails(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    del data["err_q2"]
    (tmp_path / "model_parameters.json").write_text(json.dumps(data))
    with pytest.raises(driver.YieldError, match="err_q2"):
        driver.read_parameters(tmp_path / "model_parameters.json")


def test_truncated_parameters_fail(tmp_path):
    (tmp_path / "model_parameters.json").write_text(PARAMETERS.read_text()[:120])
    with pytest.raises(driver.YieldError):
        driver.read_parameters(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("value", ["4e-7", None, float("nan"), -4e-7])
def test_parameter_that_is_no_number_fails(value, tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["iunit"] = value
    (tmp_path / "model_parameters.json").write_text(json.dumps(data))
    with pytest.raises(driver.YieldError, match="iunit"):
        driver.read_parameters(tmp_path / "model_parameters.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(driver.YieldError, match="missing"):
        driver.read_parameters(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("text, match", [
    ("vdd i(vmeas_i0)\n1.2 2e-06\n", "no vector"),
    ("vdd i(vmeas_i0) i(vmeas_q0)\n1.2 2e-06 1.0x-05\n", "no number"),
    ("vdd i(vmeas_i0) i(vmeas_q0)\n", "0 rows"),
    ("vdd i(vmeas_i0) i(vmeas_q0)\n1.2 2e-06\n", "fields"),
])
def test_bad_simulator_table_fails(text, match, tmp_path):
    (tmp_path / "levels.dat").write_text(text)
    with pytest.raises(driver.YieldError, match=match):
        driver.read_vectors(tmp_path / "levels.dat", ["i(vmeas_i0)", "i(vmeas_q0)"], 1)


def test_missing_run_fails_on_the_command_line(tmp_path, capsys):
    assert driver.main([str(tmp_path / "model"), str(SAMPLES), str(tmp_path / "out")]) == 1
    assert "yield:" in capsys.readouterr().err


# through the model in ngspice; these fail when the model or ngspice is missing

def test_model_known_answer_one_unit_left_out(tmp_path):
    # I at 24, 20, 13 and 5 units against Q at 25, 21, 14 and 5, in the second set only
    sets = [ideal_parameters(), ideal_parameters(err_i1=-1 / 9)]
    results = driver.simulate(sets, tmp_path, HEADER, "known")
    ideal, short = (driver.draw_figures(result[0]) for result in results)
    assert ideal["rms_phase_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert short["rms_phase_deg"] == pytest.approx(1.2018, abs=1e-3)
    assert short["fullscale_i_ua"] == pytest.approx(ideal["fullscale_i_ua"] * 24 / 25, rel=1e-6)


def test_model_sweep_known_answer(tmp_path):
    # the unit at half the PTAT slope: 266.65 / 233.15 - 1 at -40 C
    rows = driver.sweep(ideal_parameters(slope=0.5 / 300.15), tmp_path, HEADER)
    figures = driver.tracking(rows)
    assert figures["tracking_pct"] == pytest.approx(14.3684, abs=1e-3)
    assert figures["tracking_worst_temp_c"] == -40
    assert len(rows) == 126


def test_disagreement_fails_after_the_figures(tmp_path, capsys):
    # I segment 1 20% high puts word 1 about 2 degrees off, beyond twice the case samples' figure
    data = json.loads(PARAMETERS.read_text())
    data["err_i1"] = 0.2
    model_run = tmp_path / "model"
    model_run.mkdir()
    (model_run / "model_parameters.json").write_text(json.dumps(data))
    out = tmp_path / "out"
    status = driver.main([str(model_run), str(SAMPLES), str(out), "--draws", "20", "--header", str(HEADER)])
    captured = capsys.readouterr()
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in captured.out.splitlines() if " = " in line)}
    assert status == 1
    assert "outside" in captured.err
    assert printed["transistor_3sigma_deg"] == pytest.approx(0.930853, abs=1e-5)
    assert printed["model_to_transistor_ratio"] > 2
    assert printed["agree"] == 0
    assert len((out / "draws.csv").read_text().splitlines()) == 21
    assert len((out / "tracking.csv").read_text().splitlines()) == 127


def test_split_known_answers(tmp_path, capsys):
    data = json.loads(PARAMETERS.read_text())
    data.update(dict.fromkeys(driver.ERRORS, 0.0), err_i1=-1 / 9)
    model_run = tmp_path / "model"
    model_run.mkdir()
    (model_run / "model_parameters.json").write_text(json.dumps(data))
    status = driver.main(["split", str(model_run), str(SAMPLES), str(tmp_path / "out"),
                          "--draws", "20", "--header", str(HEADER)])
    assert status == 0
    printed = printed_figures(capsys)
    assert printed["split_quantisation_rms_deg"] == pytest.approx(0.05993, abs=1e-4)
    assert printed["split_nominal_errors_rms_deg"] == pytest.approx(1.2018, abs=1e-3)
    assert printed["split_rout_rms_deg"] < 0.2
    assert printed["split_temperature_cold_deg"] < 0.01
