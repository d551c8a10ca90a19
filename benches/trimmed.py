"""Trimmed-part bench: loop, step, acquire, linearity, supply current and wake at the picked code.

Benches hold the nominal code, which does not bound a shipped part: trimming moves
the bias current, and with it gm2, the mirror pole and the headroom, while Rs and
Cc stay where the corner put them. This bench trims the part at 27 C and 1.8 V and
runs loop, step, acquire, linearity, idle and wake at the run's corner with that code.
"""

import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import trim_search  # noqa: E402
from batrim.spice import LEVELS, expand, read_figures, run_ngspice  # noqa: E402

FIGURES = {
    "loop": ("ugf_mhz", "pm_deg"),
    "step": (
        "sr_rise_vus", "sr_fall_vus", "settle_rise_ns", "settle_fall_ns", "track_low_mv", "track_high_mv",
        "tail_rise_mv", "tail_fall_mv",
    ),
    "acquire": ("err_mv",),
    "linearity": ("inl_mv",),
    "idle": ("idd_ua",),
    "wake": ("wake_us", "vbp_undershoot_mv", "vbp2_undershoot_mv", "idd_peak_ma", "pd_idd_ua"),
}


def compose(bench, header, netlist, code):
    """The bench's deck with the sign-off models and cells, the upper levels and the given code."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    out = [f"{lines[0]}, trim code {code}", f".include {header}", f".include {netlist}"]
    out += [f".include {ROOT / 'ip' / level}" for level in LEVELS]
    found = []
    for line in lines[1:]:
        if line.startswith(".include ../ip/"):
            continue
        if line.strip() == ".include trim_pins.spi":
            out += expand("trim_pins.spi", code, found)
            continue
        out.append(line)
    if len(found) != 1:
        raise ValueError(f"{bench}.sp does not set its trim code once through trim_pins.spi")
    return "\n".join(out) + "\n"


def figures(bench, text):
    """The bench's figures from its log; every one must be there once."""
    return read_figures(text, FIGURES[bench], bench)


def run_bench(directory, bench, header, netlist, code):
    text = compose(bench, header, netlist, code)
    return figures(bench, run_ngspice(directory, f"{bench}_trimmed.sp", text))


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        result = trim_search.pick(directory, header, netlist)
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
