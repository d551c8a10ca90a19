import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rows_table"
spec = importlib.util.spec_from_file_location("rows_table", ROOT / "doc" / "rows_table.py")
rows_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows_table)

RUN = "CI run of 2026-12-25 at commit cdc1e15"
PAGE = "# BATRIM\n\nText before.\n\n<!-- rows: begin -->\nold table\n<!-- rows: end -->\n\nText after.\n"


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES, tmp_path / "project")
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(PAGE)
    return tmp_path / "project", datasheet


def run(project, *folders):
    root, datasheet = project
    argv = [str(root / folder) for folder in folders or ("batrim", "core")]
    argv += ["--run", RUN, "--root", str(root), "--datasheet", str(datasheet)]
    return rows_table.main(argv), datasheet.read_text()


def table(text):
    """Parameter to its cells: min, typ, max, mismatch, limit, unit, status, source."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def edit(project, path, old, new):
    file = project[0] / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new))


def test_known_rows_give_known_table(project):
    code, text = run(project)
    rows = table(text)
    assert code == 0
    assert rows["Unity-gain frequency into 3 pF"] == [
        "22.5", "28.2", "36.7", "—", "at least 20", "MHz", "met", "extracted core"]
    assert rows["Input offset, mean magnitude plus three sigma"] == [
        "—", "—", "—", "-7.26 (fs_hot, 3 sigma of 30 samples)", "-15 to 15", "mV", "met", "extracted core"]
    assert rows["Bend of the follower with mismatch"][:4] == ["—", "—", "—", "0.445 (fs_hot sample 2 of 3)"]
    assert rows["Supply current at typical"][:3] == ["—", "320", "—"]
    assert rows["Bias current error at 0 C and 70 C, at 0 C (stretch)"][:3] == ["6.52", "7.28", "8.08"]
    assert rows["Bias current error at 0 C and 70 C, at 70 C (stretch)"][:3] == ["11.9", "12.1", "13.6"]
    assert rows["Transconductance of stage 2"][:3] == ["4.29", "5.25", "6.72"]
    assert "Table 1. Electrical characteristics, CI run of 2026-12-25 at commit cdc1e15" in text
    assert text.startswith("# BATRIM\n\nText before.\n\n<!-- rows: begin -->\n")
    assert text.endswith("<!-- rows: end -->\n\nText after.\n")
    assert "old table" not in text


def test_sources(project):
    rows = table(run(project)[1])
    assert rows["Unity-gain frequency into 3 pF"][-1] == "extracted core"
    assert rows["Bias current error at 0 C and 70 C, at 70 C (stretch)"][-1] == "schematic"
    assert rows["Settling time of the model against the transistors"][-1] == "model"
    assert rows["Transconductance of stage 1"][-1] == "extracted stage 1"
    assert rows["Transconductance of stage 2"][-1] == "extracted stage 2"


def test_the_model_loop_reads_as_model_though_it_lists_drawn_cells():
    configuration = rows_table.Configuration("batrim", cells=["batrim_stage1"], drawn={"batrim_stage1"})
    configuration.benches["model_loop"] = {"name": "model_loop", "cell": ["batrim_stage1"]}
    configuration.benches["loop"] = {"name": "loop"}
    assert rows_table.source({"name": "model_phase_margin", "figure": "model_loop.pm_deg"}, configuration) == "model"
    assert rows_table.source({"name": "phase_margin", "figure": "loop.pm_deg"}, configuration) == "extracted stage 1"


def test_a_bench_with_every_leaf_drawn_reads_as_extracted_leaves():
    cells = ["batrim_ref", "batrim_bias", "batrim_stage1", "batrim_stage2"]
    configuration = rows_table.Configuration("batrim", cells=cells, drawn=set(cells))
    configuration.benches["loop"] = {"name": "loop"}
    assert rows_table.source({"name": "phase_margin", "figure": "loop.pm_deg"}, configuration) == "extracted leaves"
    configuration.drawn = set(cells[2:])
    assert rows_table.source({"name": "phase_margin", "figure": "loop.pm_deg"}, configuration) == "extracted core"


def test_missing_figure_reads_not_measured(project):
    rows = table(run(project)[1])
    assert rows["Settling time of the model against the transistors"][:4] == ["not measured"] * 4
    assert rows["Settling time of the model against the transistors"][6] == "not measured"


def test_empty_value_is_not_a_zero(project):
    edit(project, "batrim/spec/values.csv", "ugf,fs_hot,34.6,", "ugf,fs_hot,,")
    rows = table(run(project)[1])
    assert rows["Unity-gain frequency into 3 pF"][:3] == ["not measured", "28.2", "not measured"]


def test_lines_in_reverse_order(project):
    path = project[0] / "batrim" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    rows = table(run(project)[1])
    assert rows["Unity-gain frequency into 3 pF"][:3] == ["22.5", "28.2", "36.7"]
    assert rows["Bend of the follower with mismatch"][3] == "0.445 (fs_hot sample 2 of 3)"
    assert rows["Input offset, mean magnitude plus three sigma"][3] == "-7.26 (fs_hot, 3 sigma of 30 samples)"


def test_worst_of_two_sided_limit_on_the_high_side(project):
    edit(project, "batrim/spec/values.csv", "fs_hot, 3sigma of 30 samples\",6.62", "fs_hot, 3sigma of 30 samples\",9.1")
    rows = table(run(project)[1])
    assert rows["Input offset, mean magnitude plus three sigma"][3] == "9.1 (fs_hot, 3 sigma of 30 samples)"


def test_mismatch_stays_out_of_the_corner_columns(project):
    edit(project, "batrim/spec/values.csv", "ugf,fs_hot,34.6,MHz,schematic",
         "ugf,fs_hot,34.6,MHz,schematic\nugf,fs_hot sample 1,18.5,MHz,schematic\nugf,fs_hot sample 2,40.2,MHz,schematic")
    rows = table(run(project)[1])
    assert rows["Unity-gain frequency into 3 pF"][:4] == ["22.5", "28.2", "36.7", "18.5 (fs_hot sample 1 of 2)"]


@pytest.mark.parametrize("path, old, new, message", [
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_hot,fast,MHz,schematic", "cannot parse"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_hot,22.5,MHz", "cannot parse"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_hot,nan,MHz,schematic", "cannot parse"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_hot at 3,22.5,MHz,schematic", "cannot parse"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_cold,22.5,MHz,schematic", "ss_cold is not one of"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "gain,ss_hot,67,dB,schematic", "unknown row gain"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,ss_hot,22.5,kHz,schematic", "is in 'kHz'"),
    ("batrim/spec/values.csv", "ugf,ss_hot,22.5,MHz,schematic", "ugf,tt,22.5,MHz,schematic", "two nominal figures at tt"),
    ("batrim/spec/table.md", "| Supply current at typical |", "| Supply current |", "unknown row 'Supply current'"),
    ("batrim/spec/table.md", "| at most 350 |", "| below 350 |", "cannot parse the limit"),
    ("batrim/spec/table.md", "| at most 350 |", "| at most 300 |", "not the configuration's"),
    ("batrim/spec/table.md", "| 320.2 | met on the schematic |", "| 320.2 | waived |", "cannot parse the status"),
    ("batrim/spec/table.md", "|  |  |  | not measured |", "|  |  |  | met |", "has none in values.csv"),
])
def test_garbled_input_fails(project, capsys, path, old, new, message):
    edit(project, path, old, new)
    code, text = run(project)
    assert code == 1
    assert message in capsys.readouterr().err
    assert text == PAGE


@pytest.mark.parametrize("path", ["batrim/spec/values.csv", "core/spec/table.md", "core/report.json", "signoff/core.toml"])
def test_missing_file_fails(project, capsys, path):
    (project[0] / path).unlink()
    code, text = run(project)
    assert code == 1
    assert "is missing" in capsys.readouterr().err
    assert text == PAGE


def test_missing_markers_fail(project, capsys):
    project[1].write_text("# BATRIM\n\n<!-- rows: begin -->\n")
    code, text = run(project)
    assert code == 1
    assert "<!-- rows: end -->" in capsys.readouterr().err
    assert text == "# BATRIM\n\n<!-- rows: begin -->\n"


def test_command_line(project):
    root, datasheet = project
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "rows_table.py"), str(root / "core"),
                           "--run", RUN, "--root", str(root), "--datasheet", str(datasheet)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| Transconductance of stage 1 | 125 | 145 | 172 |" in datasheet.read_text()
