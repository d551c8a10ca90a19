"""gm/ID, current density and delay tables of the kit's core devices.

One ngspice deck sweeps the gate of every device and length at once, at tt and
27 C with |VDS| = 0.9 V, and the tables are written as CSV into build/tables.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.01
VGS_MAX = 1.8

DEVICES = {
    "nfet_01v8": (+1, (0.15, 0.5, 1.0)),
    "nfet_01v8_lvt": (+1, (0.15, 0.5, 1.0)),
    "pfet_01v8": (-1, (0.15, 0.5, 1.0)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1.0)),
}

COLUMNS = ("vgs_v", "id_a", "id_per_um_a", "gm_s", "gm_id_per_v", "cgg_f", "ft_hz", "delay_s")


def instance_name(device, length):
    return f"x{device.replace('_01v8', '')}_{str(length).replace('.', 'p')}"


def deck(device_lengths):
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "gm/ID sweep of the core devices",
        f".lib {LIBRARY} tt",
        ".temp 27",
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    saves = []
    for device, (polarity, lengths) in device_lengths.items():
        gate, drain = ("gn", "dn") if polarity > 0 else ("gp", "dp")
        for length in lengths:
            name = instance_name(device, length)
            lines.append(
                f"{name} {drain}_{name[1:]} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            )
            # a zero-volt source a device reads its own drain current
            lines.append(f"v{name[1:]} {drain} {drain}_{name[1:]} 0")
            saves.append(f"i(v{name[1:]})")
            saves.append(f"@m.{name}.msky130_fd_pr__{device}[cgg]")
    lines.append(".save " + " ".join(saves))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgn 0 {VGS_MAX} {VGS_STEP}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(vgs, drain_current, cgg, width=WIDTH):
    """gm/ID, density and delay from one ID(VGS) characteristic.

    gm is the numerical derivative of ID, so the table holds whatever model ngspice ran.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(drain_current, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if vgs.shape != current.shape or vgs.shape != cgg.shape or vgs.size < 3:
        raise ValueError("sweep columns differ in length or hold fewer than three points")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(cgg)):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("gate voltage does not rise through the sweep")

    gm = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
        ft = np.where(cgg > 0, gm / (2 * math.pi * cgg), np.nan)
        delay = np.where(gm > 0, cgg / gm, np.nan)
    return {
        "vgs_v": vgs,
        "id_a": current,
        "id_per_um_a": current / width,
        "gm_s": gm,
        "gm_id_per_v": gm_id,
        "cgg_f": cgg,
        "ft_hz": ft,
        "delay_s": delay,
    }


def read_sweep(path, names):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: expected {len(names) + 1} columns, found {data.shape}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def write_csv(path, columns):
    rows = zip(*(columns[name] for name in COLUMNS))
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def at_gm_id(columns, gm_id):
    """Density, VGS and delay where gm/ID first falls to the given value in strong inversion."""
    values = columns["gm_id_per_v"]
    for index in range(len(values) - 1, 0, -1):
        if values[index - 1] >= gm_id >= values[index]:
            fraction = (values[index - 1] - gm_id) / (values[index - 1] - values[index])
            return {
                name: columns[name][index - 1] + fraction * (columns[name][index] - columns[name][index - 1])
                for name in ("vgs_v", "id_per_um_a", "delay_s")
            }
    return None


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.sp").write_text(deck(DEVICES))
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=out, capture_output=True, text=True)
    (out / "sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (out / "sweep.txt").exists():
        raise RuntimeError(f"ngspice failed, see {out / 'sweep.log'}")

    names = []
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            name = instance_name(device, length)
            names += [f"i(v{name[1:]})", f"@m.{name}.msky130_fd_pr__{device}[cgg]"]
    vgs, columns = read_sweep(out / "sweep.txt", names)

    summary = []
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            name = instance_name(device, length)
            result = table(vgs, columns[f"i(v{name[1:]})"], columns[f"@m.{name}.msky130_fd_pr__{device}[cgg]"])
            write_csv(out / f"{device}_l{length}.csv", result)
            for target in (10, 15, 20):
                point = at_gm_id(result, target)
                if point:
                    summary.append(
                        f"{device:15s} L={length:<5} gm/ID={target:2d}  VGS={point['vgs_v']:.3f} V  "
                        f"ID/W={point['id_per_um_a'] * 1e6:8.4f} uA/um  Cgg/gm={point['delay_s'] * 1e12:7.2f} ps"
                    )
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m batrim.gmid", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables", type=Path)
    arguments = parser.parse_args(argv)
    try:
        summary = build(arguments.out)
    except (RuntimeError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
