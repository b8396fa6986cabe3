"""Phase noise by source at the output, after each source's transfer through the loop, as a small PNG."""

import argparse
import json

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
    figure, axes = pyplot.subplots(figsize=(7.2, 4.6), dpi=100)
    total = sum(curves["sources"].values())
    axes.semilogx(f, noise.dbc(total), color="0.75", linewidth=4, label="total, IP's own sources")
    for name, ssb in curves["sources"].items():
        axes.semilogx(f, noise.dbc(ssb), label=LABELS[name], linewidth=1)
    axes.semilogx(f, noise.dbc(curves["free_running"]), color="0.6", linestyle=":", label="oscillator, free-running")
    axes.semilogx(f, noise.dbc(curves["reference"]), color="0.4", linestyle="--", label="stated reference x N")
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 6.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="L(f) by source from a noise bench run's saved data")
    parser.add_argument("data", help="noise_measured.json that python3 -m benches.noise writes in its run folder")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run that made the data, for the title")
    arguments = parser.parse_args()
    saved = json.loads(open(arguments.data).read())
    figures = noise.jitter(saved["measured"], saved["parameters"])
    title = (f"L(f) by source at the output, model from .noise and the ISF (an estimate), "
             f"jitter {figures['jitter_rms_ps']:.2f} ps rms\nbenches/plot_noise.py on the data of {arguments.run}")
    plot(saved["measured"], saved["parameters"], arguments.png, title)


if __name__ == "__main__":
    main()
