"""Trimmed-part bench: loop, step and acquire at the code the trim procedure picks.

Benches hold the nominal code, which does not bound a shipped part: trimming moves
the bias current, and with it gm2, the mirror pole and the headroom, while Rs and
Cc stay where the corner put them. This bench trims the part at 27 C and 1.8 V and
runs the three decks at the run's corner with that code.
"""

import os
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import trim_search  # noqa: E402

FIGURES = {
    "loop": ("ugf_mhz", "pm_deg"),
    "step": ("sr_rise_vus", "sr_fall_vus", "settle_rise_ns", "settle_fall_ns", "track_low_mv", "track_high_mv"),
    "acquire": ("err_mv",),
}
LEVELS = ("batrim_amp.spice", "batrim.spice")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")
CODE_LINE = re.compile(r"^\.param code=\d+\s*$")


def compose(bench, header, netlist, code):
    """The bench's deck with the sign-off models and cells, the upper levels and the given code."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    out = [f"{lines[0]}, trim code {code}", f".include {header}", f".include {netlist}"]
    out += [f".include {ROOT / 'ip' / level}" for level in LEVELS]
    replaced = False
    for line in lines[1:]:
        if line.startswith(".include ../ip/"):
            continue
        if line.strip() == ".include trim_pins.spi":
            for pin_line in (BENCHES / "trim_pins.spi").read_text().splitlines():
                if CODE_LINE.match(pin_line):
                    pin_line = f".param code={code}"
                    replaced = True
                out.append(pin_line)
            continue
        out.append(line)
    if not replaced:
        raise ValueError(f"{bench}.sp does not set its trim code through trim_pins.spi")
    return "\n".join(out) + "\n"


def figures(bench, text):
    """The bench's figures from its log; every one must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in FIGURES[bench]:
            if match["name"] in found:
                raise ValueError(f"{bench}: {match['name']} printed twice")
            try:
                found[match["name"]] = float(match["value"])
            except ValueError:
                raise ValueError(f"{bench}: unreadable {line.strip()!r}") from None
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        raise ValueError(f"{bench}: no figure {', '.join(missing)}")
    return found


def run_bench(directory, bench, header, netlist, code):
    text = compose(bench, header, netlist, code)
    return figures(bench, trim_search.run_ngspice(directory, f"{bench}_trimmed.sp", text))


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        result, _, _, _ = trim_search.search(
            directory, header, netlist, trim_search.READ_TEMP, float(os.environ["SIGNOFF_VDD"])
        )
        print(f"trim_code = {result.code}")
        for bench in FIGURES:
            for name, value in run_bench(directory, bench, header, netlist, result.code).items():
                print(f"{name} = {value:.6g}")
    except (RuntimeError, ValueError, trim_search.trim.TrimError) as problem:
        print(f"trimmed bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
