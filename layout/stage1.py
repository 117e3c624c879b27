# =============================================================================
# stage1.py
# Drawn layout of the stage 1 core
# =============================================================================

import math
import os
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "stage1.gds")

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
NWELL    = (31, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
METAL3   = (30, 0)
VIA2     = (29, 0)
METAL4   = (50, 0)
VIA3     = (49, 0)
METAL5   = (67, 0)
VIA4     = (66, 0)
MIM      = (36, 0)
VMIM     = (129, 0)
TOPVIA1  = (125, 0)
TOPMET1  = (126, 0)
TOPVIA2  = (133, 0)
TOPMET2  = (134, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
M3PIN    = (30, 2)
M3TEXT   = (30, 25)

GATE_GAP   = 0.40      # strip centre to gate edge, room for an M2 line on each
WIRE       = 0.22      # M2 and M4 lines
TRACK      = 0.24      # M3 tracks
TRACK_STEP = 1.00      # about a third of the sidewall coupling at 0.50
LOCAL_STEP = 0.50
LOCAL_Y    = 1.20      # first local bar above a row
LOCAL_BARS = 5
CHANNEL_Y  = LOCAL_Y + LOCAL_STEP * LOCAL_BARS + 0.30
LATCH_BARS = {"outp": 1.20, "outn": 2.00, "dp": 2.80, "dn": 3.60}
SHIELD_Y   = 4.40      # vssa bar between the latch bars and the channel
GROUP_GAP  = 0.50
MAX_FINGER = 18.0      # wider devices are folded, taps lie below the fingers (LU.a, LU.b)
TAP_RISER  = 0.65      # tap riser beside each group, left of its first strip
WELL_GAP   = 3.00

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

PRIMITIVES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}


def read_subcircuits(names):
    circuits = {}
    for name in names:
        lines = []
        for raw in open(os.path.join(ROOT, "spice", name + ".spice")):
            raw = raw.split("$")[0].strip()
            if not raw or raw.startswith("*"):
                continue
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = circuits[words[1]] = {"ports": words[2:], "items": []}
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                current["items"].append(words)
    return circuits


def flatten(circuits, name, prefix, binding, devices):
    for words in circuits[name]["items"]:
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        model = next(w for w in plain[1:] if w in PRIMITIVES or w in circuits)
        nets = plain[1:plain.index(model)]
        local = [binding.get(n, prefix + n) for n in nets]
        path = prefix + plain[0]
        if model in circuits:
            inner = dict(zip(circuits[model]["ports"], local))
            flatten(circuits, model, path + "_", inner, devices)
        else:
            devices.append({"name": path, "model": model, "nets": local, "params": params})


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

cell = gdstk.Cell("stage1")
drops = defaultdict(list)        # net -> [(x, y, layer)] where a line must reach its track
latch_points = defaultdict(list) # latch net -> [(x, y)] terminals joined on its own bar


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts_along(x, y0, y1):
    count = max(1, int((y1 - y0 - 0.14 - 0.16) / 0.34 + 1e-6) + 1)
    span = 0.16 + (count - 1) * 0.34
    start = (y0 + y1 - span) / 2
    for index in range(count):
        square(CONT, x, start + 0.08 + index * 0.34, 0.16)


def latch_net(net):
    prefix, _, name = net.partition("_")
    return prefix in ("xcmph", "xcmpl") and name in LATCH_BARS


def draw_latch_bars(prefix):
    # Both bars of a pair have the same length, and every riser of the pair
    # runs up to the outer bar, so that each net crosses the other's bar as
    # often as it is crossed. Risers that stopped at their own bar left outn
    # about 4 fF above outp.
    left = min(x for net in LATCH_BARS for x, _ in latch_points[prefix + net])
    right = max(x for net in LATCH_BARS for x, _ in latch_points[prefix + net])
    for first, second in (("outp", "outn"), ("dp", "dn")):
        xs = [x for net in (first, second) for x, _ in latch_points[prefix + net]]
        top = max(LATCH_BARS[first], LATCH_BARS[second]) + 0.145
        for net in (first, second):
            y = LATCH_BARS[net]
            box(METAL3, min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2)
            for x, start in latch_points.pop(prefix + net):
                box(METAL2, x - WIRE / 2, start, x + WIRE / 2, top)
                square(VIA2, x, y, 0.19)

    # The shield gives dn a quiet neighbour like dp's outn, in place of a clock
    # track. It is tied to every vssa line that rises through it.
    box(METAL3, left - 0.145, SHIELD_Y - TRACK / 2, right + 0.145, SHIELD_Y + TRACK / 2)
    for x, _, layer in drops["vssa"]:
        if layer == "m2" and left - 0.145 <= x <= right + 0.145:
            square(VIA2, x, SHIELD_Y, 0.19)

# -----------------------------------------------------------------------------
# Transistor groups
# -----------------------------------------------------------------------------

# A group is one row of fingers that share diffusion: strips[i] and strips[i+1]
# are the terminals of the finger whose gate is gates[i]. Every strip and every
# gate gets its own M2 line to the channel.


def draw_group(group, x0):
    width, length = group["w"], group["l"]
    pitch = length + 2 * GATE_GAP
    strips = [x0 + 0.15 + index * pitch for index in range(len(group["strips"]))]
    x1 = strips[-1] + 0.15
    box(ACTIV, x0, -width, x1, 0)
    if group["type"] == "p":
        box(PSD, x0 - 0.18, -width - 0.30, x1 + 0.18, 0.30)
    terminals = []

    for x, net in zip(strips, group["strips"]):
        box(METAL1, x - 0.08, -width, x + 0.08, 0)
        contacts_along(x, -width, 0)
        box(METAL1, x - 0.145, -0.38, x + 0.145, -0.09)
        square(VIA1, x, -0.235, 0.19)
        terminals.append((x, -0.38, net))

    for index, net in enumerate(group["gates"]):
        gate = strips[index] + GATE_GAP
        centre = gate + length / 2
        box(GATPOLY, gate, -width - 0.18, gate + length, 0.63)
        head = max(length, 0.30) / 2
        box(GATPOLY, centre - head, 0.33, centre + head, 0.63)
        square(CONT, centre, 0.48, 0.16)
        box(METAL1, centre - 0.155, 0.325, centre + 0.155, 0.635)
        square(VIA1, centre, 0.48, 0.19)
        terminals.append((centre, 0.335, net))

    for x, start, net in terminals:
        if latch_net(net):
            latch_points[net].append((x, start))
    latch = any(latch_net(net) for _, _, net in terminals)
    terminals = [terminal for terminal in terminals if not latch_net(terminal[2])]

    # Terminals of one net are joined on a local Metal3 bar, with one line on to
    # the channel. Latch devices have no such bars, because the latch bars
    # take their place.
    shared = [net for net in dict.fromkeys(net for _, _, net in terminals)
              if sum(1 for _, _, other in terminals if other == net) > 1 and not latch]
    if "bars" in group:
        assert set(group["bars"]) == set(shared), f"{group['name']} bars do not match its nets"
        shared = group["bars"]
    assert len(shared) <= LOCAL_BARS, f"{group['name']} needs more local bars"
    outer = LOCAL_Y + LOCAL_STEP * (len(shared) - 1)
    for x, start, net in terminals:
        if net not in shared:
            drops[net].append((x, start, "m2"))
            continue
        y = LOCAL_Y + LOCAL_STEP * shared.index(net)
        box(METAL2, x - WIRE / 2, start, x + WIRE / 2, (outer if "bars" in group else y) + 0.145)
        square(VIA2, x, y, 0.19)
    for net in shared:
        y = LOCAL_Y + LOCAL_STEP * shared.index(net)
        xs = [x for x, _, other in terminals if other == net]
        box(METAL3, min(xs) - 0.145, y - TRACK / 2, max(xs) + 0.145, y + TRACK / 2)
        drops[net].append((xs[0], y - 0.145, "m2"))
    return x1


def draw_tap(kind, net, x0, x1, y, riser="left"):
    box(ACTIV, x0, y - 0.5, x1, y)
    if kind == "p":
        box(PSD, x0 - 0.03, y - 0.53, x1 + 0.03, y + 0.03)
    count = int((x1 - x0 - 0.43) / 0.36) + 1
    for index in range(count):
        square(CONT, x0 + 0.23 + index * 0.36, y - 0.25, 0.16)
    box(METAL1, x0 + 0.07, y - 0.42, x1 - 0.07, y - 0.08)
    if riser is None:
        return
    sides = {"left": [x0 + 0.26], "right": [x1 - 0.26], "both": [x0 + 0.26, x1 - 0.26]}
    for x in sides[riser]:
        box(METAL1, x - 0.19, y - 0.42, x + 0.19, 0.0)
        square(VIA1, x, -0.235, 0.19)
        box(METAL1, x - 0.19, -0.38, x + 0.19, -0.09)
        drops[net].append((x, -0.38, "m2"))


def draw_resistor(device, x0):
    first, second = device["nets"][0], device["nets"][1]
    length = microns(device["params"]["l"])
    top = -0.61
    bottom = top - length
    box(GATPOLY, x0, bottom - 0.43, x0 + 0.5, top + 0.43)
    box(PSD, x0 - 0.18, bottom - 0.61, x0 + 0.68, top + 0.61)
    box(EXTBLOCK, x0 - 0.20, bottom - 0.61, x0 + 0.70, top + 0.61)
    box(SALBLOCK, x0 - 0.20, bottom, x0 + 0.70, top)
    box(POLYRES, x0, bottom, x0 + 0.5, top)
    for y in (top + 0.28, bottom - 0.28):
        box(CONT, x0 + 0.07, y - 0.08, x0 + 0.43, y + 0.08)
        box(METAL1, x0 + 0.02, y - 0.15, x0 + 0.48, y + 0.15)
    box(METAL1, x0 + 0.02, top + 0.13, x0 + 0.48, -0.09)
    box(METAL1, x0 + 0.02, -0.38, x0 + 0.48, -0.09)
    square(VIA1, x0 + 0.25, -0.235, 0.19)
    drops[first].append((x0 + 0.25, -0.38, "m2"))
    box(METAL1, x0 + 0.02, bottom - 0.43, x0 + 1.25, bottom - 0.13)
    box(METAL1, x0 + 0.95, bottom - 0.43, x0 + 1.25, -0.09)
    square(VIA1, x0 + 1.10, -0.235, 0.19)
    drops[second].append((x0 + 1.10, -0.38, "m2"))
    return x0 + 1.25, bottom - 0.61

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------


def draw_mim(x0, y0, width, length, plate):
    box(MIM, x0, y0, x0 + width, y0 + length)
    box(TOPMET1, x0 + 0.14, y0 + 0.14, x0 + width - 0.14, y0 + length - 0.14)
    across = int((width - 1.12 - 0.42) / 1.26 + 1e-6) + 1
    along = int((length - 1.12 - 0.42) / 1.26 + 1e-6) + 1
    left = x0 + (width - 0.42 - (across - 1) * 1.26) / 2
    bottom = y0 + (length - 0.42 - (along - 1) * 1.26) / 2
    for i in range(across):
        for j in range(along):
            box(VMIM, left + i * 1.26, bottom + j * 1.26, left + i * 1.26 + 0.42, bottom + j * 1.26 + 0.42)
    if plate:
        box(METAL5, x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + length + 0.6)


def top_plate_drop(net, y0, x):
    # TopMetal1 tongue below the plate onto a Metal5 island of its own
    box(TOPMET1, x - 0.82, y0 + 1.0, x + 0.82, y0 - 3.6)
    box(METAL5, x - 0.82, y0 - 3.6, x + 0.82, y0 - 1.9)
    square(TOPVIA1, x, y0 - 2.75, 0.42)
    square(VIA4, x, y0 - 2.75, 0.19)
    drops[net].append((x, y0 - 2.75 + 0.145, "m4"))


def bottom_plate_drop(net, x, y):
    square(VIA4, x, y, 0.19)
    drops[net].append((x, y + 0.145, "m4"))


def draw_capacitor(device, x0, y0):
    top, bottom = device["nets"]
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    draw_mim(x0, y0, width, length, True)
    top_plate_drop(top, y0, x0 + 1.2)
    bottom_plate_drop(bottom, x0 + width - 0.3, y0 - 0.3)
    return x0 + width + 2.0

# -----------------------------------------------------------------------------
# Capacitor array of the flip-around network
# -----------------------------------------------------------------------------

# Rows of the 4 x 4 core. Each side takes two opposite quadrants, so that its
# top plates join with short straps inside them, and every group is point
# symmetric about the centre.
PATTERN = [["sn", "fn", "fp", "sp"],
           ["sn", "sn", "sp", "sp"],
           ["sp", "sp", "sn", "sn"],
           ["sp", "fp", "fn", "sn"]]
UNIT      = 9.1
PLATE     = UNIT + 1.2
GAP       = 4.0        # Metal5 plate to plate
PITCH     = PLATE + GAP
CLEARANCE = 0.7        # Metal5 space to a wide plate (M5.f)
STRAP     = 1.64       # TopMetal1 straps between top plates
DROP_REACH = 36.0      # summing drops either side of the array centre
DROP_CLEAR = 3.0       # lower row kept clear past a summing drop


def array_width():
    return 6 * PITCH - GAP + 6.0


def draw_array(prefix, x0, y0):
    bottoms = {"sp": prefix + "bsp", "fp": prefix + "bfp", "sn": prefix + "bsn", "fn": prefix + "bfn"}
    left = x0 + 3.0
    base = y0 + 3.0
    width = 6 * PITCH - GAP
    shield = gdstk.rectangle((x0, y0), (left + width + 3.0, base + width + 3.0))
    cutouts = []

    def corner(row, col):
        return left + col * PITCH + 0.6, base + (5 - row) * PITCH + 0.6

    def core(row, col):
        return corner(row + 1, col + 1)

    # units
    for row in range(6):
        for col in range(6):
            ux, uy = corner(row, col)
            draw_mim(ux, uy, UNIT, UNIT, False)
            if not (1 <= row <= 4 and 1 <= col <= 4):
                continue
            kind = PATTERN[row - 1][col - 1]
            margin = 0.6 + CLEARANCE
            cutouts.append(gdstk.rectangle((ux - margin, uy - margin), (ux + UNIT + margin, uy + UNIT + margin)))
            box(METAL5, ux - 0.6, uy - 0.6, ux + UNIT + 0.6, uy + UNIT + 0.6)

            # bottom plate down on Metal3, under the grounded Metal5 of the gaps
            x = ux + (0.5, 1.5, 7.6, 8.6)[["sp", "fp", "sn", "fn"].index(kind)]
            square(VIA4, x, uy - 0.3, 0.19)
            box(METAL4, x - 0.15, uy - 0.45, x + 0.15, uy + 0.45)
            square(VIA3, x, uy + 0.3, 0.19)
            box(METAL3, x - 0.12, y0 - 1.145, x + 0.12, uy + 0.445)
            square(VIA3, x, y0 - 1.0, 0.19)
            box(METAL4, x - WIRE / 2, y0 - 1.145, x + WIRE / 2, y0 - 0.855)
            drops[bottoms[kind]].append((x, y0 - 0.855, "m4"))

    # dummy top plates onto the grounded Metal5
    for row in range(6):
        for col in range(6):
            if 1 <= row <= 4 and 1 <= col <= 4:
                continue
            ux, uy = corner(row, col)
            cx, cy = ux + UNIT / 2, uy + UNIT / 2
            if row == 0:
                box(TOPMET1, cx - 0.82, uy + UNIT - 0.5, cx + 0.82, uy + UNIT + 2.9)
                square(TOPVIA1, cx, uy + UNIT + 2.0, 0.42)
            elif row == 5:
                box(TOPMET1, cx - 0.82, uy - 2.9, cx + 0.82, uy + 0.5)
                square(TOPVIA1, cx, uy - 2.0, 0.42)
            elif col == 0:
                box(TOPMET1, ux - 2.9, cy - 0.82, ux + 0.5, cy + 0.82)
                square(TOPVIA1, ux - 2.0, cy, 0.42)
            else:
                box(TOPMET1, ux + UNIT - 0.5, cy - 0.82, ux + UNIT + 2.9, cy + 0.82)
                square(TOPVIA1, ux + UNIT + 2.0, cy, 0.42)

    # straps inside each quadrant: across the column gap in both rows, and
    # across the row gap in the outer column
    half = STRAP / 2
    for top, first in ((0, 0), (0, 2), (2, 0), (2, 2)):
        for row in (top, top + 1):
            ux, uy = core(row, first)
            nx, _ = core(row, first + 1)
            box(TOPMET1, ux + UNIT - 0.5, uy + UNIT / 2 - half, nx + 0.5, uy + UNIT / 2 + half)
        column = first if first == 0 else first + 1
        ux, uy = core(top + 1, column)
        _, ny = core(top, column)
        box(TOPMET1, ux + UNIT / 2 - half, uy + UNIT - 0.5, ux + UNIT / 2 + half, ny + 0.5)

    # Centre crossing: the positive quadrants join on TopMetal1 through the
    # row gap, the negative ones on TopMetal2 over it.
    right_x, upper_y = core(1, 2)
    left_x, _ = core(1, 1)
    _, lower_y = core(2, 1)
    cx = (left_x + UNIT + right_x) / 2
    cy = (lower_y + UNIT + upper_y) / 2
    edge = right_x + 0.14 - cx
    box(TOPMET1, cx + edge, upper_y + 0.5, cx + edge + STRAP, cy - half)
    box(TOPMET1, cx - edge - STRAP, cy - half, cx + edge + STRAP, cy + half)
    box(TOPMET1, cx - edge - STRAP, cy + half, cx - edge, lower_y + UNIT - 0.5)
    for sign in (1, -1):
        pad = cy + sign * (edge + 0.95)
        box(TOPMET1, cx - sign * (edge + 0.5), pad - 0.95, cx + sign * 0.95, pad + 0.95)
        square(TOPVIA2, cx, pad, 0.9)
    box(TOPMET2, cx - 1.0, cy - edge - 1.9, cx + 1.0, cy + edge + 1.9)

    # grounded TopMetal1 in the gaps between the sides, clear of the crossing
    low_x, high_y = core(0, 0)[0], core(0, 0)[1] + UNIT
    high_x, low_y = core(3, 3)[0] + UNIT, core(3, 3)[1]
    stop_y = edge + 1.9 + 1.64
    stop_x = edge + STRAP + 1.64
    for y0_, y1_ in ((cy + stop_y, high_y), (low_y, cy - stop_y)):
        box(TOPMET1, cx - half, y0_, cx + half, y1_)
        for index in range(int((y1_ - y0_ - 1.0) / 3.0) + 1):
            square(TOPVIA1, cx, y0_ + 0.5 + 0.21 + index * 3.0, 0.42)
    for x0_, x1_ in ((low_x, cx - stop_x), (cx + stop_x, high_x)):
        box(TOPMET1, x0_, cy - half, x1_, cy + half)
        for index in range(int((x1_ - x0_ - 1.0) / 3.0) + 1):
            square(TOPVIA1, x0_ + 0.5 + 0.21 + index * 3.0, cy, 0.42)

    # Summing nodes leave through the outer gaps and the bottom dummy row, at
    # least the side halo of the extraction away from the other side's risers.
    # Below the array they run out to DROP_REACH either side of its centre, so
    # that their Metal4 drops pass over no device of either row.
    middle = left + width / 2
    for net, col, sign in (("sump", 0, -1), ("sumn", 3, 1)):
        ux, uy = core(3, col)
        x = ux + UNIT / 2 + sign * (UNIT + PITCH - PLATE + 1.2) / 2
        drop = middle + sign * DROP_REACH
        box(TOPMET1, ux + UNIT / 2 + sign * (UNIT / 2 - 0.5), uy + UNIT / 2 - half, x - sign * half, uy + UNIT / 2 + half)
        box(TOPMET1, x - half, uy + UNIT / 2 + half, x + half, y0 - 3.6)
        box(TOPMET1, x - sign * half, y0 - 3.6, drop + sign * 0.82, y0 - 1.9)
        box(METAL5, drop - 0.82, y0 - 3.6, drop + 0.82, y0 - 1.9)
        square(TOPVIA1, drop, y0 - 2.75, 0.42)
        square(VIA4, drop, y0 - 2.75, 0.19)
        drops[net].append((drop, y0 - 2.75 + 0.145, "m4"))

    # grounded Metal5 around the plates
    for piece in gdstk.boolean(shield, cutouts, "not", layer=METAL5[0], datatype=METAL5[1]):
        cell.add(piece)
    bottom_plate_drop("vssa", x0 + 1.0, y0 + 0.5)
    return left + width + 16.0

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Matched pairs are drawn as one group of interleaved fingers, ABBA, with the
# common source on every other strip. The count is each device's fingers where
# the schematic gives no ng.
PAIRS = [("xota_xpinp", "xota_xpinn", 5),
         ("xota_xnskp", "xota_xnskn", 7),
         ("xota_xptfp", "xota_xptfn", 1),
         ("xota_xptcp", "xota_xptcn", 1),
         ("xota_xpdrp", "xota_xpdrn", 4),
         ("xota_xnldp", "xota_xnldn", 24),
         ("xcmph_xinp", "xcmph_xinn", 2),
         ("xcmpl_xinp", "xcmpl_xinn", 2),
         ("xcmph_xlnp", "xcmph_xlnn", 1),
         ("xcmpl_xlnp", "xcmpl_xlnn", 1)]

# Left to right: the OTA input pair next to the summing-node drops, then the
# summing switches, so that the summing tracks stay short.
ORDER = ["xota_xpin", "xcap_xnt", "xota", "xcmph", "xcmpl", "xdec", "xcap"]

# The positive summing switch is drawn mirrored, so that the two switches face
# each other across their vsum strips and pe couples equally to both sides.
MIRRORED = {"xcap_xntp", "xcmph_xlpn", "xcmpl_xlpn"}

# Each comparator's latch sits on both sides of the well gap, its NMOS last in
# the NMOS well and its PMOS first in the n-well, so that outp, outn, dp and dn
# close on bars of their own above the devices and never enter the channel.
# The latch PMOS are mirror-symmetric about the centre tail strip of the input
# pair, drawn AABB with one drain strip per side.
LATCH_NMOS = ["xsetbn", "xrop", "xlnp", "xron", "xrstbn", "xeqd"]
LATCH_PMOS = ["xsetbp", "xrstbp", "xlpp", "xinp", "xlpn"]
SPLIT_PAIRS = {"xcmph_xinp", "xcmpl_xinp"}

# The drain equalizer is the last device of its NMOS well, nearest the input
# pair whose drains it shorts.
EQUALIZERS = {"xcmph_xeqd", "xcmpl_xeqd"}

# The OTA input pair stacks its bars drain, gate, tail, gate, drain, and every
# riser runs up to the outer bar, so that each summing node meets its own fold
# node and the other one exactly as its twin does. Bars in order of first use
# put sumn beside foldn and left sump clear of foldp, and gave 1.7 against
# 0.2 fF of cross coupling. The tail tap rises on both sides for the same
# reason.
BALANCED_PAIRS = {"xota_xpinp"}


def single(device, fingers):
    drain, gate, source, bulk = device["nets"]
    strips = [drain if index % 2 == 0 else source for index in range(fingers + 1)]
    return strips, [gate] * fingers


def interleaved(first, second, fingers):
    source = first["nets"][2]
    sequence = [(index + 1) // 2 % 2 for index in range(2 * fingers)]
    drains = [first["nets"][0], second["nets"][0]]
    gates = [first["nets"][1], second["nets"][1]]
    strips = []
    for index, which in enumerate(sequence):
        if index % 2 == 0:
            strips += [drains[which], source]
    strips.append(drains[sequence[-1]])
    return strips, [gates[which] for which in sequence]


def split(first, second, fingers):
    source = first["nets"][2]
    strips = [source]
    for device in (first, second):
        strips += [device["nets"][0], source] * (fingers // 2)
    return strips, [first["nets"][1]] * fingers + [second["nets"][1]] * fingers


def build_groups(devices):
    named = {device["name"]: device for device in devices}
    paired = {}
    for first, second, fingers in PAIRS:
        if first in named and second in named:
            paired[first] = (named[first], named[second], fingers)
            paired[second] = None
    groups = []
    for device in devices:
        if not device["model"].startswith("sg13_lv"):
            continue
        name = device["name"]
        if name in paired and paired[name] is None:
            continue
        params = device["params"]
        width = microns(params["w"])

        # A device with ng in its schematic is drawn with exactly that many
        # fingers, because finger width sets a mirror's ratio through the
        # narrow-width effect. ota1's fold sinks drawn as 2 x 10.5 um in place
        # of 7 x 3 um carried 47 uA in place of 35 uA at ss_cold.
        drawn = int(params.get("ng", 0))
        assert not drawn or width / drawn <= MAX_FINGER, f"{name} fingers wider than {MAX_FINGER} um"
        if name in SPLIT_PAIRS:
            fingers = drawn or paired[name][2]
            strips, gates = split(*paired[name][:2], fingers)
            width = width / fingers
        elif name in paired:
            fingers = drawn or paired[name][2]
            strips, gates = interleaved(*paired[name][:2], fingers)
            width = width / fingers
        else:
            fingers = drawn or math.ceil(width / MAX_FINGER - 1e-9)
            while abs(width / fingers / 0.005 - round(width / fingers / 0.005)) > 1e-6:
                assert not drawn, f"{name} fingers off the 5 nm grid"
                fingers += 1
            strips, gates = single(device, fingers)
            if name in MIRRORED:
                strips.reverse()
            width = width / fingers
        group = {"name": name, "type": device["model"][-4], "w": round(width, 3),
                 "l": microns(params["l"]), "bulk": device["nets"][3],
                 "strips": strips, "gates": gates}
        if name in BALANCED_PAIRS:
            first, second = paired[name][:2]
            group["bars"] = [first["nets"][0], first["nets"][1], first["nets"][2],
                             second["nets"][1], second["nets"][0]]
        groups.append(group)

    def rank(group):
        return next(i for i, key in enumerate(ORDER) if group["name"].startswith(key))

    def latch(group):
        suffix = group["name"].split("_")[-1]
        if not group["name"].startswith("xcmp"):
            return 0
        if suffix in LATCH_PMOS:
            return LATCH_PMOS.index(suffix) - len(LATCH_PMOS)
        if suffix in LATCH_NMOS:
            return LATCH_NMOS.index(suffix) + 1
        return 0
    return sorted(groups, key=lambda group: (rank(group), latch(group), group["name"]))


def place_row(groups, resistors, x=0.0, clear=None):
    regions = [("p", "xota_tail"), ("n", "vssa"), ("p", "vdda")]
    stray = [g["name"] for g in groups if (g["type"], g["bulk"]) not in regions]
    assert not stray, f"no well for {stray}"
    for kind, bulk in regions:
        members = [g for g in groups if g["type"] == kind and g["bulk"] == bulk]
        if not members and not (kind == "n" and resistors):
            continue
        start = x
        lowest = 0.0
        for group in members:
            x += TAP_RISER
            right = draw_group(group, x)
            tap = -group["w"] - 0.8
            well = "n" if kind == "p" else "p"

            # Keep tap risers equally far from dp and dn. The input pair's
            # well is tied by the latch PMOS, whose risers are on the outer
            # sides. The equalizer's tap rises on both sides, because a single
            # vssa riser beside its dp strip added about 1 fF to dp.
            if group["name"] in SPLIT_PAIRS:
                draw_tap(well, bulk, x, right, tap, None)
            elif group["name"] in MIRRORED and group["name"].startswith("xcmp"):
                draw_tap(well, bulk, x, right + TAP_RISER, tap, "right")
                right += TAP_RISER
            elif group["name"] in EQUALIZERS or group["name"] in BALANCED_PAIRS:
                draw_tap(well, bulk, x - TAP_RISER, right + TAP_RISER, tap, "both")
                right += TAP_RISER
            else:
                draw_tap(well, bulk, x - TAP_RISER, right, tap)
            lowest = min(lowest, tap - 0.5)
            x = right + GROUP_GAP
            if clear is not None and group["name"] == "xcap_xntp":
                x = max(x, clear)
        if kind == "p":
            box(NWELL, start - 0.4, lowest - 0.4, x - GROUP_GAP + 0.5, 1.0)
        if kind == "n":
            for device in resistors:
                x += 1.0
                right, bottom = draw_resistor(device, x)
                draw_tap("p", "vssa", x - 1.0, right, bottom - 0.8)
                x = right + GROUP_GAP
        x += WELL_GAP
    return x


def place_capacitors(capacitors, x0, y0):
    right = draw_array("xcap_", x0, y0)

    # each cap as near as it can be to the devices on its two nets
    def target(device):
        xs = [x for net in device["nets"] for key in (net, net + "^")
              for x, _, layer in drops.get(key, []) if layer == "m2"]
        return sum(xs) / len(xs) if xs else right
    others = sorted((d for d in capacitors if not d["name"].startswith("xcap_")), key=target)
    x = right
    for device in others:
        width = microns(device["params"]["w"])
        x = max(x + 1.0, target(device) - width / 2)
        x = draw_capacitor(device, x, y0 + 2.0)

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# Transistor terminals reach their Metal3 track on Metal2, capacitor terminals
# come down on Metal4. Nets of the upper row have tracks in an upper band
# (NET^), so that the Metal2 lines of the two rows never meet, and a net on
# both rows is linked by a Metal4 line between its two tracks. Nets whose spans
# do not overlap share a track. vssa guard tracks flank the summing tracks one
# empty track away and are joined to vssa at the left edge.
# The outputs and the inputs keep the tracks on either side of their own
# empty. Packed tightly, inn lay beside pe and inp beside the comparators' ped
# (12 and 16 fF), which kicked the inputs apart at the sampling instant.
SPACED   = {"outp", "outn", "outp^", "outn^", "inp^", "inn^"}
GUARDED  = ["vssa", "space:0", "sump", "space:1", "vssa:1", "space:2", "sumn", "space:3", "vssa:2"]
CLEAR    = 0.60        # track ends of two nets on one track
LINK_GAP = 0.60        # Metal4 link to any other Metal4 line
SUM_MARGIN = 1.00      # track overrun past a summing drop


def choose_links():
    verticals = [x for points in drops.values() for x, _, layer in points if layer == "m4"]
    links = {}
    for net in sorted(n for n in drops if n.endswith("^") and n[:-1] in drops):
        lower = [x for x, _, _ in drops[net[:-1]]]
        upper = [x for x, _, _ in drops[net]]
        low, high = max(min(lower), min(upper)), min(max(lower), max(upper))
        centre = (low + high) / 2
        for step in range(4000):
            x = round(centre + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1) * (step > 0), 3)
            if all(abs(x - other) >= LINK_GAP for other in verticals + list(links.values())):
                break
        links[net[:-1]] = x
    return links


def pack(nets, spans, halo):
    used = []
    result = {}
    for net in nets:
        reach = 1 if net in halo else 0
        low, high = spans[net]
        index = 0
        while True:
            while len(used) <= index + reach:
                used.append([])
            rows = range(max(0, index - reach), index + reach + 1)
            if all(high + CLEAR < a or low > b + CLEAR for row in rows for a, b in used[row]):
                break
            index += 1
        for row in rows:
            used[row].append(spans[net])
        result[net] = index
    while used and not used[-1]:
        used.pop()
    return result, len(used)


def channel_tracks():
    links = choose_links()
    spans = {}
    for net, points in drops.items():
        xs = [x for x, _, _ in points]
        if net.rstrip("^") in links:
            xs.append(links[net.rstrip("^")])
        if net == "vssa":
            xs.append(-2.0)
        spans[net] = (min(xs), max(xs))

    # A track that passes one summing drop is drawn on past the other one too,
    # so that every crossing onto sump has its twin onto sumn.
    crossings = sorted(x for net in ("sump", "sumn") for x, _, layer in drops[net] if layer == "m4")
    left, right = crossings[0] - SUM_MARGIN, crossings[-1] + SUM_MARGIN
    for net, (low, high) in spans.items():
        if net in ("sump", "sumn") or net == "vssa":
            continue
        covered = [low <= x <= high for x in crossings]
        if any(covered) and not all(covered):
            spans[net] = (min(low, left), max(high, right))
    shared = (min(spans["sump"][0], spans["sumn"][0]), max(spans["sump"][1], spans["sumn"][1]))
    spans["sump"] = spans["sumn"] = shared

    def priority(net):
        return (net not in SPACED, -len(drops[net]), spans[net][0])
    lower = sorted((n for n in drops if n not in GUARDED and not n.endswith("^")), key=priority)
    upper = sorted((n for n in drops if n.endswith("^")), key=priority)
    lower_rows, lower_count = pack(lower, spans, SPACED)
    upper_rows, upper_count = pack(upper, spans, SPACED)
    count = len(GUARDED) + lower_count + upper_count
    tracks = {net: CHANNEL_Y + TRACK_STEP * index for index, net in enumerate(GUARDED)}
    for net, row in lower_rows.items():
        tracks[net] = CHANNEL_Y + TRACK_STEP * (len(GUARDED) + row)
    for net, row in upper_rows.items():
        tracks[net] = CHANNEL_Y + TRACK_STEP * (count - 1 - row)
    return tracks, spans, links, CHANNEL_Y + TRACK_STEP * count


def draw_channel(tracks, spans, links, ports):
    summing = [x for net in ("sump", "sumn") for x, y, layer in drops[net]]
    summit = max(tracks["sump"], tracks["sumn"])
    edge = -2.0

    for net, y in tracks.items():
        if net.startswith("space"):
            continue
        if net.startswith("vssa:"):
            box(METAL3, edge - 0.145, y - TRACK / 2, max(summing) + 1.0, y + TRACK / 2)
            continue
        low, high = spans[net]
        box(METAL3, low - 0.145, y - TRACK / 2, high + 0.145, y + TRACK / 2)
        for x, end, layer in drops[net]:
            wire, via = (METAL2, VIA2) if layer == "m2" else (METAL4, VIA3)
            bottom, top = y - 0.145, y + 0.145
            if net in ("sump", "sumn") and layer == "m2":
                top = summit + 0.145
            box(wire, x - WIRE / 2, min(end, bottom), x + WIRE / 2, max(end, top))
            square(via, x, y, 0.19)
        if net in ports or (net.endswith("^") and net[:-1] in ports and net[:-1] not in tracks):
            box(M3PIN, low - 0.145, y - TRACK / 2, low + 0.5, y + TRACK / 2)
            cell.add(gdstk.Label(net.rstrip("^"), (low + 0.2, y), layer=M3TEXT[0], texttype=M3TEXT[1]))

    # guard tracks onto vssa, and the links between the two rows' tracks
    box(METAL2, edge - WIRE / 2, tracks["vssa"] - 0.145, edge + WIRE / 2, tracks["vssa:2"] + 0.145)
    for net in ("vssa", "vssa:1", "vssa:2"):
        square(VIA2, edge, tracks[net], 0.19)
    for net, x in links.items():
        box(METAL4, x - WIRE / 2, tracks[net] - 0.145, x + WIRE / 2, tracks[net + "^"] + 0.145)
        square(VIA3, x, tracks[net], 0.19)
        square(VIA3, x, tracks[net + "^"], 0.19)

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def upper(group):
    name = group["name"]
    return name.startswith(("xcmph_", "xcmpl_", "xdec_")) or (
        name.startswith("xcap_") and not name.startswith("xcap_xnt"))


def build(devices, ports, base):
    global cell, drops, latch_points
    cell, drops, latch_points = gdstk.Cell("stage1"), defaultdict(list), defaultdict(list)
    transistors = [d for d in devices if d["model"].startswith("sg13_lv")]
    resistors = [d for d in devices if d["model"] == "rppd"]
    capacitors = [d for d in devices if d["model"] == "cap_cmim"]
    groups = build_groups(transistors)

    # Lower row, the OTA and the summing switches. A first pass finds the
    # centre of the input pair, the second leaves room for the summing drop.
    lower = [g for g in groups if not upper(g)]
    place_row(lower, resistors)
    pair = [x for net in ("sump", "sumn") for x, _, _ in drops[net]]
    centre = (min(pair) + max(pair)) / 2
    cell, drops = gdstk.Cell("stage1"), defaultdict(list)
    place_row(lower, resistors, clear=centre + DROP_REACH + DROP_CLEAR)
    half = array_width() / 2
    shift = max(0.0, half + 6.0 - centre)
    for polygon in cell.polygons:
        polygon.translate(shift, 0)
    for net in drops:
        drops[net] = [(x + shift, y, layer) for x, y, layer in drops[net]]

    # upper row: the other switches, then the decision and the comparators,
    # each block in wells of its own, drawn apart and mirrored
    lower_cell, lower_drops = cell, drops
    cell, drops = gdstk.Cell("upper"), defaultdict(list)
    switches = [g for g in groups if upper(g) and g["name"].startswith("xcap_")]
    middle = place_row(switches, []) / 2

    # The decision starts clear of sumn's drop, as the switches start clear of
    # sump's. Drawn straight after the switches it sat under that drop, and hi,
    # hib and g coupled onto sumn alone.
    x = max(2 * middle, middle + DROP_REACH + DROP_CLEAR)
    for prefix in ("xdec_", "xcmph_", "xcmpl_"):
        x = place_row([g for g in groups if g["name"].startswith(prefix)], [], x)
        if prefix != "xdec_":
            draw_latch_bars(prefix)
    upper_cell, upper_drops = cell, drops

    # The bottom-plate switches sit between the two summing drops, so that
    # their tracks never pass under them.
    for polygon in upper_cell.polygons:
        polygon.translate(centre + shift - middle, 0)
    for net in upper_drops:
        upper_drops[net] = [(x + centre + shift - middle, y, layer) for x, y, layer in upper_drops[net]]
    cell, drops = lower_cell, lower_drops

    depth = -upper_cell.bounding_box()[0][1]
    for polygon in upper_cell.polygons:
        polygon.mirror((0, 0), (1, 0))
        polygon.translate(0, base)
        cell.add(polygon)
    for net, points in upper_drops.items():
        drops[net + "^"] = [(x, base - y, layer) for x, y, layer in points]

    # capacitor terminals go to the upper track of a net that has one
    place_capacitors(capacitors, centre + shift - half, base + depth + 6.0)
    for net in list(drops):
        if net + "^" in drops:
            drops[net + "^"] += [point for point in drops[net] if point[2] == "m4"]
            drops[net] = [point for point in drops[net] if point[2] == "m2"]
            if not drops[net]:
                del drops[net]

    tracks, spans, links, top = channel_tracks()
    draw_channel(tracks, spans, links, ports)
    return top + CHANNEL_Y, len(set(tracks.values()))


def main():
    circuits = read_subcircuits(["stage1", "ota1", "capnet1", "comparator", "decision"])
    ports = circuits["stage1"]["ports"]
    devices = []
    flatten(circuits, "stage1", "", {port: port for port in ports}, devices)

    # Spans do not depend on the channel height, so a first pass sizes it.
    base, _ = build(devices, ports, 1000.0)
    needed, count = build(devices, ports, base)
    assert abs(needed - base) < 1e-6, "channel height changed between passes"

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(OUT)
    print(f"{len(devices)} devices, {count} tracks, {OUT}")


if __name__ == "__main__":
    main()
