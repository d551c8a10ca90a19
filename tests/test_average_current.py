import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import average_current  # noqa: E402

CASE = ROOT / "tests" / "cases" / "average_current"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "batrim"
    shutil.copytree(CASE, folder)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# BATRIM\n\n{average_current.BEGIN}\nstale table\n{average_current.END}\n\nafter\n")
    return folder, datasheet


def edit(folder, corner, tlow, old, new):
    path = folder / "spec" / "wake" / f"{corner}_tlow_{tlow}" / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def write(run, name="case run"):
    folder, datasheet = run
    return average_current.main([str(folder), "--run", name, "--datasheet", str(datasheet)])


def test_the_table_replaces_the_old_one_and_names_the_run(run):
    assert write(run) == 0
    text = run[1].read_text()
    assert "stale table" not in text and text.endswith("after\n")
    assert "Table 2. Average supply current against sample rate, from the wake bench of the case run" in text
    for rate in ("1 kS/s", "4 kS/s", "10 kS/s", "100 kS/s"):
        assert f"| {rate} |" in text


def test_the_average_is_one_wake_and_window_a_period_plus_the_power_down_current():
    figures = {"idd_on_ua": 331.0, "wake_charge_nc": 0.125, "wake_us": 0.54, "pd_idd_ua": 0.0017}
    charge_nc = 0.125 + 331.0 * (2.15 - 0.54) * 1e-3
    expected = charge_nc * 1e3 / 1000 + 0.0017 * (1000 - 2.15) / 1000
    assert average_current.average_ua(figures, 1) == pytest.approx(expected)


def test_the_larger_power_down_current_of_the_two_runs_is_taken(run):
    figures = average_current.corner_figures(run[0] / "spec" / "wake", "fs_hot")
    assert figures["pd_idd_ua"] == 0.62


@pytest.mark.parametrize("corner, tlow, old, new, message", [
    ("tt", "20u", "wake_us = 0.54", "wake_us = fast", "cannot parse"),
    ("tt", "20u", "wake_us = 0.54", "wake_us = nan", "cannot parse"),
    ("ss_hot", "20u", "idd_on_ua = 300.0\n", "", "printed no idd_on_ua"),
    ("sf_cold", "1m", "pd_idd_ua = 0.0002\n", "", "printed no pd_idd_ua"),
    ("ff_cold", "20u", "wake_us = 0.46", "wake_us = 2.4", "longer than the host waits"),
    ("fs_hot", "20u", "wake_us = 0.38\n", "wake_us = 0.38\nwake_us = 0.38\n", "printed twice"),
])
def test_a_garbled_or_missing_figure_stops_the_table(run, capsys, corner, tlow, old, new, message):
    edit(run[0], corner, tlow, old, new)
    assert write(run) == 1
    assert message in capsys.readouterr().err
    assert "stale table" in run[1].read_text()


def test_a_missing_run_stops_the_table(run, capsys):
    shutil.rmtree(run[0] / "spec" / "wake" / "tt_tlow_1m")
    assert write(run) == 1
    assert "is missing" in capsys.readouterr().err


def test_a_datasheet_without_its_markers_is_refused(run, capsys):
    run[1].write_text("# BATRIM\n")
    assert write(run) == 1
    assert "needs exactly one" in capsys.readouterr().err
