"""Long acquisition record: the Verilog-A model through a thousand multiplexed samples.

The model bench leaves the parameters it measured at each corner in its run folder.
This script reads them back and drives the model's follower with random channel
levels, so the error at the end of the 150 ns window is seen over many step sizes
and directions rather than the few of the acquire bench.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from batrim import verilog_model  # noqa: E402
from batrim.spice import run_ngspice  # noqa: E402

CONFIG = "signoff/batrim.toml"
CORNERS = "tt,fs_hot"
RUNS = ROOT / "build" / "signoff" / "batrim.sim.model" / "spec" / "model"
SCRATCH = ROOT / "build" / "longrun"

PARAMETERS = ("gm1", "imax_rise", "imax_fall", "vos", "r1", "c1", "vx0", "ct_rise", "ct_fall", "is2", "vt2",
              "slope2", "i2", "r2", "c2", "vo0", "cc", "rz", "tm", "tp", "tf", "id0", "knee_rise", "knee_fall")

# channel levels
SAMPLES = 1000
SEED = 1
LOW = 0.15
HIGH = 0.75
IDLE_LEVEL = 0.45

# sample timing, in ns
FIRST_EDGE_NS = 1000
SAMPLE_NS = 1000
EDGE_NS = 1
WINDOW_NS = 150
FINAL_NS = 999

BENCH_FAILED = re.compile(r"^(model bench failed|Traceback)", re.MULTILINE)
SAMPLE_LINE = re.compile(r"^sample (?P<sample>\d+) error_mv = (?P<error>\S+) window_ns = (?P<window>\S+) final_ns = (?P<final>\S+)\s*$")
CORNER_LINE = re.compile(r"^model (?P<corner>\S+): (?P<summary>.*)$", re.MULTILINE)


class LongrunError(RuntimeError):
    pass


def channel_levels(seed=SEED, count=SAMPLES):
    """Rounded to 1 uV, so the steps computed here are the steps the source makes."""
    rng = np.random.default_rng(seed)
    return np.round(rng.uniform(LOW, HIGH, count), 6)


def steps_mv(levels):
    return np.diff(np.concatenate([[IDLE_LEVEL], levels])) * 1e3


def pwl_points(levels):
    points = [(0, IDLE_LEVEL), (FIRST_EDGE_NS, IDLE_LEVEL)]
    for sample, level in enumerate(levels):
        edge = FIRST_EDGE_NS + sample * SAMPLE_NS
        points += [(edge + EDGE_NS, level), (edge + SAMPLE_NS, level)]
    return points


def pwl_source(levels):
    lines = ["vin in 0 pwl("]
    lines += [f"+ {time}n {level:.6f}" for time, level in pwl_points(levels)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    """The model's parameters as the model bench printed them; a failed bench run is refused."""
    failed = BENCH_FAILED.search(text)
    if failed:
        line = text[failed.start():].splitlines()[0]
        raise LongrunError(f"the model bench run failed: {line}")
    try:
        found = verilog_model.read_figures(text, PARAMETERS)
    except verilog_model.BenchError as problem:
        raise LongrunError(f"model parameters: {problem}") from None
    return {name: found[name] for name in PARAMETERS}


def deck(osdi, values, count=SAMPLES):
    stop_ns = FIRST_EDGE_NS + count * SAMPLE_NS
    lines = [
        "BATRIM model, long multiplexed acquisition",
        *verilog_model.model_dut(osdi, values),
        ".include channels.spi",
        "rin in inp 1k",
        f"cload out 0 {verilog_model.LOAD:g}",
        ".options reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save out",
        f"tran 1n {stop_ns}n 0 0.2n",
        "",
        "* on a 1 ns grid, index k of out is its value at k ns",
        "linearize out",
        "let sample = 0",
        f"while sample < {count}",
        f"  let edge = {FIRST_EDGE_NS} + sample * {SAMPLE_NS}",
        f"  let window = edge + {WINDOW_NS}",
        f"  let final = edge + {FINAL_NS}",
        "  let error_mv = (out[window] - out[final]) * 1e3",
        "  let window_ns = time[window] * 1e9 - edge",
        "  let final_ns = time[final] * 1e9 - edge",
        '  echo "sample $&sample error_mv = $&error_mv window_ns = $&window_ns final_ns = $&final_ns"',
        "  let sample = sample + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_errors(text, count=SAMPLES):
    """Signed error of each sample in mV, in sample order; every sample must appear once, read at the right times."""
    errors = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            continue
        sample = int(match["sample"])
        if sample in errors:
            raise LongrunError(f"sample {sample} printed twice")
        try:
            error, window, final = (float(match[name]) for name in ("error", "window", "final"))
        except ValueError:
            raise LongrunError(f"unreadable {line.strip()!r}") from None
        if not np.isfinite(error):
            raise LongrunError(f"unreadable {line.strip()!r}")
        if abs(window - WINDOW_NS) > 0.01 or abs(final - FINAL_NS) > 0.01:
            raise LongrunError(f"sample {sample} read at {window:g} ns and {final:g} ns after its edge")
        errors[sample] = error
    missing = [sample for sample in range(count) if sample not in errors]
    if missing or len(errors) != count:
        raise LongrunError(f"{len(missing)} of {count} samples missing, the first {missing[:1]}")
    return np.array([errors[sample] for sample in range(count)])


def summarize(errors_mv, levels):
    magnitude = np.abs(errors_mv)
    worst = int(np.argmax(magnitude))
    return {
        "worst_err_mv": float(magnitude[worst]),
        "worst_sample": worst,
        "worst_step_mv": float(steps_mv(levels)[worst]),
        "mean_err_mv": float(np.mean(magnitude)),
    }


def run_bench(corners):
    """The model bench at the given corners; the run folder of each corner."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corners, "--samples", "0"]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr, end="", flush=True)

    # signoff sim also exits 1 when a row misses its limit, which leaves the parameters
    # usable, so each corner's own summary line decides whether its run failed
    if run.returncode not in (0, 1):
        raise LongrunError(f"signoff sim exited with {run.returncode}")
    check_summaries(run.stdout, corners.split(","))
    return [RUNS / corner for corner in corners.split(",")]


def check_summaries(text, corners):
    """A finished run's summary starts with its figures; a failed one's with the reason."""
    summaries = {match["corner"]: match["summary"] for match in CORNER_LINE.finditer(text)}
    for corner in corners:
        summary = summaries.get(corner)
        if summary is None or not re.match(r"\w+=", summary):
            raise LongrunError(f"the model bench failed at {corner}: {summary or 'no summary line'}")


def run_corner(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise LongrunError(f"{log} not found: not a finished run of the model bench")
    values = read_parameters(log.read_text())

    scratch = SCRATCH / folder.name
    scratch.mkdir(parents=True, exist_ok=True)
    osdi = verilog_model.compile_model(scratch)
    levels = channel_levels()
    (scratch / "channels.spi").write_text(pwl_source(levels))
    text = run_ngspice(scratch, "longrun.sp", deck(osdi, values))
    return summarize(read_errors(text), levels)


def main():
    parser = argparse.ArgumentParser(description="The model's long acquisition record at each corner.")
    parser.add_argument("runs", nargs="*", type=Path, help="finished run folders of the model bench, one a corner")
    parser.add_argument("--corner", default=CORNERS, help="corners to run the model bench at, when no folder is given")
    args = parser.parse_args()

    try:
        folders = [folder.resolve() for folder in args.runs] or run_bench(args.corner)
    except (LongrunError, OSError) as problem:
        print(f"longrun failed: {problem}", file=sys.stderr)
        return 1

    failed = []
    for folder in folders:
        try:
            figures = run_corner(folder)
        except (LongrunError, verilog_model.BenchError, RuntimeError, OSError) as problem:
            print(f"longrun failed at {folder.name}: {problem}", file=sys.stderr)
            failed.append(folder.name)
            continue
        print(f"corner {folder.name}, {SAMPLES} samples, seed {SEED}, parameters from {folder}")
        print(f"worst_err_mv = {figures['worst_err_mv']:.4g}")
        print(f"worst_sample = {figures['worst_sample']}")
        print(f"worst_step_mv = {figures['worst_step_mv']:.1f}")
        print(f"mean_err_mv = {figures['mean_err_mv']:.4g}")
    if failed:
        print(f"longrun: not run at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
