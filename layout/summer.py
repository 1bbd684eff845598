#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# summer.py  --  layout of the CML summer and tap-1 generator
# ----------------------------------------------------------------------------
"""Draws spice/summer.spice with the kit's device PCells into build/layout/summer.gds.

Devices sit in rows. Strips and gates rise on Metal2 to Metal3 tracks in the channel
above their row, and nets that span rows run on Metal4 columns. The interdigitated
pairs join their strips with Metal2 straps, which meet the Metal4 columns directly.
The outputs take columns mirrored about x = 0 and one track level per channel, OUTP
left of the axis and OUTN right of it.
"""
import argparse
import math
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.check_kit import PCELL_LIBRARY, KitError, kit_part  # noqa: E402


def load_kit():
    """Register the kit's PCell library (SG13_dev) with the standalone klayout module."""
    try:
        cells = kit_part(os.environ.get("PDK_ROOT"), PCELL_LIBRARY).parent
    except KitError as error:
        raise SystemExit(f"summer.py: {error}") from None
    # The PCells import pya, which klayout.db stands in for outside the GUI.
    sys.modules.setdefault("pya", db)
    sys.path[:0] = [str(cells), str(cells / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m3pin": (30, 2), "m3text": (30, 25), "m4pin": (50, 2), "m4text": (50, 25),
}

CONT = 0.16          # contact size
CONT_PITCH = 0.36
BAR_LOW = 0.36       # gate bar edge from the active edge
BAR_HIGH = 0.66
TRACK_W = 0.30       # Metal3 track and Metal4 column widths
POWER_W = 0.80
TRACK_PITCH = 0.62
COLUMN_PITCH = 0.72
OUTPUT_OFFSET = 2.0  # output columns at x = -2 and +2
STRIP_GAP = 0.62     # strip of one device to the gate via or strip of the next
TAP_H = 0.36         # substrate and well tie strips
EDGE = 3.2           # tie Metal1 beyond the rows, under the supply columns


def um(value):
    """Micrometres to database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.vias = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(name, db.Trans(um(x), um(y))))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"summer.py: the kit has no PCell {name}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A kit via stack, turned so that a single cut is 0.21 um wide in x."""
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            self.vias[key] = self.layout.create_cell(
                "via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                          "vn_columns": rows, "vn_rows": columns})
        self.top.insert(db.CellInstArray(self.vias[key].cell_index(), db.Trans(1, False, um(x), um(y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Pin:
    """A point that must reach its net: 'track' pins rise on Metal2 to the row's channel,
    'column' pins are met by the net's Metal4 column anywhere in [x0, x1]."""

    def __init__(self, net, kind, x0, y, x1=None, stack=("Metal1", "Metal4")):
        self.net, self.kind, self.x0, self.y = net, kind, x0, y
        self.x1 = x0 if x1 is None else x1
        self.stack = stack


class Array:
    """One multi-finger PCell. strips[i] is the net of source/drain strip i, gates[i] the
    net of finger i (between strips i and i+1). The first gate net is contacted above the
    active area and a second one below it. A 'dummy' finger at an end has its gate on the
    outer strip, so that source, drain and gate are one net and LVS drops it."""

    def __init__(self, kind, finger_w, length, strips, gates, straps=None):
        if len(strips) != len(gates) + 1:
            raise ValueError("an array needs one strip more than fingers")
        self.kind, self.finger_w, self.length = kind, finger_w, length
        self.strips, self.gates = strips, gates
        self.straps = straps
        nets = [net for net in gates if net != "dummy"]
        self.top_net = nets[0]
        self.bottom_net = next((net for net in nets if net != self.top_net), None)
        self.pitch = length + 0.38
        self.width = (len(gates) + 1) * self.pitch - 0.38 + 0.14

    @property
    def span(self):
        """Left and right reach of the array with its gate via, from its origin."""
        return 0.0, self.width + STRIP_GAP

    def draw(self, drawing, x, y):
        fingers = len(self.gates)
        cell = drawing.pcell(self.kind, {"w": f"{self.finger_w * fingers:.4f}u",
                                         "l": f"{self.length:.4f}u", "ng": fingers}, x, y)
        strip_x, gate_x = self.geometry(drawing, cell, x)
        top = y + self.finger_w
        pins = []

        # source and drain strips: Metal2 straps across the fingers, or one riser a strip
        if self.straps:
            levels = {net: y + self.finger_w * (k + 1) / (len(self.straps) + 1)
                      for k, net in enumerate(self.straps)}
            for sx, net in zip(strip_x, self.strips):
                drawing.via("Metal1", "Metal2", sx, levels[net])
            pins += [Pin(net, "strap", strip_x[0] - 0.145, level, strip_x[-1] + 0.145)
                     for net, level in levels.items()]
        else:
            via_y = top - 0.16 if self.finger_w >= 0.5 else y + self.finger_w / 2
            for sx, net in zip(strip_x, self.strips):
                if self.finger_w < 0.6:
                    drawing.box("m1", sx - 0.08, y - 0.3, sx + 0.08, top)
                drawing.via("Metal1", "Metal2", sx, via_y)
                pins.append(Pin(net, "track", sx, via_y))

        # gate bars
        for net, above in ((self.top_net, True), (self.bottom_net, False)):
            if net is None:
                continue
            xs = [gx for gx, g in zip(gate_x, self.gates) if g == net]
            sign = 1 if above else -1
            edge = top if above else y
            near, far = edge + sign * 0.10, edge + sign * BAR_LOW
            for gx in xs:
                drawing.box("poly", gx - self.length / 2, near, gx + self.length / 2, far)
            bar0, bar1 = edge + sign * BAR_LOW, edge + sign * BAR_HIGH
            x0 = min(xs[0] - self.length / 2, xs[0] - 0.15)
            x1 = max(xs[-1] + self.length / 2, xs[-1] + 0.15)
            drawing.box("poly", x0, bar0, x1, bar1)
            middle = (bar0 + bar1) / 2
            for gx in xs:
                drawing.box("cont", gx - CONT / 2, middle - CONT / 2, gx + CONT / 2, middle + CONT / 2)
            if above:
                via_x = strip_x[-1] + STRIP_GAP
                drawing.box("m1", xs[0] - 0.13, middle - 0.10, via_x + 0.145, middle + 0.10)
                drawing.via("Metal1", "Metal2", via_x, middle)
                pins.append(Pin(net, "track", via_x, middle))
            else:
                drawing.box("m1", xs[0] - 0.13, middle - 0.10, xs[-1] + 0.13, middle + 0.10)
                pins.append(Pin(net, "column", xs[0] + 0.2, middle, xs[-1] - 0.2))

        # dummy fingers, gate tied to the outer strip, so source, drain and gate are one net
        for i, (gx, net) in enumerate(zip(gate_x, self.gates)):
            if net != "dummy":
                continue
            sx = strip_x[0] if i == 0 else strip_x[-1]
            pad0 = y - 0.62
            drawing.box("poly", gx - self.length / 2, y - 0.10, gx + self.length / 2, pad0 + 0.30)
            drawing.box("poly", gx - 0.15, pad0, gx + 0.15, pad0 + 0.30)
            drawing.box("cont", gx - CONT / 2, pad0 + 0.07, gx + CONT / 2, pad0 + 0.23)
            drawing.box("m1", min(gx, sx) - 0.13, pad0 + 0.05, max(gx, sx) + 0.13, pad0 + 0.25)
            drawing.box("m1", sx - 0.08, pad0 + 0.05, sx + 0.08, y + 0.1)
        return pins

    def geometry(self, drawing, cell, x):
        m1 = drawing.layout.layer(*LAYERS["m1"])
        poly = drawing.layout.layer(*LAYERS["poly"])
        strips = sorted({(box.left + box.right) / 2000 + x
                         for box in (shape.bbox() for shape in cell.shapes(m1).each())})
        gates = sorted({(box.left + box.right) / 2000 + x
                        for box in (shape.bbox() for shape in cell.shapes(poly).each())})
        if len(strips) != len(self.strips) or len(gates) != len(self.gates):
            raise SystemExit(f"summer.py: the {self.kind} PCell drew {len(strips)} strips and "
                             f"{len(gates)} gates, {len(self.strips)} and {len(self.gates)} expected")
        return strips, gates


def device(kind, drain, gate, source, width, length=0.13, fingers=1):
    """A plain device: strips alternate source and drain, every finger on one gate."""
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return Array(kind, width / fingers, length, strips, [gate] * fingers)


def pair(finger_w, length, drains, gates, source, units):
    """Two devices interdigitated A B B A ... on a shared source, a dummy at each end."""
    strips, fingers = [source], []
    for unit in range(units):
        which = (0, 1, 1, 0)[unit % 4]
        strips += [drains[which], source]
        fingers += [gates[which]] * 2
    return Array("nmos", finger_w, length, [source] + strips + [source], ["dummy"] + fingers + ["dummy"],
                 straps=[drains[0], source, drains[1]])


class Resistor:
    """An rppd bar standing upright; its ends rise to the channel on Metal2."""

    def __init__(self, top_net, bottom_net, width, length):
        self.top_net, self.bottom_net, self.w, self.l = top_net, bottom_net, width, length

    @property
    def span(self):
        return -0.2, self.w + 1.2

    def draw(self, drawing, x, y):
        drawing.pcell("rppd", {"w": f"{self.w}u", "l": f"{self.l}u", "b": 0}, x, y + 0.61)
        low, high = y + 0.61 - 0.28, y + 0.61 + self.l + 0.28
        drawing.via("Metal1", "Metal2", x + 0.25, low)
        drawing.via("Metal1", "Metal2", x + self.w - 0.25, high)
        return [Pin(self.bottom_net, "track", x + 0.25, low),
                Pin(self.top_net, "track", x + self.w - 0.25, high)]

    @property
    def height(self):
        return self.l + 1.22


# ----------------------------------------------------------------------------
# Rows, channels and columns
# ----------------------------------------------------------------------------

class Row:
    def __init__(self, name, items, well="p"):
        self.name, self.items, self.well = name, items, well


def place_row(drawing, row, y, left, right):
    """Draw a row of (x, item) from y up; return its pins and the top of its devices."""
    pins, top = [], y
    tap0 = y
    body = y + 1.2 if row.well in ("p", "n") else y
    for x, item in row.items:
        pins += item.draw(drawing, x, body)
        height = getattr(item, "height", None) or item.finger_w + BAR_HIGH + 0.1
        top = max(top, body + height)

    # straps of one net at one height join across the row and meet the net's column
    straps = {}
    for pin in [pin for pin in pins if pin.kind == "strap"]:
        key = (pin.net, pin.y)
        x0, x1 = straps.get(key, (pin.x0, pin.x1))
        straps[key] = (min(x0, pin.x0), max(x1, pin.x1))
    pins = [pin for pin in pins if pin.kind != "strap"]
    for (net, level), (x0, x1) in straps.items():
        drawing.box("m2", x0, level - 0.15, x1, level + 0.15)
        pins.append(Pin(net, "column", x0 + 0.3, level, x1 - 0.3, stack=("Metal2", "Metal4")))
    if row.well == "p":
        drawing.box("activ", left, tap0, right, tap0 + TAP_H)
        drawing.box("psd", left - 0.1, tap0 - 0.1, right + 0.1, tap0 + TAP_H + 0.1)
        tie(drawing, left, right, tap0 + TAP_H / 2)
        pins += [Pin("VSS", "column", left - EDGE, tap0 + TAP_H / 2, right + EDGE)]
    elif row.well == "n":
        drawing.box("activ", left, tap0, right, tap0 + TAP_H)
        drawing.box("nwell", left - 0.4, tap0 - 0.4, right + 0.4, top + 0.1)
        tie(drawing, left, right, tap0 + TAP_H / 2)
        pins += [Pin("VDD", "column", left - EDGE, tap0 + TAP_H / 2, right + EDGE)]
    return pins, top


def tie(drawing, left, right, y):
    """Contacts along a tie strip; its Metal1 runs out under the supply columns."""
    count = int((right - left - 0.2) / CONT_PITCH)
    start = left + (right - left - (count - 1) * CONT_PITCH) / 2
    for i in range(count):
        cx = start + i * CONT_PITCH
        drawing.box("cont", cx - CONT / 2, y - CONT / 2, cx + CONT / 2, y + CONT / 2)
    drawing.box("m1", left - EDGE, y - 0.13, right + EDGE, y + 0.13)


class Net:
    def __init__(self, name):
        self.name = name
        self.pins = []
        self.columns = []
        self.track_ys = []
        self.width = TRACK_W


def route(drawing, plan, layout_rows, power, pairs, left, right):
    """Channels above each row and Metal4 columns between them."""
    nets = {}
    for row_index, (pins, top) in enumerate(layout_rows):
        for pin in pins:
            nets.setdefault(pin.net, Net(pin.net)).pins.append((row_index, pin))

    # columns: supplies at both edges, the outputs mirrored about x = 0, the rest near their pins
    taken = []
    for name in power:
        nets[name].columns = [left - 1.2 - 1.4 * power.index(name), right + 1.2 + 1.4 * power.index(name)]
        nets[name].width = POWER_W
    for i, (a, b) in enumerate(pairs):
        offset = OUTPUT_OFFSET + i * COLUMN_PITCH
        for name, x in ((a, -offset), (b, offset)):
            nets[name].columns = [x]
            taken.append((x, column_span(nets[name], layout_rows), 2 * COLUMN_PITCH))

    def freedom(name):
        fixed = [pin for _, pin in nets[name].pins if pin.kind == "column"]
        return (min(pin.x1 - pin.x0 for pin in fixed) if fixed else math.inf, name)

    for name in sorted(nets, key=freedom):
        net = nets[name]
        if net.columns:
            continue
        row_set = {r for r, _ in net.pins}
        fixed = [pin for _, pin in net.pins if pin.kind == "column"]
        if len(row_set) < 2 and not fixed:
            continue
        ys = column_span(net, layout_rows)
        if fixed:
            lo = max(pin.x0 for pin in fixed)
            hi = min(pin.x1 for pin in fixed)
            if lo > hi:
                raise SystemExit(f"summer.py: the column pins of {name} do not overlap")
            wanted = (lo + hi) / 2
            candidates = sorted(frange(lo, hi, 0.05), key=lambda v: abs(v - wanted))
        else:
            xs = sorted(pin.x0 for _, pin in net.pins)
            wanted = xs[len(xs) // 2]
            candidates = sorted(frange(left, right, 0.05), key=lambda v: abs(v - wanted))
        for x in candidates:
            if all(abs(x - ox) >= spacing or ys[1] < oy[0] - 1 or ys[0] > oy[1] + 1
                   for ox, oy, spacing in taken):
                net.columns = [x]
                taken.append((x, ys, COLUMN_PITCH))
                break
        else:
            raise SystemExit(f"summer.py: no free column for {name}")

    # tracks
    for row_index, (pins, top) in enumerate(layout_rows):
        here = sorted({pin.net for pin in pins if pin.kind == "track"},
                      key=lambda n: track_order(n, power, pairs))
        y = top + 0.5
        level = None
        for name in here:
            net = nets[name]
            width = net.width
            partner = partner_of(name, pairs)
            shared = partner in here and level is not None and level[0] == partner
            if shared:
                y = level[1]
            else:
                y += width / 2
            xs = [pin.x0 for r, pin in net.pins if r == row_index and pin.kind == "track"]
            xs += net.columns
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if shared and not (x1 < level[2] - 0.3 or x0 > level[3] + 0.3):
                raise SystemExit(f"summer.py: {name} and {partner} overlap in row {plan[row_index].name}")
            drawing.box("m3", x0, y - width / 2, x1, y + width / 2)
            for pin in [pin for r, pin in net.pins if r == row_index and pin.kind == "track"]:
                drawing.box("m2", pin.x0 - 0.1, pin.y, pin.x0 + 0.1, y)
                drawing.via("Metal2", "Metal3", pin.x0, y)
            for cx in net.columns:
                drawing.via("Metal3", "Metal4", cx, y, rows=2 if width > TRACK_W else 1)
            net.track_ys.append(y)
            # the two outputs share one level, one each side of the axis, mirror images
            level = (name, y, x0, x1) if partner in here and not shared else None
            if not level:
                y += width / 2 + TRACK_PITCH - TRACK_W
        layout_rows[row_index] = (pins, top, y)

    # columns and the pins they meet directly
    for net in nets.values():
        for cx in net.columns:
            ys = list(net.track_ys)
            for _, pin in net.pins:
                if pin.kind == "column" and pin.x0 <= cx <= pin.x1:
                    drawing.via(*pin.stack, cx, pin.y, rows=2 if net.width > TRACK_W else 1)
                    patches = {"Metal1": ("m2", "m3"), "Metal2": ("m3",)}.get(pin.stack[0], ())
                    for layer in patches:
                        drawing.box(layer, cx - 0.145, pin.y - 0.30, cx + 0.145, pin.y + 0.30)
                    ys.append(pin.y)
            if ys:
                drawing.box("m4", cx - net.width / 2, min(ys) - 0.3, cx + net.width / 2, max(ys) + 0.3)
    return nets


def column_span(net, layout_rows):
    ys = []
    for r, pin in net.pins:
        ys += [pin.y, layout_rows[r][1] + 6]
    return min(ys), max(ys)


def partner_of(name, pairs):
    for a, b in pairs:
        if name == a:
            return b
        if name == b:
            return a
    return None


def track_order(name, power, pairs):
    """Outputs on the lowest tracks, so their risers are the shortest, supplies on the highest."""
    if name in power:
        return (2, power.index(name), name)
    for i, (a, b) in enumerate(pairs):
        if name in (a, b):
            return (0, i, name)
    return (1, 0, name)


def frange(lo, hi, step):
    count = int(round((hi - lo) / step))
    return [lo + i * step for i in range(count + 1)] if count >= 0 else []


# ----------------------------------------------------------------------------
# The summer
# ----------------------------------------------------------------------------
BITS = [  # bit, units, sign switch W, dump half W, code logic PMOS W
    (5, 32, 14.4, 9.6, 2.4), (4, 16, 7.2, 4.8, 1.2), (3, 8, 3.6, 2.4, 0.6),
    (2, 4, 1.8, 1.2, 0.6), (1, 2, 1.0, 0.6, 0.6), (0, 1, 1.0, 0.3, 0.6),
]
UNIT_W = 4.0         # DAC current unit, L = 1u, drawn two units a finger
GAP = 0.8            # between devices in a row


def switch(drain, gate, source, width):
    fingers = max(1, math.ceil(width / 4.8 - 1e-6))
    return device("nmos", drain, gate, source, width, 0.13, fingers)


def rows():
    # Each finger carries two units, so the extracted netlist stays small; the odd unit of
    # the mirror and bit 0 are single fingers of one unit.
    dac_a = [device("nmos", "B5", "IB_TAP", "VSS", 16 * UNIT_W, 1.0, 8),
             device("nmos", "IB_TAP", "IB_TAP", "VSS", 8 * UNIT_W, 1.0, 4),
             device("nmos", "IB_TAP", "IB_TAP", "VSS", UNIT_W, 1.0, 1),
             device("nmos", "B5", "IB_TAP", "VSS", 16 * UNIT_W, 1.0, 8)]
    dac_b = [device("nmos", f"B{bit}", "IB_TAP", "VSS", units * UNIT_W, 1.0, max(1, units // 2))
             for bit, units, *_ in BITS[1:]]
    # sign switches outside, dump halves in the middle, so the output tracks stay short
    switches = [([], [], []), ([], [], [])]
    for bit, _, ws, wd, _ in BITS:
        left, middle, right = switches[bit < 4]
        left.append(switch("TP", f"P{bit}", f"B{bit}", ws))
        middle[len(middle) // 2:len(middle) // 2] = [switch("OUTP", f"ND{bit}", f"B{bit}", wd),
                                                      switch("OUTN", f"ND{bit}", f"B{bit}", wd)]
        right.insert(0, switch("TN", f"N{bit}", f"B{bit}", ws))
    switches = [sum(group, []) for group in switches]
    logic_n, logic_p = [[], []], [[], []]
    for bit, _, _, _, wl in BITS:
        half = bit < 3
        logic_n[half] += [device("nmos", f"NB{bit}", f"TAP1_{bit}", "VSS", 0.3),
                          device("nmos", f"P{bit}", f"NB{bit}", "VSS", 0.3),
                          device("nmos", f"P{bit}", "TAP1S", "VSS", 0.3),
                          device("nmos", f"N{bit}", f"NB{bit}", "VSS", 0.3),
                          device("nmos", f"N{bit}", "SB", "VSS", 0.3),
                          device("nmos", f"ND{bit}", f"TAP1_{bit}", "VSS", 0.3)]
        logic_p[half] += [device("pmos", f"NB{bit}", f"TAP1_{bit}", "VDD", 0.6),
                          device("pmos", f"PM{bit}", f"NB{bit}", "VDD", wl),
                          device("pmos", f"P{bit}", "TAP1S", f"PM{bit}", wl),
                          device("pmos", f"NM{bit}", f"NB{bit}", "VDD", wl),
                          device("pmos", f"N{bit}", "SB", f"NM{bit}", wl),
                          device("pmos", f"ND{bit}", f"TAP1_{bit}", "VDG", wl)]
    logic_n[1].append(device("nmos", "SB", "TAP1S", "VSS", 0.3))
    logic_p[1].append(device("pmos", "SB", "TAP1S", "VDD", 0.6))

    selectors = [device("nmos", "TPE", "CKID", "TP", 14, 0.13, 2), device("nmos", "TPO", "CKIDB", "TP", 14, 0.13, 2),
                 device("nmos", "TNO", "CKIDB", "TN", 14, 0.13, 2), device("nmos", "TNE", "CKID", "TN", 14, 0.13, 2)]
    taps = [pair(3.0, 0.13, ("OUTP", "OUTN"), ("DEP", "DEN"), "TPE", 4),
            pair(3.0, 0.13, ("OUTP", "OUTN"), ("DOP", "DON"), "TPO", 4),
            pair(3.0, 0.13, ("OUTP", "OUTN"), ("DON", "DOP"), "TNO", 4),
            pair(3.0, 0.13, ("OUTP", "OUTN"), ("DEN", "DEP"), "TNE", 4)]
    inputs = [pair(7.5, 0.13, ("OUTN", "OUTP"), ("INP", "INN"), "TAIL", 8)]
    tail = [device("nmos", "IB_SUM", "IB_SUM", "VSS", 12, 0.5, 1),
            device("nmos", "TAIL", "IB_SUM", "VSS", 240, 0.5, 20)]
    loads = [Resistor("VDD", "VDG", 1.0, 9.0), Resistor("VDG", "RG1", 1.0, 9.5),
             Resistor("RG1", "RG2", 1.0, 9.5), Resistor("VDD", "OUTP", 6.0, 4.7),
             Resistor("VDD", "OUTN", 6.0, 4.7), Resistor("RG2", "RG3", 1.0, 9.5),
             Resistor("RG3", "VSS", 1.0, 9.5)]
    return [Row("logic_p_a", logic_p[0], "n"), Row("logic_p_b", logic_p[1], "n"),
            Row("logic_n_a", logic_n[0]), Row("logic_n_b", logic_n[1]),
            Row("dac_b", dac_b), Row("dac_a", dac_a),
            Row("switch_hi", switches[0]), Row("switch_lo", switches[1]),
            Row("selectors", selectors), Row("taps", taps), Row("tail", tail), Row("inputs", inputs),
            Row("loads", loads, "r")]


def pack(items):
    """x of each item, left to right, the row centred on x = 0."""
    xs, x = [], 0.0
    for item in items:
        lo, hi = item.span
        xs.append(x - lo)
        x += hi - lo + GAP
    width = x - GAP
    return [(xi - width / 2, item) for xi, item in zip(xs, items)], -width / 2, width / 2


def draw(path):
    load_kit()
    drawing = Drawing("summer")
    plan = rows()
    packed = [pack(row.items) for row in plan]
    left = min(lo for _, lo, _ in packed) - 0.5
    right = max(hi for _, _, hi in packed) + 0.5

    placed, y = [], 0.0
    for row, (items, _, _) in zip(plan, packed):
        row.items = items
        pins, top = place_row(drawing, row, y, left, right)
        placed.append((pins, top))
        y = top + 0.5 + channel_height(pins) + 0.6
    placed[0][0].extend(decoupling(drawing, left - 1.1, 2.0))
    taps = [row.name for row in plan].index("taps")
    straps = [pin.y for pin in placed[taps][0] if pin.net == "TPE" and pin.kind == "column"]
    placed[taps][0].extend(kick_caps(drawing, straps[0]))
    nets = route(drawing, plan, placed, ["VSS", "VDD"], [("OUTP", "OUTN")], left, right)
    label(drawing, nets)
    drawing.write(path)
    return drawing


def decoupling(drawing, x, y, size=24.0):
    """VDG's MIM capacitor over the bottom rows: the Metal5 plate meets the left VSS column,
    the top plate runs out on TopMetal1 to a Metal5 island over VDG's column."""
    drawing.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    # VDG's column stays clear of the output columns and the tap pairs' gate columns
    island = max(x + size + 0.6 + 0.8, 4.6)
    middle = y + size / 2
    drawing.box("m5", island, middle - 0.6, island + 1.6, middle + 0.6)
    drawing.box("tv1", island + 0.59, middle - 0.21, island + 1.01, middle + 0.21)
    drawing.box("tm1", x + size - 1.0, middle - 1.0, island + 1.6, middle + 1.0)
    pins = [Pin("VDG", "column", island + 0.8, middle, stack=("Metal4", "Metal5"))]
    for k in range(6):
        pins.append(Pin("VSS", "column", x - 0.6, y + 2.0 + 4.0 * k, x + 0.2, stack=("Metal4", "Metal5")))
    return pins


KICKS = [  # clock, (source node, MIM x), clock column x, plate edge that the node column meets
    ("CKIDB", [("TPE", -15.7), ("TNE", 11.8)], -0.5, "top"),
    ("CKID", [("TPO", -9.2), ("TNO", 4.9)], 0.5, "bottom"),
]
KICK_SIZE = 3.95


def kick_caps(drawing, y):
    """Tap-1's kick capacitors, one row a clock, over the selectors' channel and the tap
    pairs. Each node's column meets its Metal5 plate beside the MIM, within 0.4 um of the end
    of the column that the node has anyway, so the column runs little further beside the pair
    gates' columns, whose coupling would push each decision into the node. One TopMetal1 strip
    joins a clock's two top plates to a Metal5 island over the clock's column between the
    outputs."""
    pins = []
    for clock, nodes, island, edge in KICKS:
        level = y - 0.4 if edge == "top" else y + 0.4
        y0 = level - 0.3 - KICK_SIZE if edge == "top" else level + 0.3
        middle = y0 + KICK_SIZE / 2
        for node, x in nodes:
            drawing.pcell("cmim", {"w": f"{KICK_SIZE}u", "l": f"{KICK_SIZE}u"}, x, y0)
            pins.append(Pin(node, "column", x - 0.3, level, x + KICK_SIZE + 0.3, stack=("Metal4", "Metal5")))
        drawing.box("m5", island - 0.8, middle - 0.6, island + 0.8, middle + 0.6)
        drawing.box("tv1", island - 0.21, middle - 0.21, island + 0.21, middle + 0.21)
        x0 = min(x for _, x in nodes) + 0.54
        x1 = max(x for _, x in nodes) + KICK_SIZE - 0.54
        drawing.box("tm1", x0, middle - 1.0, x1, middle + 1.0)
        pins.append(Pin(clock, "column", island, middle, stack=("Metal4", "Metal5")))
    return pins


def channel_height(pins):
    # One level a net, the output pair included, where route() puts the pair on one shared
    # level. The channel keeps that level spare, and the rows stay where the extraction saw them.
    height = 0.0
    for name in {pin.net for pin in pins if pin.kind == "track"}:
        height += (POWER_W if name in ("VSS", "VDD") else TRACK_W) + TRACK_PITCH - TRACK_W
    return height


PORTS = ["INP", "INN", "DEP", "DEN", "DOP", "DON", "CKID", "CKIDB", "TAP1S", "TAP1_5", "TAP1_4",
         "TAP1_3", "TAP1_2", "TAP1_1", "TAP1_0", "IB_SUM", "IB_TAP", "OUTP", "OUTN", "VDD", "VSS"]


def label(drawing, nets):
    for name in PORTS:
        net = nets.get(name)
        if net is None:
            raise SystemExit(f"summer.py: port {name} is not drawn")
        if net.track_ys:
            y = net.track_ys[-1]
            x = min(pin.x0 for _, pin in net.pins if pin.kind == "track") if not net.columns else net.columns[0]
            drawing.box("m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            drawing.text("m3text", name, x, y)
        else:
            x = net.columns[0]
            y = net.pins[0][1].y
            drawing.box("m4pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            drawing.text("m4text", name, x, y)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "summer.gds"))
    args = parser.parse_args(argv)
    draw(pathlib.Path(args.out))
    print(f"summer.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
