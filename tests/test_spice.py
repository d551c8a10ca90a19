import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from batrim import spice  # noqa: E402


@pytest.mark.parametrize("text", [
    "Error: no such vector as t20r",
    "error: measure t80r failed",
    "doAnalyses: TRAN:  Timestep too small; time = 5.1e-06",
    "run simulation(s) aborted",
])
def test_ngspice_failures_are_recognised(text):
    assert spice.FAILURE.search(f"Circuit: BATRIM\n{text}\nerr_mv = 0.1\n")


def test_figures_that_mention_an_error_are_not_failures():
    assert not spice.FAILURE.search("sample 0 error 0.0001 mV\nerr_mv = 0.0001\n")


def test_figures_are_read_by_name_in_any_order():
    text = "pm_deg = 68.7\nnoise = 3\nugf_mhz = 26.0\n"
    assert spice.read_figures(text, ("ugf_mhz", "pm_deg"), "loop") == {"ugf_mhz": 26.0, "pm_deg": 68.7}


@pytest.mark.parametrize("text, message", [
    ("ugf_mhz = 26.0\n", "no figure pm_deg"),
    ("ugf_mhz = 26.0\npm_deg = 68.7\nugf_mhz = 30\n", "twice"),
    ("ugf_mhz = 26.0\npm_deg = inf\n", "unreadable"),
    ("ugf_mhz = 26.0x\npm_deg = 68.7\n", "unreadable"),
])
def test_missing_repeated_or_garbled_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        spice.read_figures(text, ("ugf_mhz", "pm_deg"), "loop")


def test_trim_pins_are_typed_out_with_the_given_code():
    found = []
    lines = spice.expand("trim_pins.spi", 21, found)
    assert ".param code=21" in lines and ".param code=13" not in lines
    assert found == ["trim_code.spi"]
    # the command benches' decks run in their own folders, so the en tie is typed out too
    assert "een en 0 vdd 0 1" in lines
    assert not any(line.startswith(".include") for line in lines)
