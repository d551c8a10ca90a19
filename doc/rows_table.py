"""Writes the electrical characteristics table of doc/datasheet.md from finished sign-off runs."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from crossings import Limit  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"
CORNERS = ("tt", "ss_hot", "sf_cold", "ff_cold", "fs_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(
    r"^(?P<corner>\w+)(?P<condition>(?: \w+=\S+)*)"
    r"(?: sample (?P<sample>\d+)|, (?P<statistic>3sigma|sigma/mean|sigma|mean) of (?P<count>\d+) samples)?$"
)
LIMIT = re.compile(r"^(?:at least (?P<minimum>[^,\s]+))?(?:, )?(?:at most (?P<maximum>\S+))?$")
STATUS = re.compile(r"^(?P<word>met|missed|not measured)(?: on the (?:schematic|layout))?(?P<stretch> \(stretch\))?$")
SUFFIXES = {"p": "ps", "n": "ns", "u": "us", "m": "ms"}
EMPTY = "—"
MODEL_BENCHES = ("model", "model_loop")


class RowsTableError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    corner: str
    condition: str
    sample: int | None
    statistic: str | None
    count: int | None
    value: float | None

    @property
    def mismatch(self):
        return self.sample is not None or self.statistic is not None


@dataclass
class Row:
    name: str
    about: str
    minimum: float | None
    maximum: float | None
    unit: str
    status: str
    stretch: bool
    source: str
    lines: list = field(default_factory=list)

    margin = Limit.margin

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        return f"at most {number(self.maximum)}"


@dataclass
class Configuration:
    name: str
    specs: list = field(default_factory=list)
    benches: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)
    drawn: set = field(default_factory=set)


def number(value):
    """Three significant digits, or fewer where the run printed fewer."""
    digits = min(3, len(Decimal(repr(value)).normalize().as_tuple().digits))
    text = f"{value:#.{digits}g}"
    if "e" in text:
        text = format(Decimal(text), "f")
    return text.rstrip(".")


def wrap(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def series(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def read_toml(path, root, configuration):
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise RowsTableError(f"{root / path}: {problem}") from None

    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        read_toml(include, root, configuration)

    library = data.get("library", {})
    configuration.cells += library.get("cells", [])
    if "layout" in library:
        configuration.drawn.update(library.get("cells", []))
    configuration.drawn.update(cell["name"] for cell in data.get("cell", []) if "layout" in cell)
    configuration.benches.update((bench["name"], bench) for bench in data.get("bench", []))
    configuration.specs += data.get("spec", [])


def load_configuration(root, name):
    path = root / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise RowsTableError(f"{path} is missing; give the project that made the run with --root")
    configuration = Configuration(name)
    read_toml(Path("signoff") / f"{name}.toml", root, configuration)
    return configuration


def block(cell):
    """batrim_stage1 reads as stage 1."""
    return re.sub(r"(\D)(\d)", r"\1 \2", cell.split("_", 1)[-1])


def source(spec, configuration):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench not in configuration.benches:
        raise RowsTableError(f"row {spec['name']}: bench {bench} is not in signoff/{configuration.name}.toml")

    if "cell" in spec:
        cells = [spec["cell"]]
    else:
        cells = configuration.benches[bench].get("cell", configuration.cells)
        cells = [cells] if isinstance(cells, str) else cells
    drawn = [cell for cell in cells if cell in configuration.drawn]
    if not drawn:
        return "schematic"
    if len(cells) == 1:
        return f"extracted {block(drawn[0])}"
    if len(drawn) == len(cells):
        return "extracted leaves"
    return "extracted core"


def read_table(path):
    if not path.is_file():
        raise RowsTableError(f"{path} is missing")
    lines = [(line_number, line.strip()) for line_number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(line_number, line) for line_number, line in lines if line]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for _, line in lines]
    if len(rows) < 2 or rows[0] != TABLE_HEADER or set("".join(rows[1])) != {"-"}:
        raise RowsTableError(f"{path}:1: the header is not | {' | '.join(TABLE_HEADER)} |")

    table = {}
    for (line_number, line), cells in zip(lines[2:], rows[2:]):
        if len(cells) != len(TABLE_HEADER) or not line.startswith("|") or not line.endswith("|"):
            raise RowsTableError(f"{path}:{line_number}: cannot parse {line!r}")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] in table:
            raise RowsTableError(f"{path}:{line_number}: row {entry['Row']!r} appears twice")
        table[entry["Row"]] = entry
    return table


def parse_limit(text, where):
    match = LIMIT.match(text)
    try:
        minimum = float(match["minimum"]) if match and match["minimum"] else None
        maximum = float(match["maximum"]) if match and match["maximum"] else None
    except ValueError:
        match = None
    if not match or (minimum is None and maximum is None):
        raise RowsTableError(f"{where}: cannot parse the limit {text!r}")
    return minimum, maximum


def read_values(path):
    if not path.is_file():
        raise RowsTableError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RowsTableError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        garbled = RowsTableError(f"{path}:{line_number}: cannot parse {','.join(fields)!r}")
        if len(fields) != len(VALUES_HEADER) or not fields[0]:
            raise garbled
        row, where, text, unit, _ = fields
        match = WHERE.match(where.strip())
        if not match:
            raise garbled
        if match["corner"] not in CORNERS:
            raise RowsTableError(f"{path}:{line_number}: {match['corner']} is not one of {', '.join(CORNERS)}")

        # an empty value is a figure that the run did not measure, never a zero
        value = None
        if text.strip():
            try:
                value = float(text)
            except ValueError:
                raise garbled from None
            if not math.isfinite(value):
                raise garbled

        line = Line(
            corner=match["corner"],
            condition=match["condition"].strip(),
            sample=int(match["sample"]) if match["sample"] else None,
            statistic=match["statistic"],
            count=int(match["count"]) if match["count"] else None,
            value=value,
        )
        values.append((row, unit, line, line_number))
    return values


def read_run(folder, root):
    report = folder / "report.json"
    if not report.is_file():
        raise RowsTableError(f"{report} is missing, so the run is not finished")
    try:
        name = json.loads(report.read_text())["name"]
    except (ValueError, KeyError, TypeError):
        raise RowsTableError(f"{report} names no configuration") from None

    if root is None:
        parents = folder.resolve().parents
        if len(parents) < 3:
            raise RowsTableError(f"{folder} is not build/signoff/NAME of a project; give the project with --root")
        root = parents[2]
    configuration = load_configuration(root, name)
    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    table = read_table(table_path)
    values = read_values(values_path)

    by_about = {}
    for spec in configuration.specs:
        about = spec.get("about", spec["name"])
        if about in by_about:
            raise RowsTableError(f"signoff/{name}.toml: rows {by_about[about]} and {spec['name']} share {about!r}")
        by_about[about] = spec["name"]
    unknown = [about for about in table if about not in by_about]
    if unknown:
        raise RowsTableError(f"{table_path}: unknown row {unknown[0]!r}")

    rows = {}
    for spec in configuration.specs:
        about = spec.get("about", spec["name"])
        if about not in table:
            raise RowsTableError(f"{table_path}: row {spec['name']} ({about!r}) is missing from the run")

        entry = table[about]
        minimum, maximum = parse_limit(entry["Limit"], f"{table_path}, row {spec['name']}")
        if (minimum, maximum) != (spec.get("min"), spec.get("max")):
            raise RowsTableError(f"{table_path}: the limit of row {spec['name']} is not the configuration's")
        if entry["Unit"] != spec.get("unit", ""):
            raise RowsTableError(f"{table_path}: row {spec['name']} is in {entry['Unit']!r}, its limit in {spec.get('unit')!r}")
        status = STATUS.match(entry["Status"])
        if not status:
            raise RowsTableError(f"{table_path}: cannot parse the status {entry['Status']!r} of row {spec['name']}")

        rows[spec["name"]] = Row(
            name=spec["name"],
            about=about,
            minimum=minimum,
            maximum=maximum,
            unit=entry["Unit"],
            status=status["word"],
            stretch=bool(spec.get("stretch")),
            source=source(spec, configuration),
        )

    for row_name, unit, line, line_number in values:
        row = rows.get(row_name)
        if row is None:
            raise RowsTableError(f"{values_path}:{line_number}: unknown row {row_name}")
        if unit != row.unit:
            raise RowsTableError(f"{values_path}:{line_number}: row {row_name} is in {unit!r}, its limit in {row.unit!r}")
        row.lines.append(line)

    for row in rows.values():
        measured = any(line.value is not None for line in row.lines)
        if measured != (row.status != "not measured"):
            raise RowsTableError(f"{folder}: row {row.name} is {row.status} in table.md but has "
                                 f"{'figures' if measured else 'none'} in values.csv")
    return name, list(rows.values())


def condition_text(condition):
    words = []
    for word in condition.split():
        name, _, value = word.partition("=")
        if name == "temp":
            words.append(f"at {value} C")
        elif name == "vdd":
            words.append(f"at {value} V")
        elif name == "tramp" and value[-1:] in SUFFIXES:
            words.append(f"{value[:-1]} {SUFFIXES[value[-1]]} supply ramp")
        else:
            words.append(f"{name} = {value}")
    return ", ".join(words)


def mismatch_where(line, lines):
    if line.statistic:
        return f"{line.corner}, {line.statistic.replace('3sigma', '3 sigma')} of {line.count} samples"
    count = sum(1 for other in lines if other.corner == line.corner and other.sample is not None)
    return f"{line.corner} sample {line.sample} of {count}"


def figures(row, lines):
    """Minimum, typical, maximum and mismatch cells of one condition of a row."""
    nominal = {}
    for line in lines:
        if not line.mismatch:
            if line.corner in nominal:
                raise RowsTableError(f"row {row.name} has two nominal figures at {line.corner}")
            nominal[line.corner] = line.value
    mismatch = [line for line in lines if line.mismatch]

    minimum = typical = maximum = EMPTY
    if len(nominal) == 1:
        typical = next(iter(nominal.values()))
    elif nominal:
        typical = nominal.get("tt", EMPTY)
        if None in nominal.values():
            minimum = maximum = "not measured"
        else:
            minimum, maximum = min(nominal.values()), max(nominal.values())
    if typical is None:
        typical = "not measured"

    worst = EMPTY
    if any(line.value is None for line in mismatch):
        worst = "not measured"
    elif mismatch:
        line = min(mismatch, key=lambda line: row.margin(line.value))
        worst = f"{number(line.value)} ({mismatch_where(line, mismatch)})"

    return [number(cell) if isinstance(cell, float) else cell for cell in (minimum, typical, maximum, worst)]


def table_lines(rows):
    lines = [
        "| Parameter | Min | Typ | Max | With mismatch | Limit | Unit | Status | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        conditions = list(dict.fromkeys(line.condition for line in row.lines))
        stretch = " (stretch)" if row.stretch else ""
        if not row.lines:
            cells = ["not measured"] * 4
            lines.append(f"| {row.about}{stretch} | {' | '.join(cells)} | {row.limit()} | {row.unit} | "
                         f"{row.status} | {row.source} |")
            continue
        for condition in conditions:
            label = row.about if len(conditions) == 1 else f"{row.about}, {condition_text(condition)}"
            cells = figures(row, [line for line in row.lines if line.condition == condition])
            lines.append(f"| {label}{stretch} | {' | '.join(cells)} | {row.limit()} | {row.unit} | "
                         f"{row.status} | {row.source} |")
    return lines


def block_text(runs, run):
    commands = series(f"`signoff run signoff/{name}.toml`" for name, _ in runs)
    rows = [row for _, run_rows in runs for row in run_rows]
    notes = (
        f"Min and Max span the corners {series(CORNERS)} and Typ is the tt figure. A row that runs at "
        f"one corner only gives that figure as Typ and leaves Min and Max empty ({EMPTY}). Mismatch "
        "samples are kept out of those columns, and the column With mismatch gives the worst sample or "
        "statistic against the limit with its corner. A row that the run did not measure reads not "
        "measured. Stretch rows gate nothing."
    )
    return [
        "<!-- written by doc/rows_table.py from the run folders named below; rerun it, never edit the table -->",
        "",
        f"Table 1. Electrical characteristics, {run} ({commands}).",
        "",
        *table_lines(rows),
        "",
        wrap(notes),
    ]


def insert(text, lines, path, first=BEGIN, last=END):
    """The text with the lines between its one pair of marker lines replaced."""
    begin = [index for index, line in enumerate(text.splitlines()) if line.strip() == first]
    end = [index for index, line in enumerate(text.splitlines()) if line.strip() == last]
    if len(begin) != 1 or len(end) != 1 or begin[0] > end[0]:
        raise RowsTableError(f"{path} needs exactly one {first} line followed by one {last} line")
    old = text.splitlines()
    return "\n".join(old[: begin[0] + 1] + lines + old[end[0]:]) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table into doc/datasheet.md.")
    parser.add_argument("folders", nargs="+", type=Path, metavar="RUN", help="finished run folder, build/signoff/NAME")
    parser.add_argument("--run", required=True, help='the run, as the caption names it ("CI run of DATE at commit C")')
    parser.add_argument("--root", type=Path, help="project that made the runs (default: the one each folder sits in)")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        runs = [read_run(folder, args.root) for folder in args.folders]
        if not args.datasheet.is_file():
            raise RowsTableError(f"{args.datasheet} is missing")
        text = insert(args.datasheet.read_text(), block_text(runs, args.run), args.datasheet)
    except RowsTableError as problem:
        print(f"rows_table: {problem}", file=sys.stderr)
        return 1

    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
