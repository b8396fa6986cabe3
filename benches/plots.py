"""The datasheet's lock transient, drawn from the run folder of one loop bench (signoff sim ... loop --corner C),
and its tuning curves, drawn from a committed band table.

    python3 -m benches.plots RUN_FOLDER CORNER
    python3 -m benches.plots --tuning tests/cases/bands_CORNER.json CORNER

The first writes doc/plots/lock_CORNER.png: the settling run's phase error and vtune, and the whole transistor
loop's vtune and C1 with the reference leading. The second writes doc/plots/tuning_CORNER.png. The PNGs are
generated: each names this script and its run in its title."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import nglib, settle, transistor_loop, waves


def plot_lock(folder, path, corner, vdd, run=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, columns = waves.read(folder / "settle/settle.txt", ["v(ref)", "v(fb)", "v(vtune)", "v(pherr)"])
    trajectory = settle.errors(time, columns, vdd)
    whole_time, whole = waves.read(folder / "whole_loop_lead/whole.txt", transistor_loop.VECTORS)
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(5, 5.4), dpi=100)
    cycles = (trajectory["t_ref"] - trajectory["t_ref"][0]) * 1e6
    top.plot(cycles, trajectory["error"] * 1e12, ".", markersize=2)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"settling run (behavioural oscillator and divider), {corner}\n"
                  f"benches/plots.py from {run or folder}", fontsize=8)
    middle.plot(time * 1e6, columns["v(vtune)"], linewidth=0.8)
    middle.set_ylabel("vtune (V)")
    middle.set_xlabel("time (us)")
    bottom.plot(whole_time * 1e9, whole["v(vtune)"], linewidth=0.8, label="vtune")
    bottom.plot(whole_time * 1e9, whole["v(xpll.c1)"], linewidth=0.8, label="C1")
    bottom.set_xlabel("time (ns), whole transistor loop")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=6)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_tuning(table_path, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = json.loads(Path(table_path).read_text())
    if {"vtune_v", "bands_hz", "run", "generator"} - set(table):
        raise ValueError(f"{table_path}: needs vtune_v, bands_hz, run and generator")
    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for code, band in enumerate(table["bands_hz"]):
        axes.plot(table["vtune_v"], np.asarray(band) / 1e9, marker=".", linewidth=0.8, label=f"band {code}")
    for target in (6.0, 6.2):
        axes.axhline(target, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_core tuning curves, schematic, {corner}\nbenches/plots.py from {table_path}\n"
                   f"made by {table['generator']}, run {table['run']}", fontsize=7)
    axes.legend(fontsize=5, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner")
    parser.add_argument("--tuning", action="store_true", help="FOLDER is a band table: draw the tuning curves")
    parser.add_argument("--run", help="the run that made the folder, for the lock plot's title")
    arguments = parser.parse_args()
    out = nglib.ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    if arguments.tuning:
        plot_tuning(arguments.folder, out / f"tuning_{arguments.corner}.png", arguments.corner)
        return 0
    vdd = nglib.corners()[arguments.corner]["vdd"]
    plot_lock(arguments.folder, out / f"lock_{arguments.corner}.png", arguments.corner, vdd, arguments.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
