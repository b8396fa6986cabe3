"""Phase noise by source at the output, after each source's transfer through the loop, as a small PNG."""

import numpy as np

from model import noise

LABELS = {
    "oscillator": "oscillator (high-pass)",
    "pump_bias": "pump and bias (low-pass x N, varactor levels high-pass)",
    "filter": "filter resistors",
    "edges": "divider, PFD, ref path (low-pass x N)",
    "out_buf": "out_buf",
}


def plot(measured, parameters, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    curves = noise.shaped(measured, parameters)
    f = curves["f"]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.zeros_like(f)
    for name, ssb in curves["sources"].items():
        axes.semilogx(f, noise.dbc(ssb), label=LABELS[name], linewidth=1)
        total = total + ssb
    axes.semilogx(f, noise.dbc(curves["free_running"]), color="0.6", linestyle=":", label="oscillator, free-running")
    axes.semilogx(f, noise.dbc(curves["reference"]), color="0.4", linestyle="--", label="stated reference x N")
    axes.semilogx(f, noise.dbc(total), color="black", linewidth=2, label="total, IP's own sources")
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 6.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
