import os
import sys

import klayout.db as db

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")
stubs = []  # [net, x, y_start], Metal4 from y_start to the net's track


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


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


# FINGERS
# Metal1 and Via1 on every diffusion strip, the even strips at y_even and the odd ones at y_odd.
def strip_contacts(x0, pitch, fingers, y_even, y_odd):
    for strip in range(fingers + 1):
        x_strip = x0 + strip * pitch + 0.15
        y_strip = y_even if strip % 2 == 0 else y_odd
        box(METAL[1], x_strip - 0.105, y_strip - 0.145, x_strip + 0.105, y_strip + 0.145)
        via(1, x_strip, y_strip)


# A poly strap above the fingers with a contact on each; returns its ends and the gate line's height.
def gate_strap(x0, y0, finger, length, fingers, pitch):
    first, last = x0 + 0.34 + length / 2, x0 + (fingers - 1) * pitch + 0.34 + length / 2
    box(GATPOLY, first - 0.15, y0 + finger + 0.12, last + 0.15, y0 + finger + 0.42)
    for index in range(fingers):
        center = x0 + index * pitch + 0.34 + length / 2
        box(CONT, center - 0.08, y0 + finger + 0.19, center + 0.08, y0 + finger + 0.35)
    return first, last, y0 + finger + 0.34


# MOS BLOCK
# Fingers stand vertical. Sources join on a Metal2 bar at the foot of the fingers, drains on a second
# bar at their head, gates on a poly strap above. Rows of one device stack upwards. Each terminal and
# the well or substrate tap rise on their own Metal3 line to the block's top edge at y_top. A mirrored
# block has its drain and gate lines on the left, so that both halves of the tank face the centre.
def mos(x, y_top, model, finger, length, fingers, rows, source, drain, gate, bulk, mirror=False):
    pitch = length + 0.38
    width = fingers * pitch + 0.30
    row_pitch = finger + 1.6
    y = y_top - rows * row_pitch - 0.3
    if mirror:
        x_gate, x_drain, x0 = x, x + 1.0, x + 2.0
        x_source, x_tap = x0 + width + 1.0, x0 + width + 2.5
        source_end, drain_end, next_x = x0, x0 + (fingers - (fingers + 1) % 2) * pitch + 0.3, x_tap + 2.0
    else:
        x_tap, x_source, x0 = x, x + 2.5, x + 3.5
        x_drain, x_gate = x0 + width + 1.0, x0 + width + 2.0
        source_end, drain_end, next_x = x0 + fingers * pitch + 0.3, x0 + pitch, x_gate + 2.0
    edge = 0.15 if x_source > x0 else -0.15
    bar = 0.25
    for row in range(rows):
        y0 = y + row * row_pitch
        pcell(model, x0, y0, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))

        # source and drain bars
        y_source, y_drain = y0 + 0.1 + bar / 2, y0 + finger - 0.1 - bar / 2
        strip_contacts(x0, pitch, fingers, y_source, y_drain)
        box(METAL[2], x_source + edge, y_source - bar / 2, source_end, y_source + bar / 2)
        via(2, x_source, y_source)
        if drain == source:
            box(METAL[2], x_source + edge, y_drain - bar / 2, source_end, y_drain + bar / 2)
            via(2, x_source, y_drain)
        else:
            box(METAL[2], x_drain - edge, y_drain - bar / 2, drain_end, y_drain + bar / 2)
            via(2, x_drain, y_drain)

        # gate strap
        first, last, y_gate = gate_strap(x0, y0, finger, length, fingers, pitch)
        if mirror:
            box(METAL[1], x_gate - 0.2, y0 + finger + 0.19, last + 0.13, y0 + finger + 0.49)
        else:
            box(METAL[1], first - 0.13, y0 + finger + 0.19, x_gate + 0.2, y0 + finger + 0.49)
        via(1, x_gate, y_gate)
        pad(2, x_gate, y_gate)
        via(2, x_gate, y_gate)

    # tap at the foot of the block
    y_tap = y + 0.5
    pcell("ptap1" if model == "nmos" else "ntap1", x_tap - 0.5, y_tap - 0.5, w="1u", l="1u")
    if model == "pmos":
        # wide enough that the generated buried layer covers the tap's own
        box(NWELL, x_tap - 2.0, y - 2.0, x0 + width + 0.31, y_top - 0.2)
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


# BANK SWITCHES
# One column of rows on the tank's centre line, each row one switch: its p-side bar goes left to a line
# of its own, its n-side bar and its gate right.
def switches(x, y_top, finger, length, rows):
    pitch = length + 0.38
    widest = max(fingers for fingers, *_ in rows) * pitch + 0.30
    row_pitch = finger + 1.6
    y = y_top - len(rows) * row_pitch - 0.3
    x_tap, x0 = x, x + 2.0 + len(rows)
    bar = 0.25
    for row, (fingers, p_side, n_side, gate) in enumerate(rows):
        width = fingers * pitch + 0.30
        y0, left = y + row * row_pitch, x0 + (widest - width) / 2
        x_p, x_n, x_gate = x + 2.0 + row, x0 + widest + 1.0 + row, x0 + widest + 1.0 + len(rows) + row
        pcell("nmos", left, y0, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
        y_p, y_n = y0 + 0.1 + bar / 2, y0 + finger - 0.1 - bar / 2
        strip_contacts(left, pitch, fingers, y_p, y_n)
        box(METAL[2], x_p - 0.15, y_p - bar / 2, left + fingers * pitch + 0.3, y_p + bar / 2)
        via(2, x_p, y_p)
        box(METAL[2], left + pitch, y_n - bar / 2, x_n + 0.15, y_n + bar / 2)
        via(2, x_n, y_n)

        first, last, y_gate = gate_strap(left, y0, finger, length, fingers, pitch)
        box(METAL[1], first - 0.13, y0 + finger + 0.19, x_gate + 0.2, y0 + finger + 0.49)
        via(1, x_gate, y_gate)
        pad(2, x_gate, y_gate)
        via(2, x_gate, y_gate)
        for x_line, y_low, net in ((x_p, y_p, p_side), (x_n, y_n, n_side), (x_gate, y_gate, gate)):
            box(METAL[3], x_line - 0.15, y_low - 0.35, x_line + 0.15, y_top)
            via(3, x_line, y_top - 0.15)
            stubs.append([net, x_line, y_top - 0.3])

    y_tap = y + 0.5
    pcell("ptap1", x_tap - 0.5, y_tap - 0.5, w="1u", l="1u")
    via(1, x_tap, y_tap)
    pad(2, x_tap, y_tap)
    via(2, x_tap, y_tap)
    box(METAL[3], x_tap - 0.15, y_tap - 0.2, x_tap + 0.15, y_top)
    via(3, x_tap, y_top - 0.15)
    stubs.append(["vss", x_tap, y_top - 0.3])
    return x0 + widest / 2, x0 + widest + 1.0 + 2 * len(rows) + 2.0


# RESISTOR
# The head contact faces the channel; the foot's stub rises beside the body.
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


# MIM CAPACITOR
# Metal5 is the bottom plate, its foot 3 um above y_foot. A top plate off the tank comes down on a
# TopMetal1 tab to a Metal5 island under the plate's foot, where its stub starts.
def cmim(x, y_foot, width, length, top_net, bottom_net, bottom_at=0.9):
    y_plate = y_foot + 3.0
    pcell("cmim", x + 0.6, y_plate + 0.6, w=f"{width:.3f}u", l=f"{length:.3f}u")
    x_bottom = x + bottom_at
    via(4, x_bottom, y_plate + 0.3)
    stubs.append([bottom_net, x_bottom, y_plate + 0.45])
    if top_net:
        x_tab = x + width - 0.4
        box(METAL[6], x_tab - 0.82, y_plate + 0.6 + length - 0.5, x_tab + 0.82, y_foot + 0.2)
        box(METAL[5], x_tab - 0.4, y_foot + 0.2, x_tab + 0.4, y_plate - 0.3)
        via(5, x_tab, y_foot + 1.0)
        via(4, x_tab, y_foot + 1.0)
        stubs.append([top_net, x_tab, y_foot + 1.15])
    return x + width + 1.2


# TANK DROP
# TopMetal1 from the tank rail down to a Metal5 island, Metal4 on to the channel.
def drop(net, x, y_foot, y_rail):
    box(METAL[6], x - 0.82, y_rail, x + 0.82, y_foot + 0.2)
    box(METAL[5], x - 0.4, y_foot + 0.2, x + 0.4, y_foot + 1.8)
    via(5, x, y_foot + 1.0)
    via(4, x, y_foot + 1.0)
    stubs.append([net, x, y_foot + 1.15])


# CHANNEL TRACKS, bottom up: Metal3 trunks, one a net
TRACK = 0.7
TRACKS = ["vss", "vdd", "itail", "tail", "tail_gate", "vtune", "b0", "b1", "b2", "vvar1", "vvar2", "vvar3",
          "mirror", "fixed_upper", "fixed_channel", "bank_bias",
          "var3_p", "var1_p", "var2_p", "bank2_p", "bank1_p", "bank0_p", "p",
          "n", "bank0_n", "bank1_n", "bank2_n", "var2_n", "var1_n", "var3_n"]
Y_CHANNEL = 1.0
Y_CAPS = Y_CHANNEL + 1.0 + TRACK * len(TRACKS)


def track(net):
    return Y_CHANNEL + 0.5 + TRACK * TRACKS.index(net)


# DEVICE ROW: the tank's halves mirror about its centre, p left and n right
x = 0.0
x = rppd(x, 0.0, 9.5, "var3_p", "vvar3")  # XR13
x = rppd(x, 0.0, 9.5, "var1_p", "vvar1")  # XR9
x = rppd(x, 0.0, 9.5, "var2_p", "vvar2")  # XR11
x = mos(x, 0.0, "nmos", 1.0, 0.26, 35, 1, "var3_p", "var3_p", "vtune", "vss")  # XM20
x = mos(x, 0.0, "nmos", 1.0, 0.26, 36, 1, "var1_p", "var1_p", "vtune", "vss")  # XM16
x = mos(x, 0.0, "nmos", 1.0, 0.26, 16, 1, "var2_p", "var2_p", "vtune", "vss")  # XM18
x = rppd(x, 0.0, 38.0, "bank2_p", "bank_bias")  # XR7
x = rppd(x, 0.0, 38.0, "bank1_p", "bank_bias")  # XR5
x = rppd(x, 0.0, 38.0, "bank0_p", "bank_bias")  # XR3
x = mos(x, 0.0, "nmos", 1.0, 0.13, 43, 4, "fixed_channel", "fixed_channel", "p", "vss")  # XM11
x = mos(x, 0.0, "nmos", 2.0, 0.2, 24, 1, "tail", "p", "n", "vss")  # XM1
x_centre, x = switches(x, 0.0, 2.0, 0.13, [(48, "bank2_p", "bank2_n", "b2"), (24, "bank1_p", "bank1_n", "b1"),
                                          (12, "bank0_p", "bank0_n", "b0")])  # XM15, XM14, XM13
x = mos(x, 0.0, "nmos", 2.0, 0.2, 24, 1, "tail", "n", "p", "vss", mirror=True)  # XM2
x = mos(x, 0.0, "nmos", 1.0, 0.13, 43, 4, "fixed_channel", "fixed_channel", "n", "vss", mirror=True)  # XM12
x = rppd(x, 0.0, 38.0, "bank0_n", "bank_bias")  # XR4
x = rppd(x, 0.0, 38.0, "bank1_n", "bank_bias")  # XR6
x = rppd(x, 0.0, 38.0, "bank2_n", "bank_bias")  # XR8
x = mos(x, 0.0, "nmos", 1.0, 0.26, 16, 1, "var2_n", "var2_n", "vtune", "vss", mirror=True)  # XM19
x = mos(x, 0.0, "nmos", 1.0, 0.26, 36, 1, "var1_n", "var1_n", "vtune", "vss", mirror=True)  # XM17
x = mos(x, 0.0, "nmos", 1.0, 0.26, 35, 1, "var3_n", "var3_n", "vtune", "vss", mirror=True)  # XM21
x = rppd(x, 0.0, 9.5, "var2_n", "vvar2")  # XR12
x = rppd(x, 0.0, 9.5, "var1_n", "vvar1")  # XR10
x = rppd(x, 0.0, 9.5, "var3_n", "vvar3")  # XR14

# tail and bias levels
x_bias = x
x = mos(x, 0.0, "nmos", 1.0, 1.0, 57, 5, "vss", "tail", "tail_gate", "vss")  # XM4
x = mos(x, 0.0, "nmos", 1.0, 1.0, 5, 1, "vss", "itail", "itail", "vss")  # XM3
x = rppd(x, 0.0, 9.5, "itail", "tail_gate")  # XR1
x = mos(x, 0.0, "nmos", 1.0, 1.0, 1, 1, "vss", "fixed_channel", "itail", "vss")  # XM5
x = mos(x, 0.0, "pmos", 2.0, 0.5, 4, 1, "vdd", "fixed_upper", "fixed_upper", "vdd")  # XM6
x = mos(x, 0.0, "pmos", 2.0, 0.5, 4, 1, "fixed_upper", "fixed_channel", "fixed_channel", "fixed_upper")  # XM7
x = mos(x, 0.0, "nmos", 1.0, 1.0, 1, 1, "vss", "mirror", "itail", "vss")  # XM8
x = mos(x, 0.0, "pmos", 2.0, 2.0, 2, 1, "vdd", "mirror", "mirror", "vdd")  # XM9
x = mos(x, 0.0, "pmos", 2.0, 2.0, 2, 1, "vdd", "bank_bias", "mirror", "vdd")  # XM10
x = rppd(x, 0.0, 57.0, "bank_bias", "vss")  # XR2

# CAPACITOR ROW
# XC4 sits on the centre line under both rails; each half's plates run outwards from it.
P_CAPS = [(5.05, 5.05, "bank0_p", 0.9),  # XC5, XC6
          (10.1, 5.05, "bank1_p", 0.9),  # XC7, XC8
          (10.1, 10.1, "bank2_p", 0.9),  # XC9, XC10
          (14.2, 14.2, "var2_p", 0.9),  # XC13, XC14
          (21.3, 21.3, "var1_p", 3.0),  # XC11, XC12
          (21.0, 21.0, "var3_p", 0.9)]  # XC15, XC16
GAP = 2.0
x_fixed = x_centre - 4.55 - 0.6
y_rail = Y_CAPS + 3.0 + 1.2 + 21.3 + 2.0
plates = {}  # net -> outer edges of its top plates
cmim(x_fixed, Y_CAPS, 9.1, 9.1, None, "n", bottom_at=10.0)  # XC4
box(METAL[6], x_fixed + 0.6, Y_CAPS + 3.0 + 0.6 + 9.1 - 0.5, x_fixed + 9.7, y_rail)
plates["p"] = [x_fixed + 0.6, x_fixed + 9.7]
x_p, x_n = x_fixed - 6.0, x_fixed + 10.3 + 6.0
drop("p", x_fixed - 3.0, Y_CAPS, y_rail)
drop("n", x_n - 3.0, Y_CAPS, y_rail)
for width, length, bottom, bottom_at in P_CAPS:
    x_p -= width + 1.2 + GAP
    cmim(x_p, Y_CAPS, width, length, None, bottom, bottom_at)
    plates["p"].append(x_p + 0.6)
    cmim(x_n, Y_CAPS, width, length, None, bottom.replace("_p", "_n"), bottom_at=width + 0.9)
    plates.setdefault("n", []).append(x_n + width + 0.6)
    for x_left, net in ((x_p, "p"), (x_n, "n")):
        box(METAL[6], x_left + 0.6, Y_CAPS + 3.0 + 0.6 + length - 0.5, x_left + 0.6 + width, y_rail)
    x_n += width + 1.2 + GAP

# rails and leads
p_left, p_right = min(plates["p"]), x_fixed + 9.7
n_left, n_right = x_fixed + 10.3 + 6.0 - 3.0 - 0.82, max(plates["n"])
for net, left, right in (("p", p_left, p_right), ("n", n_left, n_right)):
    box(METAL[6], left, y_rail, right, y_rail + 3.0)
    lead = (right - 4.0) if net == "p" else (left + 4.0)
    box(METAL[7], lead - 2.5, y_rail, lead + 2.5, y_rail + 5.0)
    for dx in (-1.0, 1.0):
        via(6, lead + dx, y_rail + 1.5)
    label(net, 7, lead, y_rail + 3.5, half=1.0)

# bias capacitors above the tail
x = max(x_n + 4.0, x_bias)
x = cmim(x, Y_CAPS, 36.0, 36.0, "tail_gate", "vss") + 3.0  # XC1
x = cmim(x, Y_CAPS, 36.0, 36.0, "fixed_channel", "vdd") + 3.0  # XC2
x = cmim(x, Y_CAPS, 20.0, 20.0, "bank_bias", "vss")  # XC3

# CHANNEL
spans = {}
for net, x_stub, _ in stubs:
    low, high = spans.get(net, (x_stub, x_stub))
    spans[net] = (min(low, x_stub), max(high, x_stub))
for net, (low, high) in spans.items():
    y_track = track(net)
    box(METAL[3], low - 0.3, y_track - 0.15, high + 0.3, y_track + 0.15)
    if net not in ("p", "n"):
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
if clashes:
    # klayout -r takes SystemExit for a normal end, so leave with an error code by hand
    print("Metal4 stubs clash: " + "; ".join(clashes), file=sys.stderr)
    os._exit(1)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/vco_core.gds")
