"""Draws the datasheet plots in doc/ from the run folders of `make characterise`."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from batrim import trim  # noqa: E402

RUNS = Path("build/signoff")
SCRATCH = Path("build/plots")
DOC = Path("doc")
CONFIG = "benches/characterise.toml"
CORNERS = ("tt", "ss_hot", "sf_cold", "ff_cold", "fs_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MEASURE = re.compile(r"^(\w+) += +(\S+)$", re.MULTILINE)
READING = re.compile(r"^reading final code (\d+) = (\S+)$", re.MULTILINE)
DPI = 100
SETTLE_BAND_MV = 0.3
TRIM_LIMIT_PCT = 4
TRIM_TEMP = 27


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One finished `signoff sim` of a bench, and the stamp that `make characterise` left in it."""

    name: str
    bench: str
    corners: str
    samples: int
    date: str
    commit: str

    @property
    def folder(self):
        return ROOT / RUNS / f"{self.name}.sim.{self.bench}"

    def caption(self, shown):
        return (f"signoff sim {CONFIG} {self.bench} --corner {self.corners} --samples {self.samples}, "
                f"{shown} shown, {self.date}, {self.commit}, drawn by doc/plots.py")


def load_run(name, bench):
    folder = ROOT / RUNS / f"{name}.sim.{bench}"
    stamp = folder / "stamp"
    if not stamp.is_file():
        raise PlotError(f"{stamp.relative_to(ROOT)} is missing: run `make characterise` first")
    fields = dict(line.split("=", 1) for line in stamp.read_text().split() if "=" in line)
    try:
        commit = fields["commit"]
        if fields.get("dirty") == "yes":
            commit = f"working tree at {commit}"
        # a stamp without a count comes from a run with --samples 0
        samples = int(fields.get("samples", "0"))
        return Run(name, bench, fields["corners"], samples, fields["date"], commit)
    except KeyError as missing:
        raise PlotError(f"{stamp.relative_to(ROOT)} has no {missing}") from None
    except ValueError:
        raise PlotError(f"{stamp.relative_to(ROOT)} has an unreadable samples count") from None


def figures(log):
    if not log.is_file():
        raise PlotError(f"{log.relative_to(ROOT)} is missing")
    return dict(FIGURE.findall(log.read_text()))


def rerun(run, corner, anchor, line, name="run.sp"):
    """Reruns a corner's deck with `line` inserted after the first line that starts with anchor."""
    source = run.folder / "spec" / run.bench / corner
    deck = source / name
    if not deck.is_file():
        raise PlotError(f"{deck.relative_to(ROOT)} is missing: the run has no {corner}")

    lines = deck.read_text().splitlines()
    found = [index for index, text in enumerate(lines) if text.strip().startswith(anchor)]
    if not found:
        raise PlotError(f"{deck.relative_to(ROOT)} has no line {anchor!r}")
    lines.insert(found[0] + 1, line)

    work = ROOT / SCRATCH / run.bench / corner / deck.stem
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(source / "cells.spice", work / "cells.spice")
    (work / name).write_text("\n".join(lines) + "\n")

    # the run folder's .spiceinit selects the kit's HSPICE compatibility mode
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder / "spice"))
    result = subprocess.run(["ngspice", "-b", name], cwd=work, env=environment,
                            capture_output=True, text=True)
    (work / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"ngspice failed in {work.relative_to(ROOT)}, see {deck.stem}.log")

    before = figures(source / f"{deck.stem}.log")
    after = dict(FIGURE.findall(result.stdout))
    if not before or before != after:
        raise PlotError(f"the rerun in {work.relative_to(ROOT)} does not repeat the figures of "
                        f"{source.relative_to(ROOT)}")

    data = work / "plot.txt"
    if not data.is_file():
        raise PlotError(f"the rerun in {work.relative_to(ROOT)} wrote no data")
    return np.loadtxt(data, ndmin=2)


def save(figure, caption, name):
    figure.text(0.01, 0.01, textwrap.fill(caption, 120), fontsize=6.5, color="0.3")
    path = ROOT / DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def plot_loop(run):
    # wrdata gives the scale before every vector
    data = rerun(run, "tt", "let loop_deg", "wrdata plot.txt loop_db loop_deg")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    upper.semilogx(frequency, gain)
    upper.axhline(0, color="0.6", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(frequency, phase)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    upper.set_title("Loop gain of the follower into 3 pF, tt")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption("tt"), "plot_loop.png")


def plot_step(run):
    data = rerun(run, "tt", "tran ", "wrdata plot.txt v(inp) v(out)")
    time, source, output = data[:, 0], data[:, 1], data[:, 3]

    # each edge's time is the bench's own, from its measures
    log = run.folder / "spec" / run.bench / "tt" / "run.log"
    measured = dict(MEASURE.findall(log.read_text())) if log.is_file() else {}
    edges = []
    for edge in ("rise", "fall"):
        try:
            edges.append(float(measured[f"{edge}_settled"]) - float(measured[f"settle_{edge}_ns"]) * 1e-9)
        except (KeyError, ValueError):
            raise PlotError(f"{log.relative_to(ROOT)} lacks the {edge} edge's measures") from None

    # the lower row shows out against its value 2 us after the edge, as the settling figure does
    figure, panels = plt.subplots(2, 2, sharex=True, figsize=(6.4, 4.6))
    for column, (edge, label) in enumerate(zip(edges, ("rising", "falling"))):
        window = (time > edge - 20e-9) & (time < edge + 200e-9)
        after = (time[window] - edge) * 1e9
        final = np.interp(edge + 2e-6, time, output)
        upper, lower = panels[0, column], panels[1, column]
        upper.plot(after, source[window], label="inp", linewidth=1)
        upper.plot(after, output[window], label="out", linewidth=1)
        upper.set_title(f"{label} edge", fontsize=9)
        lower.plot(after, (output[window] - final) * 1e3, linewidth=1)
        for limit in (-0.3, 0.3):
            lower.axhline(limit, color="0.5", linewidth=0.6, linestyle="--")
        lower.set_ylim(-5, 5)
        lower.set_xlabel("time after the edge (ns)")
        for axes in (upper, lower):
            axes.grid(True, linewidth=0.3)
    panels[0, 0].set_ylabel("voltage (V)")
    panels[1, 0].set_ylabel("out from final (mV)")
    panels[0, 0].legend(fontsize=8)
    figure.suptitle("Full-scale steps into 3 pF through 1 kohm, tt", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption("tt"), "plot_step.png")


def plot_linearity(run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = rerun(run, corner, "dc vin", "wrdata plot.txt v(inp) v(out)")
        source, output = data[:, 1], data[:, 3]
        slope = (output[-1] - output[0]) / (source[-1] - source[0])
        line = output[0] + slope * (source - source[0])
        axes.plot(source, (output - line) * 1e3, label=corner, linewidth=1)
    axes.set_xlabel("inp (V)")
    axes.set_ylabel("out from the end-point line (mV)")
    axes.set_title("Bend of the follower, 0.15 V to 0.75 V")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption("every corner"), "plot_linearity.png")


def plot_noise(run):
    data = rerun(run, "tt", "setplot noise1", "wrdata plot.txt inoise_spectrum")
    frequency, density = data[:, 0], data[:, 1]

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.set_title("Input-referred noise with the 1 kohm source, tt")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption("tt"), "plot_noise.png")


def plot_model_step(run):
    corners = run.corners.split(",")
    figure, panels = plt.subplots(len(corners), 2, sharex=True, sharey=True,
                                  figsize=(6.4, 1.9 * len(corners) + 0.9), squeeze=False)
    for row, corner in enumerate(corners):
        for deck, label, style in (("step_transistors.sp", "transistors", "-"),
                                   ("step_model.sp", "model", "--")):
            data = rerun(run, corner, "tran ", "wrdata plot.txt v(inp) v(out)", deck)
            time, output = data[:, 0], data[:, 3]
            log = run.folder / "spec" / run.bench / corner / f"{Path(deck).stem}.log"
            measured = dict(MEASURE.findall(log.read_text()))

            # the edge and the final value are the bench's own, from its measures
            for column, edge in enumerate(("rise", "fall")):
                try:
                    final = float(measured[f"{edge}_final"])
                    settle = float(measured[f"settle_{edge}_ns"])
                    start = float(measured[f"{edge}_settled"]) - settle * 1e-9
                except (KeyError, ValueError):
                    raise PlotError(f"{log.relative_to(ROOT)} lacks the {edge} edge's measures") from None
                window = (time > start - 5e-9) & (time < start + 100e-9)
                axes = panels[row, column]
                axes.plot((time[window] - start) * 1e9, (output[window] - final) * 1e3, style,
                          linewidth=1, label=f"{label}, {settle:.1f} ns")

        for column, edge in enumerate(("rising", "falling")):
            axes = panels[row, column]
            for limit in (-SETTLE_BAND_MV, SETTLE_BAND_MV):
                axes.axhline(limit, color="0.3", linewidth=0.8, linestyle=":")
            axes.set_ylim(-3, 3)
            axes.grid(True, linewidth=0.3)
            axes.legend(fontsize=6.5, loc="upper right", title=f"{corner}, {edge}",
                        title_fontsize=7)
        panels[row, 0].set_ylabel("out from final (mV)")
    for axes in panels[-1]:
        axes.set_xlabel("time after the edge (ns)")
    figure.suptitle("Full-scale steps, transistors and Verilog-A model, settling to 0.3 mV",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, run.caption("every corner"), "plot_model_step.png")


def trim_readings(folder):
    """ibias in A by code from the trim search's log, checked against the figures it printed."""
    log = folder / "trim.log"
    if not log.is_file():
        raise PlotError(f"{log.relative_to(ROOT)} is missing: the run has no {folder.name}")
    found = READING.findall(log.read_text())
    readings = {int(code): float(value) for code, value in found}
    if len(found) != trim.CODES or sorted(readings) != list(range(trim.CODES)):
        raise PlotError(f"{folder.relative_to(ROOT)}/trim.log does not hold every code once")
    printed = figures(folder / "command.log")
    try:
        code = int(printed["trim_code"])
        trimmed_ua = float(printed["ibias_trimmed_ua"])
    except (KeyError, ValueError):
        raise PlotError(f"{folder.relative_to(ROOT)}/command.log has no trim_code or ibias_trimmed_ua") from None
    if code not in readings or round(readings[code] * 1e6, 4) != trimmed_ua:
        raise PlotError(f"{folder.relative_to(ROOT)}/trim.log does not repeat ibias_trimmed_ua")
    return readings, code


def plot_trim(run):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    target = trim.TARGET * 1e6
    axes.axhspan(target * (1 - TRIM_LIMIT_PCT / 100), target * (1 + TRIM_LIMIT_PCT / 100),
                 color="0.9", label=f"{target:g} uA within {TRIM_LIMIT_PCT} %")
    for corner in run.corners.split(","):
        readings, code = trim_readings(run.folder / "spec" / run.bench / f"{corner}_temp_{TRIM_TEMP}")
        codes = np.arange(trim.CODES)
        current = np.array([readings[index] for index in codes]) * 1e6
        line, = axes.plot(codes, current, marker=".", markersize=4, linewidth=1,
                          label=f"{corner}, code {code}")
        axes.plot(code, current[code], "o", markersize=7, markerfacecolor="none",
                  color=line.get_color())
    axes.set_xlabel("trim code")
    axes.set_ylabel("ibias (uA)")
    axes.set_xlim(-0.5, trim.CODES - 0.5)
    axes.set_title(f"Reference current against trim code at {TRIM_TEMP} C, circles at the picked code",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption(f"{TRIM_TEMP} C"), "plot_trim.png")


def plot_offset(run):
    if run.corners != "tt" or run.samples < 2:
        raise PlotError(f"the offset run holds {run.corners} with {run.samples} samples, "
                        "not mismatch samples at tt")
    offsets = []
    for sample in range(1, run.samples + 1):
        folder = run.folder / "spec" / run.bench / f"tt_sample_{sample}"
        printed = figures(folder / "run.log")
        if "offset_mv" not in printed:
            raise PlotError(f"{folder.relative_to(ROOT)}/run.log has no offset_mv")
        offsets.append(float(printed["offset_mv"]))
    offsets = np.array(offsets)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(offsets, bins=np.arange(np.floor(offsets.min()), np.ceil(offsets.max()) + 0.5, 0.5),
              edgecolor="white")
    axes.axvline(mean, color="0.3", linewidth=1)
    axes.set_xlabel("input offset, out minus inp (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset at tt, {run.samples} mismatch samples, "
                   f"mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, run.caption(f"{run.samples} samples at tt"), "plot_offset.png")


# plot name: the bench whose run it reads, and its drawing
PLOTS = {
    "loop": ("loop", plot_loop),
    "step": ("step", plot_step),
    "linearity": ("linearity", plot_linearity),
    "noise": ("noise", plot_noise),
    "model_step": ("model", plot_model_step),
    "trim": ("trim", plot_trim),
    "offset": ("offset", plot_offset),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="characterise", help="configuration name of the runs")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args(argv)
    unknown = set(arguments.plots) - set(PLOTS)
    if unknown:
        parser.error(f"no such plot: {' '.join(sorted(unknown))}")

    failed = []
    for plot in arguments.plots or PLOTS:
        bench, draw = PLOTS[plot]
        try:
            draw(load_run(arguments.name, bench))
        except PlotError as problem:
            print(f"plot_{plot}.png: {problem}", file=sys.stderr)
            failed.append(plot)
    if failed:
        print(f"plots: not drawn: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
