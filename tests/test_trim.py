import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from batrim import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "trim.toml").read_text())["case"]


def amperes(readings):
    return [(code, value * 1e-6 if isinstance(value, (int, float)) else value) for code, value in readings]


def listed(case):
    """A case that the procedure is known to miss stays in, marked with its reason."""
    if "miss" in case:
        return pytest.param(case, id=case["name"], marks=pytest.mark.xfail(reason=case["miss"], strict=False))
    return pytest.param(case, id=case["name"])


@pytest.mark.parametrize("case", [listed(case) for case in CASES])
def test_case(case):
    readings = amperes(case["readings"])
    target = case.get("target", 10.0) * 1e-6
    if "code" in case:
        assert trim.pick_code(readings, target).code == case["code"]
    else:
        with pytest.raises(trim.TrimError, match=case["error"]):
            trim.pick_code(readings, target)


def test_law_spans_the_core_spread():
    assert trim.law(13) == pytest.approx(1.0)
    assert trim.law(0) < 1 / 1.48
    assert trim.law(31) > 1 / 0.70


def test_picked_code_is_nearest_in_current():
    for core in (6.5e-6, 7.3e-6, 9.1e-6, 10.0e-6, 11.7e-6, 14.9e-6):
        readings = [(code, core * trim.law(code)) for code in trim.READ_CODES]
        result = trim.pick_code(readings)
        errors = [abs(core * trim.law(code) - trim.TARGET) for code in range(trim.CODES)]
        assert result.code == errors.index(min(errors))
        assert abs(result.predicted - trim.TARGET) <= core / trim.CORE_UNITS / 2 * 1.0001


def test_bits_follow_the_code():
    result = trim.TrimResult(code=13, predicted=10e-6, fractional_code=13.0)
    assert result.bits == {"t0": 1, "t1": 0, "t2": 1, "t3": 1, "t4": 0}
    assert result.pattern == "01101"


def test_command_line():
    run = subprocess.run(
        [sys.executable, "-m", "batrim.trim", "24=13.3333e-6", "8=8.4848e-6"],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert run.returncode == 0
    assert "code = 13" in run.stdout

    run = subprocess.run(
        [sys.executable, "-m", "batrim.trim", "8=8.4848e-6"],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert run.returncode == 2
    assert "missing" in run.stderr

    run = subprocess.run(
        [sys.executable, "-m", "batrim.trim", "8=8.4848e-6", "24=13.3333e-6", "--target", "nan"],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.startswith("trim: target nan is not a finite current")
