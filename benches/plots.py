"""The datasheet's lock transient, drawn from the run folder of one loop bench (signoff sim ... loop --corner C).

    python3 -m benches.plots RUN_FOLDER CORNER

It writes doc/plots/lock_CORNER.png: the settling run's phase error and vtune, and the whole transistor loop's
vtune and C1 with the reference leading. The PNG is generated: it names this script and the run folder in its title."""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import nglib, settle, transistor_loop, waves


def plot_lock(folder, path, corner, vdd):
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
    plot_lock(arguments.folder, out / f"lock_{arguments.corner}.png", arguments.corner, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
