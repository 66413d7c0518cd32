"""ngspice runs of the project's decks outside signoff's own deck benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def deck_lines(template):
    """The deck's lines after its title, with project paths made absolute as signoff does."""
    body = []
    for line in template.read_text().splitlines()[1:]:
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return body


def write_deck(folder, name, title, includes, body):
    """NAME.sp in the run folder: the title, the corner's files and the bench's own lines."""
    header = [title] + [f".include {path}" for path in includes]
    (folder / f"{name}.sp").write_text("\n".join(header + body) + "\n")


def run_deck(template, folder, name, includes):
    """A bench deck with the corner's header and netlist after its title, run by ngspice."""
    title = template.read_text().splitlines()[0]
    write_deck(folder, name, title, includes, deck_lines(template))
    return ngspice(folder, name)


def ngspice(folder, name):
    """ngspice on NAME.sp in the run folder, failing on a non-zero exit or an error in NAME.log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on the path") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or re.search(r"^\s*error|aborted", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return text


def prepare(folder, osdi=None):
    """The kit's ngspice start-up file in the run folder, one thread, with a compiled model if given."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init = kit.read_text() + "\nset num_threads=1\n"
    if osdi is not None:
        if not osdi.is_file():
            raise RuntimeError(f"{osdi} is missing: run make model")
        init += f"osdi '{osdi}'\n"
    (folder / ".spiceinit").write_text(init)
