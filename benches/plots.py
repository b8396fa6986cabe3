"""The datasheet's PNG plots, drawn from the run folder of one loop bench (signoff sim ... loop --corner C).

    python3 -m benches.plots RUN_FOLDER CORNER

It writes doc/plots/tuning_CORNER.png (the eight bands, from the bench's vco_tune_* runs) and
doc/plots/lock_CORNER.png (the settling run's phase error and vtune, and the whole transistor loop's
vtune and C1 with the reference leading). Every PNG it writes is generated: it names this script and the run folder in its title."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import nglib, settle, transistor_loop, vco, waves


def tuning_points(folder):
    """(vtune, f_hz) points of each band from the bench's vco_tune_BAND_MV.txt files."""
    bands = {}
    for path in sorted(folder.glob("vco_tune_*_*.txt")):
        found = re.fullmatch(r"vco_tune_(\d+)_(\d+)\.txt", path.name)
        if not found:
            raise vco.MeasureError(f"unexpected tuning file {path.name}")
        time, (p, n, *_) = vco.read_columns(path, 7)
        bands.setdefault(int(found[1]), []).append((int(found[2]) / 1000, vco.frequency(time, p - n, time[0] + 0.2e-9)))
    if len(bands) != len(vco.BANDS) or any(len(points) != len(vco.VTUNE) for points in bands.values()):
        raise vco.MeasureError(f"{folder}: incomplete tuning curves")
    return [sorted(bands[code]) for code in sorted(bands)]


def plot_tuning(bands, path, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
    for code, points in enumerate(bands):
        vtune, freq = zip(*points)
        axes.plot(vtune, np.array(freq) / 1e9, marker=".", label=f"band {code}")
    axes.axhspan(5.95, 6.25, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_core tuning, schematic, {corner}\nbenches/plots.py from {folder}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_lock(folder, path, corner, vdd):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, columns = waves.read(folder / "settle.txt", ["v(ref)", "v(fb)", "v(vtune)", "v(pherr)"])
    trajectory = settle.errors(time, columns, vdd)
    whole_time, whole = waves.read(folder / "whole_loop_lead.txt", transistor_loop.VECTORS)
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(5, 5.4), dpi=100)
    cycles = (trajectory["t_ref"] - trajectory["t_ref"][0]) * 1e6
    top.plot(cycles, trajectory["error"] * 1e12, ".", markersize=2)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"settling run (behavioural oscillator and divider), {corner}\n"
                  f"benches/plots.py from {folder}", fontsize=8)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner")
    arguments = parser.parse_args()
    out = nglib.ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    vdd = nglib.corners()[arguments.corner]["vdd"]
    plot_tuning(tuning_points(arguments.folder), out / f"tuning_{arguments.corner}.png", arguments.corner,
                arguments.folder)
    plot_lock(arguments.folder, out / f"lock_{arguments.corner}.png", arguments.corner, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
