"""Model bench: the Verilog-A model of the amplifier against the transistors.

The block decks of batrim.stage_decks give the model's parameters at the run's corner
(batrim.model_params), and openvaf compiles the model into the run folder. The model and
the transistors then run the same step deck, and the bench prints the larger of the two
edges' settling-time errors, both overshoots of both and every parameter. With the
argument loop it runs the model's own loop instead of the step, and prints its unity-gain
frequency and phase margin. The transistors' loop figures are the loop bench's.
"""

import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from batrim import spice  # noqa: E402
from batrim.model_params import IREF_LEAST_UA, measure  # noqa: E402
from batrim.stage_decks import NOMINAL_CODE, trim_lines  # noqa: E402
from batrim.verilog_model import LOAD, BenchError, compile_model, model_dut, read_figures  # noqa: E402

# the step: both edges, each with 1.9 us to settle
RISE_AT = 4e-6
FALL_AT = 6e-6

STEP_FIGURES = ("settle_rise_ns", "settle_fall_ns", "overshoot_rise_mv", "overshoot_fall_mv")
LOOP_FIGURES = ("ugf_mhz", "pm_deg")


def settle_error_pct(model, transistor):
    """Larger of the edges' |t_model - t_transistor| / t_transistor, in percent."""
    return max(abs(model[edge] - transistor[edge]) / transistor[edge] * 100 for edge in ("settle_rise_ns", "settle_fall_ns"))


def step_deck(title, dut, checks=()):
    """One step deck for both the model and the transistors: 1 kohm, 1 ns edges, 3 pF."""
    rise, fall = RISE_AT, FALL_AT
    lines = [
        title,
        *dut,
        f"vin in 0 pwl(0 0.15 {rise:g} 0.15 {rise + 1e-9:g} 0.75 {fall:g} 0.75 {fall + 1e-9:g} 0.15)",
        "rin in inp 1k",
        f"cload out 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        "save inp out" + (" vibias#branch" if checks else ""),
        # steps of at most 0.5 ns, as in the step bench
        f"tran 0.2n {fall + 2e-6:g} 0 0.5n",
        f"meas tran rise_final find v(out) at={rise + 1.9e-6:g}",
        f"meas tran fall_final find v(out) at={fall + 1.9e-6:g}",
        "let rise_error = abs(v(out) - rise_final)",
        "let fall_error = abs(v(out) - fall_final)",
        f"meas tran rise_settled when rise_error=0.3m cross=last from={rise:g} to={rise + 1.9e-6:g}",
        f"meas tran fall_settled when fall_error=0.3m cross=last from={fall:g} to={fall + 1.9e-6:g}",
        f"meas tran out_max_rise max v(out) from={rise:g} to={rise + 1.9e-6:g}",
        f"meas tran out_min_fall min v(out) from={fall:g} to={fall + 1.9e-6:g}",
        f"let settle_rise_ns = (rise_settled - {rise:g}) * 1e9",
        f"let settle_fall_ns = (fall_settled - {fall:g}) * 1e9",
        "let overshoot_rise_mv = (out_max_rise - rise_final) * 1e3",
        "let overshoot_fall_mv = (fall_final - out_min_fall) * 1e3",
        'echo "settle_rise_ns = $&settle_rise_ns"',
        'echo "settle_fall_ns = $&settle_fall_ns"',
        'echo "overshoot_rise_mv = $&overshoot_rise_mv"',
        'echo "overshoot_fall_mv = $&overshoot_fall_mv"',
        *checks,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the transistors' own reference, read before the first edge
REFERENCE_CHECK = (
    f"meas tran iref_avg avg vibias#branch from={RISE_AT - 1e-6:g} to={RISE_AT:g}",
    "let iref_ua = iref_avg * 1e6",
    'echo "iref_ua = $&iref_ua"',
)


def transistor_dut(header, netlist, code=NOMINAL_CODE):
    return [
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / 'ip' / level}" for level in spice.LEVELS),
        "vdd vdd 0 pwl(0 0 1u {vdd})",
        "vibias ibias 0 0.9",
        *trim_lines(code),
        "xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim",
    ]


def model_loop_deck(osdi, values):
    """The model's loop broken at inn: DC closed through an inductor, AC driven through a capacitor."""
    lines = [
        "BATRIM model loop gain",
        *model_dut(osdi, values, "inp inn out"),
        "vin inp 0 0.45",
        f"cload out 0 {LOAD:g}",
        "lloop out inn 1e3",
        "vdrive drive 0 dc 0 ac 1",
        "cdrive drive inn 1u",
        ".control",
        "set num_threads=1",
        "ac dec 40 1k 2g",
        "let loop = -v(out) / v(inn)",
        "let loop_db = db(loop)",
        "let loop_deg = 180 / pi * cph(loop)",
        "meas ac ugf when loop_db=0 fall=1",
        "meas ac phase_at_ugf find loop_deg at=ugf",
        "let ugf_mhz = ugf / 1e6",
        "let pm_deg = 180 + phase_at_ugf",
        'echo "ugf_mhz = $&ugf_mhz"',
        'echo "pm_deg = $&pm_deg"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_edges(directory, name, text, names=STEP_FIGURES):
    return read_figures(spice.run_ngspice(directory, name, text), names)


def transistor_edges(directory, header, netlist):
    deck = step_deck("BATRIM step, transistors", transistor_dut(header, netlist), REFERENCE_CHECK)
    edges = run_edges(directory, "step_transistors.sp", deck, STEP_FIGURES + ("iref_ua",))
    if edges.pop("iref_ua") < IREF_LEAST_UA:
        raise BenchError("reference current below 5 uA in the step run: the bias is in its zero-current state")
    return edges


def step_bench(directory, header, netlist):
    values, extra = measure(directory, header, netlist)
    osdi = compile_model(directory)
    transistor = transistor_edges(directory, header, netlist)
    model = run_edges(directory, "step_model.sp", step_deck("BATRIM step, model", model_dut(osdi, values)))

    print(f"settle_err_pct = {settle_error_pct(model, transistor):.4g}")
    for name in STEP_FIGURES:
        print(f"{name}_model = {model[name]:.6g}")
        print(f"{name}_transistors = {transistor[name]:.6g}")
    for name, value in {**values, **extra}.items():
        print(f"{name} = {value:.6g}")


def loop_bench(directory, header, netlist):
    values, _ = measure(directory, header, netlist)
    osdi = compile_model(directory)
    loop = read_figures(spice.run_ngspice(directory, "loop_model.sp", model_loop_deck(osdi, values)), LOOP_FIGURES)

    for name in LOOP_FIGURES:
        print(f"{name} = {loop[name]:.6g}")


BENCH_CHOICES = {"step": step_bench, "loop": loop_bench}


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in BENCH_CHOICES):
        print(f"usage: model.py [{'|'.join(BENCH_CHOICES)}]", file=sys.stderr)
        return 2
    bench = BENCH_CHOICES[arguments[0] if arguments else "step"]
    directory = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        bench(directory, header, netlist)
    except (BenchError, RuntimeError, ValueError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
