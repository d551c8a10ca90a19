import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
trimmed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trimmed)


@pytest.mark.parametrize("bench", sorted(trimmed.FIGURES))
def test_compose_sets_the_picked_code_once(bench):
    text = trimmed.compose(bench, "header.spice", "cells.spice", 21)
    assert text.count(".param code=21") == 1
    assert ".param code=13" not in text
    assert ".include trim_" not in text and ".include ../ip/" not in text
    # the bits follow the code through the shared include
    assert ".param b0={code - 2*floor(code/2)}" in text


def test_figures_read_every_figure_once():
    text = "ugf_mhz = 28.4\npm_deg = 68.7\n"
    assert trimmed.figures("loop", text) == {"ugf_mhz": 28.4, "pm_deg": 68.7}


@pytest.mark.parametrize("text, message", [
    ("ugf_mhz = 28.4\n", "no figure pm_deg"),
    ("ugf_mhz = 28.4\npm_deg = 68.7\npm_deg = 60\n", "twice"),
    ("ugf_mhz = 28.4\npm_deg = nan(ind)\n", "unreadable"),
    ("ugf_mhz = nan\npm_deg = 68.7\n", "unreadable"),
])
def test_missing_repeated_or_garbled_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        trimmed.figures("loop", text)
