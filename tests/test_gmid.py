import math

import numpy as np
import pytest

from batrim import gmid

THERMAL_VOLTAGE = 0.025852


def test_exponential_characteristic_gives_one_over_n_vt():
    slope = 1.4
    vgs = np.arange(0.0, 0.4, 0.01)
    current = 1e-9 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    result = gmid.table(vgs, current, np.full_like(vgs, 1e-15))
    inner = result["gm_id_per_v"][1:-1]
    assert inner == pytest.approx(1 / (slope * THERMAL_VOLTAGE), rel=0.02)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.45
    vgs = np.arange(0.6, 1.5, 0.01)
    current = 50e-6 * (vgs - threshold) ** 2
    result = gmid.table(vgs, current, np.full_like(vgs, 20e-15), width=4.0)
    inner = slice(1, -1)
    assert result["gm_id_per_v"][inner] == pytest.approx(2 / (vgs[inner] - threshold), rel=1e-6)
    assert result["id_per_um_a"] == pytest.approx(current / 4.0)
    gm = 100e-6 * (vgs[inner] - threshold)
    assert result["delay_s"][inner] == pytest.approx(20e-15 / gm, rel=1e-6)
    assert result["ft_hz"][inner] == pytest.approx(gm / (2 * math.pi * 20e-15), rel=1e-6)


def test_pfet_sign_is_taken_as_magnitude():
    vgs = np.arange(0.6, 1.0, 0.01)
    current = 50e-6 * (vgs - 0.4) ** 2
    positive = gmid.table(vgs, current, np.full_like(vgs, 1e-15))
    negative = gmid.table(vgs, -current, -np.full_like(vgs, 1e-15))
    assert negative["gm_id_per_v"] == pytest.approx(positive["gm_id_per_v"])


def test_lookup_at_gm_id_interpolates():
    vgs = np.arange(0.6, 1.5, 0.01)
    result = gmid.table(vgs, 50e-6 * (vgs - 0.45) ** 2, np.full_like(vgs, 1e-15))
    point = gmid.at_gm_id(result, 10.0)
    assert point["vgs_v"] == pytest.approx(0.65, abs=0.002)


@pytest.mark.parametrize(
    "vgs, current",
    [
        ([0.1, 0.2, 0.3], [1e-9, float("nan"), 3e-9]),
        ([0.1, 0.2, 0.3], [1e-9, 2e-9]),
        ([0.3, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),
        ([0.1, 0.2], [1e-9, 2e-9]),
    ],
)
def test_bad_sweep_fails(vgs, current):
    with pytest.raises(ValueError):
        gmid.table(vgs, current, np.full(len(vgs), 1e-15))


def test_missing_or_short_sweep_file_fails(tmp_path):
    with pytest.raises(OSError):
        gmid.read_sweep(tmp_path / "absent.txt", ["a"])
    short = tmp_path / "short.txt"
    short.write_text("v a\n0.1 1e-9\n0.2 2e-9\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(short, ["a", "b"])
