"""Lock time of the controller's RTL closed around the model, at one corner."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OSC_CASES = Path("/work/wt/osc/tests/cases")
TIMEOUT_US = 40.0

# STAND-IN TABLES
# First-cut figures (schematic, doc/notes-vco.md): top of band 0 at 0.30 V, bottom of band 7 at 0.85 V,
# local gain at vmid, the gain falling toward the window's ends, band steps falling with the code.
STAND_IN = {
    "tt": {"top_hz": 6.421e9, "gain_hz_per_v": -650e6, "steps_hz": (68e6, 52e6)},
    "ss": {"top_hz": 6.402e9, "gain_hz_per_v": -560e6, "steps_hz": (83e6, 63e6)},
    "ff": {"top_hz": 6.413e9, "gain_hz_per_v": -680e6, "steps_hz": (58e6, 44e6)},
}
STAND_IN_VTUNE = [round(0.30 + 0.05 * index, 2) for index in range(12)]
STAND_IN_BEND = 0.4  # local gain at the window's ends against vmid: 1 - 0.4


def stand_in_bands(corner):
    """Eight tuning curves (Hz at STAND_IN_VTUNE) shaped like the first cut's at the corner."""
    figures = STAND_IN[corner]
    vtune = np.array(STAND_IN_VTUNE)
    half = (vtune[-1] - vtune[0]) / 2
    centre = trim.VMID
    x = (vtune - centre) / half
    shape = figures["gain_hz_per_v"] * half * (x - STAND_IN_BEND * x ** 3 / 3)  # f - f(vmid)
    steps = np.linspace(*figures["steps_hz"], 7)
    mid_top = figures["top_hz"] - shape[0]
    mids = mid_top - np.concatenate([[0.0], np.cumsum(steps)])
    return [[float(mid + offset) for offset in shape] for mid in mids]


def write_stand_ins(folder=CASES):
    for corner in STAND_IN:
        data = {
            "generator": "python3 -m benches.controller --write-stand-ins",
            "run": "stand-in, not measured: shaped from the first cut's tuning figures in doc/notes-vco.md "
                   "until benches.vco --cases writes the measured table",
            "corner": corner,
            "vtune_v": STAND_IN_VTUNE,
            "bands_hz": stand_in_bands(corner),
        }
        (Path(folder) / f"ctrl_bands_{corner}.json").write_text(json.dumps(data, indent=1) + "\n")
