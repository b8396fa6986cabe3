"""Supply-induced jitter at clk_out against ripple frequency, by path, from a blocks bench's corner folder."""

import argparse
import textwrap
from pathlib import Path

from benches import nglib, pump, supply
from model import loop
from model import supply as supply_model

LIMIT_PS = 20.0
TARGET_PS = 12.0
LABELS = {"osc": "oscillator pushing", "div": "divider", "pfd_ref": "pfd and reference", "pump": "pump",
          "vco_buf": "vco_buf", "out_buf": "out_buf"}


def corner_loop(folder):
    """The mode the supply model took, its loop and its signed local gain, from the corner's printed figures,
    its filter run and its pump transfer runs."""
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"no {log}")
    figures = nglib.values(log.read_text())
    if "supply_jitter_n" not in figures:
        raise SystemExit(f"{log}: the supply model's mode is not printed")
    n = int(figures["supply_jitter_n"])
    found = nglib.values(next((folder / "filter").glob("*.log")).read_text())
    values = {name: found[name] for name in ("r1", "c1", "c2", "r3", "c3")}
    values["c3"] += figures["c_vtune_ff"] * 1e-15
    kvco = figures[f"kvco_local_n{n}_mhz_per_v"] * 1e6
    model = loop.Loop(icp=figures[f"kpd_n{n}_ua"] * 1e-6, kvco=kvco, n=n, filter=loop.Filter.of(values))
    errors, charges = [], []
    for error in pump.TRANSFER_ERRORS_PS:
        name = f"transfer_{pump.TRANSFER_CODE}_{error:+g}"
        found = nglib.values((folder / name / f"{name}.log").read_text())
        errors.append(error * 1e-12)
        charges.append((found["q2"] + found["q3"]) / 2)
    transfer = loop.Transfer(tuple(errors), tuple(charges), figures[f"icp_code{pump.TRANSFER_CODE}_ua"] * 1e-6)
    return n, model, figures["kvco_sign"] * kvco, transfer


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a corner's blocks folder: command.log, filter and the pump's transfer runs")
    parser.add_argument("--runs", help="the folder of the supply runs, where not the same")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", required=True, help="the run: command, corner and commit or date")
    parser.add_argument("--out", default="doc/plots/supply_jitter.png")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    runs = Path(arguments.runs) if arguments.runs else folder

    n, model, kvco, transfer = corner_loop(folder)
    paths = supply.paths_from(runs, arguments.vdd, kvco, transfer, n)
    frequency, curves = supply_model.curves(paths, model)
    worst = supply_model.jitter(paths, model)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.2, 3.6), dpi=100)
    for name, label in LABELS.items():
        if curves[name].max() > 0:
            axes.loglog(frequency / 1e6, curves[name], linewidth=1, label=label)
    axes.loglog(frequency / 1e6, curves["total"], color="k", linewidth=2,
                label=f"all, phasor sum: {worst['supply_jitter_pp_ps']:.1f} ps at "
                      f"{worst['supply_jitter_worst_mhz']:.2f} MHz")
    axes.axhline(LIMIT_PS, color="r", linewidth=1, label="limit")
    axes.axhline(TARGET_PS, color="0.5", linestyle="--", linewidth=1, label="design target")
    axes.set_ylim(0.01, 100)
    axes.set_xlabel("ripple frequency (MHz), 10 mV peak on vdd")
    axes.set_ylabel(f"clk_out jitter, N = {n} (ps peak to peak)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.suptitle("\n".join(textwrap.wrap(arguments.title, 100)), fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
