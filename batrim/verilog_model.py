"""The Verilog-A model of the amplifier, compiled by openvaf and placed in a deck."""

import subprocess
from pathlib import Path

from batrim import spice

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "batrim_amp.va"
LOAD = 3e-12


class BenchError(RuntimeError):
    pass


def read_figures(text, names):
    """Figures printed as 'name = value'; each must appear exactly once and be finite."""
    try:
        return spice.read_figures(text, names, "model bench")
    except ValueError as problem:
        raise BenchError(str(problem)) from None


def model_card(values):
    return ".model batrim_model batrim_amp " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def model_dut(osdi, values, nodes="inp out out"):
    # Trapezoidal integration can shrink the time step without end on the model's charge terms
    # at some parameter values (137,100 time points in the first 20 ns at ff_cold with
    # knee_fall = 0.2845), so the model is integrated by gear, which moves its settling times by
    # about 0.1 ns where both methods run.
    return [
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        model_card(values),
        f"nmodel {nodes} batrim_model",
        ".options method=gear",
    ]


def compile_model(directory):
    osdi = Path(directory) / "batrim_amp.osdi"
    run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (Path(directory) / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE.name}, see openvaf.log")
    return osdi
