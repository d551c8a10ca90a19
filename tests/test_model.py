import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from batrim import verilog_model  # noqa: E402

@pytest.mark.parametrize(
    "model_times, transistor_times, expected",
    [
        ((44.0, 40.0), (40.0, 40.0), 10.0),
        ((40.0, 44.0), (40.0, 40.0), 10.0),
        ((36.0, 40.0), (40.0, 50.0), 20.0),
        ((40.0, 60.0), (50.0, 40.0), 50.0),
    ],
)
def test_settle_error_is_the_worse_edge(model_times, transistor_times, expected):
    edges = ("settle_rise_ns", "settle_fall_ns")
    result = model.settle_error_pct(dict(zip(edges, model_times)), dict(zip(edges, transistor_times)))
    assert result == pytest.approx(expected)


def test_settle_error_catches_swapped_edges():
    transistor = {"settle_rise_ns": 30.0, "settle_fall_ns": 45.0}
    swapped = {"settle_rise_ns": 45.0, "settle_fall_ns": 30.0}
    assert model.settle_error_pct(swapped, transistor) == pytest.approx(50.0)


def test_read_figures_takes_each_name_once():
    text = "noise\npm_deg = 68.7\nugf_mhz = 26.0\n"
    assert verilog_model.read_figures(text, model.LOOP_FIGURES) == {"pm_deg": 68.7, "ugf_mhz": 26.0}


@pytest.mark.parametrize(
    "text",
    [
        "pm_deg = 68.7\n",
        "pm_deg = 68.7\nugf_mhz = abc\n",
        "pm_deg = nan\nugf_mhz = 26.0\n",
        "pm_deg = 68.7\npm_deg = 68.8\nugf_mhz = 26.0\n",
        "",
    ],
)
def test_read_figures_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(verilog_model.BenchError):
        verilog_model.read_figures(text, model.LOOP_FIGURES)


def test_both_step_decks_share_stimulus_and_measures():
    transistor = model.step_deck("t", ["* transistors"], model.REFERENCE_CHECK).splitlines()
    behavioural = model.step_deck("t", ["* model"]).splitlines()
    shared = [line for line in behavioural[2:] if not line.startswith("save")]
    assert all(line in transistor for line in shared)


def test_an_unknown_bench_argument_fails():
    assert model.main(["loops"]) == 2
    assert model.main(["loop", "step"]) == 2


def test_the_model_is_integrated_by_gear_and_the_transistors_by_the_default():
    model_deck = model.step_deck("model", verilog_model.model_dut("model.osdi", {"gm1": 1e-4}))
    transistor_deck = model.step_deck("transistors", ["xdut vdd 0 inp out batrim"])
    assert ".options method=gear" in model_deck.splitlines()
    assert "method=gear" not in transistor_deck
