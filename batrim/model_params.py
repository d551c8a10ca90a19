"""The model's parameters, read from the block decks' runs and derived for the model's equations."""

import math
from pathlib import Path

import numpy as np

from batrim import spice
from batrim.stage_decks import LOW_HZ, MID_HZ, TAIL_HZ, mirror_deck, params_deck, probe_cell, sweep_deck
from batrim.verilog_model import LOAD, BenchError, read_figures

IREF_LEAST_UA = 5

# The tail's charge changes sign between the edges, because it reaches x through the mirror
# on the rising edge and directly on the falling one.
TAIL_SIGN = {"rise": 1, "fall": -1}
TAIL_MOST = 1e-12

# the mirror's current transfer at low frequency
MIRROR_LOW_RANGE = (0.8, 1.2)

# where the loops' unity-gain frequency and phase margin are found
MARGIN_HZ = np.logspace(5, 9.5, 901)

# the small-signal step that places the model's two poles: uniform frequency grid and times
STEP_GRID_HZ = 0.5e6
STEP_TIMES = np.linspace(0, 80e-9, 401)

OP_FIGURES = ("iref_a_ua", "iref_b_ua", "vx0", "vo0", "vinp0", "imax_rise", "imax_fall")
MIRROR_FIGURES = ("iref_m_ua", "vdiode0", "vdiode_rise", "vdiode_fall")


def read_complex(path):
    """A wrdata file of one complex vector: frequency, real part, imaginary part."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise BenchError(f"{path}: {problem}") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise BenchError(f"{path}: expected three columns of an AC vector")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the AC vector holds a value that is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def at(freq, values, hz):
    """A complex vector read at hz, interpolated on a log frequency axis."""
    if not freq[0] <= hz <= freq[-1]:
        raise BenchError(f"{hz:g} Hz lies outside the AC run")
    x = np.log(freq)
    return np.interp(math.log(hz), x, values.real) + 1j * np.interp(math.log(hz), x, values.imag)


def small_signal(freq, gm1, yxx, yox, yoo, yxo):
    """Stage parameters from the AC runs of the loaded stages.

    yxx and yox are the currents into x and out of out per volt on x, with out
    held; yoo and yxo are the currents into out and out of x per volt on out,
    with x held. The Miller branch is read from the x side, because the out side
    also carries the small phase of gm2.
    """
    w = 2 * math.pi * MID_HZ
    z_branch = 1 / at(freq, yxo, MID_HZ)
    node_x = yxx - yxo
    node_out = yoo - yxo
    return {
        "gm1": at(freq, gm1, LOW_HZ).real,
        "gm2": -at(freq, yox, LOW_HZ).real,
        "rz": z_branch.real,
        "cc": -1 / (w * z_branch.imag),
        "r1": 1 / at(freq, node_x, LOW_HZ).real,
        "c1": at(freq, node_x, MID_HZ).imag / w,
        "r2": 1 / at(freq, node_out, LOW_HZ).real,
        "c2": at(freq, node_out, MID_HZ).imag / w,
    }


def tail_charge(freq, current, edge):
    """Charge per volt that the lower input's tail node sends into x, with the pair switched.

    current is stage 1's current into the held x per volt on the lower input. The tail
    node takes its charge from the tail current on the rising edge, so x gains current as
    inn rises, and dumps it through the conducting half into x on the falling edge, so x
    gains current as inp falls.
    """
    ct = TAIL_SIGN[edge] * at(freq, current, TAIL_HZ).imag / (2 * math.pi * TAIL_HZ)
    if not 0 < ct < TAIL_MOST:
        raise BenchError(f"tail charge on the {edge} edge reads {ct:g} F per volt, not between 0 and {TAIL_MOST:g}")
    return ct


def tail_charges(directory):
    """Both edges' tail charge from the AC runs that the parameter deck writes."""
    return {edge: tail_charge(*read_complex(Path(directory) / f"tail_{edge}.txt"), edge) for edge in TAIL_SIGN}


def stage1_phase_deg(freq, gm1, hz):
    """Phase of stage 1's transconductance at hz, against its low-frequency value."""
    return math.degrees(np.angle(at(freq, gm1, hz) / at(freq, gm1, LOW_HZ)))


def mirror_pole(freq, mirror, hz):
    """The pole of a current transfer M in Hz, hz / Im(M0 / M) read at hz, M0 its low-frequency value."""
    low = at(freq, mirror, LOW_HZ)
    if not MIRROR_LOW_RANGE[0] < low.real < MIRROR_LOW_RANGE[1] or abs(low.imag) > 0.01 * abs(low.real):
        raise BenchError(f"the mirror's current transfer reads {low:.4g} at low frequency, not near 1")
    lag = at(freq, low.real / mirror, hz).imag
    if not lag > 0:
        raise BenchError(f"the mirror shows no lag at {hz:g} Hz")
    return hz / lag


def differential_transfer(freq, inp, inn):
    """M from stage 1 into a held x driven at each input alone, 2 (A - B) / (A - B)0 - 1.

    inp and inn (A and B) are the currents into x per volt on each input. Their
    difference is g (1 + M) for a tail of any impedance, so the tail node drops out.
    The half's own transconductance g also lags at high frequency, and its lag is
    counted twice in this M, so the pole reads lower than the mirror's own.
    """
    low_inp, low_inn = at(freq, inp, LOW_HZ).real, at(freq, inn, LOW_HZ).real
    if not low_inp < 0 < low_inn:
        raise BenchError(f"stage 1 gives {low_inp:g} S from inp and {low_inn:g} S from inn, not of opposite sign")
    difference = inp - inn
    return 2 * difference / at(freq, difference, LOW_HZ).real - 1


def pair_lag(freq, inp, inn, mirror, hz):
    """The pair's own lag as a time constant, tan(phase) / w of g = (B - A) / (1 + M) at hz.

    inp and inn (A and B) are stage 1's currents into a held x per volt on each input,
    and M is the mirror's current transfer, so g is a half's transconductance with
    the tail node dropped out.
    """
    differential_transfer(freq, inp, inn)
    half = (inn - inp) / (1 + mirror)
    lag = -np.angle(at(freq, half, hz) / at(freq, half, LOW_HZ).real)
    if not lag > 0:
        raise BenchError(f"the pair shows no lag at {hz:g} Hz")
    return math.tan(lag) / (2 * math.pi * hz)


def stage1_lags(directory, freq, gm1, hz):
    """The mirror's pole at hz from its diode node and as the two inputs' drives read it, and the pair's lag.

    gm1 is stage 1 driven at inn, on the frequency axis freq.
    """
    directory = Path(directory)
    inp_freq, gm1_inp = read_complex(directory / "stage1_inp.txt")
    mirror_freq, mirror = read_complex(directory / "mirror.txt")
    if not (np.array_equal(freq, inp_freq) and np.array_equal(freq, mirror_freq)):
        raise BenchError("the mirror's AC runs do not share the frequency axis of stage 1")
    return {
        "mirror": mirror_pole(freq, mirror, hz),
        "differential": mirror_pole(freq, differential_transfer(freq, gm1_inp, gm1), hz),
        "pair": pair_lag(freq, gm1_inp, gm1, mirror, hz),
    }


def open_loop(p, load, freq):
    """vout/vd of the model's small-signal circuit at each frequency."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    # nodes x, mid, out; currents leaving each node
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = 1 / p["r1"] + s * p["c1"] + 1 / p["rz"]
    matrix[:, 0, 1] = -1 / p["rz"]

    # the fold's charge tf ics, which follows out too through stage 2's threshold
    tf = p.get("tf", 0.0)
    matrix[:, 0, 0] += s * tf * p["gm2"]
    matrix[:, 0, 2] = s * tf / p["r2"]

    matrix[:, 1, 0] = -1 / p["rz"]
    matrix[:, 1, 1] = 1 / p["rz"] + s * p["cc"]
    matrix[:, 1, 2] = -s * p["cc"]
    matrix[:, 2, 0] = p["gm2"]
    matrix[:, 2, 1] = -s * p["cc"]
    matrix[:, 2, 2] = 1 / p["r2"] + s * (p["c2"] + load + p["cc"])
    # the mirror's lag on the half of stage 1's current that it carries, and the pair's on all
    # of it, both to first order
    drive = np.zeros((len(s), 3, 1), dtype=complex)
    drive[:, 0, 0] = -p["gm1"] * (1 - s * (p.get("tm", 0.0) / 2 + p.get("tp", 0.0)))
    return np.linalg.solve(matrix, drive)[:, 2, 0]


def crossing(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain, interpolated on a log frequency axis."""
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError(f"the loop gain does not cross unity between {freq[0]:.3g} and {freq[-1]:.3g} Hz")
    k = below[0]
    fraction = math.log(abs(gain[k - 1])) / (math.log(abs(gain[k - 1])) - math.log(abs(gain[k])))
    ugf = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return ugf, 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])


def loop_margin(p, load):
    """Unity-gain frequency and phase margin of the model's follower loop."""
    return crossing(MARGIN_HZ, open_loop(p, load, MARGIN_HZ))


def stage1_shape(freq, gm1, grid):
    """Stage 1's transconductance against its low-frequency value, on another frequency grid."""
    log_grid = np.log(np.maximum(grid, freq[0]))
    shape = np.interp(log_grid, np.log(freq), gm1.real) + 1j * np.interp(log_grid, np.log(freq), gm1.imag)
    return shape / at(freq, gm1, LOW_HZ).real


def small_step(freq, closed, times):
    """Unit-step response of a closed loop given on a uniform grid from 0 Hz.

    y(t) = 2/pi * integral over w of Re T(jw) sin(wt)/w, by the trapezoid rule.
    """
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    if w[0] != 0 or not np.allclose(np.diff(w), w[1] - w[0]):
        raise BenchError("the step integral needs a uniform frequency grid from 0 Hz")
    safe = np.where(w > 0, w, 1.0)
    kernel = np.where(w > 0, np.sin(np.outer(times, w)) / safe, np.asarray(times)[:, None])
    return 2 / math.pi * np.trapezoid(closed.real * kernel, w, axis=1)


def overshoot_pct(step):
    return 100 * (step.max() - step[-1]) / step[-1]


def reference_crossing(p, freq, gm1, load):
    """Unity-gain frequency of the model's network driven by stage 1's measured transconductance."""
    return crossing(MARGIN_HZ, open_loop(p, load, MARGIN_HZ) * stage1_shape(freq, gm1, MARGIN_HZ))[0]


def fold_stage1(p, freq, gm1, load, tm=0.0, tp=0.0):
    """Gm1 and the fold time constant tf that give the two-pole loop the stages' small-signal step.

    The reference loop is the model's own network driven by stage 1's measured
    transconductance, phase included. Gm1 is set so that the model's loop crosses
    unity where the reference does, and tf (a charge tf ics at x) so that the
    model's small-signal step overshoots as much as the reference's. The model's
    loop carries the mirror's lag tm and the pair's tp, so the fold takes only what
    is left.
    """
    grid = np.arange(0, int(freq[-1] / STEP_GRID_HZ)) * STEP_GRID_HZ
    reference = open_loop(p, load, grid) * stage1_shape(freq, gm1, grid)
    target_pct = overshoot_pct(small_step(grid, reference / (1 + reference), STEP_TIMES))
    ugf = reference_crossing(p, freq, gm1, load)

    def shaped(tf):
        q = {**p, "tf": tf, "tm": tm, "tp": tp}
        for _ in range(30):
            found, _ = loop_margin(q, load)
            q["gm1"] *= ugf / found
            if abs(found / ugf - 1) < 1e-6:
                break
        gain = open_loop(q, load, grid)
        return q, overshoot_pct(small_step(grid, gain / (1 + gain), STEP_TIMES))

    low, high = 0.0, 0.0
    if shaped(low)[1] < target_pct:
        high = 1e-10
        while shaped(high)[1] < target_pct:
            high *= 2
            if high > 1e-7:
                raise BenchError(f"no fold gives the model the stages' {target_pct:.3g} % overshoot")
    for _ in range(40):
        middle = (low + high) / 2
        if shaped(middle)[1] < target_pct:
            low = middle
        else:
            high = middle
    tf = (low + high) / 2
    q, model_pct = shaped(tf)
    return {"gm1": q["gm1"], "tf": tf, "overshoot_ref_pct": target_pct, "overshoot_fold_pct": model_pct}


def softplus(u):
    return np.logaddexp(0, u)


def fit_stage2(vx, current, vx0, i_op, gm2, slopes=np.linspace(0.02, 0.3, 281)):
    """Common-source current against vx as is2 ln(1 + exp((vx - vt2)/slope2))^2.

    The curve passes through the operating point (vx0, i_op) with slope gm2, and
    the slope parameter is the one that fits the sweep best in relative terms.
    """
    useful = (current > 0.01 * i_op) & (current < 4 * i_op)
    if useful.sum() < 5:
        raise BenchError("stage 2 sweep holds too few points between 1 % and 4 times I2")
    ratio = gm2 / i_op
    best = None
    for slope in slopes:
        # gm/I = 2 sigmoid(u) / (slope softplus(u)), which falls as u rises
        low, high = -40.0, 40.0
        if not 2 / (slope * softplus(high)) * (1 / (1 + math.exp(-high))) < ratio < 2 / slope:
            continue
        for _ in range(200):
            u = (low + high) / 2
            if 2 / (1 + math.exp(-u)) / (slope * softplus(u)) > ratio:
                low = u
            else:
                high = u
        vt = vx0 - slope * u
        scale = i_op / softplus(u) ** 2
        model = scale * softplus((vx[useful] - vt) / slope) ** 2
        error = float(np.sqrt(np.mean((model / current[useful] - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, scale, vt, slope)
    if best is None:
        raise BenchError(f"no curve of this form has gm/I = {ratio:.3g} /V")
    error, scale, vt, slope = best
    return {"is2": scale, "vt2": vt, "slope2": slope, "fit_err_pct": error * 100}


def mirror_law(sag_rise, sag_fall, imax_rise, imax_fall):
    """The current id0 of the mirror's logarithmic law from the diode node's two sags.

    The diode side carries half of stage 1's current i1, so it gains imax_rise / 2 on the
    rising edge's inputs and loses imax_fall / 2 on the falling edge's. Its node is taken to
    move as ln(1 + i1 / (2 id0)), so the ratio of the two sags fixes id0, which must exceed
    imax_fall / 2 for the falling edge's diode current to stay positive.
    """
    gain, loss = imax_rise / 2, imax_fall / 2
    if not (gain > 0 and loss > 0):
        raise BenchError("stage 1's limits for the mirror's law are not positive")
    if not (sag_rise > 0 > sag_fall):
        raise BenchError(f"the diode node moves {sag_rise * 1e3:.4g} mV on the rising inputs and "
                         f"{sag_fall * 1e3:.4g} mV on the falling ones, not up and down")
    ratio = sag_rise / -sag_fall

    # the ratio runs from 0 with id0 at imax_fall / 2 to gain / loss with id0 without bound
    def law_ratio(id0):
        return math.log1p(gain / id0) / -math.log1p(-loss / id0)

    if not ratio < gain / loss:
        raise BenchError(f"the diode node's sags stand in the ratio {ratio:.4g}, at or above the "
                         f"linear law's {gain / loss:.4g}, which no logarithmic law gives")
    low, high = loss, 2 * loss
    while law_ratio(high) < ratio:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if middle == low or middle == high:
            break
        if law_ratio(middle) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def read_sweep(path):
    """A wrdata file of two DC vectors on one sweep: vd and stage 1's current i1 out of x."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise BenchError(f"{path}: {problem}") from None
    if data.shape[1] != 4 or len(data) < 20:
        raise BenchError(f"{path}: expected the sweep and value columns of vd and i1")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the sweep holds a value that is not finite")
    vd, current = data[:, 1], data[:, 3]
    order = np.argsort(vd)
    return vd[order], current[order]


def knee_law(z, knee):
    return np.tanh(z + knee * z**3)


def stage1_knee(vd, current, gm1, vos, imax, edge, knees=np.linspace(-0.04, 1.0, 2081)):
    """The knee k that brings the model's static current imax tanh(z + k z^3), z = gm1 (vd + vos) / imax,
    closest to stage 1's swept current on one edge's side of zero.

    gm1, vos and imax are the model's own, so only the knee is fitted. The sweep's current at
    the far end must match imax from the operating point runs. Positive i1 pulls x down, as
    the rising edge does.
    """
    sign = {"rise": 1, "fall": -1}[edge]
    side = sign * (vd + vos) > 0
    if side.sum() < 20:
        raise BenchError(f"stage 1's {edge} sweep holds too few points on its side of zero")
    end = sign * current[side][np.argmax(sign * vd[side])]
    if not abs(end / imax - 1) < 0.02:
        raise BenchError(f"stage 1's {edge} sweep ends at {end * 1e6:.4g} uA against its limit of {imax * 1e6:.4g} uA")
    z = gm1 * sign * (vd[side] + vos) / imax
    y = sign * current[side] / imax
    errors = [float(np.sqrt(np.mean((knee_law(z, knee) - y) ** 2))) for knee in knees]
    best = int(np.argmin(errors))
    if best in (0, len(knees) - 1):
        raise BenchError(f"stage 1's {edge} knee lies at the end of the range searched")
    knee = float(knees[best])
    if not 1 + 3 * knee * z.max() ** 2 > 0:
        raise BenchError(f"stage 1's {edge} knee {knee:.4g} turns the law back within the sweep")
    return {"knee": knee, "fit_err_pct": 100 * errors[best]}


def measure(directory, header, netlist):
    """Every model parameter from the block decks at this corner."""
    text = spice.run_ngspice(directory, "params.sp", params_deck(header, netlist))
    op = read_figures(text, OP_FIGURES)
    probe = Path(directory) / "stage1_probe.spice"
    probe.write_text(probe_cell(Path(netlist).read_text()))
    text = spice.run_ngspice(directory, "mirror.sp", mirror_deck(header, netlist, probe, op))
    op.update(read_figures(text, MIRROR_FIGURES))
    text = spice.run_ngspice(directory, "sweep.sp", sweep_deck(header, netlist, op["vx0"], op["vo0"]))
    op.update(read_figures(text, ("iref_s_ua",)))
    return derive(directory, op)


def derive(directory, op):
    """The model's parameters from the printed operating figures and the written AC and sweep data."""
    directory = Path(directory)
    if min(op["iref_a_ua"], op["iref_b_ua"], op["iref_m_ua"], op["iref_s_ua"]) < IREF_LEAST_UA:
        raise BenchError("reference current below 5 uA: the bias is in its zero-current state")

    freq, gm1 = read_complex(directory / "stage1_gm.txt")
    vectors = [read_complex(directory / f"node_{name}.txt") for name in ("xx", "ox", "oo", "xo")]
    if not all(np.array_equal(freq, other) for other, _ in vectors):
        raise BenchError("the AC runs do not share one frequency axis")
    p = small_signal(freq, gm1, *(values for _, values in vectors))
    for name, value in p.items():
        if not value > 0:
            raise BenchError(f"{name} = {value:g} from the AC runs is not positive")

    sweep = np.loadtxt(directory / "stage2_sweep.txt", ndmin=2)
    if sweep.shape[1] != 4:
        raise BenchError("stage2_sweep.txt: expected time and value columns of vx and the current")
    vx, ics = sweep[:, 1], sweep[:, 3]
    i2 = -ics[0]
    i_op = float(np.interp(op["vx0"], vx, ics)) + i2
    curve = fit_stage2(vx, ics + i2, op["vx0"], i_op, p["gm2"])

    tail = tail_charges(directory)

    sag_rise, sag_fall = op["vdiode_rise"] - op["vdiode0"], op["vdiode_fall"] - op["vdiode0"]
    id0 = mirror_law(sag_rise, sag_fall, op["imax_rise"], op["imax_fall"])

    lag = -stage1_phase_deg(freq, gm1, loop_margin(p, LOAD)[0])
    lags = stage1_lags(directory, freq, gm1, reference_crossing(p, freq, gm1, LOAD))
    tm = 1 / (2 * math.pi * lags["mirror"])
    tp = lags["pair"]
    fold = fold_stage1(p, freq, gm1, LOAD, tm, tp)
    folded = {**p, "gm1": fold["gm1"], "tf": fold["tf"], "tm": tm, "tp": tp}
    ugf = loop_margin(folded, LOAD)[0]
    vos = op["vo0"] - op["vinp0"]
    knees = {edge: stage1_knee(*read_sweep(directory / f"stage1_{edge}.txt"), fold["gm1"], vos, op[f"imax_{edge}"], edge)
             for edge in ("rise", "fall")}
    values = {
        "gm1": fold["gm1"],
        "imax_rise": op["imax_rise"],
        "imax_fall": op["imax_fall"],
        "vos": vos,
        "r1": p["r1"],
        "c1": p["c1"],
        "vx0": op["vx0"],
        "ct_rise": tail["rise"],
        "ct_fall": tail["fall"],
        "is2": curve["is2"],
        "vt2": curve["vt2"],
        "slope2": curve["slope2"],
        "i2": i2,
        "r2": p["r2"],
        "c2": p["c2"],
        "vo0": op["vo0"],
        "cc": p["cc"],
        "rz": p["rz"],
        "tf": fold["tf"],
        "tm": tm,
        "tp": tp,
        "id0": id0,
        "knee_rise": knees["rise"]["knee"],
        "knee_fall": knees["fall"]["knee"],
    }
    if not (values["imax_rise"] > 0 and values["imax_fall"] > 0 and values["i2"] > 0):
        raise BenchError("a stage limit from the DC runs is not positive")
    extra = {
        "gm1_measured": p["gm1"],
        "gm2": p["gm2"],
        "stage1_lag_deg": lag,
        "model_ugf_mhz": ugf / 1e6,
        "mirror_pole_mhz": lags["mirror"] / 1e6,
        "mirror_pole_ratio": lags["mirror"] / ugf,
        "differential_pole_mhz": lags["differential"] / 1e6,
        "overshoot_ref_pct": fold["overshoot_ref_pct"],
        "overshoot_fold_pct": fold["overshoot_fold_pct"],
        "stage2_fit_err_pct": curve["fit_err_pct"],
        "diode_sag_rise_mv": sag_rise * 1e3,
        "diode_sag_fall_mv": sag_fall * 1e3,
        "knee_rise_fit_err_pct": knees["rise"]["fit_err_pct"],
        "knee_fall_fit_err_pct": knees["fall"]["fit_err_pct"],
    }
    return values, extra
