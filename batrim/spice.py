"""ngspice runs and the figures that decks print, shared by the command benches."""

import math
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# the levels above the leaves, which a command bench includes after the sign-off cells
LEVELS = ("batrim_amp.spice", "batrim.spice")

CODE_LINE = re.compile(r"^\.param code=\d+\s*$")
INCLUDE_LINE = re.compile(r"^\.include (\w+\.spi)\s*$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")

# ngspice reports a failed analysis or measure in these forms
FAILURE = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def run_ngspice(directory, name, text):
    """Write the deck, run it in batch mode and keep its log; any reported failure raises."""
    path = Path(directory) / name
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    output = run.stdout + run.stderr
    log = path.with_suffix(".log")
    log.write_text(output)
    if run.returncode != 0 or FAILURE.search(output):
        raise RuntimeError(f"ngspice failed, see {log}")
    return run.stdout


def read_figures(text, names, label):
    """Figures printed as 'name = value' in a log; each must be there once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in names:
            if match["name"] in found:
                raise ValueError(f"{label}: {match['name']} printed twice")
            try:
                value = float(match["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{label}: unreadable {line.strip()!r}")
            found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{label}: no figure {', '.join(missing)}")
    return found


def expand(name, code, found):
    """An include of the bench folder (the trim pins, en), typed out with the given code in place
    of the nominal one."""
    lines = []
    for line in (BENCHES / name).read_text().splitlines():
        include = INCLUDE_LINE.match(line.strip())
        if include:
            lines += expand(include[1], code, found)
        elif CODE_LINE.match(line):
            lines.append(f".param code={code}")
            found.append(name)
        else:
            lines.append(line)
    return lines
