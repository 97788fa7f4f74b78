"""Shared drawing functions of the leaf cells: layers, boxes, contacts, fingers, taps, rings, vias and straight wires.

Coordinates are integer nanometres on the 5 nm grid. Each cell's placement is in its own file beside this one.
"""
import os

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

OUT = "build/gds"


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, self.cell.name + ".gds")
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)
        return path


def snap(value):
    return 5 * (value // 5)


def cuts(sheet, layer, x1, y1, x2, y2, size, space):
    """Fill a box with square cuts, centred, as many as fit."""
    def places(low, high):
        count = max(1, (high - low + space) // (size + space))
        start = low + snap((high - low - count * size - (count - 1) * space) // 2)
        return [start + i * (size + space) for i in range(count)]
    for x in places(x1, x2):
        for y in places(y1, y2):
            sheet.box(layer, x, y, x + size, y + size)


# contact stacks

def strip(sheet, x, y1, y2, metal=True):
    """Licon column on diffusion or tap at centre x, with li1, and mcon and met1 when asked."""
    cuts(sheet, "licon", x - 85, y1 + 100, x + 85, y2 - 100, 170, 170)
    sheet.box("li1", x - 85, y1 + 20, x + 85, y2 - 20)
    if metal:
        cuts(sheet, "mcon", x - 85, y1 + 80, x + 85, y2 - 80, 170, 190)
        sheet.box("met1", x - 115, y1 + 20, x + 115, y2 - 20)


def head(sheet, x, y, metal=True):
    """Poly contact at (x, y), li1 tall, met1 square when asked."""
    sheet.box("poly", x - 135, y - 165, x + 135, y + 165)
    sheet.box("licon", x - 85, y - 85, x + 85, y + 85)
    sheet.box("npc", x - 185, y - 185, x + 185, y + 185)
    sheet.box("li1", x - 85, y - 165, x + 85, y + 165)
    if metal:
        sheet.box("mcon", x - 85, y - 85, x + 85, y + 85)
        sheet.box("met1", x - 145, y - 145, x + 145, y + 145)


def mcon(sheet, x, y):
    sheet.box("mcon", x - 85, y - 85, x + 85, y + 85)
    sheet.box("li1", x - 85, y - 85, x + 85, y + 85)
    sheet.box("met1", x - 115, y - 145, x + 115, y + 145)


def via1(sheet, x, y):
    sheet.box("via", x - 75, y - 75, x + 75, y + 75)
    sheet.box("met1", x - 160, y - 160, x + 160, y + 160)
    sheet.box("met2", x - 160, y - 160, x + 160, y + 160)


def via2(sheet, x, y):
    sheet.box("via2", x - 100, y - 100, x + 100, y + 100)
    sheet.box("met2", x - 185, y - 185, x + 185, y + 185)
    sheet.box("met3", x - 165, y - 165, x + 165, y + 165)


def wire(sheet, layer, x1, y1, x2, y2, width):
    """Straight wire between two points on one axis."""
    half = width // 2
    if x1 == x2:
        sheet.box(layer, x1 - half, y1, x1 + half, y2)
    else:
        sheet.box(layer, x1, y1 - half, x2, y1 + half)


# devices

def fingers(sheet, x, y, width, length, count, sd=290, metal=True):
    """Diffusion with count + 1 strips and count gates between them.

    Returns the strip centres and the gate centres. The gates' poly is drawn by
    the caller, because each cell reaches its gates differently.
    """
    pitch = sd + length
    strips = [x + i * pitch + sd // 2 for i in range(count + 1)]
    gates = [x + sd + i * pitch + length // 2 for i in range(count)]
    sheet.box("diff", x, y, x + count * pitch + sd, y + width)
    for centre in strips:
        strip(sheet, centre, y, y + width, metal)
    return strips, gates


def unit_row(sheet, count, pitch, width, length, left=0):
    """Single-finger devices on diffusions of their own, from x = left at the given pitch.

    Returns the source, gate and drain centres of each unit, left to right.
    """
    units = []
    for k in range(count):
        (source, drain), (centre,) = fingers(sheet, left + k * pitch, 0, width, length, 1)
        units.append((source, centre, drain))
    return units


def finger_row(sheet, x, y, width, length, islands, sd=290):
    """Diffusion islands side by side, each given as strip and gate nets in turn.

    ["s_p", "g_p", "tail_p", "g_p", "s_p"] is two fingers with a shared drain.
    The strips stop at li1 and are reached through lines(). Returns (x, net)
    for every strip and every gate.
    """
    strips, gates = [], []
    for island in islands:
        xs, gs = fingers(sheet, x, y, width, length, len(island) // 2, sd, metal=False)
        strips += list(zip(xs, island[0::2]))
        gates += list(zip(gs, island[1::2]))
        x = xs[-1] + sd // 2 + 270
    return strips, gates


def gate_bars(sheet, gates, length, low, high, bars, strap=True):
    """Take each gate to the contacted bar of its net, above or below the row.

    bars maps a net to its bar's centre. A bar is a row of poly heads under a
    li1 line, strapped by met1 along its length or, without strap, met1 at its
    two ends only. Returns each bar's span in x.
    """
    spans = {}
    for net, y in bars.items():
        places = sorted(x for x, name in gates if name == net)
        for x in places:
            if y > high:
                gate(sheet, x, length, low - 130, y)
            else:
                gate(sheet, x, length, y, high + 130)
            sheet.box("poly", x - 135, y - 165, x + 135, y + 165)
        for left, right in zip(places, places[1:]):
            if right - left < 480:
                sheet.box("poly", left, y - 165, right, y + 165)
        for x in places:
            sheet.box("licon", x - 85, y - 85, x + 85, y + 85)
        sheet.box("li1", places[0] - 85, y - 165, places[-1] + 85, y + 165)
        if strap:
            sheet.box("met1", places[0] - 145, y - 145, places[-1] + 145, y + 145)
        taps = places if strap else sorted({places[0], places[-1]})
        for x in taps:
            sheet.box("mcon", x - 85, y - 85, x + 85, y + 85)
            sheet.box("met1", x - 145, y - 145, x + 145, y + 145)
        spans[net] = (places[0], places[-1])
    for side in (lambda y: y > high, lambda y: y < low):
        levels = [y for y in bars.values() if side(y)]
        if levels:
            xs = [x for x, name in gates if side(bars[name])]
            sheet.box("npc", min(xs) - 185, min(levels) - 185, max(xs) + 185, max(levels) + 185)
    return spans


def lines(sheet, strips, nets):
    """Met2 line over a row for each net, with an mcon and via on every strip of that net.

    nets maps a net to its line's centre. Returns each line's span in x.
    """
    spans = {}
    for net, y in nets.items():
        places = [x for x, name in strips if name == net]
        for x in places:
            sheet.box("mcon", x - 85, y - 85, x + 85, y + 85)
            via1(sheet, x, y)
        wire(sheet, "met2", min(places) - 160, y, max(places) + 160, y, 320)
        spans[net] = (min(places), max(places))
    return spans


def gate(sheet, x, length, y1, y2):
    sheet.box("poly", x - length // 2, y1, x + length // 2, y2)


def implant(sheet, layer, x1, y1, x2, y2):
    """Select implant round a diffusion, 0.125 um beyond it."""
    sheet.box(layer, x1 - 125, y1 - 125, x2 + 125, y2 + 125)


def tap_ring(sheet, x1, y1, x2, y2, kind):
    """Ring of tap 0.29 um wide whose outer edge is the box given."""
    select = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x1, y1, x2, y1 + 290), (x1, y2 - 290, x2, y2)):
        tap_strip(sheet, a, b, c, d, select)
    for a, b, c, d in ((x1, y1, x1 + 290, y2), (x2 - 290, y1, x2, y2)):
        tap_strip(sheet, a, b, c, d, select)


def tap_strip(sheet, x1, y1, x2, y2, select, metal=True):
    """Tap strip 0.29 um across with its contacts, horizontal or vertical; li1 only without metal."""
    sheet.box("tap", x1, y1, x2, y2)
    implant(sheet, select, x1, y1, x2, y2)
    if metal:
        sheet.box("met1", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        sheet.box("li1", x1, y1 + 60, x2, y2 - 60)
        cuts(sheet, "licon", x1 + 400, y1 + 60, x2 - 400, y2 - 60, 170, 170)
        if metal:
            cuts(sheet, "mcon", x1 + 400, y1 + 60, x2 - 400, y2 - 60, 170, 190)
    else:
        sheet.box("li1", x1 + 60, y1, x2 - 60, y2)
        cuts(sheet, "licon", x1 + 60, y1 + 400, x2 - 60, y2 - 400, 170, 170)
        if metal:
            cuts(sheet, "mcon", x1 + 60, y1 + 400, x2 - 60, y2 - 400, 170, 190)


def alternate(outer, inner, gate_net, count):
    """Strip and gate nets of one island, outer strips at both ends."""
    nets = [outer]
    for i in range(count):
        nets += [gate_net, inner if i % 2 == 0 else outer]
    return nets


class Mirrored:
    """Draws a part mirrored about the line y = axis."""

    def __init__(self, sheet, axis):
        self.sheet, self.axis = sheet, axis

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2)
