"""Types out doc/crossings.md from the values.csv files of a `make crossings` run."""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("benches/crossings.toml")
RUNS = Path("build/signoff")
PAGE = Path("doc/crossings.md")
COMMAND = "make crossings"
BENCHES = ("loop", "step", "linearity", "trim", "wake", "startup")
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[\w+-]+)(?:,? (?P<condition>.*?))?(?: ?sample (?P<sample>\d+))?$")
UNITS = {"temp": "C", "vdd": "V"}


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}"
        return f"at most {self.maximum:g} {self.unit}"


@dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    condition: str
    sample: int | None
    value: float
    unit: str


@dataclass
class Configuration:
    crossings: list = field(default_factory=list)
    signoff: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    drawn: list = field(default_factory=list)


def load(path, root=ROOT, top=True):
    """The crossing corners are this file's own, and the rest adds up over its includes."""
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CrossingsError(f"{path}: {problem}") from None

    config = load(data["include"], root, top=False) if "include" in data else Configuration()
    if top:
        config.crossings = data.get("corner", [])
    else:
        config.signoff += [corner["name"] for corner in data.get("corner", [])]
    config.rows += data.get("spec", [])
    config.cells += data.get("library", {}).get("cells", [])
    config.drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    return config


def limits(rows):
    table = {}
    for row in rows:
        name = row.get("name", "?")
        if name in table:
            raise CrossingsError(f"row {name} is defined twice")
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"row {name} has neither min nor max")
        if "." not in row.get("figure", ""):
            raise CrossingsError(f"row {name} names no bench figure")
        table[name] = Limit(
            name=name,
            bench=row["figure"].split(".")[0],
            minimum=row.get("min"),
            maximum=row.get("max"),
            unit=row.get("unit", ""),
            stretch=row.get("stretch", False),
        )
    return table


def read_values(path):
    if not path.is_file():
        raise CrossingsError(f"{path} is missing; run `{COMMAND}` first")

    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path}:1: the header is not {','.join(HEADER)}")

    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CrossingsError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
        row, where, text, unit, _ = fields
        match = WHERE.match(where.strip())
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or not match or not math.isfinite(value):
            raise CrossingsError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
        sample = int(match["sample"]) if match["sample"] else None
        figures.append(Figure(row, match["corner"], match["condition"] or "", sample, value, unit))
    return figures


def collect(runs, benches, table, corner_names):
    """Figures by (row, condition), then by corner, each checked against its row and corner."""
    cells = {}
    for bench in benches:
        path = runs / f"crossings.sim.{bench}" / "spec" / "values.csv"
        for figure in read_values(path):
            limit = table.get(figure.row)
            if limit is None:
                raise CrossingsError(f"{path}: row {figure.row} has no limit in the specification")
            if figure.unit != limit.unit:
                raise CrossingsError(f"{path}: row {figure.row} is in {figure.unit!r}, its limit in {limit.unit!r}")
            if figure.corner not in corner_names:
                raise CrossingsError(f"{path}: {figure.corner} is not a crossing corner")
            cells.setdefault((figure.row, figure.condition), {}).setdefault(figure.corner, []).append(figure)
    return cells


def expected(cells, table, benches):
    """Every row that the benches feed, bench by bench; a row without figures gets an empty entry."""
    fed = [limit for limit in table.values() if limit.bench in benches]
    for limit in sorted(fed, key=lambda limit: benches.index(limit.bench)):
        keys = [key for key in cells if key[0] == limit.name]
        if not keys:
            yield (limit.name, ""), {}
        for key in keys:
            yield key, cells[key]


def conditions(condition):
    words = []
    for word in condition.split():
        name, _, value = word.partition("=")
        words.append(f"{value} {UNITS[name]}" if name in UNITS and value else word.replace("=", " = "))
    return " ".join(words)


def number(value):
    return f"{value:.4g}"


def series(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def wrap(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def corner_table(corners):
    lines = ["| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives(corner)} |")
    return lines


def result_table(cells, table, benches, corner_names):
    lines = [
        "| Row | Condition | Limit | " + " | ".join(corner_names) + " | Result |",
        "|---|---|---|" + "---|" * len(corner_names) + "---|",
    ]
    misses, idle, sampled = [], [], False
    for (row, condition), by_corner in expected(cells, table, benches):
        limit = table[row]
        name = f"{row} (stretch)" if limit.stretch else row
        if not by_corner:
            lines.append(f"| {name} |  | {limit.text()} | " + " | ".join(["not run"] * len(corner_names)) + " | not run |")
            idle.append(row)
            continue

        samples = max(len(figures) for figures in by_corner.values())
        words = [conditions(condition)] if condition else []
        if samples > 1:
            words.append(f"worst of {samples} samples")
            sampled = True

        shown, missed = [], []
        for corner in corner_names:
            figures = by_corner.get(corner)
            if not figures:
                shown.append("no figure")
                missed.append(corner)
                continue
            worst = min(figures, key=lambda figure: limit.margin(figure.value))
            if limit.margin(worst.value) < 0:
                shown.append(f"**{number(worst.value)}** missed")
                missed.append(corner)
            else:
                shown.append(number(worst.value))
        misses += [(limit, corner) for corner in missed]

        result = f"missed at {len(missed)} of {len(corner_names)}" if missed else "met"
        if limit.stretch and missed:
            result += ", gates nothing"
        lines.append(f"| {name} | {', '.join(words)} | {limit.text()} | " + " | ".join(shown) + f" | {result} |")
    return lines, misses, idle, sampled


def page(config, cells, table, benches, date, commit, dirty):
    corner_names = [corner["name"] for corner in config.crossings]
    results, misses, idle, sampled = result_table(cells, table, benches, corner_names)
    tree = ", with uncommitted changes in the working tree" if dirty else ""
    schematic = [cell for cell in config.cells if cell not in config.drawn]

    binding = {}
    for limit, corner in misses:
        if not limit.stretch:
            binding.setdefault(limit.name, []).append(corner)
    if binding:
        missed = [f"{name} at {series(where)}" for name, where in binding.items()]
        verdict = f"Rows that gate the sign-off and are missed at a crossing corner: {series(missed)}."
    else:
        verdict = "Every row that gates the sign-off is met at every crossing corner."
    if idle:
        verdict += f" The run has no figure for {series(idle)}, so those rows were not run."

    if config.drawn and schematic:
        cells_used = (f"The cells {series(config.drawn)} run extracted from their layout (Magic, capacitance "
                      f"only), and {series(schematic)} run from their schematics.")
    elif config.drawn:
        cells_used = f"The cells {series(config.drawn)} run extracted from their layout (Magic, capacitance only)."
    else:
        cells_used = f"The cells {series(schematic)} run from their schematics."
    notes = [
        cells_used,
        "The decks hold trim code 13, and the trim search picks its own code from readings at 27 C and 1.8 V.",
        "A condition replaces the corner's own temperature or sets a bench parameter.",
    ]
    if sampled:
        notes.append("Mismatch rows show their worst sample at each corner.")

    lines = [
        "# Crossing corners",
        "",
        wrap(f"BATRIM is signed off at {series(config.signoff)}. The specification's ranges of process, "
             "supply, temperature and passives also allow combinations that those corners do not cover. "
             "The crossing corners below are such combinations, and each block's shortest bench "
             f"({series(benches)}) is simulated once at each of them before the corners are closed. "
             "CI does not run them."),
        "",
        *corner_table(config.crossings),
        "",
        wrap(" ".join(notes)),
        "",
        "## Results",
        "",
        wrap(f"The figures come from `{COMMAND}` run on {date} at commit {commit}{tree}. This page is "
             "generated from that run's values.csv files by doc/crossings.py. A missed figure is printed "
             "in bold. Stretch rows are printed too, but they gate nothing."),
        "",
        *results,
        "",
        wrap(verdict),
    ]
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="Type out doc/crossings.md from a crossings run.")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    parser.add_argument("--dirty", action="store_true", help="the working tree had uncommitted changes")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--runs", type=Path, default=ROOT / RUNS)
    parser.add_argument("--out", type=Path, default=ROOT / PAGE)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", args.date):
        parser.error(f"--date {args.date!r} is not YYYY-MM-DD")
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"--commit {args.commit!r} is not a commit hash")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        config = load(args.config)
        if not config.crossings:
            raise CrossingsError(f"{args.config} adds no corners")
        table = limits(config.rows)
        cells = collect(args.runs, BENCHES, table, [corner["name"] for corner in config.crossings])
        text = page(config, cells, table, BENCHES, args.date, args.commit, args.dirty)
    except CrossingsError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1

    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
