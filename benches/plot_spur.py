"""vtune's ripple at the reference and its harmonics, and the spurs it makes, from a spur run's folder."""

import argparse
import textwrap
from pathlib import Path

import numpy as np

from benches import spur

HARMONICS = 8
LIMIT_DBC = -42.0
TARGET_DBC = -55.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a corner's spur folder, holding spur_nN_0..2")
    parser.add_argument("--title", required=True, help="the run: command, corner and commit or date")
    parser.add_argument("--out", default="doc/plots/ref_spur.png")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (ripple_axes, spur_axes) = pyplot.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    harmonics = np.arange(1, HARMONICS + 1)
    for n, marker in ((30, "o"), (31, "s")):
        static, ripple, kvco = spur.mode_spectrum(folder, n, HARMONICS)
        amplitudes = np.abs(ripple)
        dbc = [spur.spur_dbc(kvco, amplitude, k) for k, amplitude in zip(harmonics, amplitudes)]
        label = f"N = {n}, {static * 1e12:.1f} ps, {abs(kvco) / 1e6:.0f} MHz/V"
        ripple_axes.semilogy(harmonics * spur.FREF / 1e6, amplitudes * 1e6, marker=marker, label=label)
        spur_axes.plot(harmonics * spur.FREF / 1e6, dbc, marker=marker, label=f"N = {n}")
    spur_axes.axhline(LIMIT_DBC, color="r", linewidth=1, label="limit")
    spur_axes.axhline(TARGET_DBC, color="0.5", linestyle="--", linewidth=1, label="design target")
    ripple_axes.set_xlabel("frequency (MHz)")
    ripple_axes.set_ylabel("vtune ripple (uV peak)")
    ripple_axes.legend(fontsize=6)
    spur_axes.set_xlabel("offset from the carrier (MHz)")
    spur_axes.set_ylabel("spur (dBc)")
    spur_axes.legend(fontsize=6)
    for axes in (ripple_axes, spur_axes):
        axes.grid(alpha=0.3)
    figure.suptitle("\n".join(textwrap.wrap(arguments.title, 110)), fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
