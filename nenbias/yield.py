"""Phase-error yield of the Verilog-A model over mismatch draws, and its fine temperature sweep."""

import argparse
import csv
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nenbias import model, phase, spice

ROOT = model.ROOT
VGA_LOAD = ROOT / "benches" / "vga_load.spice"

SEGMENT_UNITS = model.SEGMENT_UNITS
LEVEL_UNITS = model.LEVEL_UNITS
ERRORS = tuple(f"err_{channel}{segment}" for channel in "iq" for segment in range(4))
PARAMETERS = ("iunit", "slope", "rout", "vref") + ERRORS

MIN_SAMPLES = 10
SPEC_LIMIT_DEG = 2.0
STRETCH_LIMIT_DEG = 1.0

# The mean + 3 sigma of 30 samples has a standard error of about 8% (normal approximation),
# so a model within 15% of the transistors agrees to about two standard errors.
AGREEMENT = 0.15

IDEAL_ROUT = 1e15
DRAWS_PER_DECK = 100
PROCESSES = 2
SWEEP_C = (-40, 85, 1)
TREF_C = 27.0
SPLIT_TEMPERATURES_C = (27.0, -40.0, 85.0)

# a recomputed worst state may differ from post.log only by its rounding
POST_TOLERANCE_DEG = 1e-3


class YieldError(ValueError):
    """Raised on missing or garbled run data, or on a simulation that failed."""


# inputs

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise YieldError(f"{path}: {error}") from None
    missing = [name for name in PARAMETERS if name not in data]
    if missing:
        raise YieldError(f"{path} has no {', '.join(missing)}")
    parameters = {}
    for name in PARAMETERS:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise YieldError(f"{path}: {name} is {value!r}, not a finite number")
        parameters[name] = float(value)
    for name in ("iunit", "rout"):
        if parameters[name] <= 0:
            raise YieldError(f"{path}: {name} is {parameters[name]}, not positive")
    return parameters


def sample_figures(pairs):
    """Unit current and segment ratio errors of one sample from its four level pairs.

    Pair k holds I at level k and Q at level 3 - k.
    """
    levels_i = [pairs[k][0] for k in range(4)]
    levels_q = [pairs[3 - k][1] for k in range(4)]
    unit = (levels_i[0] + levels_q[0]) / (2 * model.CHANNEL_UNITS)
    errors = {}
    for channel, levels in (("i", levels_i), ("q", levels_q)):
        for segment, (current, units) in enumerate(zip(model.segments(levels), SEGMENT_UNITS)):
            errors[f"err_{channel}{segment}"] = current / (units * unit) - 1.0
    return {"unit_ua": unit, "errors": errors, "fullscale_i_ua": levels_i[0], "fullscale_q_ua": levels_q[0]}


def read_worst(path):
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    found = re.findall(r"^worst_phase_deg = (.*)$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise YieldError(f"{path} holds {len(found)} worst_phase_deg lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise YieldError(f"{path}: worst_phase_deg = {found[0]!r} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise YieldError(f"{path}: worst_phase_deg = {value} is not a finite magnitude")
    return value


def read_sample(folder):
    """One mismatch sample: its figures, with the worst state of its post.log."""
    folder = Path(folder)
    try:
        rows = phase.read_table(folder / "mismatch.dat")
    except phase.MeasurementError as error:
        raise YieldError(str(error)) from None
    pairs = {}
    for row in rows:
        k = row["k"]
        if k not in (0, 1, 2, 3) or int(k) in pairs:
            raise YieldError(f"{folder / 'mismatch.dat'}: level pair {k} is unexpected or repeated")
        if row["neg_i"] != 0 or row["neg_q"] != 0:
            raise YieldError(f"{folder / 'mismatch.dat'}: level pair {int(k)} has a sign bit set")
        pairs[int(k)] = (row["i_ua"], row["q_ua"])
    if sorted(pairs) != [0, 1, 2, 3]:
        raise YieldError(f"{folder / 'mismatch.dat'} holds level pairs {sorted(pairs)}, not 0 to 3")

    states = {k: (i_ua, q_ua, 0, 0) for k, (i_ua, q_ua) in pairs.items()}
    try:
        recomputed = phase.summary(states, words=range(4))["worst_phase_deg"]
    except phase.MeasurementError as error:
        raise YieldError(f"{folder / 'mismatch.dat'}: {error}") from None
    worst = read_worst(folder / "post.log")
    if abs(recomputed - worst) > POST_TOLERANCE_DEG:
        raise YieldError(f"{folder}: post.log gives {worst} deg, mismatch.dat {recomputed:.6g} deg")

    figures = sample_figures(pairs)
    figures["worst_phase_deg"] = worst
    return figures


def read_mismatch(run, corner="typical"):
    """Every sample of a mismatch run at one corner, numbered 1 to N without a gap."""
    run = Path(run)
    if not run.is_dir():
        raise YieldError(f"{run} is missing")
    numbers = []
    for folder in run.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            numbers.append(int(match.group(1)))
    numbers.sort()
    if len(numbers) < MIN_SAMPLES:
        raise YieldError(f"{run} holds {len(numbers)} {corner} samples, fewer than {MIN_SAMPLES}")
    if numbers != list(range(1, len(numbers) + 1)):
        gaps = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise YieldError(f"{run} has no {corner} samples {gaps}")
    return [read_sample(run / f"{corner}_sample_{number}") for number in numbers]


# statistics

def three_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean() + 3.0 * values.std(ddof=1))


def covariance(samples):
    """Covariance of the relative unit current and the eight segment errors over the samples.

    The errors of one sample are taken against its own unit, so their unit-weighted sum is zero
    and the matrix is singular; the draws keep that constraint.
    """
    units = np.array([sample["unit_ua"] for sample in samples])
    columns = [units / units.mean() - 1.0]
    columns += [np.array([sample["errors"][name] for sample in samples]) for name in ERRORS]
    return np.cov(np.vstack(columns), ddof=1)


def spreads(matrix):
    """Relative sigma of the unit current and the sigma of each segment error, from covariance()."""
    return {name: float(np.sqrt(matrix[n, n])) for n, name in enumerate(("iunit",) + ERRORS)}


def draw(nominal, spread, count, seed):
    """Parameter sets around the nominal ones, drawn jointly with the samples' covariance.

    spread is the covariance of covariance(), in the order unit, then ERRORS. The unit current is
    drawn once for both channels, because one vbn feeds both arrays.
    """
    spread = np.asarray(spread, dtype=float)
    if spread.shape != (1 + len(ERRORS), 1 + len(ERRORS)):
        raise YieldError(f"the covariance is {spread.shape}, not {1 + len(ERRORS)} square")
    generator = np.random.default_rng(seed)
    values = generator.multivariate_normal(np.zeros(len(spread)), spread, size=count, method="eigh")
    sets = []
    for row in values:
        parameters = dict(nominal)
        parameters["iunit"] = nominal["iunit"] * (1.0 + row[0])
        for column, name in enumerate(ERRORS, start=1):
            parameters[name] = nominal[name] + row[column]
        sets.append(parameters)
    return sets


def states_from_levels(pairs):
    """The 16 phase words from the four level pairs, pair L holding I at level L and Q at 3 - L."""
    states = {}
    for k in range(16):
        quadrant, step = k >> 2, k & 3
        level_i = step if quadrant % 2 == 0 else 3 - step
        i_ua, q_ua = pairs[level_i]
        states[k] = (i_ua, q_ua, (k >> 3) ^ ((k >> 2) & 1), k >> 3)
    return states


def tracking(rows):
    """Full scale against T/300 over a sweep of (temp_c, i_ua, q_ua) rows, in percent."""
    reference = [row for row in rows if abs(row[0] - TREF_C) < 1e-6]
    if len(reference) != 1:
        raise YieldError(f"the sweep holds {len(reference)} points at {TREF_C} C, not one")
    _, reference_i, reference_q = reference[0]
    table = []
    for temp_c, i_ua, q_ua in rows:
        scale = (temp_c + 273.15) / model.TREF_K
        table.append((temp_c, i_ua, q_ua, 100.0 * (i_ua / (reference_i * scale) - 1.0),
                      100.0 * (q_ua / (reference_q * scale) - 1.0)))
    worst_i = max(table, key=lambda row: abs(row[3]))
    worst_q = max(table, key=lambda row: abs(row[4]))
    worst = worst_i if abs(worst_i[3]) >= abs(worst_q[4]) else worst_q
    return {
        "table": table,
        "tracking_i_pct": abs(worst_i[3]),
        "tracking_q_pct": abs(worst_q[4]),
        "tracking_pct": max(abs(worst_i[3]), abs(worst_q[4])),
        "tracking_worst_temp_c": worst[0],
    }


# simulation

def parameter_card(name, parameters):
    values = [f"{key}={parameters[key]:.12g}" for key in PARAMETERS]
    return [f".model {name} nenbias_model " + " ".join(values[:4]),
            "+ " + " ".join(values[4:8]),
            "+ " + " ".join(values[8:])]


def circuit(title, header, parameter_sets):
    """A deck's netlist: one model instance and two VGA loads for every parameter set.

    The codes are shared, and are 0 or 1 so that the control section can alter them without
    knowing the supply. Every code starts at 1, both channels at full scale. pd is tied low.
    """
    lines = [f"* {title}", f".include {header}", f".include {VGA_LOAD}", "",
             "* supplies",
             "vsupply vdd 0 {vdd}",
             "vload vload 0 {vdd}",
             "vcopy vcopy 0 {vdd}",
             "vcopy_drain vcopy_drain 0 {vdd/2}", "",
             "* segment codes"]
    for channel in "iq":
        for segment in range(4):
            lines.append(f"vcode_{channel}{segment} code_{channel}{segment} 0 1")
            lines.append(f"ecode_{channel}{segment} seg_{channel}{segment} 0 code_{channel}{segment} 0 {{vdd}}")
    lines.append("vsign sign 0 0")

    for n, parameters in enumerate(parameter_sets):
        lines += ["", f"* set {n}"]
        lines += parameter_card(f"set{n}", parameters)
        lines += [f"nset{n} vdd 0 iout_i{n} iout_q{n} seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3",
                  f"+ sign sign 0 vec_i{n} vec_q{n} set{n}",
                  f"vmeas_i{n} load_i{n} iout_i{n} 0",
                  f"vmeas_q{n} load_q{n} iout_q{n} 0",
                  f"xload_i{n} load_i{n} vload vcopy vcopy_drain vga_load",
                  f"xload_q{n} load_q{n} vload vcopy vcopy_drain vga_load"]
    return lines


def currents(count):
    return " ".join(f"i(vmeas_i{n}) i(vmeas_q{n})" for n in range(count))


def level_file(name, temperature_index, level):
    return f"{name}_t{temperature_index}_level{level}.dat"


def level_deck(name, header, parameter_sets, temperatures):
    """The four level pairs of every set by operating point, at each temperature.

    A temperature of None keeps the header's own.
    """
    lines = circuit(f"nenbias model: level pairs of {len(parameter_sets)} parameter sets", header, parameter_sets)
    lines += ["", ".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    for index, temp_c in enumerate(temperatures):
        if temp_c is not None:
            lines.append(f"option temp={temp_c:g}")
        for level in range(4):
            lines.append(f"* I at level {level}, Q at level {3 - level}")
            for segment in range(4):
                lines.append(f"alter vcode_i{segment} dc = {int(segment <= 3 - level)}")
                lines.append(f"alter vcode_q{segment} dc = {int(segment <= level)}")
            # Without the old vectors, a failed operating point cannot hand on its predecessor's.
            lines += ["destroy all", "op", f"wrdata {level_file(name, index, level)} {currents(len(parameter_sets))}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(name, header, parameters):
    lines = circuit("nenbias model: full scale on both channels over temperature", header, [parameters])
    first, last, step = SWEEP_C
    lines += ["", ".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {first} {last} {step}", f"wrdata {name}.dat {currents(1)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        spice.ngspice(folder, name)
    except RuntimeError as error:
        raise YieldError(str(error)) from None


def read_vectors(path, names, rows):
    """Columns of a wrdata table with a single scale, as name -> list of values."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise YieldError(f"{path} is empty")
    header = lines[0]
    absent = [name for name in names if name not in header]
    if absent:
        raise YieldError(f"{path} has no vector {', '.join(absent[:4])}")
    if len(lines) - 1 != rows:
        raise YieldError(f"{path} holds {len(lines) - 1} rows, not {rows}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise YieldError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise YieldError(f"{path} line {number}: {field!r} is no number") from None
            if not math.isfinite(value):
                raise YieldError(f"{path} line {number} holds a value that is not finite")
            columns[name].append(value)
    return columns


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        raise YieldError("PDK_ROOT is not set")
    try:
        spice.prepare(folder, model.OSDI)
    except (RuntimeError, OSError) as error:
        raise YieldError(str(error)) from None


def simulate(parameter_sets, folder, header, name, temperatures=(None,)):
    """Level pairs of every parameter set, as one dict of level -> (I uA, Q uA) a temperature."""
    folder = Path(folder)
    header = Path(header).resolve()
    if not header.is_file():
        raise YieldError(f"{header} is missing")
    prepare(folder)
    chunks = [parameter_sets[start:start + DRAWS_PER_DECK] for start in range(0, len(parameter_sets), DRAWS_PER_DECK)]
    names = [f"{name}_{index:02d}" for index in range(len(chunks))]
    for deck in names:
        for index in range(len(temperatures)):
            for level in range(4):
                (folder / level_file(deck, index, level)).unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(run_ngspice, folder, deck, level_deck(deck, header, chunk, temperatures))
                for deck, chunk in zip(names, chunks)]
        for job in jobs:
            job.result()

    results = []
    for deck, chunk in zip(names, chunks):
        wanted = currents(len(chunk)).split()
        tables = {(index, level): read_vectors(folder / level_file(deck, index, level), wanted, 1)
                  for index in range(len(temperatures)) for level in range(4)}
        for n in range(len(chunk)):
            per_temperature = []
            for index in range(len(temperatures)):
                pairs = {}
                for level in range(4):
                    table = tables[(index, level)]
                    pairs[level] = (table[f"i(vmeas_i{n})"][0] * 1e6, table[f"i(vmeas_q{n})"][0] * 1e6)
                per_temperature.append(pairs)
            results.append(per_temperature)
    return results


def sweep(parameters, folder, header, name="tracking"):
    """(temp_c, I uA, Q uA) rows of the full-scale sweep."""
    folder = Path(folder)
    header = Path(header).resolve()
    if not header.is_file():
        raise YieldError(f"{header} is missing")
    prepare(folder)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    run_ngspice(folder, name, sweep_deck(name, header, parameters))
    first, last, step = SWEEP_C
    temperatures = list(range(first, last + step, step))
    wanted = currents(1).split()
    table = read_vectors(folder / f"{name}.dat", wanted, len(temperatures))
    scale = [key for key in table if key not in wanted]
    if len(scale) != 1:
        raise YieldError(f"{folder / (name + '.dat')} has no single temperature column")
    swept = table[scale[0]]
    if any(abs(a - b) > 1e-6 for a, b in zip(swept, temperatures)):
        raise YieldError(f"{folder / (name + '.dat')} does not run from {first} to {last} C in {step} C steps")
    return [(temp_c, i * 1e6, q * 1e6) for temp_c, i, q in zip(temperatures, table[wanted[0]], table[wanted[1]])]


def draw_figures(pairs):
    """Worst and RMS phase error of one draw, with its full-scale currents."""
    try:
        figures = phase.summary(states_from_levels(pairs))
    except phase.MeasurementError as error:
        raise YieldError(str(error)) from None
    return {
        "worst_phase_deg": figures["worst_phase_deg"],
        "worst_word": figures["worst_word"],
        "rms_phase_deg": figures["rms_phase_deg"],
        "errors": figures["errors"],
        "fullscale_i_ua": pairs[0][0],
        "fullscale_q_ua": pairs[3][1],
    }


# outputs

def write_draws(path, parameter_sets, figures):
    columns = ("draw",) + PARAMETERS + ("worst_phase_deg", "worst_word", "rms_phase_deg",
                                        "fullscale_i_ua", "fullscale_q_ua")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for n, (parameters, result) in enumerate(zip(parameter_sets, figures)):
            writer.writerow([n] + [f"{parameters[name]:.9g}" for name in PARAMETERS]
                            + [f"{result['worst_phase_deg']:.6g}", result["worst_word"],
                               f"{result['rms_phase_deg']:.6g}", f"{result['fullscale_i_ua']:.9g}",
                               f"{result['fullscale_q_ua']:.9g}"])


def write_tracking(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("temp_c", "i_ua", "q_ua", "tracking_i_pct", "tracking_q_pct"))
        for temp_c, i_ua, q_ua, error_i, error_q in table:
            writer.writerow([temp_c, f"{i_ua:.9g}", f"{q_ua:.9g}", f"{error_i:.6g}", f"{error_q:.6g}"])


def plot(path, model_worst, transistor_worst, model_figure, transistor_figure):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(model_worst, bins=40, color="C0", alpha=0.7, label=f"model, {len(model_worst)} draws")
    axis.plot(transistor_worst, np.zeros(len(transistor_worst)), "|", color="C3", ms=14, mew=1.2,
              label=f"transistors, {len(transistor_worst)} samples")
    axis.axvline(model_figure, color="C0", lw=1.0, label="model mean + 3 sigma")
    axis.axvline(transistor_figure, color="C3", lw=1.0, ls="--", label="transistors mean + 3 sigma")
    axis.set_xlabel("worst-state phase error (deg)")
    axis.set_ylabel("draws")
    axis.set_xlim(0, 1.1 * max(max(model_worst), max(transistor_worst), model_figure, transistor_figure))
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# modes

def yield_run(arguments):
    out = Path(arguments.out)
    header = Path(arguments.header) if arguments.header else Path(arguments.model_run) / "header.spice"
    nominal = read_parameters(Path(arguments.model_run) / "model_parameters.json")
    samples = read_mismatch(arguments.mismatch_run)
    matrix = covariance(samples)
    sigma = spreads(matrix)
    transistor_worst = [sample["worst_phase_deg"] for sample in samples]
    transistor_figure = three_sigma(transistor_worst)

    parameter_sets = draw(nominal, matrix, arguments.draws, arguments.seed)
    results = [draw_figures(levels[0]) for levels in simulate(parameter_sets, out, header, "draws")]
    model_worst = [result["worst_phase_deg"] for result in results]
    model_figure = three_sigma(model_worst)
    ratio = model_figure / transistor_figure if transistor_figure > 0 else math.inf
    agree = abs(ratio - 1.0) <= AGREEMENT

    rows = sweep(nominal, out, header)
    swept = tracking(rows)

    write_draws(out / "draws.csv", parameter_sets, results)
    write_tracking(out / "tracking.csv", swept["table"])
    if arguments.plot:
        plot(arguments.plot, model_worst, transistor_worst, model_figure, transistor_figure)

    def relative_sigma(values):
        values = np.asarray(values)
        return 100.0 * float(values.std(ddof=1) / values.mean())

    model_i = [result["fullscale_i_ua"] for result in results]
    model_q = [result["fullscale_q_ua"] for result in results]
    sample_i = [sample["fullscale_i_ua"] for sample in samples]
    sample_q = [sample["fullscale_q_ua"] for sample in samples]
    figures = {
        "samples": len(samples),
        "draws": len(parameter_sets),
        "seed": arguments.seed,
        "unit_sigma_pct": 100.0 * sigma["iunit"],
    }
    figures.update({f"{name}_sigma_pct": 100.0 * sigma[name] for name in ERRORS})
    figures.update({
        "model_3sigma_deg": model_figure,
        "transistor_3sigma_deg": transistor_figure,
        "model_to_transistor_ratio": ratio,
        "agree": int(agree),
        f"yield_{SPEC_LIMIT_DEG:g}deg_pct": 100.0 * np.mean(np.array(model_worst) <= SPEC_LIMIT_DEG),
        f"yield_{STRETCH_LIMIT_DEG:g}deg_pct": 100.0 * np.mean(np.array(model_worst) <= STRETCH_LIMIT_DEG),
        "model_worst_max_deg": max(model_worst),
        "mean_rms_phase_deg": float(np.mean([result["rms_phase_deg"] for result in results])),
        "fullscale_i_sigma_pct": relative_sigma(model_i),
        "fullscale_q_sigma_pct": relative_sigma(model_q),
        "fullscale_iq_sigma_pct": relative_sigma(np.array(model_i) / np.array(model_q)),
        "transistor_fullscale_i_sigma_pct": relative_sigma(sample_i),
        "transistor_fullscale_q_sigma_pct": relative_sigma(sample_q),
        "transistor_fullscale_iq_sigma_pct": relative_sigma(np.array(sample_i) / np.array(sample_q)),
        "tracking_i_pct": swept["tracking_i_pct"],
        "tracking_q_pct": swept["tracking_q_pct"],
        "tracking_pct": swept["tracking_pct"],
        "tracking_worst_temp_c": swept["tracking_worst_temp_c"],
    })
    report(figures)
    if not agree:
        print(f"yield: the model's mean + 3 sigma of {model_figure:.4g} deg is {ratio:.3g} times the "
              f"transistors' {transistor_figure:.4g} deg, outside 1 +/- {AGREEMENT:g}", file=sys.stderr)
        return 1
    return 0


def split_run(arguments):
    """Each effect on the phase error alone, at the nominal parameters."""
    out = Path(arguments.out)
    header = Path(arguments.header) if arguments.header else Path(arguments.model_run) / "header.spice"
    nominal = read_parameters(Path(arguments.model_run) / "model_parameters.json")
    samples = read_mismatch(arguments.mismatch_run)
    ideal = dict(nominal, **dict.fromkeys(ERRORS, 0.0))

    cases = {
        "quantisation": dict(ideal, rout=IDEAL_ROUT),
        "nominal_errors": dict(nominal, rout=IDEAL_ROUT),
        "rout": ideal,
    }
    results = simulate(list(cases.values()), out, header, "split", SPLIT_TEMPERATURES_C)
    by_case = dict(zip(cases, results))

    figures = {}
    for case in cases:
        at_reference = draw_figures(by_case[case][0])
        figures[f"split_{case}_rms_deg"] = at_reference["rms_phase_deg"]
        figures[f"split_{case}_worst_deg"] = at_reference["worst_phase_deg"]

    # temperature: the fitted rout and slope without errors, against the same set at 27 C
    reference = draw_figures(by_case["rout"][0])["errors"]
    for index, label in ((1, "cold"), (2, "hot")):
        errors = draw_figures(by_case["rout"][index])["errors"]
        figures[f"split_temperature_{label}_deg"] = max(abs(errors[k] - reference[k]) for k in range(16))

    # mismatch: the draws of the yield run, centred on no error and with no output resistance
    centred = dict(ideal, rout=IDEAL_ROUT)
    parameter_sets = draw(centred, covariance(samples), arguments.draws, arguments.seed)
    drawn = [draw_figures(levels[0]) for levels in simulate(parameter_sets, out, header, "split_draws")]
    figures["split_mismatch_3sigma_deg"] = three_sigma([result["worst_phase_deg"] for result in drawn])
    figures["split_mismatch_mean_rms_deg"] = float(np.mean([result["rms_phase_deg"] for result in drawn]))
    report(figures)
    return 0


def parse(argv):
    split = bool(argv) and argv[0] == "split"
    parser = argparse.ArgumentParser(prog="python3 -m nenbias.yield" + (" split" if split else ""))
    parser.add_argument("model_run", help="folder of a model-bench run at typical")
    parser.add_argument("mismatch_run", help="folder holding the typical_sample_N folders")
    parser.add_argument("out", help="folder for the decks and tables")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--header", help="corner header; by default the model run's own")
    if not split:
        parser.add_argument("--plot", help="PNG for the histogram of the worst states")
    arguments = parser.parse_args(argv[1:] if split else argv)
    if arguments.draws < 2:
        parser.error("--draws must be at least 2")
    arguments.split = split
    return arguments


def main(argv=None):
    arguments = parse(sys.argv[1:] if argv is None else argv)
    try:
        return split_run(arguments) if arguments.split else yield_run(arguments)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
