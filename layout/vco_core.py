import math
import os
import sys

import klayout.db as db

# klayout -rd output=PATH writes elsewhere, as the tests do
OUTPUT = globals().get("output", "build/layout/vco_core.gds")

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
VIA_SPACE = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42, 6: 1.06}
VIA_INSET = {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.42, 6: 0.5}

# KIT FIGURES
# typical sheet and via resistance from the kit's interconnect figures (sg13g2_typ.itf)
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
VIA_OHM = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
CONT_OHM = 17.0
# current limits of the process specification (11 years at 105 C): mA/um of width, mA a via or contact
METAL_J = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0, 7: 16.0}
NARROW = {1: (0.36, 0.36), 2: (0.3, 0.6), 3: (0.3, 0.6), 4: (0.3, 0.6), 5: (0.3, 0.6)}
VIA_I = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}
CONT_I = 0.3

# CURRENTS, mA
# The tank's circulating current is taken at 0.75 V on 600 fF at 6.5 GHz, peak, against DC limits.
OMEGA = 2 * math.pi * 6.5e9
TANK_MA = 0.75 * OMEGA * 600e-15 * 1e3
PAIR_MA = 4.0  # a side's drain: 3 mA switched plus its own capacitance
TAIL_MA = 3.0
SIDE_SWING = 0.37  # V peak on each tank node at the top band
FIXED_MA = SIDE_SWING * OMEGA * 480e-15 * 1e3  # XM11 or XM12 in inversion
VAR_CELL_FF = 6.3  # a varactor cell in inversion
GATE_MA = SIDE_SWING * OMEGA * 150e-15 * 1e3  # a pair device's gate
MIM_FF_UM2 = 1.5

# BUDGETS, ohm
BUDGET = {"tank": 1.0, "bank": 5.0, "tail": 2.0}
# The fixed capacitor's channels and the varactors' gates carry the tank's differential current from one
# half to the other. Each half counts from its devices to the centre line, held to a branch Q of 50.
BRANCH_Q = 50
AC_ONLY = ("fixed", "vtune", "var", "gate")  # paths whose current is printed against the DC limits but not held to them
SYMMETRY = 0.05

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")
stages = {}  # path -> stage -> [(ohm, mA it can carry)]
currents = {}  # (path, stage) -> mA
contacts = {}  # path -> contacts to Activ at its device end
stubs = []  # [net, x, y_start], bias channel's Metal4 from y_start to the net's track


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def via(level, x, y):
    half = VIA_SIZE[level] / 2
    box(VIA[level], x - half, y - half, x + half, y + half)


def pad(level, x, y, half=0.2):
    box(METAL[level], x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
        if level + 1 < high:
            pad(level + 1, x, y)


def label(net, level, x, y, half=0.15):
    number = METAL[level][0]
    box((number, 2), x - half, y - half, x + half, y + half)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# RESISTANCE BOOKKEEPING
# Shapes of one stage of a path are in parallel; the stages of a path are in series.
def record(path, stage, ohm, capacity, current):
    stages.setdefault(path, {}).setdefault(stage, []).append((ohm, capacity))
    currents[(path, stage)] = current


def metal_capacity(layer, width):
    if layer in NARROW and width <= NARROW[layer][0]:
        return NARROW[layer][1]
    return width * METAL_J[layer]


# A strap carries its current along `along`; `run` overrides the length counted, for example half of a bar
# that collects its current evenly along its length.
def strap(path, stage, current, layer, x1, y1, x2, y2, along, run=None):
    box(METAL[layer], x1, y1, x2, y2)
    width, length = (abs(y2 - y1), abs(x2 - x1)) if along == "x" else (abs(x2 - x1), abs(y2 - y1))
    length = length if run is None else run
    record(path, stage, SHEET[layer] * length / width, metal_capacity(layer, width), current)


def via_grid(level, x1, y1, x2, y2, inset=None):
    size, space = VIA_SIZE[level], VIA_SPACE[level]
    inset = VIA_INSET[level] if inset is None else inset
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)

    def count(span, gap):
        room = span - 2 * inset - size
        return int(room / (size + gap) + 1e-6) + 1 if room >= 0 else 0

    columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    pitch_x = pitch_y = size + space
    if level <= 4 and columns > 3 and rows > 3:
        # arrays over 3 x 3 need 0.29 um in one direction
        rows = count(y2 - y1, 0.29)
        pitch_y = size + 0.29
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch_x / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch_y / 2
    for column in range(columns):
        for row in range(rows):
            via(level, snap(x0 + column * pitch_x), snap(y0 + row * pitch_y))
    return columns * rows


def vias(path, stage, current, level, x1, y1, x2, y2):
    count = via_grid(level, x1, y1, x2, y2)
    record(path, stage, VIA_OHM[level] / count if count else math.inf, count * VIA_I[level], current)
    return count


def via_column(path, stage, current, x, y1, y2):
    """Via1 along a diffusion strip from y1 to y2."""
    count = via_grid(1, x - 0.15, y1, x + 0.15, y2)
    record(path, stage, VIA_OHM[1] / count if count else math.inf, count * VIA_I[1], current)


def stack_plates(path, current, x1, y1, x2, y2, low, high):
    """Plates of Metal low..high on one footprint, joined by full via arrays."""
    for level in range(low, high + 1):
        box(METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        vias(path, f"Via{level}, {path} stack", current, level, x1, y1, x2, y2)


def diffusion_contacts(finger):
    return int((finger - 0.30) / 0.34 + 1e-6) + 1


# MOS HELPERS
def strip_x(left, pitch, strip):
    return left + strip * pitch + 0.15


def gate_strap(x0, y0, finger, length, fingers, pitch):
    first, last = x0 + 0.34 + length / 2, x0 + (fingers - 1) * pitch + 0.34 + length / 2
    box(GATPOLY, first - 0.15, y0 + finger + 0.12, last + 0.15, y0 + finger + 0.42)
    for index in range(fingers):
        center = x0 + index * pitch + 0.34 + length / 2
        box(CONT, center - 0.08, y0 + finger + 0.19, center + 0.08, y0 + finger + 0.35)
    return first, last, y0 + finger + 0.34


def strip_contacts(x0, pitch, fingers, y_even, y_odd):
    for strip in range(fingers + 1):
        x_strip = x0 + strip * pitch + 0.15
        y_strip = y_even if strip % 2 == 0 else y_odd
        box(METAL[1], x_strip - 0.105, y_strip - 0.145, x_strip + 0.105, y_strip + 0.145)
        via(1, x_strip, y_strip)


RING_INSET = 0.08  # a guard ring's Metal1 bars stand this far inside its taps


def ring(x1, y1, x2, y2, bar=0.6):
    """ptap guard ring of four bars, corners left open in diffusion and closed in Metal1."""
    pcell("ptap1", x1, y1, w=f"{x2 - x1:.3f}u", l=f"{bar:.3f}u")
    pcell("ptap1", x1, y2 - bar, w=f"{x2 - x1:.3f}u", l=f"{bar:.3f}u")
    for x in (x1, x2 - bar):
        pcell("ptap1", x, y1 + bar + 0.4, w=f"{bar:.3f}u", l=f"{y2 - y1 - 2 * bar - 0.8:.3f}u")
    inner = RING_INSET
    box(METAL[1], x1 + inner, y1 + inner, x2 - inner, y1 + bar - inner)
    box(METAL[1], x1 + inner, y2 - bar + inner, x2 - inner, y2 - inner)
    box(METAL[1], x1 + inner, y1 + inner, x1 + bar - inner, y2 - inner)
    box(METAL[1], x2 - bar + inner, y1 + inner, x2 - inner, y2 - inner)


def side_x(side, u1, u2):
    """x range of the span u1..u2 from the centre line, on the p (side -1) or n (side 1) half."""
    return (side * u1, side * u2) if side > 0 else (side * u2, side * u1)


def mirror_left(side, u_inner, width):
    return u_inner if side > 0 else -(u_inner + width)


# CORE PAIR
# Each device's drains rise on Metal2 stripes to a plate stack under its rail and pad, its sources fall
# to a bar shared with the other half, and its gate crosses the centre line to the other side's stack.
PAIR_FINGER, PAIR_LENGTH, PAIR_FINGERS = 2.0, 0.2, 24
PAIR_GAP = 1.6
PAIR_PITCH = PAIR_LENGTH + 0.38
PAIR_WIDTH = PAIR_FINGERS * PAIR_PITCH + 0.30
DRAIN_BAR = (PAIR_FINGER + 0.8, PAIR_FINGER + 2.8)
SOURCE_BAR = (-1.5, -0.3)
PAD_TOP = DRAIN_BAR[0] + 8.0
RAIL_INNER = 1.0
RAIL_OUTER = PAIR_GAP + PAIR_WIDTH
STRIPE = 0.35
BANK_STRIPE = 0.28  # p and n stripes alternate at 0.51 um
TRUNK = 2.0  # half width of the tail's Metal3 trunk
Y_GATE_STRAP_TOP = PAIR_FINGER + 0.34 + 0.36  # gate_strap()'s contact row and 0.36 um of Metal1 above it

for side, net, other in ((-1, "p", "n"), (1, "n", "p")):
    tank, half = f"tank {net}", f"tail {net}"
    left = mirror_left(side, PAIR_GAP, PAIR_WIDTH)
    right = left + PAIR_WIDTH
    pcell("nmos", left, 0.0, w=f"{PAIR_FINGER * PAIR_FINGERS:.3f}u", l=f"{PAIR_LENGTH:.3f}u", ng=str(PAIR_FINGERS))

    # drain and source strips
    for strip in range(PAIR_FINGERS + 1):
        x = strip_x(left, PAIR_PITCH, strip)
        box(METAL[1], x - 0.105, 0.0, x + 0.105, PAIR_FINGER)
        if strip % 2:
            via_column(tank, "Via1, drain strips", PAIR_MA, x, 0.0, PAIR_FINGER)
            strap(tank, "Metal2, drain stripes", PAIR_MA, 2, x - STRIPE / 2, 0.0, x + STRIPE / 2, DRAIN_BAR[0], "y",
                  run=DRAIN_BAR[0] - PAIR_FINGER / 2)
        else:
            # sources fall on Metal1, so that no Metal2 stripe of the tail runs beside a drain's
            strap(half, "Metal1, source strips", TAIL_MA / 2, 1, x - 0.105, SOURCE_BAR[1] - 0.1, x + 0.105, PAIR_FINGER,
                  "y", run=PAIR_FINGER / 2 - SOURCE_BAR[1])
    contacts[tank] = PAIR_FINGERS // 2 * diffusion_contacts(PAIR_FINGER)
    contacts[half] = (PAIR_FINGERS // 2 + 1) * diffusion_contacts(PAIR_FINGER)

    # drain stack, rail and pad
    stack_plates(tank, PAIR_MA, left, DRAIN_BAR[0], right, DRAIN_BAR[1], 2, 5)
    vias(tank, "TopVia1, drain stack to rail", PAIR_MA, 5, left, DRAIN_BAR[0], right, DRAIN_BAR[1])
    rail_x = side_x(side, RAIL_INNER, RAIL_OUTER)
    strap(tank, "TopMetal1, rail over the drain stack", TANK_MA, 6, rail_x[0], DRAIN_BAR[0] - 0.5, rail_x[1], PAD_TOP,
          "y", run=0.5 * (PAD_TOP - DRAIN_BAR[0]))
    vias(tank, "TopVia2, pad", TANK_MA, 6, rail_x[0], DRAIN_BAR[0], rail_x[1], PAD_TOP)
    strap(tank, "TopMetal2, pad", TANK_MA, 7, rail_x[0], DRAIN_BAR[0], rail_x[1], PAD_TOP, "y",
          run=0.5 * (PAD_TOP - DRAIN_BAR[0]))
    label(net, 7, (rail_x[0] + rail_x[1]) / 2, PAD_TOP - 2.0, half=1.0)

    # source bar, Metal2 and Metal3 from the trunk outwards
    bar_x = side_x(side, 0.0, RAIL_OUTER)
    for level in (2, 3):
        strap(half, "Metal2-Metal3, source bar", TAIL_MA / 2, level, bar_x[0], SOURCE_BAR[0], bar_x[1], SOURCE_BAR[1],
              "x", run=(RAIL_OUTER - TRUNK) / 2)
    box(METAL[1], bar_x[0], SOURCE_BAR[0], bar_x[1], SOURCE_BAR[1])
    vias(half, "Via1, source bar", TAIL_MA / 2, 1, left, SOURCE_BAR[0], right, SOURCE_BAR[1])
    vias(half, "Via2, source bar", TAIL_MA / 2, 2, left, SOURCE_BAR[0], right, SOURCE_BAR[1])

    # gate strap, a via column between the devices, and a plate across to the other half's drain stack
    # The crossings need two metals: XM1's gate rises to Metal4, XM2's to Metal3, one via level less.
    first, last, y_gate = gate_strap(left, 0.0, PAIR_FINGER, PAIR_LENGTH, PAIR_FINGERS, PAIR_PITCH)
    gate = f"gate {other}"
    outer_end = first - 0.13 if side < 0 else last + 0.13
    column = side_x(side, 0.35, 1.2)
    strap(gate, "Metal1, gate strap", GATE_MA, 1, outer_end, y_gate - 0.15, side * 0.35, Y_GATE_STRAP_TOP, "x",
          run=0.5 * PAIR_WIDTH + PAIR_GAP - 1.2)
    box(METAL[1], column[0], 0.0, column[1], y_gate + 0.15)
    level = 4 if side < 0 else 3
    for via_level in range(1, level):
        box(METAL[via_level + 1], column[0], 0.0, column[1], y_gate + 0.15)
        vias(gate, f"Via{via_level}, gate column", GATE_MA, via_level, column[0], 0.0, column[1], y_gate + 0.15)
    if level == 4:
        box(METAL[4], column[0], y_gate + 0.15, column[1], DRAIN_BAR[1])
        strap(gate, "Metal4, crossing", GATE_MA, 4, column[0], DRAIN_BAR[0] - 0.2, PAIR_GAP + 0.8, DRAIN_BAR[1], "x",
              run=PAIR_GAP + 0.6)
    else:
        box(METAL[3], column[0], y_gate + 0.15, column[1], DRAIN_BAR[0])
        strap(gate, "Metal3, crossing", GATE_MA, 3, -PAIR_GAP - 0.8, DRAIN_BAR[0], column[1], DRAIN_BAR[1], "x",
              run=PAIR_GAP + 0.6)

# guard ring around the pair
# Its upper bar's Metal1 (0.44 um) runs 15 um beside each 0.51 um gate strap: M1.e asks 0.22 um there.
RING_X = RAIL_OUTER + 0.8
M1_WIDE_SPACE = 0.22  # M1.e: beside a Metal1 line wider than 0.3 um, over a run of more than 1.0 um
ring(-RING_X - 0.6, SOURCE_BAR[0] - 1.0, RING_X + 0.6, Y_GATE_STRAP_TOP + M1_WIDE_SPACE - RING_INSET + 0.6)
Y_RING_BOTTOM = SOURCE_BAR[0] - 1.0

# TAIL
# Rows of 19 fingers under the pair, drains on a bar at the head of each row, sources at the foot.
# The Metal3 trunk on the centre line takes every drain bar up to the pair's source bar; the sources
# leave on both ends to the vss lines, over a substrate tap.
TAIL_FINGER, TAIL_LENGTH, TAIL_ROW, TAIL_ROWS = 1.0, 1.0, 19, 15
TAIL_PITCH = TAIL_LENGTH + 0.38
TAIL_WIDTH = TAIL_ROW * TAIL_PITCH + 0.30
TAIL_ROW_PITCH = 2.2
TAIL_LEFT = -TAIL_WIDTH / 2
Y_TAIL_TOP = Y_RING_BOTTOM - 2.0
VSS_LINE = (TAIL_WIDTH / 2 + 0.6, TAIL_WIDTH / 2 + 2.6)
TAIL_GATE_LINE = VSS_LINE[1] + 3.0
tail_rows = [Y_TAIL_TOP - 1.5 - row * TAIL_ROW_PITCH for row in range(TAIL_ROWS)]

for y0 in tail_rows:
    pcell("nmos", TAIL_LEFT, y0, w=f"{TAIL_FINGER * TAIL_ROW:.3f}u", l=f"{TAIL_LENGTH:.3f}u", ng=str(TAIL_ROW))
    y_source, y_drain = y0 + 0.2, y0 + 0.8
    strip_contacts(TAIL_LEFT, TAIL_PITCH, TAIL_ROW, y_source, y_drain)
    drains = (TAIL_ROW + 1) // 2
    record("tail", "Via1, tail drain strips", VIA_OHM[1] / drains, drains * VIA_I[1], TAIL_MA)
    first_drain = strip_x(TAIL_LEFT, TAIL_PITCH, 1)
    last_drain = strip_x(TAIL_LEFT, TAIL_PITCH, TAIL_ROW if TAIL_ROW % 2 else TAIL_ROW - 1)
    for x_end in (first_drain - 0.15, last_drain + 0.15):
        x_start = TRUNK if x_end > 0 else -TRUNK
        strap("tail", "Metal2, tail drain bars", TAIL_MA, 2, x_start, y_drain - 0.15, x_end, y_drain + 0.15, "x",
              run=abs(x_end - x_start) / 2)
    box(METAL[2], -TRUNK, y_drain - 0.15, TRUNK, y_drain + 0.15)
    vias("tail", "Via2, drain bars to trunk", TAIL_MA, 2, -TRUNK, y_drain - 0.15, TRUNK, y_drain + 0.15)
    box(METAL[2], -VSS_LINE[1], y_source - 0.15, VSS_LINE[1], y_source + 0.15)
    for x_line in (-VSS_LINE[1], VSS_LINE[0]):
        via_grid(2, x_line, y_source - 0.15, x_line + VSS_LINE[1] - VSS_LINE[0], y_source + 0.15)
        via_grid(1, x_line + 0.4, y_source - 0.15, x_line + VSS_LINE[1] - VSS_LINE[0] - 0.4, y_source + 0.15)
    first, last, y_gate = gate_strap(TAIL_LEFT, y0, TAIL_FINGER, TAIL_LENGTH, TAIL_ROW, TAIL_PITCH)
    box(METAL[1], first - 0.13, y_gate - 0.15, last + 0.6, y_gate + 0.15)
    via(1, last + 0.4, y_gate)
    box(METAL[2], last + 0.2, y_gate - 0.15, TAIL_GATE_LINE + 0.25, y_gate + 0.15)
contacts["tail"] = (TAIL_ROW + 1) // 2 * TAIL_ROWS * diffusion_contacts(TAIL_FINGER)

Y_TAIL_BOTTOM = tail_rows[-1] - 0.5
XC1 = 36.0
Y_XC1 = tail_rows[0] + 3.0 - XC1
Y_BANDS_TOP = Y_XC1 - 0.6 - 2.5
OUTER_VSS = (30.0, 31.5)
trunk_run = (tail_rows[0] - tail_rows[-1]) / 2 + (SOURCE_BAR[0] - tail_rows[0])
strap("tail", "Metal3, trunk", TAIL_MA, 3, -TRUNK, tail_rows[-1], TRUNK, SOURCE_BAR[0] + 0.3, "y", run=trunk_run)

# vss lines beside the tail, over their own taps, up to the pair's ring
for sign in (-1, 1):
    x1, x2 = side_x(sign, *VSS_LINE)
    pcell("ptap1", x1 + 0.3, Y_TAIL_BOTTOM, w=f"{x2 - x1 - 0.6:.3f}u", l=f"{tail_rows[0] + 1.0 - Y_TAIL_BOTTOM:.3f}u")
    box(METAL[3], x1, Y_BANDS_TOP - 1.0, x2, Y_RING_BOTTOM + 0.6)
    box(METAL[3], x1, Y_BANDS_TOP - 1.0, sign * OUTER_VSS[1], Y_BANDS_TOP)
    box(METAL[2], x1, Y_RING_BOTTOM + 0.1, x2, Y_RING_BOTTOM + 0.5)
    via_grid(1, x1, Y_RING_BOTTOM + 0.05, x2, Y_RING_BOTTOM + 0.55)
    via_grid(2, x1, Y_RING_BOTTOM + 0.05, x2, Y_RING_BOTTOM + 0.55)
label("vss", 3, VSS_LINE[0] + 1.0, Y_TAIL_BOTTOM + 1.0)
box(METAL[2], TAIL_GATE_LINE - 0.25, Y_TAIL_BOTTOM, TAIL_GATE_LINE + 0.25, tail_rows[0] + 1.6)

# XC1 over the tail: vss below, tail_gate above, joined to the tail's gate line past the plate's edge
pcell("cmim", -XC1 / 2, Y_XC1, w=f"{XC1:.3f}u", l=f"{XC1:.3f}u")
for sign in (-1, 1):
    x1, x2 = side_x(sign, *VSS_LINE)
    box(METAL[4], x1, Y_XC1, x2, Y_XC1 + XC1)
    via_grid(4, x1, Y_XC1, x2, Y_XC1 + XC1)
    via_grid(3, x1, Y_XC1, x2, Y_XC1 + XC1)
x_island = XC1 / 2 + 1.4
box(METAL[6], XC1 / 2 - 2.0, Y_XC1 + 1.0, x_island + 0.9, Y_XC1 + 3.0)
box(METAL[5], x_island - 0.5, Y_XC1 + 1.0, x_island + 0.5, Y_XC1 + 3.0)
via(5, x_island, Y_XC1 + 2.0)
box(METAL[4], TAIL_GATE_LINE - 0.2, Y_XC1 + 1.5, x_island + 0.2, Y_XC1 + 2.5)
via(4, x_island, Y_XC1 + 2.0)
via(3, TAIL_GATE_LINE, Y_XC1 + 2.0)
pad(3, TAIL_GATE_LINE, Y_XC1 + 2.0)
via(2, TAIL_GATE_LINE, Y_XC1 + 2.0)
stubs.append(["tail_gate", TAIL_GATE_LINE - 0.1, Y_XC1 + 1.6])

# RAILS past the tail on TopMetal2, down to the capacitor bands' TopMetal1
# Every capacitor's current passes this run, so it is held to a branch Q of 200 on the whole tank below the
# pair. At 5 um wide and ten TopVia2 it was 0.26 ohm in Magic's netlist, about 9 % of the coil's loss at ss.
# The rails stay 5 um apart; past the fixed capacitor they narrow to 5 um over the bands.
Y_BANDS = Y_BANDS_TOP
RAIL = (2.5, 7.5)
RAIL_WIDE = (2.5, 20.0)
RAIL_Q = 200
TANK_BELOW = 1.2e-12  # a side's capacitance below the pair at code 7
FEED_LENGTH = 10.0
for side, net in ((-1, "p"), (1, "n")):
    x1, x2 = side_x(side, *RAIL_WIDE)
    strap(f"rail {net}", "TopMetal2, pair to the bands", TANK_MA, 7, x1, Y_BANDS - FEED_LENGTH, x2, DRAIN_BAR[0], "y",
          run=DRAIN_BAR[0] - Y_BANDS)
    box(METAL[6], x1, Y_BANDS - FEED_LENGTH, x2, Y_BANDS)
    vias(f"rail {net}", "TopVia2, onto the bands' TopMetal1", TANK_MA, 6, x1, Y_BANDS - FEED_LENGTH, x2, Y_BANDS)
y = Y_BANDS - 1.0


# FIXED CAPACITOR
# Rows of XM11 (p) and XM12 (n) under their rails; channels go out on Metal2 bars to the fixed_channel line.
# Each row's gate strap runs on Metal1, Metal2 and a wide Metal3 strip, fed from a Metal3-Metal5 plate under
# the rail. With a 1 um column and two Via1 a row the rail reached the gates through 3 ohm (Magic's figure),
# a branch Q of about 17 on 0.48 pF.
FIXED_FINGER, FIXED_LENGTH, FIXED_ROWS = 1.0, 0.13, [41, 41, 41, 41]
FIXED_PITCH = FIXED_LENGTH + 0.38
FIXED_INNER = 4.4
COLUMN = (3.0, 4.0)
FEED = (3.0, 18.2)  # gate feed plates, clear of the tail_gate stub at 18.8 um
OUTER = {"bank_resistors": [24.5, 26.0, 27.5], "fixed_channel": 29.0, "vss": OUTER_VSS}
fixed_width = max(FIXED_ROWS) * FIXED_PITCH + 0.30
y_fixed_top = y - 0.3  # keeps the top row's Metal3 strip clear of the vss bar above it
for side, net in ((-1, "p"), (1, "n")):
    rows = [y_fixed_top - 1.6 - index * 2.2 for index in range(len(FIXED_ROWS))]
    for fingers, y0 in zip(FIXED_ROWS, rows):
        width = fingers * FIXED_PITCH + 0.30
        left = mirror_left(side, FIXED_INNER, width)
        pcell("nmos", left, y0, w=f"{FIXED_FINGER * fingers:.3f}u", l=f"{FIXED_LENGTH:.3f}u", ng=str(fingers))
        # channel bars on Metal1 and Metal2 over the row, the other half's reached across the centre line
        fixed_path, row_ma = f"fixed {net}", FIXED_MA / len(FIXED_ROWS)
        for level, inset in ((1, 0.2), (2, 0.0)):
            row_x = side_x(side, FIXED_INNER - inset, FIXED_INNER + width)
            strap(fixed_path, "Metal1-Metal2, channel bars", row_ma, level, row_x[0], y0 + 0.05, row_x[1], y0 + 0.95,
                  "x", run=width / 2)
        vias(fixed_path, "Via1, channel bars", row_ma, 1, *side_x(side, FIXED_INNER, FIXED_INNER + width)[:1],
             y0 + 0.05, side_x(side, FIXED_INNER, FIXED_INNER + width)[1], y0 + 0.95)
        cross = side_x(side, 0.0, FIXED_INNER - 0.2)
        strap(fixed_path, "Metal1, centre crossing", row_ma, 1, cross[0], y0 - 0.49, cross[1], y0 + 0.97, "x")
        bar = side_x(side, FIXED_INNER + width, OUTER["fixed_channel"] + 0.15)
        box(METAL[2], bar[0], y0 + 0.35, bar[1], y0 + 0.65)
        via(2, side * OUTER["fixed_channel"], y0 + 0.5)

        # gate strap: Metal1 and Metal2 with Via1 between the poly contacts, Via2 over them, and a Metal3 strip
        # over the row, counted to half their length since the fingers draw their current along it
        first, last, y_gate = gate_strap(left, y0, FIXED_FINGER, FIXED_LENGTH, fingers, FIXED_PITCH)
        gate_path = f"fixed gate {net}"
        strap_x = (first - 0.13, -COLUMN[0]) if side < 0 else (COLUMN[0], last + 0.13)
        run = abs(strap_x[1] - strap_x[0]) / 2
        for level in (1, 2):
            strap(gate_path, "Metal1-Metal3, gate straps", row_ma, level, strap_x[0], y_gate - 0.15, strap_x[1],
                  y_gate + 0.15, "x", run=run)
        strap(gate_path, "Metal1-Metal3, gate straps", row_ma, 3, strap_x[0], y_gate - 1.75, strap_x[1],
              y_gate + 0.15, "x", run=run)
        via_grid(1, *side_x(side, *COLUMN)[:1], y_gate - 0.15, side_x(side, *COLUMN)[1], y_gate + 0.15)
        between = [min(first, last) + (index + 0.5) * FIXED_PITCH for index in range(fingers - 1)]
        for x in between:
            via(1, x, y_gate)
        record(gate_path, "Via1, along the rows", VIA_OHM[1] / len(between), len(between) * VIA_I[1], row_ma)
        centres = [min(first, last) + index * FIXED_PITCH for index in range(fingers)]
        for x in centres:
            via(2, x, y_gate)
        record(gate_path, "Via2, along the rows", VIA_OHM[2] / len(centres), len(centres) * VIA_I[2], row_ma)
    feed_x = side_x(side, *FEED)
    y_low, y_high = rows[-1] + FIXED_FINGER + 0.34 - 1.75, rows[0] + FIXED_FINGER + 0.34 + 0.15
    for level in (3, 4, 5):
        box(METAL[level], feed_x[0], y_low, feed_x[1], y_high)
    for level in (3, 4, 5):
        vias(f"fixed gate {net}", f"{('Via3', 'Via4', 'TopVia1')[level - 3]}, feed plates", FIXED_MA, level,
             feed_x[0], y_low, feed_x[1], y_high)
    tap = side_x(side, FIXED_INNER, FIXED_INNER + fixed_width)
    pcell("ptap1", tap[0], rows[-1] - 1.2, w=f"{fixed_width:.3f}u", l="0.6u")
    via(1, side * (FIXED_INNER + fixed_width - 0.3), rows[-1] - 0.9)
    box(METAL[2], side * (FIXED_INNER + fixed_width - 0.5), rows[-1] - 1.05, side * (OUTER_VSS[0] + 0.5), rows[-1] - 0.75)
    via(2, side * (OUTER_VSS[0] + 0.3), rows[-1] - 0.9)
    line = side_x(side, OUTER["fixed_channel"] - 0.15, OUTER["fixed_channel"] + 0.15)
    box(METAL[3], line[0], rows[-1], line[1], rows[0] + 1.0)
    via(3, side * OUTER["fixed_channel"], rows[-1] + 0.2)
    stubs.append(["fixed_channel", side * OUTER["fixed_channel"], rows[-1] + 0.35])
y = y_fixed_top - 1.6 - len(FIXED_ROWS) * 2.2 - 1.5

# XC4: its plate on the p half, its bottom plate carried on Metal4 to an island under the n rail
XC4 = 3.3
y_plate = y - 0.6 - XC4
pcell("cmim", -RAIL_INNER - XC4, y_plate, w=f"{XC4:.3f}u", l=f"{XC4:.3f}u")
box(METAL[4], -RAIL_INNER - XC4, y_plate + 1.0, RAIL[1], y_plate + XC4 - 1.0)
via_grid(4, -RAIL_INNER - XC4, y_plate + 1.0, -0.4, y_plate + XC4 - 1.0)
box(METAL[5], RAIL[0], y_plate + 1.0, RAIL[1], y_plate + XC4 - 1.0)
via_grid(4, RAIL[0], y_plate + 1.0, RAIL[1], y_plate + XC4 - 1.0)
via_grid(5, RAIL[0], y_plate + 1.0, RAIL[1], y_plate + XC4 - 1.0)
y = y_plate - 0.6 - 1.0


# BANK
# Each bit's two plates sit either side of the centre line over their switch. The switch's p strips rise
# to a bus under the p plate and its n strips fall to a bus under the n plate. Each bus is Metal2-Metal3
# across the switch and Metal4 under its own plate, which it drops straight onto through Via4.
BANK_FINGER, BANK_LENGTH = 2.0, 0.13
BANK_PITCH = BANK_LENGTH + 0.38
BANK = [("bank2", 10.1, 10.1, 48, "b2"),  # XC9, XC10, XM15
        ("bank1", 10.1, 5.05, 24, "b1"),  # XC7, XC8, XM14
        ("bank0", 5.05, 5.05, 12, "b0")]  # XC5, XC6, XM13
SWITCH_ROW = 48  # a larger switch stacks rows of this many fingers, joined by Metal4 at its ends
SWITCH_ROW_PITCH = 6.0
BUS = 1.0
bank_heads = {}
for index, (bank, width, length, fingers, gate) in enumerate(BANK):
    current = 0.75 * OMEGA * width * length * MIM_FF_UM2 * 1e-15 / 2 * 1e3
    y_plate = y - 0.6 - length
    for side in (-1, 1):
        pcell("cmim", mirror_left(side, RAIL_INNER, width), y_plate, w=f"{width:.3f}u", l=f"{length:.3f}u")
    rows = -(-fingers // SWITCH_ROW)
    row_fingers = fingers // rows
    switch_width = row_fingers * BANK_PITCH + 0.30
    left = -switch_width / 2
    plate_edge = RAIL_INNER + width + 0.6
    bus_edge = max(plate_edge, switch_width / 2 + 0.3)
    plate_y = (y_plate - 0.6, y_plate + length + 0.6)
    y_first = y_plate + length / 2 - (BANK_FINGER + 0.8 + BUS - 0.4 - BUS) / 2
    gate_ends = []
    for row in range(rows):
        y0 = y_first - row * SWITCH_ROW_PITCH
        pcell("nmos", left, y0, w=f"{BANK_FINGER * row_fingers:.3f}u", l=f"{BANK_LENGTH:.3f}u", ng=str(row_fingers))
        p_bus = (y0 + BANK_FINGER + 0.8, y0 + BANK_FINGER + 0.8 + BUS)
        n_bus = (y0 - 0.4 - BUS, y0 - 0.4)
        for side, bus in ((-1, p_bus), (1, n_bus)):
            path = f"{bank} {'p' if side < 0 else 'n'}"
            strips = range(0 if side < 0 else 1, row_fingers + 1, 2)
            # p strips rise on Metal2 and n strips fall on Metal1, so that no two stripes of the pair run side by side
            for strip in strips:
                x = strip_x(left, BANK_PITCH, strip)
                if side < 0:
                    box(METAL[1], x - 0.105, y0, x + 0.105, y0 + BANK_FINGER)
                    via_column(path, "Via1, switch strips", current, x, y0, y0 + BANK_FINGER)
                    strap(path, "Metal2, switch stripes", current, 2, x - BANK_STRIPE / 2, y0, x + BANK_STRIPE / 2,
                          bus[0], "y", run=bus[0] - y0 - BANK_FINGER / 2)
                else:
                    strap(path, "Metal1, switch strips", current, 1, x - 0.105, bus[1] - 0.1, x + 0.105,
                          y0 + BANK_FINGER, "y", run=y0 + BANK_FINGER / 2 - bus[1])
            contacts[path] = contacts.get(path, 0) + len(strips) * diffusion_contacts(BANK_FINGER)

            # bus across the switch, counted from its far end to the plate's edge
            bus_x = (-bus_edge, -left) if side < 0 else (left, bus_edge)
            far = switch_width / 2 + 0.4
            if side > 0:
                box(METAL[1], bus_x[0], bus[0], bus_x[1], bus[1])
                vias(path, "Via1, bus", current, 1, bus_x[0], bus[0], bus_x[1], bus[1])
            for level in (2, 3):
                strap(path, "Metal2-Metal3, bus", current, level, bus_x[0], bus[0], bus_x[1], bus[1], "x", run=far / 2)
            vias(path, "Via2, bus", current, 2, bus_x[0], bus[0], bus_x[1], bus[1])
            under = side_x(side, 0.4, bus_edge)
            box(METAL[4], under[0], bus[0], under[1], bus[1])
            vias(path, "Via3, bus", current, 3, under[0], bus[0], under[1], bus[1])
            plate_x = side_x(side, 0.4, plate_edge)
            vias(path, "Via4, bus to plate", current, 4, plate_x[0], max(bus[0], plate_y[0]), plate_x[1],
                 min(bus[1], plate_y[1]))

            if row == 0:
                x_head = side * OUTER["bank_resistors"][index]
                head_line = side_x(side, plate_edge - 0.5, OUTER["bank_resistors"][index] + 0.3)
                box(METAL[3], head_line[0], bus[0] + 0.35, head_line[1], bus[1] - 0.35)
                bank_heads[(bank, side)] = (x_head, (bus[0] + bus[1]) / 2)
            if row == rows - 1 and rows > 1:
                end = side_x(side, bus_edge - 1.0, bus_edge)
                top_bus = y_first + BANK_FINGER + 0.8 + BUS if side < 0 else y_first - 0.4
                box(METAL[4], end[0], bus[0], end[1], top_bus)

            # substrate taps at the switch's ends, the first row's tied to the vss line and the others to it
            tap = side_x(side, switch_width / 2 + 0.8, switch_width / 2 + 1.8)
            pcell("ptap1", tap[0], y0, w="1u", l=f"{BANK_FINGER:.3f}u")
            if row == 0:
                via(1, side * (switch_width / 2 + 1.3), y0 + BANK_FINGER / 2)
                box(METAL[2], side * (switch_width / 2 + 1.1), y0 + BANK_FINGER / 2 - 0.15, side * (OUTER_VSS[0] + 0.5),
                    y0 + BANK_FINGER / 2 + 0.15)
                via(2, side * (OUTER_VSS[0] + 0.3), y0 + BANK_FINGER / 2)
            else:
                strap_x = side_x(side, switch_width / 2 + 1.3, switch_width / 2 + 1.72)
                box(METAL[1], strap_x[0], y0 + 0.1, strap_x[1], y_first + BANK_FINGER - 0.1)

        # gate: the strap runs out to the left, where b0-b2 are labelled
        first, last, y_gate = gate_strap(left, y0, BANK_FINGER, BANK_LENGTH, row_fingers, BANK_PITCH)
        box(METAL[1], -switch_width / 2 - 0.8, y_gate - 0.15, last + 0.13, y_gate + 0.15)
        via(1, -switch_width / 2 - 0.6, y_gate)
        box(METAL[2], -OUTER["bank_resistors"][0] + 1.0, y_gate - 0.15, -switch_width / 2 - 0.4, y_gate + 0.15)
        gate_ends.append(y_gate)
    label(gate, 2, -OUTER["bank_resistors"][0] + 1.3, gate_ends[0])
    if rows > 1:
        x_join = -OUTER["bank_resistors"][0] + 1.3
        box(METAL[3], x_join - 0.15, gate_ends[-1] - 0.15, x_join + 0.15, gate_ends[0] + 0.15)
        for y_gate in gate_ends:
            via(2, x_join, y_gate)
    y = min(y_plate - 0.6, y_first - (rows - 1) * SWITCH_ROW_PITCH - 0.4 - BUS) - 1.0

# bank resistors, heads on their bus lines
BANK_RESISTOR = 38.0
bank_pads = []  # heights of the resistors' end pads, which the slices' ties to vss must clear
for (bank, side), (x_head, y_head) in bank_heads.items():
    y_body = y_head - 0.28 - BANK_RESISTOR
    bank_pads += [y_head, y_body - 0.28]
    pcell("rppd", x_head - 0.25, y_body, w="0.5u", l=f"{BANK_RESISTOR:.3f}u", b="0")
    stack(x_head, y_head, 1, 3)
    y_foot = y_body - 0.28
    stack(x_head, y_foot, 1, 4)
    pad(4, x_head, y_foot)
    stubs.append(["bank_bias", x_head, y_foot])


# VARACTORS
# Each slice's varactor and feed resistor sit under its own coupling plate, the varactor in a guard
# ring; its channel stack rises straight into the plate's Metal5.
VAR_FINGER, VAR_LENGTH = 1.0, 0.26
VAR_PITCH = VAR_LENGTH + 0.38
VAR_INNER = 3.4
VAR_RESISTOR = 9.5
SLICES = [("var2", 15.9, [20], "vvar2"),  # XC13, XC14, XM18, XM19, XR11, XR12
          ("var1", 21.3, [18, 18], "vvar1"),  # XC11, XC12, XM16, XM17, XR9, XR10
          ("var3", 21.0, [18, 17], "vvar3")]  # XC15, XC16, XM20, XM21, XR13, XR14
y_vtune_top = y
for slice_name, plate, rows, bias in SLICES:
    y_top = y - 0.6
    y_plate = y_top - plate
    width = max(rows) * VAR_PITCH + 0.30
    row_y = [y_top - 2.1 - 1.49 - index * 2.2 for index in range(len(rows))]
    for side in (-1, 1):
        path = f"{slice_name} {'p' if side < 0 else 'n'}"
        pcell("cmim", mirror_left(side, RAIL_INNER, plate), y_plate, w=f"{plate:.3f}u", l=f"{plate:.3f}u")
        left = mirror_left(side, VAR_INNER, width)
        for fingers, y0 in zip(rows, row_y):
            row_left = left + (width - (fingers * VAR_PITCH + 0.30)) * (1 if side < 0 else 0)
            pcell("nmos", row_left, y0, w=f"{VAR_FINGER * fingers:.3f}u", l=f"{VAR_LENGTH:.3f}u", ng=str(fingers))
            for strip in range(fingers + 1):
                x = strip_x(row_left, VAR_PITCH, strip)
                box(METAL[1], x - 0.105, y0, x + 0.105, y0 + VAR_FINGER)
                via_column(path, "Via1, varactor strips", 1.0, x, y0, y0 + VAR_FINGER)
            row_x = (row_left, row_left + fingers * VAR_PITCH + 0.30)
            stack_plates(path, 1.0, row_x[0], y0 + 0.05, row_x[1], y0 + VAR_FINGER - 0.05, 2, 5)
            first, last, y_gate = gate_strap(row_left, y0, VAR_FINGER, VAR_LENGTH, fingers, VAR_PITCH)

            # gate strap on Metal1 and Metal2 to the centre line, where the halves meet; Via1 between the
            # poly contacts along the row and as an array on the inner run
            gate_path, row_ma = f"vtune {path}", SIDE_SWING * OMEGA * VAR_CELL_FF * 1e-15 * fingers * 1e3
            far = first - 0.13 if side < 0 else last + 0.13
            inner = last + 0.13 if side < 0 else first - 0.13
            row_run = abs(far - inner)
            ring_edge = side * (VAR_INNER - 0.9 + 0.18)  # Metal1 stops short of the guard ring's inner bar
            for level in (1, 2):
                strap(gate_path, "Metal1-Metal2, along the row", row_ma, level, far, y_gate - 0.15, inner,
                      y_gate + 0.15, "x", run=row_run / 2)
                strap(gate_path, "Metal1-Metal2, to the ring", row_ma, level, inner, y_gate - 0.15, ring_edge,
                      y_gate + 0.15, "x")
            strap(gate_path, "Metal2, over the ring to the centre line", row_ma, 2, ring_edge, y_gate - 0.15, 0.0,
                  y_gate + 0.15, "x")
            between = [min(first, last) + (index + 0.5) * VAR_PITCH for index in range(fingers - 1)]
            for x in between:
                via(1, x, y_gate)
            record(gate_path, "Via1, along the row", VIA_OHM[1] / len(between), len(between) * VIA_I[1], row_ma)
            via(2, 0.0, y_gate)
        ring_x = side_x(side, VAR_INNER - 1.5, VAR_INNER + width + 1.4)
        ring_y = (row_y[-1] - 1.4, row_y[0] + VAR_FINGER + 1.4)
        ring(ring_x[0], ring_y[0], ring_x[1], ring_y[1])

        # feed resistor beside the ring, head to the top row's stack, foot to the slice's bias line
        x_resistor = side * (VAR_INNER + width + 2.4)
        y_head = row_y[0] + 0.5
        y_body = y_head - 0.28 - VAR_RESISTOR
        pcell("rppd", x_resistor - 0.25, y_body, w="0.5u", l=f"{VAR_RESISTOR:.3f}u", b="0")
        via(1, x_resistor, y_head)
        box(METAL[2], x_resistor + side * 0.2, y_head - 0.15, side * (VAR_INNER + width) - side * 0.3, y_head + 0.15)
        y_foot = y_body - 0.28
        via(1, x_resistor, y_foot)
        box(METAL[2], 0.0, y_foot - 0.15, x_resistor + side * 0.2, y_foot + 0.15)

        # ring to the vss line, from the ring's lower bar, or from its upper one where a bank resistor's end
        # pad lies in the way
        y_tie = ring_y[0] + 0.3
        if any(abs(y_tie - y_pad) < 0.6 for y_pad in bank_pads):
            y_tie = ring_y[1] - 0.3
        via(1, side * (VAR_INNER + width + 1.1), y_tie)
        box(METAL[2], side * (VAR_INNER + width + 0.9), y_tie - 0.15, side * OUTER["vss"][0] + side * 0.5, y_tie + 0.15)
        via(2, side * (OUTER["vss"][0] + 0.3), y_tie)
        contacts[path] = sum(fingers + 1 for fingers in rows) * diffusion_contacts(VAR_FINGER)
    label(bias, 2, 0.0, row_y[0] + 0.5 - 0.28 - VAR_RESISTOR - 0.28)
    y = y_plate - 0.6 - 1.0

# vtune trunk on the centre line
box(METAL[3], -0.3, y + 1.0, 0.3, y_vtune_top)
label("vtune", 3, 0.0, y + 1.5)

# outer vss lines
for side in (-1, 1):
    x1, x2 = side_x(side, *OUTER["vss"])
    box(METAL[3], x1, y, x2, Y_BANDS)
    via(3, side * OUTER["vss"][0] + side * 0.3, y + 0.3)
    stubs.append(["vss", side * OUTER["vss"][0] + side * 0.3, y + 0.45])

# TopMetal1 rails over the bands
for side in (-1, 1):
    x1, x2 = side_x(side, *RAIL)
    box(METAL[6], x1, y + 1.0, x2, Y_BANDS)


# BIAS ROW
# The tail's reference, the bias levels and XC2-XC3 hang in two rows under a Metal3 channel of their own
# at the foot of the block. Each terminal rises on a Metal3 line to the channel and on a Metal4 stub to
# its track; lines from the tank above come down to it on Metal4.
def mos(x, y_top, model, finger, length, fingers, rows, source, drain, gate, bulk, drop=0.0):
    pitch = length + 0.38
    width = fingers * pitch + 0.30
    row_pitch = finger + 1.6
    y = y_top - drop - rows * row_pitch - 0.3
    x_tap, x_source, x0 = x, x + 2.5, x + 3.5
    x_drain, x_gate = x0 + width + 1.0, x0 + width + 2.0
    source_end, drain_end, next_x = x0 + fingers * pitch + 0.3, x0 + pitch, x_gate + (2.3 if model == "pmos" else 2.0)
    bar = 0.25
    for row in range(rows):
        y0 = y + row * row_pitch
        pcell(model, x0, y0, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))

        # source and drain bars
        y_source, y_drain = y0 + 0.1 + bar / 2, y0 + finger - 0.1 - bar / 2
        strip_contacts(x0, pitch, fingers, y_source, y_drain)
        box(METAL[2], x_source - 0.15, y_source - bar / 2, source_end, y_source + bar / 2)
        via(2, x_source, y_source)
        if drain == source:
            box(METAL[2], x_source - 0.15, y_drain - bar / 2, source_end, y_drain + bar / 2)
            via(2, x_source, y_drain)
        else:
            box(METAL[2], x_drain + 0.15, y_drain - bar / 2, drain_end, y_drain + bar / 2)
            via(2, x_drain, y_drain)

        # gate strap
        first, last, y_gate = gate_strap(x0, y0, finger, length, fingers, pitch)
        box(METAL[1], first - 0.13, y0 + finger + 0.19, x_gate + 0.2, y0 + finger + 0.49)
        via(1, x_gate, y_gate)
        pad(2, x_gate, y_gate)
        via(2, x_gate, y_gate)

    # tap at the foot of the block
    y_tap = y + 0.5
    pcell("ptap1" if model == "nmos" else "ntap1", x_tap - 0.5, y_tap - 0.5, w="1u", l="1u")
    if model == "pmos":
        # wide enough that the generated buried layer covers the tap's own
        box(NWELL, x_tap - 2.0, y - 2.0, x0 + width + 0.31, y_top - drop - 0.2)
    via(1, x_tap, y_tap)
    pad(2, x_tap, y_tap)
    via(2, x_tap, y_tap)

    lines = [(x_tap, y_tap, bulk), (x_source, y, source), (x_gate, y + finger, gate)]
    if drain != source:
        lines.append((x_drain, y, drain))
    for x_line, y_low, net in lines:
        box(METAL[3], x_line - 0.15, y_low - 0.2, x_line + 0.15, y_top)
        via(3, x_line, y_top - 0.15)
        stubs.append([net, x_line, y_top - 0.3])
    return next_x


def rppd(x, y_top, length, head, foot):
    y = y_top - length - 1.0
    pcell("rppd", x, y, w="0.5u", l=f"{length:.3f}u", b="0")
    y_head, y_foot = y + length + 0.28, y - 0.28
    stack(x + 0.25, y_head, 1, 4)
    stubs.append([head, x + 0.25, y_head - 0.15])
    via(1, x + 0.25, y_foot)
    box(METAL[2], x + 0.05, y_foot - 0.15, x + 1.45, y_foot + 0.15)
    stack(x + 1.3, y_foot, 2, 4)
    stubs.append([foot, x + 1.3, y_foot - 0.15])
    return x + 3.0


# Metal5 is the bottom plate, its foot 3 um above y_foot. The top plate comes down on a TopMetal1 tab to
# a Metal5 island under the plate's foot, where its stub starts.
def cmim(x, y_foot, width, length, top_net, bottom_net):
    y_plate = y_foot + 3.0
    pcell("cmim", x + 0.6, y_plate + 0.6, w=f"{width:.3f}u", l=f"{length:.3f}u")
    x_bottom = x + 0.9
    via(4, x_bottom, y_plate + 0.3)
    stubs.append([bottom_net, x_bottom, y_plate + 0.15])
    x_tab = x + width - 0.4
    box(METAL[6], x_tab - 0.82, y_plate + 0.6 + length - 0.5, x_tab + 0.82, y_foot + 0.2)
    box(METAL[5], x_tab - 0.4, y_foot + 0.2, x_tab + 0.4, y_plate - 0.3)
    via(5, x_tab, y_foot + 1.0)
    via(4, x_tab, y_foot + 1.0)
    stubs.append([top_net, x_tab, y_foot + 0.85])
    return x + width + 1.2


TRACK = 0.7
TRACKS = ["vss", "tail_gate", "fixed_channel", "bank_bias", "vdd", "itail", "fixed_upper", "mirror"]
Y_CHANNEL_TOP = y - 0.5
Y_BIAS = Y_CHANNEL_TOP - 1.0 - TRACK * len(TRACKS)


def track(net):
    return Y_CHANNEL_TOP - 0.5 - TRACK * TRACKS.index(net)


x = -OUTER_VSS[1] + 0.6
x = mos(x, Y_BIAS, "nmos", 1.0, 1.0, 5, 1, "vss", "itail", "itail", "vss")  # XM3
x = rppd(x, Y_BIAS, 9.5, "itail", "tail_gate")  # XR1
x = mos(x, Y_BIAS, "nmos", 1.0, 1.0, 1, 1, "vss", "fixed_channel", "itail", "vss")  # XM5
x = mos(x, Y_BIAS, "pmos", 2.0, 0.5, 4, 1, "vdd", "fixed_upper", "fixed_upper", "vdd")  # XM6
x = mos(x, Y_BIAS, "pmos", 2.0, 0.5, 4, 1, "fixed_upper", "fixed_channel", "fixed_channel", "fixed_upper")  # XM7
x = mos(x, Y_BIAS, "nmos", 1.0, 1.0, 1, 1, "vss", "mirror", "itail", "vss")  # XM8
x = rppd(x, Y_BIAS, 57.0, "bank_bias", "vss")  # XR2

# The mirror's PMOS pair hangs in a second row, placed where its lines rise clear of the first row's.
X_SECOND_ROW, SECOND_ROW_DROP = (-27.1, -7.8), 13.0
mos(X_SECOND_ROW[0], Y_BIAS, "pmos", 2.0, 2.0, 2, 1, "vdd", "mirror", "mirror", "vdd", drop=SECOND_ROW_DROP)  # XM9
mos(X_SECOND_ROW[1], Y_BIAS, "pmos", 2.0, 2.0, 2, 1, "vdd", "bank_bias", "mirror", "vdd", drop=SECOND_ROW_DROP)  # XM10

# XC2 and XC3 under the devices, XC3 over XR2
XC2, XC3 = 36.0, 20.0
y_foot = Y_BIAS - SECOND_ROW_DROP - 8.0 - 1.2 - XC2 - 3.0
x = cmim(-OUTER_VSS[1] + 4.6, y_foot, XC2, XC2, "fixed_channel", "vdd")  # XC2
cmim(x + 0.6, y_foot, XC3, XC3, "bank_bias", "vss")  # XC3

# CHANNEL
spans = {}
for net, x_stub, _ in stubs:
    low, high = spans.get(net, (x_stub, x_stub))
    spans[net] = (min(low, x_stub), max(high, x_stub))
for net, (low, high) in spans.items():
    y_track = track(net)
    box(METAL[3], low - 0.3, y_track - 0.15, high + 0.3, y_track + 0.15)
    if net in ("itail", "vdd"):
        label(net, 3, low - 0.15, y_track)
for net, x_stub, y_start in stubs:
    y_track = track(net)
    end = y_track + (0.15 if y_start < y_track else -0.15)
    box(METAL[4], x_stub - 0.1, y_start, x_stub + 0.1, end)
    via(3, x_stub, y_track)

# Metal4 clashes between nets
clashes = []
for index, (net, x_stub, y_start) in enumerate(stubs):
    for other, x_other, y_other in stubs[index + 1:]:
        if other == net or abs(x_stub - x_other) >= 0.45:
            continue
        low = max(min(y_start, track(net)), min(y_other, track(other)))
        high = min(max(y_start, track(net)), max(y_other, track(other)))
        if low < high + 0.25:
            clashes.append(f"{net} at {x_stub:.2f} and {other} at {x_other:.2f}")


# RESISTANCE AND CURRENT TABLE
def stage_figures(path, stage):
    shapes = stages[path][stage]
    conductance = sum(1 / ohm for ohm, _ in shapes)
    current = currents[(path, stage)]
    if conductance == 0:
        return len(shapes), math.inf, current, math.inf
    use = max(current * (1 / ohm) / conductance / capacity for ohm, capacity in shapes)
    return len(shapes), 1 / conductance, current, use


def total(path):
    return sum(stage_figures(path, stage)[1] for stage in stages[path])


BUDGETED = [(f"tank {net}", ["tank " + net], BUDGET["tank"]) for net in ("p", "n")]
BUDGETED += [(f"{bank} {net}", [f"{bank} {net}"], BUDGET["bank"]) for bank, *_ in BANK for net in ("p", "n")]
BUDGETED += [(f"tail {net}", ["tail", "tail " + net], BUDGET["tail"]) for net in ("p", "n")]
BUDGETED += [(f"gate {net}", [f"gate {net}"], None) for net in ("p", "n")]


def branch_budget(farad):
    return 1 / (BRANCH_Q * OMEGA * farad)


BUDGETED += [(f"fixed {net}", [f"fixed {net}"], branch_budget(480e-15)) for net in ("p", "n")]
BUDGETED += [(f"fixed gate {net}", [f"fixed gate {net}"], branch_budget(480e-15)) for net in ("p", "n")]
BUDGETED += [(f"rail {net}", [f"rail {net}"], 1 / (RAIL_Q * OMEGA * TANK_BELOW)) for net in ("p", "n")]
BUDGETED += [(f"vtune {name} {net}", [f"vtune {name} {net}"], branch_budget(sum(rows) * VAR_CELL_FF * 1e-15))
             for name, _, rows, _ in SLICES for net in ("p", "n")]
# each coupling plate's drop to its varactors' channels, on the same branch
BUDGETED += [(f"{name} {net}", [f"{name} {net}"], branch_budget(sum(rows) * VAR_CELL_FF * 1e-15))
             for name, _, rows, _ in SLICES for net in ("p", "n")]

print(f"{'path':<10} {'stage':<38} {'shapes':>6} {'ohm':>8} {'mA':>6} {'of limit':>8}")
failures, worst_use = [], 0.0
parts = list(dict.fromkeys(part for _, names, _ in BUDGETED for part in names))
for part in parts:
    if not stages.get(part):
        failures.append(f"{part}: no shapes recorded")
        stages[part] = {"nothing drawn": [(math.inf, 0.0)]}
        currents[(part, "nothing drawn")] = 0.0
budgeted = {part for _, names, budget in BUDGETED if budget for part in names}
held = {part for part in budgeted if not part.startswith(AC_ONLY)}
for part in parts:
    for stage in stages[part]:
        count, ohm, current, use = stage_figures(part, stage)
        print(f"{part:<10} {stage:<38} {count:>6} {ohm:>8.4f} {current:>6.2f} {use:>8.2f}")
        if part in held:
            worst_use = max(worst_use, use)
            if use > 1.0:
                failures.append(f"{part}: {stage} carries {use:.2f} of its current limit")
    count = contacts.get(part)
    if count:
        current = currents[(part, next(iter(stages[part])))]
        use = current / (count * CONT_I)
        print(f"{part:<10} {'contacts to Activ, not counted':<38} {count:>6} {CONT_OHM / count:>8.4f} "
              f"{current:>6.2f} {use:>8.2f}")
        if part in held and use > 1.0:
            failures.append(f"{part}: its contacts carry {use:.2f} of their current limit")
    print()

for name, names, budget in BUDGETED:
    ohm = sum(total(part) for part in names)
    limit = f"budget {budget:.2f}" if budget else "no budget"
    print(f"{name:<10} {'total, ' + limit:<38} {'':>6} {ohm:>8.4f}")
    if budget and not ohm <= budget:
        failures.append(f"{name} at {ohm:.3f} ohm, over its {budget:.2f} ohm budget")
for name, names, budget in BUDGETED:
    if budget and name.endswith(" p"):
        pair = name[:-2]
        p_ohm = sum(total(part) for part in names)
        n_ohm = sum(total(part[:-1] + "n" if part.endswith(" p") else part) for part in names)
        spread = abs(p_ohm - n_ohm) / max(p_ohm, n_ohm) if math.isfinite(p_ohm + n_ohm) else math.inf
        print(f"{pair} halves: p {p_ohm:.4f} ohm, n {n_ohm:.4f} ohm, apart by {100 * spread:.1f} % "
              f"(at most {100 * SYMMETRY:.0f} %)")
        if not spread <= SYMMETRY:
            failures.append(f"{pair} halves apart by {100 * spread:.1f} %")
print(f"tank current {TANK_MA:.1f} mA peak, tail {TAIL_MA:.1f} mA; worst use of a current limit {worst_use:.2f}")
box_all = top.dbbox()
print(f"block {box_all.width():.1f} x {box_all.height():.1f} um, {box_all.width() * box_all.height():.0f} um2")

if clashes or failures:
    # Remove an earlier drawing so that no later check reads it, and leave with an error code by hand,
    # since klayout -r takes SystemExit for a normal end.
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    for line in ["Metal4 stubs clash: " + clash for clash in clashes] + failures:
        print("vco_core layout: " + line, file=sys.stderr)
    sys.stderr.flush()
    sys.stdout.flush()
    os._exit(1)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
