"""Phase and amplitude of the I/Q vector set by the two delivered tail currents.

State k should sit at 11.25 + 22.5 k degrees. The sign bits flip the VGA quadrant switches, so
the vector of state k is ((-1)^neg_i * I, (-1)^neg_q * Q). No common offset is removed.
"""

import math
import os
import sys
from pathlib import Path

STEP_DEG = 22.5
OFFSET_DEG = 11.25
COLUMNS = ("k", "i_ua", "q_ua", "neg_i", "neg_q")


class MeasurementError(ValueError):
    """Raised on missing, short or garbled bench data."""


def ideal_phase(k):
    return OFFSET_DEG + STEP_DEG * k


def wrap(angle):
    """Angle folded into (-180, 180] degrees."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0.0:
        folded += 360.0
    return folded - 180.0


def vector(i_ua, q_ua, neg_i, neg_q):
    for name, value in (("I", i_ua), ("Q", q_ua)):
        if not math.isfinite(value) or value <= 0.0:
            raise MeasurementError(f"{name} current {value!r} is not a positive number")
    for name, bit in (("neg_i", neg_i), ("neg_q", neg_q)):
        if bit not in (0, 1):
            raise MeasurementError(f"{name} is {bit!r}, not 0 or 1")
    return (-i_ua if neg_i else i_ua), (-q_ua if neg_q else q_ua)


def phase_error(k, i_ua, q_ua, neg_i, neg_q):
    x, y = vector(i_ua, q_ua, neg_i, neg_q)
    return wrap(math.degrees(math.atan2(y, x)) - ideal_phase(k))


def summary(states, words=range(16)):
    """Per-state errors and the figures of one set of states.

    states maps each phase word to (i_ua, q_ua, neg_i, neg_q); every word of `words` must be there.
    """
    missing = [k for k in words if k not in states]
    if missing:
        raise MeasurementError(f"no data for phase words {missing}")
    errors = {k: phase_error(k, *states[k]) for k in words}
    magnitudes = [math.hypot(*vector(*states[k])) for k in words]
    worst_word = max(errors, key=lambda k: abs(errors[k]))
    return {
        "errors": errors,
        "worst_word": worst_word,
        "worst_phase_deg": abs(errors[worst_word]),
        "rms_phase_deg": math.sqrt(sum(e * e for e in errors.values()) / len(errors)),
        "amplitude_pp_db": 20.0 * math.log10(max(magnitudes) / min(magnitudes)),
    }


def read_rows(path, wanted):
    """Header and rows of a whitespace table: a line of names, then lines of numbers.

    Every name of `wanted` must be in the header, and its values must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0]
    absent = [name for name in wanted if name not in header]
    if absent:
        raise MeasurementError(f"{path} has no column {', '.join(absent)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = dict(zip(header, (float(field) for field in fields)))
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from None
        if not all(math.isfinite(values[name]) for name in wanted):
            raise MeasurementError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    return header, rows


def read_table(path, extra=()):
    """Rows of a bench table: a header line of names, then one line of numbers a phase word."""
    return read_rows(path, COLUMNS + tuple(extra))[1]


def logic_level(name, volts, vdd):
    """A sign bit read as a voltage; anything between the rails' thirds or off the rails is refused."""
    if -0.1 * vdd <= volts < vdd / 3.0:
        return 0
    if 2.0 * vdd / 3.0 < volts <= 1.1 * vdd:
        return 1
    raise MeasurementError(f"{name} at {volts:.4g} V is no logic level on {vdd} V")


def states_from(rows, vdd):
    """Phase word -> (I uA, Q uA, neg_i, neg_q), with the sign bits read as logic voltages."""
    states = {}
    for row in rows:
        k = row["k"]
        if k != int(k) or not 0 <= k <= 15:
            raise MeasurementError(f"phase word {k} is not 0 to 15")
        if int(k) in states:
            raise MeasurementError(f"phase word {int(k)} appears twice")
        states[int(k)] = (row["i_ua"], row["q_ua"],
                          logic_level("neg_i", row["neg_i"], vdd), logic_level("neg_q", row["neg_q"], vdd))
    return states


def print_table(states, errors):
    print(" k   ideal_deg    i_ua     q_ua   neg_i neg_q  error_deg")
    for k in sorted(errors):
        i_ua, q_ua, neg_i, neg_q = states[k]
        print(f"{k:2d}  {ideal_phase(k):9.2f}  {i_ua:7.4f}  {q_ua:7.4f}    {neg_i}     {neg_q}   {errors[k]:+8.4f}")


def report(figures, names):
    for name in names:
        print(f"{name} = {figures[name]:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("states", "mismatch", "array"):
        print("usage: python3 -m nenbias.phase states|mismatch|array", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        if bench == "states":
            rows = read_table(folder / "states.dat", extra=("idd_ua",))
            states = states_from(rows, vdd)
            figures = summary(states)
            idd = [row["idd_ua"] for row in rows]
            figures["idd_ua"] = max(idd)
            figures["idd_spread_ua"] = max(idd) - min(idd)
            print_table(states, figures["errors"])
            report(figures, ("worst_phase_deg", "rms_phase_deg", "amplitude_pp_db",
                             "idd_ua", "idd_spread_ua"))
        elif bench == "array":
            states = states_from(read_table(folder / "array.dat"), vdd)
            figures = summary(states)
            print_table(states, figures["errors"])
            report(figures, ("rms_phase_deg", "worst_phase_deg", "amplitude_pp_db"))
        else:
            rows = read_table(folder / "mismatch.dat")
            figures = summary(states_from(rows, vdd), words=range(4))
            figures["pair_21_14_error_deg"] = figures["errors"][1]
            report(figures, ("worst_phase_deg", "rms_phase_deg", "pair_21_14_error_deg"))
    except MeasurementError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
