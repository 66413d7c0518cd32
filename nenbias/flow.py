"""phase_register through the kit's ORFS flow, and the figures of the routed block."""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from nenbias.coupling import NetlistError, subcircuits
from nenbias.logic import CELL as SEGMENT_INPUTS, segment_mismatches

DESIGN = "phase_register"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PHASE_BITS = tuple(f"phase[{bit}]" for bit in range(4))
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
PORT_LINE = re.compile(r"^\s*(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([A-Za-z_][\w$]*)\s*;")


class FlowError(RuntimeError):
    """Raised when a tool fails or a report is missing or garbled."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


# timing reports

def parse_timing(text, label):
    """The period and the paths of one report written by flow/timing.tcl.

    Each path line reads: label corner check startpoint endpoint slack, with names in braces
    where they hold brackets. Returns (period_ns, [(corner, check, start, end, slack_ns)]).
    """
    period = None
    paths = []
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = split_tcl_list(line, count)
        if words[0] == "period" and len(words) == 2:
            period = number(words[1], f"line {count}")
        elif words[0] == label and len(words) == 6:
            _, corner, check, start, end, slack = words
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"line {count}: unknown corner or check in {line!r}")
            paths.append((corner, check, start, end, number(slack, f"line {count}")))
        else:
            raise FlowError(f"line {count}: unparsed {line!r}")
    if period is None or period <= 0.0:
        raise FlowError("the report gives no clock period")
    return period, paths


def split_tcl_list(line, count):
    words = re.findall(r"\{([^{}]*)\}|(\S+)", line)
    flat = [braced or bare for braced, bare in words]
    if any(c in word for word in flat for c in "{}"):
        raise FlowError(f"line {count}: unbalanced braces in {line!r}")
    return flat


def worst_slacks(paths):
    """Worst setup and hold slack over both corners; every corner must report both checks."""
    worst = {}
    for corner, check, _, _, slack in paths:
        key = (corner, check)
        worst[key] = min(slack, worst.get(key, math.inf))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in worst]
    if missing:
        raise FlowError(f"no timed paths for {', '.join(missing)}")
    return {check: min(worst[(corner, check)] for corner in CORNERS) for check in CHECKS}


def pin_times(period, paths):
    """Largest setup and hold time of phase at the pins, over its bits and both corners.

    The pin report times phase with input delays of 0 against the strobe port, so a setup
    slack S leaves a setup time of period - S, and a hold slack S a hold time of -S.
    """
    worst = {}
    for corner, check, start, _, slack in paths:
        if start not in PHASE_BITS:
            raise FlowError(f"pin path from {start}, not from phase")
        key = (start, corner, check)
        worst[key] = min(slack, worst.get(key, math.inf))
    missing = [f"{bit} {corner} {check}" for bit in PHASE_BITS for corner in CORNERS
               for check in CHECKS if (bit, corner, check) not in worst]
    if missing:
        raise FlowError(f"no pin paths for {', '.join(missing)}")
    setup = max(period - slack for (_, _, check), slack in worst.items() if check == "setup")
    hold = max(-slack for (_, _, check), slack in worst.items() if check == "hold")
    return setup, hold


# router log

def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = ROUTE_LINE.findall(text)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if ROUTE_DONE not in text[text.rfind("DRT-0199"):]:
        raise FlowError("the router's log ends before detailed routing completed")
    return int(counts[-1])


# interface against the analog top

def subckt_ports(text, name):
    """Ports of one .subckt in a SPICE netlist."""
    try:
        found = subcircuits(text)
    except NetlistError as error:
        raise FlowError(str(error)) from None
    if name.lower() not in found:
        raise FlowError(f"no .subckt {name} in the netlist")
    return found[name.lower()][0]


def module_outputs(text, name):
    """Output bits of one Verilog module, buses flattened to seg_i0, seg_i1 and so on."""
    match = re.search(rf"^\s*module\s+{re.escape(name)}\b(.*?)^\s*endmodule", text, re.S | re.M)
    if not match:
        raise FlowError(f"no module {name} in the routed netlist")
    outputs = []
    for line in match.group(1).splitlines():
        port = PORT_LINE.match(line)
        if not port or port.group(1) != "output":
            continue
        _, msb, lsb, bus = port.groups()
        if msb is None:
            outputs.append(bus.lower())
        else:
            low, high = sorted((int(msb), int(lsb)))
            outputs.extend(f"{bus.lower()}{bit}" for bit in range(low, high + 1))
    if not outputs:
        raise FlowError(f"module {name} has no outputs")
    return outputs


def interface_mismatches(register_outputs, top_ports):
    """Segment bits that the register drives and the analog top lacks, or the other way."""
    return len(segment_mismatches(register_outputs, top_ports, SEGMENT_INPUTS))


# tools

def run(command, cwd, log, env, timeout):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def flow_figures(root, work, cores):
    env = dict(os.environ, TMPDIR="/tmp")
    if not env.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(env["FLOW_HOME"]) / "Makefile"

    # A folder left by an earlier run would let make skip steps after a change to the config.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
         f"NUM_CORES={cores}"], work, work / "flow.log", env, FLOW_TIMEOUT_S)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = {}
    for label, pins in (("path", "0"), ("pin", "1")):
        report = work / f"timing_{label}.rpt"
        run(["openroad", "-no_init", "-exit", str(root / "flow" / "timing.tcl")], work,
            work / f"timing_{label}.log", dict(env, RESULTS=str(results), REPORT=str(report),
                                               PINS=pins), STA_TIMEOUT_S)
        reports[label] = parse_timing(read(report), label)

    slacks = worst_slacks(reports["path"][1])
    setup_time, hold_time = pin_times(*reports["pin"])
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "phase_setup_ns": setup_time,
        "phase_hold_ns": hold_time,
        "outputs": module_outputs(read(results / "6_final.v"), DESIGN),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=4, help="NUM_CORES of the flow")
    args = parser.parse_args(argv)
    try:
        out = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"flow: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        top_ports = subckt_ports(read(netlist), SEGMENT_INPUTS)
        figures = flow_figures(Path.cwd(), out / "flow", args.cores)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    mismatches = interface_mismatches(figures.pop("outputs"), top_ports)
    for name in ("setup_slack_ns", "hold_slack_ns", "phase_setup_ns", "phase_hold_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"interface_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
