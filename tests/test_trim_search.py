import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_search", ROOT / "benches" / "trim_search.py")
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)


def log(core, tester_order=(8, 24), final_scale=1.0, skip=None, extra=""):
    lines = ["Circuit: BATRIM trim search", "Doing analysis at TEMP = 27.000000"]
    for code in tester_order:
        lines.append(f"reading tester code {code} = {core * (20 + code) / 33:.6e}")
    for code in range(32):
        if code != skip:
            lines.append(f"reading final code {code} = {final_scale * core * (20 + code) / 33:.6e}")
    return "\n".join(lines) + "\n" + extra


def test_known_core_gives_known_code_and_error():
    tester, final = trim_search.parse(log(7e-6))
    result, current, error = trim_search.error_percent(tester, final)
    assert result.code == 27
    assert current == pytest.approx(7e-6 * 47 / 33)
    assert error == pytest.approx(abs(7e-6 * 47 / 33 - 10e-6) / 10e-6 * 100, rel=1e-4)


def test_readings_in_either_order():
    first = trim_search.error_percent(*trim_search.parse(log(12e-6, (8, 24))))
    second = trim_search.error_percent(*trim_search.parse(log(12e-6, (24, 8))))
    assert first[0].code == second[0].code == 7


def test_final_drift_shows_in_the_error():
    # a part that reads true at 27 C but runs 5 % high at the run's temperature
    tester, final = trim_search.parse(log(10e-6, final_scale=1.05))
    result, current, error = trim_search.error_percent(tester, final)
    assert result.code == 13
    assert error == pytest.approx(5.0, rel=1e-3)


def test_halved_final_current_is_a_large_error():
    tester, final = trim_search.parse(log(10e-6, final_scale=0.5))
    assert trim_search.error_percent(tester, final)[2] == pytest.approx(50.0, rel=1e-3)


def test_missing_final_code_fails():
    with pytest.raises(ValueError, match="missing"):
        trim_search.parse(log(10e-6, skip=17))


def test_missing_tester_reading_fails():
    with pytest.raises(ValueError, match="missing"):
        trim_search.parse(log(10e-6, tester_order=(8,)))


def test_garbled_reading_fails():
    with pytest.raises(ValueError, match="unreadable"):
        trim_search.parse(log(10e-6) + "reading final code 3 = 1.2e-5x\n")


def test_repeated_reading_fails():
    with pytest.raises(ValueError, match="twice"):
        trim_search.parse(log(10e-6) + "reading final code 3 = 1.0e-5\n")


def test_deck_reads_at_tester_conditions_then_run_conditions():
    text = trim_search.deck("header.spice", "cells.spice", 70.0, 1.7)
    tester_part, final_part = text.split("option temp=70.0")
    assert "option temp=27" in tester_part and "alter vsupply dc = 1.8" in tester_part
    assert "alter vsupply dc = 1.7" in final_part
    assert tester_part.index(".include header.spice") < tester_part.index(".include cells.spice")
    assert tester_part.index(".include cells.spice") < tester_part.index("xref ")
    # code 8 sets t3 alone, code 24 sets t3 and t4
    assert "alter vt3 dc = 1.8" in tester_part and "alter vt4 dc = 1.8" in tester_part


def test_tester_only_deck_reads_no_final_code():
    text = trim_search.deck("header.spice", "cells.spice", 27, 1.8, final_codes=())
    assert "reading tester code 8" in text and "reading tester code 24" in text
    assert "reading final" not in text
    tester, final = trim_search.parse(log(10e-6).split("reading final")[0], final_codes=())
    assert final == {} and sorted(tester) == [8, 24]


def test_tester_only_parse_still_needs_both_readings():
    with pytest.raises(ValueError, match="missing"):
        trim_search.parse("reading tester code 8 = 7.6e-6\n", final_codes=())
