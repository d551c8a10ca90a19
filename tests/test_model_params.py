import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from batrim import model_params  # noqa: E402

STAGES = {
    "gm1": 145e-6,
    "gm2": 5.2e-3,
    "rz": 920.0,
    "cc": 0.76e-12,
    "r1": 307e3,
    "c1": 0.62e-12,
    "r2": 9.6e3,
    "c2": 0.34e-12,
}


def admittances(p, freq, doublet_hz=None):
    s = 2j * np.pi * freq
    branch = 1 / (p["rz"] + 1 / (s * p["cc"]))
    gm1 = np.full(freq.shape, p["gm1"], dtype=complex)
    if doublet_hz:
        # half the current through a mirror pole
        gm1 = p["gm1"] / 2 * (1 + 1 / (1 + s / (2 * np.pi * doublet_hz)))
    yxx = 1 / p["r1"] + s * p["c1"] + branch
    yox = -p["gm2"] + branch
    yoo = 1 / p["r2"] + s * p["c2"] + branch
    return gm1, yxx, yox, yoo, branch


FREQ = np.logspace(2, 8.3, 253)


def test_small_signal_recovers_every_stage_parameter():
    found = model_params.small_signal(FREQ, *admittances(STAGES, FREQ))
    for name, value in STAGES.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=0), name


def test_small_signal_sees_a_doubled_miller_capacitor():
    doubled = {**STAGES, "cc": 2 * STAGES["cc"]}
    found = model_params.small_signal(FREQ, *admittances(doubled, FREQ))
    assert found["cc"] == pytest.approx(doubled["cc"], rel=2e-3, abs=0)


def test_stage1_phase_of_a_mirror_doublet():
    gm1 = admittances(STAGES, FREQ, doublet_hz=95e6)[0]
    # half the signal through a pole at 95 MHz
    expected = math.degrees(np.angle(0.5 * (1 + 1 / (1 + 1j * 28 / 95))))
    assert model_params.stage1_phase_deg(FREQ, gm1, 28e6) == pytest.approx(expected, abs=0.05)
    assert expected < 0


TAIL_FREQ = np.logspace(5, 7, 21)


def tail_vector(ct, edge, conductance=3.7e-6):
    """Stage 1's current into x per volt on the lower input, with the tail's output conductance."""
    sign = {"rise": 1, "fall": -1}[edge]
    return sign * (conductance + 2j * np.pi * TAIL_FREQ * ct)


def write_vector(path, freq, values):
    np.savetxt(path, np.column_stack([freq, values.real, values.imag]))


@pytest.mark.parametrize("edge, ct", [("rise", 97.7e-15), ("fall", 80.8e-15)])
def test_tail_charge_of_a_known_capacitance(edge, ct):
    assert model_params.tail_charge(TAIL_FREQ, tail_vector(ct, edge), edge) == pytest.approx(ct, rel=1e-3, abs=0)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_tail_charge_refuses_the_other_edge_or_sign(edge, other):
    with pytest.raises(model_params.BenchError):
        model_params.tail_charge(TAIL_FREQ, tail_vector(90e-15, other), edge)
    with pytest.raises(model_params.BenchError):
        model_params.tail_charge(TAIL_FREQ, -tail_vector(90e-15, edge), edge)


def test_tail_charge_refuses_an_absurd_capacitance():
    with pytest.raises(model_params.BenchError):
        model_params.tail_charge(TAIL_FREQ, tail_vector(5e-12, "rise"), "rise")


def test_tail_charge_is_read_at_1mhz_not_at_the_edges_of_the_run():
    # a pole at 20 MHz bends the higher points, which a read at the top would catch
    pole = 1 / (1 + 1j * TAIL_FREQ / 20e6)
    found = model_params.tail_charge(TAIL_FREQ, tail_vector(90e-15, "rise") * pole, "rise")
    ratio = 1e6 / 20e6
    expected = (90e-15 - 3.7e-6 * ratio / (2 * np.pi * 1e6)) / (1 + ratio**2)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


def test_tail_charges_from_the_written_runs(tmp_path):
    write_vector(tmp_path / "tail_rise.txt", TAIL_FREQ, tail_vector(97.7e-15, "rise"))
    write_vector(tmp_path / "tail_fall.txt", TAIL_FREQ, tail_vector(80.8e-15, "fall"))
    found = model_params.tail_charges(tmp_path)
    assert found["rise"] == pytest.approx(97.7e-15, rel=1e-3, abs=0)
    assert found["fall"] == pytest.approx(80.8e-15, rel=1e-3, abs=0)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("fall_text", [
    None,
    "",
    "1e5 abc 2e-8\n1e6 3e-6 5e-7\n",
    "1e5 3e-6\n1e6 3e-6\n",
    "1e5 3e-6 nan\n1e6 3e-6 nan\n",
])
def test_tail_charges_fail_on_a_missing_or_garbled_run(tmp_path, fall_text):
    write_vector(tmp_path / "tail_rise.txt", TAIL_FREQ, tail_vector(97.7e-15, "rise"))
    if fall_text is not None:
        (tmp_path / "tail_fall.txt").write_text(fall_text)
    with pytest.raises(model_params.BenchError):
        model_params.tail_charges(tmp_path)


def test_tail_charges_fail_on_a_run_that_misses_1mhz(tmp_path):
    low = TAIL_FREQ[TAIL_FREQ < 0.9e6]
    write_vector(tmp_path / "tail_rise.txt", low, 2j * np.pi * low * 97.7e-15)
    write_vector(tmp_path / "tail_fall.txt", TAIL_FREQ, tail_vector(80.8e-15, "fall"))
    with pytest.raises(model_params.BenchError):
        model_params.tail_charges(tmp_path)


# the bench's own AC axis, 40 points a decade
AC_FREQ = np.logspace(2, math.log10(5e9), 40 * 7 + 28)


def single_pole(freq, pole_hz, low=0.98):
    return low / (1 + 1j * freq / pole_hz)


def stage1_drives(freq, mirror, half=85e-6, tail_c=110e-15, tail_g=3.7e-6, feedthrough_c=0.0):
    """Currents into a held x per volt on inp and on inn, for a tail of finite impedance."""
    s = 2j * np.pi * freq
    g = half - s * feedthrough_c
    k = g / (2 * g + tail_g + s * tail_c)
    inp = g * (k - 1) - mirror * g * k
    inn = g * k - mirror * g * (k - 1)
    return inp, inn


@pytest.mark.parametrize("pole_hz", [75e6, 150e6, 300e6])
def test_mirror_pole_of_a_known_mirror(pole_hz):
    found = model_params.mirror_pole(AC_FREQ, single_pole(AC_FREQ, pole_hz), 35e6)
    assert found == pytest.approx(pole_hz, rel=5e-3)


@pytest.mark.parametrize("low", [0.4, -0.98, 1.6])
def test_mirror_pole_refuses_a_transfer_far_from_1(low):
    with pytest.raises(model_params.BenchError):
        model_params.mirror_pole(AC_FREQ, single_pole(AC_FREQ, 150e6, low), 35e6)


def test_mirror_pole_refuses_a_transfer_without_lag():
    leading = 0.98 * (1 + 1j * AC_FREQ / 150e6)
    with pytest.raises(model_params.BenchError):
        model_params.mirror_pole(AC_FREQ, leading, 35e6)
    with pytest.raises(model_params.BenchError):
        model_params.mirror_pole(AC_FREQ, np.full(AC_FREQ.shape, 0.98, dtype=complex), 35e6)


@pytest.mark.parametrize("tail_c", [50e-15, 110e-15, 400e-15])
def test_differential_transfer_drops_the_tail_node(tail_c):
    inp, inn = stage1_drives(AC_FREQ, single_pole(AC_FREQ, 150e6, low=1.0), tail_c=tail_c)
    found = model_params.mirror_pole(AC_FREQ, model_params.differential_transfer(AC_FREQ, inp, inn), 35e6)
    assert found == pytest.approx(150e6, rel=5e-3)


def test_differential_transfer_counts_the_feedthrough_twice():
    # a gate-drain capacitance puts a zero at half / c in each half's transconductance
    zero_hz = 85e-6 / (2 * np.pi * 40e-15)
    inp, inn = stage1_drives(AC_FREQ, single_pole(AC_FREQ, 150e6, low=1.0), feedthrough_c=40e-15)
    found = model_params.mirror_pole(AC_FREQ, model_params.differential_transfer(AC_FREQ, inp, inn), 35e6)
    read = (1 - 1j * 35e6 / zero_hz) * (1 + 1 / (1 + 1j * 35e6 / 150e6)) - 1
    assert found == pytest.approx(35e6 / (1 / read).imag, rel=5e-3)
    assert found < 0.6 * 150e6


def test_differential_transfer_refuses_swapped_or_repeated_drives():
    inp, inn = stage1_drives(AC_FREQ, single_pole(AC_FREQ, 150e6))
    for pair in ((inn, inp), (inn, inn), (inp, inp)):
        with pytest.raises(model_params.BenchError):
            model_params.differential_transfer(AC_FREQ, *pair)


@pytest.mark.parametrize("feedthrough_c", [20e-15, 40e-15, 80e-15])
def test_pair_lag_of_a_known_feedthrough(feedthrough_c):
    # g = half - s c, so tan(lag) / w is c / half at every frequency
    mirror = single_pole(AC_FREQ, 150e6)
    inp, inn = stage1_drives(AC_FREQ, mirror, feedthrough_c=feedthrough_c)
    found = model_params.pair_lag(AC_FREQ, inp, inn, mirror, 35e6)
    assert found == pytest.approx(feedthrough_c / 85e-6, rel=5e-3)


def test_pair_lag_drops_the_tail_node_and_the_mirror():
    for tail_c, pole_hz in ((50e-15, 80e-6), (400e-15, 300e6)):
        mirror = single_pole(AC_FREQ, pole_hz)
        inp, inn = stage1_drives(AC_FREQ, mirror, tail_c=tail_c, feedthrough_c=40e-15)
        assert model_params.pair_lag(AC_FREQ, inp, inn, mirror, 35e6) == pytest.approx(40e-15 / 85e-6, rel=5e-3)


def test_pair_lag_refuses_a_pair_that_leads_or_swapped_drives():
    mirror = single_pole(AC_FREQ, 150e6)
    inp, inn = stage1_drives(AC_FREQ, mirror, feedthrough_c=-40e-15)
    with pytest.raises(model_params.BenchError):
        model_params.pair_lag(AC_FREQ, inp, inn, mirror, 35e6)
    inp, inn = stage1_drives(AC_FREQ, mirror, feedthrough_c=40e-15)
    with pytest.raises(model_params.BenchError):
        model_params.pair_lag(AC_FREQ, inn, inp, mirror, 35e6)


def write_mirror_runs(directory, freq, pole_hz=150e6):
    mirror = single_pole(freq, pole_hz)
    inp, inn = stage1_drives(freq, mirror, feedthrough_c=40e-15)
    write_vector(directory / "stage1_inp.txt", freq, inp)
    write_vector(directory / "mirror.txt", freq, mirror)
    return inn


def test_stage1_lags_from_the_written_runs(tmp_path):
    inn = write_mirror_runs(tmp_path, AC_FREQ)
    lags = model_params.stage1_lags(tmp_path, AC_FREQ, inn, 35e6)
    assert lags["mirror"] == pytest.approx(150e6, rel=5e-3)
    assert lags["differential"] < 0.7 * lags["mirror"]
    assert lags["pair"] == pytest.approx(40e-15 / 85e-6, rel=5e-3)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, text", [
    ("mirror.txt", None),
    ("stage1_inp.txt", None),
    ("mirror.txt", ""),
    ("mirror.txt", "1e2 0.98 abc\n1e3 0.98 -1e-6\n"),
    ("stage1_inp.txt", "1e2 -8.5e-5\n1e3 -8.5e-5\n"),
])
def test_stage1_lags_fail_on_a_missing_or_garbled_run(tmp_path, name, text):
    inn = write_mirror_runs(tmp_path, AC_FREQ)
    (tmp_path / name).unlink()
    if text is not None:
        (tmp_path / name).write_text(text)
    with pytest.raises(model_params.BenchError):
        model_params.stage1_lags(tmp_path, AC_FREQ, inn, 35e6)


def test_stage1_lags_fail_on_another_frequency_axis(tmp_path):
    inn = write_mirror_runs(tmp_path, AC_FREQ[:-4])
    with pytest.raises(model_params.BenchError):
        model_params.stage1_lags(tmp_path, AC_FREQ, np.resize(inn, AC_FREQ.shape), 35e6)


def test_open_loop_at_low_frequency_is_the_gain_product():
    gain = model_params.open_loop(STAGES, model_params.LOAD, np.array([1.0]))[0]
    expected = STAGES["gm1"] * STAGES["r1"] * STAGES["gm2"] * STAGES["r2"]
    assert gain.real == pytest.approx(expected, rel=1e-3)


def test_loop_margin_of_a_dominant_pole_loop():
    # with the second stage far faster, the loop is a single pole at gm1/cc
    fast = {**STAGES, "c1": 1e-18, "c2": 1e-18, "gm2": 10.0, "rz": 0.1}
    ugf, margin = model_params.loop_margin(fast, 1e-18)
    assert ugf == pytest.approx(fast["gm1"] / fast["cc"] / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(90, abs=1)


@pytest.mark.parametrize("tm, tp", [(1.1e-9, 0.0), (0.0, 0.45e-9), (1.1e-9, 0.45e-9)])
def test_open_loop_carries_the_stage1_lags_as_a_zero(tm, tp):
    # the drive is gm1 (1 - s (tm / 2 + tp)), so its phase at w is atan(w (tm / 2 + tp)) behind
    freq = np.array([1.0, 30e6])
    with_lag = model_params.open_loop({**STAGES, "tm": tm, "tp": tp}, model_params.LOAD, freq)
    without = model_params.open_loop(STAGES, model_params.LOAD, freq)
    assert with_lag[0] == pytest.approx(without[0], rel=1e-6)
    expected = math.degrees(math.atan(2 * math.pi * 30e6 * (tm / 2 + tp)))
    assert math.degrees(np.angle(without[1] / with_lag[1])) == pytest.approx(expected, abs=0.01)


def test_open_loop_carries_the_fold_as_a_charge_of_stage2_current():
    # the fold is tf d(ics)/dt at x, and ics moves with vx by gm2 and with out by 1 / r2
    tf, hz = 0.2e-9, 30e6
    s = 2j * math.pi * hz
    p = STAGES
    # nodal equations of x, mid and out, written out, with vd = 1
    fold_x, fold_out = s * tf * p["gm2"], s * tf / p["r2"]
    nodes = np.array([
        [1 / p["r1"] + s * p["c1"] + 1 / p["rz"] + fold_x, -1 / p["rz"], fold_out],
        [-1 / p["rz"], 1 / p["rz"] + s * p["cc"], -s * p["cc"]],
        [p["gm2"], -s * p["cc"], 1 / p["r2"] + s * (p["c2"] + model_params.LOAD + p["cc"])],
    ])
    expected = np.linalg.solve(nodes, [-p["gm1"], 0, 0])[2]
    found = model_params.open_loop({**p, "tf": tf}, model_params.LOAD, np.array([hz]))[0]
    assert found == pytest.approx(expected, rel=1e-9)
    # without the out term, as a plain capacitance tf gm2 at x, the loop differs
    plain = model_params.open_loop({**p, "c1": p["c1"] + tf * p["gm2"]}, model_params.LOAD, np.array([hz]))[0]
    assert abs(plain / found - 1) > 1e-4


def test_fold_takes_only_the_lag_that_the_mirror_term_leaves():
    gm1 = admittances(STAGES, FREQ, doublet_hz=60e6)[0]
    whole = model_params.fold_stage1(STAGES, FREQ, gm1, model_params.LOAD)
    tm = 1 / (2 * math.pi * 150e6)
    rest = model_params.fold_stage1(STAGES, FREQ, gm1, model_params.LOAD, tm)
    assert 0 < rest["tf"] < whole["tf"]
    assert rest["overshoot_fold_pct"] == pytest.approx(rest["overshoot_ref_pct"], abs=0.01)
    folded = {**STAGES, "gm1": rest["gm1"], "tf": rest["tf"], "tm": tm}
    s = 2j * np.pi * model_params.MARGIN_HZ
    reference = model_params.open_loop(STAGES, model_params.LOAD, model_params.MARGIN_HZ) * 0.5 * (1 + 1 / (1 + s / (2 * np.pi * 60e6)))
    assert model_params.loop_margin(folded, model_params.LOAD)[0] == pytest.approx(
        model_params.crossing(model_params.MARGIN_HZ, reference)[0], rel=1e-3)


def test_small_step_of_a_second_order_loop():
    # T = wn^2 / (s^2 + 2 zeta wn s + wn^2) overshoots by exp(-pi zeta / sqrt(1 - zeta^2))
    grid = np.arange(0, 20000) * 0.5e6
    wn = 2 * math.pi * 30e6
    for zeta in (0.4, 0.6):
        s = 2j * math.pi * grid
        closed = wn**2 / (s**2 + 2 * zeta * wn * s + wn**2)
        step = model_params.small_step(grid, closed, np.linspace(0, 200e-9, 801))
        expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
        assert model_params.overshoot_pct(step) == pytest.approx(expected, abs=0.2)
        assert step[-1] == pytest.approx(1, abs=0.01)


def test_small_step_refuses_a_log_grid():
    with pytest.raises(model_params.BenchError):
        model_params.small_step(FREQ, np.ones(FREQ.shape, dtype=complex), np.linspace(0, 1e-8, 11))


def test_fold_of_a_phaseless_stage1_is_nothing():
    gm1 = np.full(FREQ.shape, STAGES["gm1"], dtype=complex)
    fold = model_params.fold_stage1(STAGES, FREQ, gm1, model_params.LOAD)
    assert fold["tf"] < 1e-13
    assert fold["gm1"] == pytest.approx(STAGES["gm1"], rel=0.02)


def test_fold_gives_the_model_the_stages_overshoot_and_crossing():
    gm1 = admittances(STAGES, FREQ, doublet_hz=60e6)[0]
    fold = model_params.fold_stage1(STAGES, FREQ, gm1, model_params.LOAD)
    assert fold["tf"] > 1e-11
    assert fold["overshoot_fold_pct"] == pytest.approx(fold["overshoot_ref_pct"], abs=0.01)
    assert fold["overshoot_ref_pct"] > 0.1
    folded = {**STAGES, "gm1": fold["gm1"], "tf": fold["tf"]}
    # the reference loop on the bench's own axis, with stage 1's doublet written out
    s = 2j * np.pi * model_params.MARGIN_HZ
    doublet = 0.5 * (1 + 1 / (1 + s / (2 * np.pi * 60e6)))
    reference = model_params.open_loop(STAGES, model_params.LOAD, model_params.MARGIN_HZ) * doublet
    assert model_params.loop_margin(folded, model_params.LOAD)[0] == pytest.approx(
        model_params.crossing(model_params.MARGIN_HZ, reference)[0], rel=1e-3)
    # the fold costs margin, and a halved miller capacitor costs far more
    assert model_params.loop_margin(folded, model_params.LOAD)[1] < model_params.loop_margin(STAGES, model_params.LOAD)[1]
    halved = {**STAGES, "cc": STAGES["cc"] / 2}
    fold_h = model_params.fold_stage1(halved, FREQ, gm1, model_params.LOAD)
    folded_h = {**halved, "gm1": fold_h["gm1"], "tf": fold_h["tf"]}
    assert model_params.loop_margin(folded_h, model_params.LOAD)[1] < 55


def test_stage2_fit_recovers_a_known_curve():
    slope, vt, scale = 0.074, 0.56, 0.95e-3
    vx = np.linspace(0, 1.2, 241)
    current = scale * model_params.softplus((vx - vt) / slope) ** 2
    vx0 = 0.53
    i_op = scale * model_params.softplus((vx0 - vt) / slope) ** 2
    u = (vx0 - vt) / slope
    gm2 = 2 * scale * model_params.softplus(u) / (1 + math.exp(-u)) / slope
    fit = model_params.fit_stage2(vx, current, vx0, i_op, gm2)
    assert fit["slope2"] == pytest.approx(slope, abs=0.002)
    assert fit["vt2"] == pytest.approx(vt, abs=0.002)
    assert fit["is2"] == pytest.approx(scale, rel=0.02)
    assert fit["fit_err_pct"] < 0.5


def test_stage2_fit_refuses_a_flat_sweep():
    vx = np.linspace(0, 1.2, 241)
    with pytest.raises(model_params.BenchError):
        model_params.fit_stage2(vx, np.full(vx.shape, 1e-9), 0.53, 250e-6, 5e-3)


def test_read_complex_refuses_a_real_vector(tmp_path):
    path = tmp_path / "vector.txt"
    path.write_text("1e3 1.0\n2e3 2.0\n")
    with pytest.raises(model_params.BenchError):
        model_params.read_complex(path)


def diode_sags(id0, imax_rise, imax_fall, slope=1 / 250e-6):
    """The diode node's sags for a logarithmic law of current scale id0."""
    rise = slope * id0 * math.log1p(imax_rise / (2 * id0))
    fall = slope * id0 * math.log1p(-imax_fall / (2 * id0))
    return rise, fall


@pytest.mark.parametrize("id0, imax_rise, imax_fall", [(17e-6, 26e-6, 26e-6), (30e-6, 24e-6, 31e-6)])
def test_mirror_law_of_a_known_diode(id0, imax_rise, imax_fall):
    sags = diode_sags(id0, imax_rise, imax_fall)
    assert model_params.mirror_law(*sags, imax_rise, imax_fall) == pytest.approx(id0, rel=1e-6)


def test_mirror_law_takes_half_of_stage1_current():
    # the diode side carries half of i1, so the full limits on the diode give another id0
    sags = diode_sags(17e-6, 13e-6, 13e-6)
    assert model_params.mirror_law(*sags, 26e-6, 26e-6) == pytest.approx(34e-6, rel=1e-6)


def test_mirror_law_refuses_swapped_or_linear_sags():
    rise, fall = diode_sags(17e-6, 26e-6, 26e-6)
    for sags in ((-fall, -rise), (rise, rise), (-rise, fall), (rise, 0.0)):
        with pytest.raises(model_params.BenchError):
            model_params.mirror_law(*sags, 26e-6, 26e-6)
    # a linear diode moves as far up as down, which a logarithmic law never does
    with pytest.raises(model_params.BenchError):
        model_params.mirror_law(0.05, -0.05, 26e-6, 26e-6)


KNEE_STAGE = {"gm1": 122e-6, "vos": -0.43e-3, "imax": 21.6e-6}


def stage1_sweep(edge, knee, gm1=122e-6, vos=-0.43e-3, imax=21.6e-6):
    """Stage 1's current along one edge's sweep for the law tanh(z + k z^3), from 50 mV past zero.

    The other side of zero carries a knee of its own, which the fit must leave out.
    """
    sign = {"rise": 1, "fall": -1}[edge]
    vd = np.sort(sign * np.arange(-0.05, 0.6 + 1e-9, 0.002))
    z = gm1 * (vd + vos) / imax
    return vd, imax * np.tanh(z + np.where(sign * z > 0, knee, 0.4) * z**3)


def write_sweep(path, vd, current):
    np.savetxt(path, np.column_stack([vd, vd, vd, current]))


# the law reaches its limit within the sweep only for a knee above about 0.05
@pytest.mark.parametrize("edge, knee", [("rise", 0.08), ("rise", 0.23), ("fall", 0.12), ("fall", 0.25)])
def test_stage1_knee_of_a_known_law(tmp_path, edge, knee):
    path = tmp_path / f"stage1_{edge}.txt"
    write_sweep(path, *stage1_sweep(edge, knee))
    found = model_params.stage1_knee(*model_params.read_sweep(path), **KNEE_STAGE, edge=edge)
    assert found["knee"] == pytest.approx(knee, abs=0.002)
    assert found["fit_err_pct"] < 0.1


def test_stage1_knee_follows_the_model_transconductance():
    # a sweep steeper than the model's gm1 reads as a sharper knee, and one far shallower bends
    # the law back, which is refused
    vd, current = stage1_sweep("fall", 0.12, gm1=140e-6)
    assert model_params.stage1_knee(vd, current, **KNEE_STAGE, edge="fall")["knee"] > 0.2
    vd, current = stage1_sweep("fall", 0.12, gm1=81e-6)
    with pytest.raises(model_params.BenchError):
        model_params.stage1_knee(vd, current, **KNEE_STAGE, edge="fall")


def test_stage1_knee_refuses_the_other_edge_or_a_doubled_limit():
    vd, current = stage1_sweep("rise", 0.23)
    with pytest.raises(model_params.BenchError):
        model_params.stage1_knee(vd, current, **KNEE_STAGE, edge="fall")
    with pytest.raises(model_params.BenchError):
        model_params.stage1_knee(vd, -current, **KNEE_STAGE, edge="rise")
    with pytest.raises(model_params.BenchError):
        model_params.stage1_knee(vd, current, 122e-6, -0.43e-3, 43.2e-6, "rise")


def test_stage1_knee_refuses_a_sweep_short_of_the_limit():
    vd, current = stage1_sweep("rise", 0.23)
    short = vd < 0.1
    with pytest.raises(model_params.BenchError):
        model_params.stage1_knee(vd[short], current[short], **KNEE_STAGE, edge="rise")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    None,
    "",
    "0.1 0.1 0.1 abc\n" * 30,
    "0.1 0.1 0.1\n" * 30,
    "0.1 0.1 0.1 nan\n" * 30,
])
def test_read_sweep_fails_on_a_missing_or_garbled_run(tmp_path, text):
    path = tmp_path / "stage1_rise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model_params.BenchError):
        model_params.read_sweep(path)
