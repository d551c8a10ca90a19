import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import longrun  # noqa: E402

PARAMETER_LOG = """\
settle_err_pct = 21.05
gm1 = 0.000145005
imax_rise = 2.98828e-05
imax_fall = 3.00729e-05
vos = -0.000204
r1 = 306910
c1 = 2.46173e-12
vx0 = 0.531458
ct_rise = 9.77e-14
ct_fall = 8.08e-14
is2 = 0.000947399
vt2 = 0.561293
slope2 = 0.074
i2 = 0.000248207
r2 = 9619.4
c2 = 3.42879e-13
vo0 = 0.449796
cc = 7.58583e-13
rz = 920.115
tm = 1.27e-09
tp = 4.4e-10
tf = 3.1e-11
id0 = 1.71e-05
knee_rise = 0.12
knee_fall = 0.23
gm1_measured = 0.000145005
gm2 = 0.00524857
"""


def sample_lines(errors, window=150, final=999):
    return "".join(f"sample {sample} error_mv = {error} window_ns = {window} final_ns = {final}\n"
                   for sample, error in enumerate(errors))


def test_levels_repeat_for_the_fixed_seed_and_stay_in_range():
    levels = longrun.channel_levels()
    assert len(levels) == longrun.SAMPLES == 1000
    assert np.array_equal(levels, longrun.channel_levels())
    assert levels.min() >= 0.15 and levels.max() <= 0.75
    assert np.ptp(levels) > 0.5


def test_pwl_has_every_sample_with_1ns_edges():
    levels = longrun.channel_levels()
    text = longrun.pwl_source(levels)
    points = [(int(time), float(level)) for time, level in re.findall(r"^\+ (\d+)n (\S+)$", text, re.MULTILINE)]
    assert text.startswith("vin in 0 pwl(\n") and text.endswith("+ )\n")
    assert len(points) == 2 + 2 * len(levels)

    times = np.array([time for time, _ in points])
    values = np.array([level for _, level in points])
    assert np.all(np.diff(times) > 0)
    edges = np.diff(times)[1::2]
    assert np.all(edges == 1)
    assert np.all(np.diff(times)[2::2] == 999)
    assert np.array_equal(values[2::2], levels) and np.array_equal(values[3::2], levels)
    assert np.all((values >= 0.15) & (values <= 0.75))


def test_steps_start_from_the_idle_level():
    steps = longrun.steps_mv(np.array([0.75, 0.15, 0.5]))
    assert steps == pytest.approx([300, -600, 350])


@pytest.mark.parametrize("errors, worst, sample", [
    ([0.5e-3, -2e-3, 1e-3, 0.25e-3], 2e-3, 1),
    ([0.25e-3, 1e-3, -2e-3, 0.5e-3], 2e-3, 2),
    ([3e-3, 0, 0, 0], 3e-3, 0),
    ([0, 0, 0, -3e-3], 3e-3, 3),
])
def test_worst_and_mean_in_either_order(errors, worst, sample):
    levels = np.array([0.15, 0.75, 0.15, 0.45])
    read = longrun.read_errors(sample_lines(errors), count=4)
    figures = longrun.summarize(read, levels)
    assert figures["worst_err_mv"] == pytest.approx(worst)
    assert figures["worst_sample"] == sample
    assert figures["worst_step_mv"] == pytest.approx(longrun.steps_mv(levels)[sample])
    assert figures["mean_err_mv"] == pytest.approx(np.mean(np.abs(errors)))


def test_samples_are_read_in_sample_order_whatever_the_line_order():
    lines = sample_lines([1e-3, 2e-3, 3e-3]).splitlines(keepends=True)
    assert longrun.read_errors("".join(reversed(lines)), count=3) == pytest.approx([1e-3, 2e-3, 3e-3])


@pytest.mark.parametrize("text, message", [
    (sample_lines([1e-3, 2e-3]), "1 of 3 samples missing"),
    (sample_lines([1e-3, 2e-3, 3e-3]) + "sample 1 error_mv = 0 window_ns = 150 final_ns = 999\n", "twice"),
    (sample_lines([1e-3, "nan", 3e-3]), "unreadable"),
    (sample_lines([1e-3, 2e-3, 3e-3], window=151), "read at 151 ns"),
])
def test_missing_repeated_garbled_or_misplaced_samples_fail(text, message):
    with pytest.raises(longrun.LongrunError, match=message):
        longrun.read_errors(text, count=3)


def test_parameters_read_in_card_order():
    values = longrun.read_parameters(PARAMETER_LOG)
    assert tuple(values) == longrun.PARAMETERS
    assert values["gm1"] == 0.000145005 and values["rz"] == 920.115
    assert "c1=2.46173e-12" in longrun.verilog_model.model_card(values)
    assert "tf=3.1e-11" in longrun.verilog_model.model_card(values)


@pytest.mark.parametrize("name", ["gm1", "slope2", "rz", "tf", "id0", "knee_fall"])
def test_missing_parameter_fails(name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", PARAMETER_LOG)
    with pytest.raises(longrun.LongrunError, match=f"no figure {name}"):
        longrun.read_parameters(text)


@pytest.mark.parametrize("line, message", [
    ("vt2 = nan", "unreadable"),
    ("vt2 = 0.56V1", "unreadable"),
    ("vt2 = ", "no figure vt2"),
])
def test_garbled_parameter_fails(line, message):
    text = PARAMETER_LOG.replace("vt2 = 0.561293", line)
    with pytest.raises(longrun.LongrunError, match=message):
        longrun.read_parameters(text)


def test_failed_bench_run_is_refused():
    text = PARAMETER_LOG + "model bench failed: ngspice failed, see step_model.log\n"
    with pytest.raises(longrun.LongrunError, match="model bench run failed"):
        longrun.read_parameters(text)


def test_deck_counts_samples_and_runs_on_one_thread():
    values = longrun.read_parameters(PARAMETER_LOG)
    text = longrun.deck("batrim_amp.osdi", values, count=1000)
    assert "set num_threads=1" in text
    assert "while sample < 1000" in text
    assert "tran 1n 1001000n 0 0.2n" in text
    assert ".include channels.spi" in text and "nmodel inp out out batrim_model" in text


def test_bench_summaries_pass_a_missed_row_and_refuse_a_failed_run():
    finished = "model tt: settle_err_pct=21.05, gm1=0.000145 and 3 more\nrow model_settle, missed on the schematic: 21.05 %\n"
    longrun.check_summaries(finished, ["tt"])
    failed = finished + "model fs_hot: the command of bench model exited with 1; see build/signoff\n"
    with pytest.raises(longrun.LongrunError, match="failed at fs_hot: the command"):
        longrun.check_summaries(failed, ["tt", "fs_hot"])
    with pytest.raises(longrun.LongrunError, match="failed at ss_hot: no summary line"):
        longrun.check_summaries(finished, ["tt", "ss_hot"])
