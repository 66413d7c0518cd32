"""Model bench: Verilog-A parameters from one transistor run, then the model's 16 phase words."""

import json
import os
import sys
from pathlib import Path

from nenbias import phase, settled, spice

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR_DECK = ROOT / "benches" / "model_transistors.sp"
MODEL_DECK = ROOT / "benches" / "model_behaviour.sp"
OSDI = ROOT / "build" / "model" / "nenbias.osdi"

SEGMENT_UNITS = (5, 9, 7, 4)
LEVEL_UNITS = (25, 21, 14, 5)
CHANNEL_UNITS = sum(SEGMENT_UNITS)
TREF_K = 300.15

# windows of the transistor run that hold each level, by channel: 0 to 3 with both outputs held
# for the fit, 4 to 7 into the VGA loads for the judged words
FIT_WINDOW = {"i": (0, 1, 2, 3), "q": (3, 2, 1, 0)}
JUDGED_WINDOW = {"i": (7, 6, 5, 4), "q": (4, 5, 6, 7)}
WINDOWS = 8

# full scale at the held voltage for the fit, and into the VGA loads for the judged temperatures
FIT_KELVIN = (358.15, 300.15, 233.15)
JUDGED_KELVIN = (333.15, 273.15)

# held output voltages of the fit: the middle one is the levels' own, the ends give the output
# resistance
HOLD_V = (0.5, 0.65, 0.8)
HOLD_TOLERANCE_V = 2e-3

WORD_US = 1

# columns of a measured point
POINT = ("i_ua", "q_ua", "v_i", "v_q")


class ModelError(ValueError):
    """Raised on missing or garbled run data, or on a run that cannot be fitted."""


def read_rows(path, columns):
    """Rows of a whitespace table whose header is exactly `columns`; every value finite."""
    try:
        header, rows = phase.read_rows(path, columns)
    except phase.MeasurementError as error:
        raise ModelError(str(error)) from None
    if header != list(columns):
        raise ModelError(f"{path} does not begin with the header {' '.join(columns)}")
    return rows


def point(row):
    """(I uA, Q uA, V at iout_i, V at iout_q) of one table row."""
    return tuple(row[name] for name in POINT)


def measured(name, values):
    """A point whose currents or voltages kept the bench's starting values was never measured."""
    i_ua, q_ua, v_i, v_q = values
    if i_ua <= 0 or q_ua <= 0 or v_i < 0 or v_q < 0:
        raise ModelError(f"{name} was never measured (I {i_ua}, Q {q_ua}, V {v_i} {v_q})")


def held(name, values, volts):
    """A point of the fit must have both outputs at the held voltage."""
    _, _, v_i, v_q = values
    if abs(v_i - volts) > HOLD_TOLERANCE_V or abs(v_q - volts) > HOLD_TOLERANCE_V:
        raise ModelError(f"{name} has its outputs at {v_i:.4g} and {v_q:.4g} V, not held at {volts} V")


def windows_from(rows):
    """Window number -> (I uA, Q uA, V at iout_i, V at iout_q), windows 0 to 7.

    Windows 0 to 3 must have both outputs at the middle held voltage.
    """
    windows = {}
    for row in rows:
        windows[int(row["window"])] = point(row)
    missing = [window for window in range(WINDOWS) if window not in windows]
    if missing:
        raise ModelError(f"no data for windows {missing}")
    for window, values in windows.items():
        measured(f"window {window}", values)
    for window in FIT_WINDOW["i"]:
        held(f"window {window}", windows[window], HOLD_V[1])
    return windows


def temperatures_from(rows, kelvins, volts=None):
    """Kelvin -> (I uA, Q uA, V at iout_i, V at iout_q) at each of `kelvins`.

    With `volts`, every point must have both outputs held there.
    """
    points = {}
    for row in rows:
        points[round(row["temp_k"], 2)] = point(row)
    for kelvin in kelvins:
        if kelvin not in points:
            raise ModelError(f"no full-scale point at {kelvin} K")
        measured(f"the full-scale point at {kelvin} K", points[kelvin])
        if volts is not None:
            held(f"the full-scale point at {kelvin} K", points[kelvin], volts)
    return {kelvin: points[kelvin] for kelvin in kelvins}


def hold_from(rows, kelvin):
    """Full-scale points at the three held voltages, at the corner's temperature."""
    if [row["hold_v"] for row in rows] != list(HOLD_V):
        raise ModelError(f"the hold steps are {[row['hold_v'] for row in rows]} V, not {list(HOLD_V)}")
    points = []
    for row in rows:
        if abs(row["temp_k"] - kelvin) > 0.01:
            raise ModelError(f"the hold steps ran at {row['temp_k']} K, not {kelvin} K")
        values = point(row)
        measured(f"the point held at {row['hold_v']} V", values)
        held(f"the point held at {row['hold_v']} V", values, row["hold_v"])
        points.append(values)
    return points


def powerdown_from(rows):
    """The larger of the two delivered currents, in nA, of the full-scale instance with pd high.

    The table holds one point; the bench starts its currents at -1 uA and its voltages at -1 V,
    so a point left at those values was never measured.
    """
    if len(rows) != 1:
        raise ModelError(f"the power-down table holds {len(rows)} points, not one")
    i_ua, q_ua, v_i, v_q = point(rows[0])
    if i_ua <= -1 or q_ua <= -1 or v_i < 0 or v_q < 0:
        raise ModelError(f"the power-down point was never measured (I {i_ua}, Q {q_ua}, V {v_i} {v_q})")
    return 1e3 * max(abs(i_ua), abs(q_ua))


def segments(levels):
    """Segment currents 0 to 3 of a thermometer channel from its levels 0 (full scale) to 3.

    Level 3 is segment 0 alone, and each level below it adds one segment.
    """
    return (levels[3], levels[2] - levels[3], levels[1] - levels[2], levels[0] - levels[1])


def fit(windows, points, hold):
    """Model parameters from the conditions with both outputs held.

    windows: the held level windows; points: full scale at the middle held voltage at 85, 27 and
    -40 C; hold: full scale at the three held voltages. Currents are in uA. A segment of n units
    carries n * unit * (1 + err) + n * (V - vref) / rout.
    """
    (low_i, low_q, low_vi, low_vq), middle, (high_i, high_q, high_vi, high_vq) = hold
    moved = (high_vi - low_vi) + (high_vq - low_vq)
    if moved < 1e-3:
        raise ModelError(f"the hold steps moved the outputs by only {moved * 1e3:.3g} mV")
    # conductance of one unit, uA per V
    conductance = ((high_i + high_q) - (low_i + low_q)) / (CHANNEL_UNITS * moved)
    if conductance <= 0:
        raise ModelError(f"the hold steps gave a unit conductance of {conductance * 1e3:.3g} nS")
    vref = 0.5 * (middle[2] + middle[3])

    def corrected(current, units, volts):
        return current - units * conductance * (volts - vref)

    def level(channel, index):
        i_ua, q_ua, v_i, v_q = windows[FIT_WINDOW[channel][index]]
        current, volts = (i_ua, v_i) if channel == "i" else (q_ua, v_q)
        return corrected(current, LEVEL_UNITS[index], volts)

    levels = {channel: [level(channel, index) for index in range(4)] for channel in "iq"}
    unit = (levels["i"][0] + levels["q"][0]) / (2 * CHANNEL_UNITS)
    errors = {}
    for channel in "iq":
        for index, (current, units) in enumerate(zip(segments(levels[channel]), SEGMENT_UNITS)):
            errors[f"err_{channel}{index}"] = current / (units * unit) - 1.0

    def unit_at(kelvin):
        i_ua, q_ua, v_i, v_q = points[kelvin]
        full = corrected(i_ua, CHANNEL_UNITS, v_i) + corrected(q_ua, CHANNEL_UNITS, v_q)
        return full / (2 * CHANNEL_UNITS)

    hot, typical, cold = (unit_at(kelvin) for kelvin in FIT_KELVIN)
    slope = (hot - cold) / ((FIT_KELVIN[0] - FIT_KELVIN[2]) * typical)

    parameters = {"iunit": typical * 1e-6, "slope": slope, "rout": 1e6 / conductance, "vref": vref}
    parameters.update(errors)
    parameters["unit_at_corner_ua"] = unit
    return parameters


def word_code(k):
    """I level, Q level, neg_i and neg_q of phase word k."""
    quadrant, step = k >> 2, k & 3
    level_i = step if quadrant % 2 == 0 else 3 - step
    return level_i, 3 - level_i, (k >> 3) ^ ((k >> 2) & 1), k >> 3


def segment_on(level, segment):
    """Thermometer: level 0 turns on all four segments, level 3 segment 0 alone."""
    return segment <= 3 - level


def code_sources(word_us=WORD_US, edge_ns=0.2):
    """PWL sources of the segment codes and sign bits, one phase word a window from t = 0."""
    signals = {f"seg_{channel}{segment}": [] for channel in "iq" for segment in range(4)}
    signals.update(neg_i=[], neg_q=[])
    for k in range(16):
        level_i, level_q, neg_i, neg_q = word_code(k)
        for segment in range(4):
            signals[f"seg_i{segment}"].append(segment_on(level_i, segment))
            signals[f"seg_q{segment}"].append(segment_on(level_q, segment))
        signals["neg_i"].append(neg_i)
        signals["neg_q"].append(neg_q)

    lines = ["* phase words 0 to 15, written by nenbias.model from the code table"]
    for name, bits in signals.items():
        points = [f"0 {{vdd*{int(bits[0])}}}"]
        for k in range(1, 16):
            if bits[k] != bits[k - 1]:
                start = k * word_us * 1e-6
                points.append(f"{start:.9g} {{vdd*{int(bits[k - 1])}}} "
                              f"{start + edge_ns * 1e-9:.9g} {{vdd*{int(bits[k])}}}")
        lines.append(f"v{name} {name}_src 0 pwl " + " ".join(points))
    return "\n".join(lines) + "\n"


def transistor_states(windows):
    """The 16 phase words from the four level pairs into the VGA loads, with each word's sign bits.

    The sign bits go to the VGA quadrant switches and never reach the arrays, so the words of one
    level pair share its currents.
    """
    states = {}
    for k in range(16):
        level_i, _, neg_i, neg_q = word_code(k)
        i_ua, q_ua, _, _ = windows[JUDGED_WINDOW["i"][level_i]]
        states[k] = (i_ua, q_ua, neg_i, neg_q)
    return states


def compare(transistors, model):
    """Figures of the model against the transistors, each a dict of word -> (I, Q, neg_i, neg_q)."""
    reference = phase.summary(transistors)
    behaviour = phase.summary(model)
    differences = {k: behaviour["errors"][k] - reference["errors"][k] for k in range(16)}
    worst_word = max(differences, key=lambda k: abs(differences[k]))
    full_i = model[0][0] / transistors[0][0] - 1.0
    full_q = model[3][1] / transistors[3][1] - 1.0
    return {
        "model_rms_phase_deg": behaviour["rms_phase_deg"],
        "transistor_rms_phase_deg": reference["rms_phase_deg"],
        "agreement_deg": abs(behaviour["rms_phase_deg"] - reference["rms_phase_deg"]),
        "state_difference_deg": abs(differences[worst_word]),
        "state_difference_signed_deg": differences[worst_word],
        "state_difference_word": worst_word,
        "fullscale_error_pct": 100.0 * max(abs(full_i), abs(full_q)),
        "model_fullscale_i_ua": model[0][0],
        "transistor_fullscale_i_ua": transistors[0][0],
    }


def compare_temperatures(transistors, model):
    """Full scale of the model against the transistors' at the judged temperatures.

    Each maps kelvin -> (I uA, Q uA, ...); the figure is the largest error of either channel.
    """
    errors = {}
    for kelvin in JUDGED_KELVIN:
        for channel in (0, 1):
            errors[(kelvin, channel)] = model[kelvin][channel] / transistors[kelvin][channel] - 1.0
    worst = max(errors, key=lambda key: abs(errors[key]))
    return {
        "fullscale_0_60_error_pct": 100.0 * abs(errors[worst]),
        "fullscale_0_60_signed_pct": 100.0 * errors[worst],
        "fullscale_0_60_worst_c": worst[0] - 273.15,
    }


def write_parameters(folder, parameters):
    names = ("iunit", "slope", "rout", "vref") + tuple(f"err_{c}{s}" for c in "iq" for s in range(4))
    text = "* model parameters from the transistor run in this folder\n"
    text += "".join(f".param {name}={parameters[name]:.9g}\n" for name in names)
    (folder / "model_parameters.spice").write_text(text)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        spice.prepare(folder, OSDI)
        nodeset = settled.settle(TRANSISTOR_DECK, folder, (header, netlist))
        spice.run_deck(TRANSISTOR_DECK, folder, "transistors", (header, netlist, nodeset))
        windows = windows_from(read_rows(folder / "windows.dat", ("window",) + POINT))
        points = temperatures_from(read_rows(folder / "fit_temperature.dat", ("temp_k",) + POINT),
                                   FIT_KELVIN, HOLD_V[1])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        hold = hold_from(read_rows(folder / "fit_hold.dat", ("hold_v", "temp_k") + POINT), kelvin)
        judged = temperatures_from(read_rows(folder / "judged_temperature.dat", ("temp_k",) + POINT),
                                   JUDGED_KELVIN)
        parameters = fit(windows, points, hold)
        write_parameters(folder, parameters)

        (folder / "model_codes.spice").write_text(code_sources())
        spice.run_deck(MODEL_DECK, folder, "model", (header,))
        model = phase.states_from(phase.read_table(folder / "model.dat"), vdd)
        model_judged = temperatures_from(read_rows(folder / "model_temperature.dat", ("temp_k",) + POINT),
                                         JUDGED_KELVIN)
        figures = compare(transistor_states(windows), model)
        figures.update(compare_temperatures(judged, model_judged))
        figures["model_powerdown_na"] = powerdown_from(read_rows(folder / "model_powerdown.dat", POINT))
    except (ModelError, phase.MeasurementError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"unit_ua = {parameters['iunit'] * 1e6:.6g}")
    print(f"slope_ppm_per_k = {parameters['slope'] * 1e6:.6g}")
    print(f"rout_unit_gohm = {parameters['rout'] * 1e-9:.6g}")
    print(f"vref_v = {parameters['vref']:.6g}")
    for name in (f"err_{c}{s}" for c in "iq" for s in range(4)):
        print(f"{name}_pct = {parameters[name] * 100:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
