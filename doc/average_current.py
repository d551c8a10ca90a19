"""Writes the datasheet's table of average supply current against sample rate from a finished run.

The host raises en, waits the guaranteed wake time, acquires for one window, opens its sampling
switch and pulls en low again, once per sample. The wake bench's runs give, at each corner, the
supply current with en high, the charge drawn from en at half supply until out is back, the wake
time and the power-down current after 20 us and after 1 ms low.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from rows_table import CORNERS, DATASHEET, RowsTableError, insert  # noqa: E402

BEGIN = "<!-- average: begin -->"
END = "<!-- average: end -->"
RATES_KSPS = (1, 4, 10, 100)
WAKE_LIMIT_US = 2.0
WINDOW_US = 0.15
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")
NAMES = ("idd_on_ua", "wake_charge_nc", "wake_us", "pd_idd_ua")


class AverageError(Exception):
    pass


def read_log(path):
    """The figures that the wake bench prints, each once and finite."""
    if not path.is_file():
        raise AverageError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in NAMES:
            continue
        if match["name"] in found:
            raise AverageError(f"{path}: {match['name']} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise AverageError(f"{path}: cannot parse {line.strip()!r}") from None
        if not math.isfinite(value):
            raise AverageError(f"{path}: cannot parse {line.strip()!r}")
        found[match["name"]] = value
    return found


def corner_figures(runs, corner):
    short = read_log(runs / f"{corner}_tlow_20u" / "run.log")
    long = read_log(runs / f"{corner}_tlow_1m" / "run.log")
    for name in NAMES:
        if name not in short:
            raise AverageError(f"the 20 us run at {corner} printed no {name}")
    if "pd_idd_ua" not in long:
        raise AverageError(f"the 1 ms run at {corner} printed no pd_idd_ua")
    if short["wake_us"] > WAKE_LIMIT_US:
        raise AverageError(f"wake at {corner} is {short['wake_us']} us, longer than the host waits")
    return {**short, "pd_idd_ua": max(short["pd_idd_ua"], long["pd_idd_ua"])}


def average_ua(figures, rate_ksps):
    """Charge of one wake and window, plus the power-down current for the rest of the period."""
    period_us = 1e3 / rate_ksps
    on_us = WAKE_LIMIT_US + WINDOW_US
    if on_us >= period_us:
        raise AverageError(f"{rate_ksps} kS/s leaves no time with en low")
    charge_nc = figures["wake_charge_nc"] + figures["idd_on_ua"] * (on_us - figures["wake_us"]) * 1e-3
    return charge_nc * 1e3 / period_us + figures["pd_idd_ua"] * (period_us - on_us) / period_us


def table(by_corner):
    lines = [
        "| Sample rate | Time with en high | Average supply current, tt | Largest over the corners |",
        "|---|---|---|---|",
    ]
    for rate in RATES_KSPS:
        duty = (WAKE_LIMIT_US + WINDOW_US) * rate * 1e-3 * 100
        currents = {corner: average_ua(figures, rate) for corner, figures in by_corner.items()}
        worst = max(currents, key=currents.get)
        lines.append(f"| {rate} kS/s | {duty:.3g} % | {currents['tt']:.3g} uA | {currents[worst]:.3g} uA ({worst}) |")
    return lines


def block(by_corner, run):
    tt = by_corner["tt"]
    note = (
        f"en is high for the {WAKE_LIMIT_US:g} us wake time and one {WINDOW_US * 1e3:g} ns window in "
        "every period. The charge of each wake is the measured one, from en at half supply until the "
        "buffer is awake, and the supply current with en high covers the rest of the wait and the window. At tt "
        f"these are {tt['wake_charge_nc']:.3g} nC, {tt['idd_on_ua']:.4g} uA and a power-down current of "
        f"{tt['pd_idd_ua']:.2g} uA. The wake bench holds ibias at 0.9 V, so its 10 uA is included, "
        "although in use ibias is tied to vdd and carries nothing."
    )
    return [
        "<!-- written by doc/average_current.py from the run named below; rerun it, never edit the table -->",
        "",
        f"Table 2. Average supply current against sample rate, from the wake bench of the {run}.",
        "",
        *table(by_corner),
        "",
        *wrap(note),
    ]


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def arguments(argv):
    parser = argparse.ArgumentParser(description="Write the average supply current table into doc/datasheet.md.")
    parser.add_argument("folder", type=Path, help="finished run folder, build/signoff/NAME")
    parser.add_argument("--run", required=True, help='the run, as the caption names it ("CI run of DATE at commit C")')
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    runs = args.folder / "spec" / "wake"
    try:
        by_corner = {corner: corner_figures(runs, corner) for corner in CORNERS}
        if not args.datasheet.is_file():
            raise AverageError(f"{args.datasheet} is missing")
        text = insert(args.datasheet.read_text(), block(by_corner, args.run), args.datasheet, BEGIN, END)
    except (AverageError, RowsTableError) as problem:
        print(f"average_current: {problem}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
