import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CORNERS = ["ss_cold", "ff_hot", "fs_hot_high", "sf_cold_low", "ss_hot_low", "ff_cold_high"]
HEADER = "row,where,value,unit,netlist\n"


def write_runs(folder, lines_by_bench):
    for bench in crossings.BENCHES:
        path = folder / f"crossings.sim.{bench}" / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        path.write_text(HEADER + "".join(line + "\n" for line in lines_by_bench.get(bench, [])))


def run(folder, *extra):
    out = folder / "crossings.md"
    argv = ["--date", "2026-12-25", "--commit", "8a6402d", "--runs", str(folder), "--out", str(out), *extra]
    return crossings.main(argv), out


def test_known_values_give_known_page(tmp_path):
    ugf = [f"ugf,{corner},{25 + index},MHz,schematic" for index, corner in enumerate(CORNERS)]
    ugf[2] = "ugf,fs_hot_high,18.5,MHz,schematic"
    samples = [f"linearity_mismatch,{corner} sample {sample},{0.1 * sample},mV,schematic"
               for corner in CORNERS for sample in (1, 2, 4)]
    stretch = [f"ibias_trim_temp,{corner} temp=70,9.5,%,schematic" for corner in CORNERS]
    write_runs(tmp_path, {"loop": ugf, "linearity": samples, "trim": stretch})

    code, out = run(tmp_path, "--dirty")
    text = out.read_text()
    prose = " ".join(text.split())
    assert code == 0
    assert "| ugf |  | at least 20 MHz | 25 | 26 | **18.5** missed | 28 | 29 | 30 | missed at 1 of 6 |" in text
    assert "| linearity_mismatch | worst of 3 samples | at most 0.3 mV | **0.4** missed |" in text
    assert "| ibias_trim_temp (stretch) | 70 C | at most 8 % |" in text
    assert "missed at 6 of 6, gates nothing |" in text
    assert "| phase_margin |  | at least 55 deg | not run |" in text
    assert "missed at a crossing corner: ugf at fs_hot_high and linearity_mismatch at ss_cold, ff_hot," in prose
    assert "no figure for phase_margin, slew_rise," in prose
    assert "run on 2026-12-25 at commit 8a6402d, with uncommitted changes" in prose


def test_missing_values_fail(tmp_path, capsys):
    write_runs(tmp_path, {})
    (tmp_path / "crossings.sim.step" / "spec" / "values.csv").unlink()
    code, out = run(tmp_path)
    assert code == 1
    assert "crossings.sim.step/spec/values.csv is missing" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("line, message", [
    ("ugf,ss_cold,22.4,MHz", "cannot parse"),
    ("ugf,ss_cold,fast,MHz,schematic", "cannot parse"),
    ("ugf,ss_cold,nan,MHz,schematic", "cannot parse"),
    ("gain,ss_cold,60,dB,schematic", "row gain has no limit"),
    ("ugf,tt,22.4,MHz,schematic", "tt is not a crossing corner"),
])
def test_garbled_lines_fail(tmp_path, capsys, line, message):
    write_runs(tmp_path, {"loop": [line]})
    code, _ = run(tmp_path)
    assert code == 1
    assert message in capsys.readouterr().err
