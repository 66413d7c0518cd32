"""Register testbench on Icarus, and the register's segment outputs against the segment drivers' inputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nenbias.coupling import NetlistError, subcircuits

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "phase_register.sv"
BENCH = ROOT / "rtl" / "phase_register_tb.sv"
MODULE = "phase_register"
CELL = "seg_drivers"
SEGMENT = "seg_"
TIMEOUT_S = 120
SHOWN = 20

SUMMARY = re.compile(r"phase_register_tb: (\d+) checks, (\d+) failures")
PORT = re.compile(r"(?:(input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[(\d+)\s*:\s*(\d+)\])?\s*)?(\w+)")


class LogicError(RuntimeError):
    """Raised when a tool is missing or fails, or when its output can't be read."""


# testbench

def run(command, log, timeout):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} timed out after {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def read_summary(text):
    """(checks, failures, failure lines) from the testbench's output."""
    lines = [line.strip() for line in text.splitlines()]
    failed = [line for line in lines if line.startswith("FAIL")]
    summaries = [line for line in lines if line.startswith("phase_register_tb:")]
    if not summaries:
        raise LogicError("the testbench printed no summary")
    if len(summaries) > 1:
        raise LogicError(f"the testbench printed {len(summaries)} summaries")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise LogicError(f"summary {summaries[0]!r} is not read")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogicError("the testbench made no checks")
    if failures != len(failed):
        raise LogicError(f"the summary counts {failures} failures, the testbench printed {len(failed)}")
    return checks, failures, failed


def run_bench(folder, rtl=RTL, bench=BENCH, timeout=TIMEOUT_S):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    image = Path(folder) / "phase_register_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(bench)], Path(folder) / "iverilog.log", timeout)
    return read_summary(run(["vvp", "-n", str(image)], Path(folder) / "vvp.log", timeout))


# interface

def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def register_outputs(text, module=MODULE):
    """Output bits of the module's ANSI port list, bit n of a bus named as NAMEn."""
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", strip_comments(text), re.S)
    if not match:
        raise LogicError(f"no module {module} with a port list")
    bits = []
    direction, width = None, None
    for declaration in match.group(1).split(","):
        fields = PORT.fullmatch(declaration.strip())
        if not fields:
            raise LogicError(f"port declaration {declaration.strip()!r} is not read")
        if fields.group(1):
            direction = fields.group(1)
            width = (int(fields.group(2)), int(fields.group(3))) if fields.group(2) else None
        elif direction is None:
            raise LogicError(f"port {fields.group(4)} has no direction")
        if direction != "output":
            continue
        name = fields.group(4)
        if width is None:
            bits.append(name)
        else:
            bits.extend(f"{name}{index}" for index in range(min(width), max(width) + 1))
    if not bits:
        raise LogicError(f"module {module} has no outputs")
    return bits


def interface_mismatches(rtl_text, netlist_text, cell=CELL):
    """One line for each segment bit that only the register or only the cell has."""
    found = subcircuits(netlist_text)
    if cell not in found:
        raise NetlistError(f"no subcircuit {cell}")
    return segment_mismatches(register_outputs(rtl_text), found[cell][0], cell)


def segment_mismatches(outputs, ports, cell=CELL):
    """One line for each segment bit that only the register's outputs or only the cell's ports hold."""
    driven = {bit.lower() for bit in outputs if bit.lower().startswith(SEGMENT)}
    inputs = {port.lower() for port in ports if port.lower().startswith(SEGMENT)}
    if not driven:
        raise LogicError(f"module {MODULE} has no segment outputs")
    lines = [f"interface: register output {bit} is no port of {cell}" for bit in sorted(driven - inputs)]
    lines += [f"interface: {cell} input {port} has no register output" for port in sorted(inputs - driven)]
    return lines


# command

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m nenbias.logic (reads $SIGNOFF_NETLIST, works in $SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        for variable in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
            if not os.environ.get(variable):
                raise LogicError(f"{variable} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not folder.is_dir():
            raise LogicError(f"{folder} is no folder")
        if not netlist.is_file():
            raise NetlistError(f"{netlist} is missing")
        mismatches = interface_mismatches(RTL.read_text(), netlist.read_text())
        checks, failures, failed = run_bench(folder)
    except (LogicError, NetlistError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failed[:SHOWN]:
        print(line)
    if len(failed) > SHOWN:
        print(f"{len(failed) - SHOWN} more failures in {folder / 'vvp.log'}")
    for line in mismatches:
        print(line)
    print(f"testbench: {checks} checks, {failures} failures")
    print(f"interface_mismatches = {len(mismatches)}")
    print(f"failures = {failures + len(mismatches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
