#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# coordinates are integer nanometres on the 5 nm grid
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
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


def tap_strip(sheet, x1, y1, x2, y2, select):
    """Tap strip 0.29 um across with its contacts, horizontal or vertical."""
    sheet.box("tap", x1, y1, x2, y2)
    implant(sheet, select, x1, y1, x2, y2)
    sheet.box("met1", x1, y1, x2, y2)
    if x2 - x1 > y2 - y1:
        sheet.box("li1", x1, y1 + 60, x2, y2 - 60)
        cuts(sheet, "licon", x1 + 400, y1 + 60, x2 - 400, y2 - 60, 170, 170)
        cuts(sheet, "mcon", x1 + 400, y1 + 60, x2 - 400, y2 - 60, 170, 190)
    else:
        sheet.box("li1", x1 + 60, y1, x2 - 60, y2)
        cuts(sheet, "licon", x1 + 60, y1 + 400, x2 - 60, y2 - 400, 170, 170)
        cuts(sheet, "mcon", x1 + 60, y1 + 400, x2 - 60, y2 - 400, 170, 190)


# trim_mirror

# One row of 41 units, each a single 8 um finger on its own diffusion with the
# source on the left: i input diode, f fixed, 0 to 3 the code bits, d end dummy.
# Every group has its centroid on the middle unit.
PLACEMENT = "d f 3 f i 2 f 3 f 1 f 3 i f 2 f f 3 f f 0 i f 3 f f 2 i f 3 f 1 f 3 f 2 i f 3 f d".split()

UNIT_WIDTH = 8000
UNIT_LENGTH = 4000
UNIT_PITCH = 2 * 290 + UNIT_LENGTH + 270
LOGIC_SD = 600


def check_centroids(placement):
    middle = (len(placement) - 1) / 2
    for group in set(placement) - {"d"}:
        places = [i for i, name in enumerate(placement) if name == group]
        assert sum(places) == middle * len(places), group
    assert placement[0] == placement[-1] == "d"


def trim_mirror():
    check_centroids(PLACEMENT)
    sheet = Sheet("trim_mirror")
    top = UNIT_WIDTH

    # unit row
    units = []
    for k in range(len(PLACEMENT)):
        (source, drain), (centre,) = fingers(sheet, k * UNIT_PITCH, 0, UNIT_WIDTH, UNIT_LENGTH, 1)
        units.append((source, centre, drain))
    row_right = units[-1][2] + 145
    implant(sheet, "psdm", 0, 0, row_right, top)
    head_y = top + 335

    # Buses run in met2 over the row. A gate reaches its bus by a met1 stub
    # down the middle of its own poly, clear of the strips on either side.
    gate_nets = {"i": "iin", "f": "iin", "0": "gate0", "1": "gate1", "2": "gate2", "3": "gate3"}
    bus_order = ["iin", "gate0", "gate1", "gate2", "gate3"]
    bus_y = {net: 3500 + 560 * n for n, net in enumerate(bus_order)}
    drain_bus_y = {"ifixed": 700, "iswitched": 1260}

    # rings round the row
    ring_left, ring_right = -1090, row_right + 1090
    ring_low, ring_high = -890, top + 1100
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "n")

    # gates, heads and drains of each unit
    bus_span = {}
    for name, (source, centre, drain) in zip(PLACEMENT, units):
        gate(sheet, centre, UNIT_LENGTH, -130, head_y + 165)
        head(sheet, centre, head_y)
        wire(sheet, "met1", source, 20, source, ring_low + 145, 230)
        if name == "d":
            wire(sheet, "met1", centre, head_y, centre, ring_high - 145, 230)
            wire(sheet, "met1", drain, 20, drain, ring_low + 145, 230)
            continue
        net = gate_nets[name]
        wire(sheet, "met1", centre, head_y, centre, bus_y[net], 230)
        via1(sheet, centre, bus_y[net])
        bus_span.setdefault(net, []).append(centre)
        if name == "i":
            wire(sheet, "met1", drain, top - 20, drain, head_y + 145, 230)
            wire(sheet, "met1", centre, head_y, drain + 115, head_y, 290)
        else:
            drain_net = "ifixed" if name == "f" else "iswitched"
            wire(sheet, "met1", drain, 20, drain, drain_bus_y[drain_net], 230)
            via1(sheet, drain, drain_bus_y[drain_net])
            bus_span.setdefault(drain_net, []).append(drain)

    # nand, buffer and gate switch, one slice a bit, then the input's pull-up
    logic_left = ring_right + 800
    n_low, n_high = bus_y["iin"] - 900, bus_y["iin"] - 480
    p_row_low = bus_y["gate3"] + 560
    p_row_high = p_row_low + 840
    switch_y = (n_high + p_row_low) // 2
    code_y = n_low - 275
    en_y = p_row_high + 500
    tap_low, tap_high = code_y - 725, code_y - 435
    slice_pitch = 5350
    pull_left = logic_left + 4 * slice_pitch
    logic_right = pull_left + 2 * LOGIC_SD + 150
    tap_strip(sheet, ring_right - 290, ring_high - 290, logic_right + 400, ring_high, "nsdm")
    en_places = []
    for bit in range(4):
        a0 = logic_left + bit * slice_pitch
        b0 = a0 + 3350
        n_strips, logic_gates = fingers(sheet, a0, n_low, 420, 150, 3, LOGIC_SD)
        p_strips, _ = fingers(sheet, a0, p_row_low, 840, 150, 3, LOGIC_SD)
        code_n_low, _, vss_strip, on = n_strips
        vdd_left, code_n_high, vdd_right, _ = p_strips
        code_gate, en_gate, buffer_gate = logic_gates

        # nand, its nfets in series and pfets in parallel, then the buffer
        gate(sheet, code_gate, 150, code_y, p_row_high + 130)
        head(sheet, code_gate, code_y)
        sheet.label("code%d" % bit, code_gate, code_y)
        gate(sheet, en_gate, 150, n_low - 130, en_y)
        head(sheet, en_gate, en_y)
        via1(sheet, en_gate, en_y)
        en_places.append(en_gate)
        gate(sheet, buffer_gate, 150, n_low - 130, p_row_high + 130)
        head(sheet, buffer_gate, switch_y, metal=False)
        wire(sheet, "li1", code_n_high, switch_y, buffer_gate, switch_y, 170)
        mcon(sheet, code_n_high, switch_y)
        wire(sheet, "met1", code_n_low, n_low + 20, code_n_low, switch_y, 230)
        wire(sheet, "met1", code_n_low - 115, switch_y, code_n_high + 115, switch_y, 290)
        wire(sheet, "met1", code_n_high, switch_y, code_n_high, p_row_high - 20, 230)
        wire(sheet, "met1", on, n_low + 20, on, p_row_high - 20, 230)
        wire(sheet, "li1", vss_strip, n_low + 20, vss_strip, tap_high - 60, 170)
        for x in (vdd_left, vdd_right):
            wire(sheet, "li1", x, p_row_high - 20, x, ring_high - 60, 170)

        # pass switch below, pull-up above, gates joined
        switch = b0 + 675
        sheet.box("diff", b0, n_low, b0 + 1350, n_high)
        sheet.box("diff", b0 - 175, p_row_low, b0 + 1525, p_row_low + 420)
        gate(sheet, switch, 150, n_low - 130, switch_y)
        gate(sheet, switch, 500, switch_y, p_row_low + 550)
        head(sheet, switch, switch_y, metal=False)
        wire(sheet, "li1", on, switch_y, switch, switch_y, 170)
        mcon(sheet, on, switch_y)
        iin_x, pull_x, out_x = b0 + 300, b0 + 125, b0 + 1150
        strip(sheet, iin_x, n_low, n_high)
        strip(sheet, pull_x, p_row_low, p_row_low + 420)
        strip(sheet, out_x, n_low, n_high)
        strip(sheet, out_x, p_row_low, p_row_low + 420)
        wire(sheet, "met1", pull_x, p_row_low + 400, pull_x, ring_high - 145, 230)
        wire(sheet, "met1", out_x, n_low + 20, out_x, p_row_low + 400, 230)
        wire(sheet, "met1", iin_x, n_low + 20, iin_x, bus_y["iin"], 230)
        via1(sheet, iin_x, bus_y["iin"])
        via1(sheet, out_x, bus_y["gate%d" % bit])
        bus_span.setdefault("iin", []).append(iin_x)
        bus_span.setdefault("gate%d" % bit, []).append(out_x)
        if bit == 0:
            sheet.label("iin", iin_x, (n_high + bus_y["iin"]) // 2)

    # input pull-up, source up to the ring and drain down to the iin bus
    (vdd_strip, iin_x), (pull_gate,) = fingers(sheet, pull_left, p_row_low, 840, 150, 1, LOGIC_SD)
    gate(sheet, pull_gate, 150, p_row_low - 130, en_y)
    head(sheet, pull_gate, en_y)
    via1(sheet, pull_gate, en_y)
    en_places.append(pull_gate)
    wire(sheet, "li1", vdd_strip, p_row_high - 20, vdd_strip, ring_high - 60, 170)
    wire(sheet, "met1", iin_x, p_row_high - 20, iin_x, bus_y["iin"], 230)
    via1(sheet, iin_x, bus_y["iin"])
    bus_span["iin"].append(iin_x)
    wire(sheet, "met2", en_places[0] - 160, en_y, en_places[-1] + 160, en_y, 320)
    sheet.label("en", pull_gate, en_y)

    implant(sheet, "nsdm", logic_left, n_low, logic_right, n_high)
    implant(sheet, "psdm", logic_left, p_row_low, logic_right, p_row_high)
    sheet.box("nwell", ring_left - 180, ring_low - 180, ring_right + 180, ring_high + 180)
    sheet.box("nwell", ring_right, p_row_low - 180, logic_right + 580, ring_high + 180)

    # buses
    for net, places in bus_span.items():
        y = bus_y.get(net, drain_bus_y.get(net))
        wire(sheet, "met2", min(places) - 160, y, max(places) + 160, y, 320)

    # substrate ring, joined to the logic's tap strip
    outer_left, outer_low = ring_left - 800, ring_low - 800
    outer_right, outer_high = logic_right + 1200, ring_high + 800
    tap_ring(sheet, outer_left, outer_low, outer_right, outer_high, "p")
    tap_strip(sheet, logic_left - 400, tap_low, outer_right - 145, tap_high, "psdm")
    wire(sheet, "met1", logic_left - 200, outer_low + 145, logic_left - 200, tap_low + 145, 290)

    # port labels
    first_fixed = units[PLACEMENT.index("f")][2]
    first_switched = units[PLACEMENT.index("3")][2]
    sheet.label("ifixed", first_fixed, top // 2)
    sheet.label("iswitched", first_switched, top // 2)
    sheet.label("vdd", (ring_left + ring_right) // 2, ring_high - 145)
    sheet.label("vss", (outer_left + outer_right) // 2, outer_low + 145)
    return sheet


# mixer_core

# Transconductor rows, one finger a letter: A is xgm_p, B is xgm_n. The lower
# row is the upper one's complement, so both devices have their centroid in the
# middle of the pair and one end finger each.
GM_ROWS = ("ABBAABBAAB", "BAABBAABBA")

# Switch strips from left to right. The second half mirrors the first, so every
# switch has its centroid in the middle of the row.
QUAD_STRIPS = "out_p tail_p out_n tail_n out_p tail_p out_n tail_n out_p tail_n out_n tail_p out_p tail_n out_n tail_p out_p".split()

GM_WIDTH = 4000
GM_LENGTH = 250
SWITCH_WIDTH = 3000
SWITCH_LENGTH = 150


def gm_islands(pattern):
    """Islands of one or two fingers, sources outward and drains shared."""
    nets = {"A": ("s_p", "g_p", "tail_p"), "B": ("s_n", "g_n", "tail_n")}
    islands, start = [], 0
    while start < len(pattern):
        end = start + 1
        while end < len(pattern) and pattern[end] == pattern[start] and end - start < 2:
            end += 1
        source, gate_net, drain = nets[pattern[start]]
        if end - start == 2:
            islands.append([source, gate_net, drain, gate_net, source])
        elif start == 0:
            islands.append([source, gate_net, drain])
        else:
            islands.append([drain, gate_net, source])
        start = end
    return islands


def quad_tokens():
    tokens = [QUAD_STRIPS[0]]
    for left, right in zip(QUAD_STRIPS, QUAD_STRIPS[1:]):
        tokens += ["lo_p" if left[-1] == right[-1] else "lo_n", right]
    return tokens


def mixer_core():
    sheet = Sheet("mixer_core")

    # Transconductor rows with their gate bars between them. Strips carry met1
    # only at their vias and the bars are li1 without a met1 strap, because
    # met1 along them raised the tail and source wiring from about 10 to 18 fF
    # a net and doubled the coupling between g_p and g_n. Each row has one
    # net's bar next to it and the other's beyond, the near net differing
    # between the rows, so g_p and g_n see the same crossings.
    low_row, high_row = 0, 6240
    low_strips, low_gates = finger_row(sheet, 0, low_row, GM_WIDTH, GM_LENGTH, gm_islands(GM_ROWS[1]))
    high_strips, high_gates = finger_row(sheet, 0, high_row, GM_WIDTH, GM_LENGTH, gm_islands(GM_ROWS[0]))
    row_right = low_strips[-1][0] + 145
    assert row_right == high_strips[-1][0] + 145
    for y in (low_row, high_row):
        implant(sheet, "nsdm", 0, y, row_right, y + GM_WIDTH)
    low_bars = gate_bars(sheet, low_gates, GM_LENGTH, low_row, low_row + GM_WIDTH,
                         {"g_n": GM_WIDTH + 320, "g_p": GM_WIDTH + 840}, strap=False)
    high_bars = gate_bars(sheet, high_gates, GM_LENGTH, high_row, high_row + GM_WIDTH,
                          {"g_p": high_row - 320, "g_n": high_row - 840}, strap=False)
    sheet.box("npc", 0, GM_WIDTH + 135, row_right, high_row - 135)

    # each gate net's two bars joined at its own side
    join_p, join_n = -500, row_right + 500
    for spans, y in ((low_bars, GM_WIDTH + 840), (high_bars, high_row - 320)):
        wire(sheet, "met1", join_p - 115, y, spans["g_p"][0], y, 290)
    for spans, y in ((low_bars, GM_WIDTH + 320), (high_bars, high_row - 840)):
        wire(sheet, "met1", spans["g_n"][1], y, join_n + 115, y, 290)
    wire(sheet, "met1", join_p, GM_WIDTH + 840 - 145, join_p, high_row - 320 + 145, 230)
    wire(sheet, "met1", join_n, GM_WIDTH + 320 - 145, join_n, high_row - 840 + 145, 230)

    # switching quad, lvt
    quad_left = (row_right - (16 * SWITCH_LENGTH + 17 * 290)) // 2
    quad_low = 11100
    quad_high = quad_low + SWITCH_WIDTH
    quad_strips, quad_gates = finger_row(sheet, quad_left, quad_low, SWITCH_WIDTH, SWITCH_LENGTH, [quad_tokens()])
    quad_right = quad_strips[-1][0] + 145
    implant(sheet, "nsdm", quad_left, quad_low, quad_right, quad_high)
    sheet.box("lvtn", quad_left - 180, quad_low - 180, quad_right + 180, quad_high + 180)
    quad_bars = gate_bars(sheet, quad_gates, SWITCH_LENGTH, quad_low, quad_high,
                          {"lo_p": quad_high + 320, "lo_n": quad_low - 320})

    # Met2 lines over the rows, joined at the sides in met3. Each source line
    # has its own tail line beside it, and each gate's near bar its own source
    # line, so the p and n nets see the same coupling.
    order = ("s_p", "tail_p", "tail_n", "s_n")
    low_lines = {net: low_row + 650 + 900 * n for n, net in enumerate(order)}
    high_lines = {net: high_row + 650 + 900 * n for n, net in enumerate(order)}
    order = ("out_p", "tail_p", "tail_n", "out_n")
    quad_lines = {net: quad_low + 540 + 640 * n for n, net in enumerate(order)}
    sides = {"tail_p": -450, "s_p": -1150, "tail_n": row_right + 450, "s_n": row_right + 1150}
    risers = {}
    for strips, nets in ((low_strips, low_lines), (high_strips, high_lines), (quad_strips, quad_lines)):
        spans = lines(sheet, strips, nets)
        for net, (left, right) in spans.items():
            if net not in sides:
                continue
            x, y = sides[net], nets[net]
            wire(sheet, "met2", min(x, left), y, max(x, right), y, 320)
            via2(sheet, x, y)
            risers.setdefault(net, []).append(y)
    for net, ys in risers.items():
        wire(sheet, "met3", sides[net], min(ys), sides[net], max(ys), 330)

    # substrate ring
    ring_left, ring_right = sides["s_p"] - 700, sides["s_n"] + 700
    ring_low, ring_high = -700, quad_high + 1000
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "p")

    # port labels
    def first(strips, net):
        return next(x for x, name in strips if name == net)
    sheet.label("g_p", join_p, (GM_WIDTH + high_row) // 2)
    sheet.label("g_n", join_n, (GM_WIDTH + high_row) // 2)
    sheet.label("s_p", first(low_strips, "s_p"), low_lines["s_p"])
    sheet.label("s_n", first(low_strips, "s_n"), low_lines["s_n"])
    sheet.label("lo_p", quad_bars["lo_p"][0], quad_high + 320)
    sheet.label("lo_n", quad_bars["lo_n"][1], quad_low - 320)
    sheet.label("out_p", first(quad_strips, "out_p"), quad_lines["out_p"])
    sheet.label("out_n", first(quad_strips, "out_n"), quad_lines["out_n"])

    # inner nets that testbenches probe on the extracted netlist
    sheet.label("tail_p", first(low_strips, "tail_p"), low_lines["tail_p"])
    sheet.label("tail_n", first(low_strips, "tail_n"), low_lines["tail_n"])
    sheet.label("vss", (ring_left + ring_right) // 2, ring_low + 145)
    return sheet


# lna_core

# Input row, one letter an island of eight fingers with its sources outward: A
# is xin_p, B is xin_n. The cascode row has islands of six with their mid
# strips outward. Each pattern is its own mirror image, so both halves have
# their centroid in the middle of their row.
INPUT_ISLANDS = "ABBAABBAABBA"
CASCODE_ISLANDS = "ABBA"
REPLICA_CASCODE_FINGERS = 3

# Strips of 0.28 um keep each licon 0.055 um from the gates, the least the
# rules allow, which keeps the junctions on mid, s and d small.
LNA_SD = 280
LNA_FINGER = 4000
LNA_LENGTH = 150
NEAR_BAR = 320
TRACKS = (650, 1550, 2450, 3350)

# Tank capacitors. The finger count, or the finger's width for a finer step,
# may move to centre the tank; the schematic's w, ad, as, pd and ps then follow it.
TANK_FINGERS = 22
TANK_FINGER = 2250
TANK_LENGTH = 500

# The bar's poly contacts keep 0.19 um from the diffusion, and the near bars
# keep 0.235 um from the tap on the axis between the tanks.
TANK_BAR = 460
TANK_AXIS = 650


def alternate(outer, inner, gate_net, count):
    """Strip and gate nets of one island, outer strips at both ends."""
    nets = [outer]
    for i in range(count):
        nets += [gate_net, inner if i % 2 == 0 else outer]
    return nets


def dummy_tie(sheet, strips, x, y, ring_y):
    """Gate and strips of an end dummy joined in li1 and run to the ring."""
    gate(sheet, x, LNA_LENGTH, y, LNA_FINGER + 130)
    sheet.box("poly", x - 135, y - 165, x + 135, y + 165)
    sheet.box("licon", x - 85, y - 85, x + 85, y + 85)
    sheet.box("npc", x - 185, y - 185, x + 185, y + 185)
    left, right = strips
    sheet.box("li1", left - 85, y - 85, right + 85, y + 85)
    for s in strips:
        sheet.box("li1", s - 85, y, s + 85, 20)
    wire(sheet, "li1", x, y, x, ring_y, 170)


class Mirrored:
    """Draws a part mirrored about the line y = axis."""

    def __init__(self, sheet, axis):
        self.sheet, self.axis = sheet, axis

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2)


def tank_width():
    return (TANK_FINGERS + 1) * LNA_SD + TANK_FINGERS * TANK_LENGTH


def tank_far_bar(axis):
    return axis - TANK_AXIS - 2 * TANK_BAR - TANK_FINGER


def tank_bar(sheet, gates, y):
    """Poly bar across the tank's gates, with two rows of contacts on every gate and gap."""
    half = TANK_LENGTH // 2
    left, right = gates[0] - half, gates[-1] + half
    places = sorted(gates + [(a + b) // 2 for a, b in zip(gates, gates[1:])])
    sheet.box("poly", left, y - 305, right, y + 305)
    sheet.box("npc", places[0] - 185, y - 355, places[-1] + 185, y + 355)
    sheet.box("li1", left, y - 255, right, y + 255)
    for x in places:
        for row in (y - 170, y + 170):
            sheet.box("licon", x - 85, row - 85, x + 85, row + 85)
        sheet.box("mcon", x - 85, y - 85, x + 85, y + 85)


def tank(sheet, left, axis, ring_right):
    """MOS tank capacitor below the axis, its fingers upright between two gate bars.

    The bars and a met1 riser at each end of the tank form a ring of met1. The
    vss strips are joined by a met1 plate under a met2 plate, which leaves
    over the right riser for the ring. Returns the left riser's centre.
    """
    far = tank_far_bar(axis)
    low = far + TANK_BAR
    high = low + TANK_FINGER
    near = high + TANK_BAR
    strips, gates = fingers(sheet, left, low, TANK_FINGER, TANK_LENGTH, TANK_FINGERS, LNA_SD)
    right = strips[-1] + LNA_SD // 2
    implant(sheet, "nsdm", left, low, right, high)
    for x in gates:
        gate(sheet, x, TANK_LENGTH, far, near)
    for y in (far, near):
        tank_bar(sheet, gates, y)

    # gate ring, the bars 0.1 um wider on their outer side
    risers = left - 400, right + 400
    bottom, ceiling = far - 260, near + 260
    sheet.box("met1", risers[0] - 250, bottom, risers[1] + 250, far + 160)
    sheet.box("met1", risers[0] - 250, near - 160, risers[1] + 250, ceiling)
    for x in risers:
        sheet.box("met1", x - 250, bottom, x + 250, ceiling)

    # Vss plates, taken down to the ring through a via array three wide,
    # because the tank's current returns this way.
    plate_low, plate_high = low + 20, high - 20
    sheet.box("met1", left, plate_low, right, plate_high)
    sheet.box("met2", left, plate_low, ring_right - 20, plate_high)
    for x in strips:
        for y in range(low + 300, high - 299, 600):
            sheet.box("via", x - 75, y - 75, x + 75, y + 75)
    sheet.box("met1", ring_right - 1000, plate_low, ring_right, plate_high)
    for x in (ring_right - 840, ring_right - 500, ring_right - 160):
        for y in range(plate_low + 180, plate_high - 179, 340):
            sheet.box("via", x - 75, y - 75, x + 75, y + 75)
    return risers[0]


def check_mirrored(pattern):
    assert pattern == pattern[::-1], pattern
    assert pattern.count("A") == pattern.count("B"), pattern


def lna_core():
    for pattern in (INPUT_ISLANDS, CASCODE_ISLANDS):
        check_mirrored(pattern)
    sheet = Sheet("lna_core")
    top = LNA_FINGER
    axis = top // 2

    # One row: input pair, replica input beside its cascode, cascode pair,
    # with a dummy at each end of every matched group.
    dummy = ["vss", "dummy", "vss"]
    islands = [dummy]
    for letter in INPUT_ISLANDS:
        half = "p" if letter == "A" else "n"
        islands.append(alternate("s_" + half, "mid_" + half, "g_" + half, 8))
    islands += [dummy, alternate("vss", "replica_mid", "bias", 4),
                alternate("replica_mid", "bias", "replica_gate", REPLICA_CASCODE_FINGERS), dummy]
    for letter in CASCODE_ISLANDS:
        half = "p" if letter == "A" else "n"
        islands.append(alternate("mid_" + half, "d_" + half, "cascode_" + half, 6))
    islands.append(dummy)
    strips, gates = finger_row(sheet, 0, 0, LNA_FINGER, LNA_LENGTH, islands, LNA_SD)
    row_right = strips[-1][0] + LNA_SD // 2
    implant(sheet, "nsdm", 0, 0, row_right, top)

    # Tanks beyond the cascodes, the n tank the p tank's mirror image about
    # the row's axis, with a grounded tap between their near bars. Every
    # finger is contacted at both ends, because the poly in series with the
    # capacitor sets the tank's loss.
    join = row_right + 700
    tank_left = join + 1100
    ring_right = tank_left + tank_width() + 1800
    ring_low = tank_far_bar(axis) - 830
    ring_high = top - ring_low
    ring_left = -1500
    for part in (sheet, Mirrored(sheet, axis)):
        riser = tank(part, tank_left, axis, ring_right)
    tap_strip(sheet, tank_left, axis - 145, ring_right - 145, axis + 145, "psdm")

    # Each half has its gate bar on its own side of the row, so g_p and g_n
    # never run side by side. The replica's input is reached from below and
    # its cascode from above.
    bars = gate_bars(sheet, [(x, name) for x, name in gates if name != "dummy"], LNA_LENGTH, 0, top,
                     {"g_p": -NEAR_BAR, "bias": -NEAR_BAR, "cascode_p": -NEAR_BAR,
                      "g_n": top + NEAR_BAR, "replica_gate": top + NEAR_BAR, "cascode_n": top + NEAR_BAR})
    wire(sheet, "met1", bars["replica_gate"][0], top + NEAR_BAR, bars["cascode_n"][0], top + NEAR_BAR, 290)
    wire(sheet, "met1", bars["cascode_p"][1], -NEAR_BAR, join + 115, -NEAR_BAR, 290)
    wire(sheet, "met1", bars["cascode_n"][1], top + NEAR_BAR, join + 115, top + NEAR_BAR, 290)
    wire(sheet, "met1", join, -NEAR_BAR - 145, join, top + NEAR_BAR + 145, 230)

    # dummies tied down to the ring
    for x, name in gates:
        if name == "dummy":
            pair = [s for s, _ in strips if abs(s - x) < LNA_SD]
            dummy_tie(sheet, pair, x, -NEAR_BAR, ring_low + 145)

    # replica sources up to the ring, mid strips joined in met1, cascode
    # drains down to the bias bar
    replica = [(x, name) for x, name in strips if bars["bias"][0] - 500 < x < bars["replica_gate"][1] + 500]
    mids = [x for x, name in replica if name == "replica_mid"]
    drains = [x for x, name in replica if name == "bias"]
    for x in (x for x, name in replica if name == "vss"):
        wire(sheet, "li1", x, top - 20, x, ring_high - 145, 170)
    for x in mids:
        mcon(sheet, x, TRACKS[0])
    wire(sheet, "met1", mids[0], TRACKS[0], mids[-1], TRACKS[0], 230)
    for x in drains:
        mcon(sheet, x, 200)
        wire(sheet, "met1", x, 200, x, -NEAR_BAR, 230)
    wire(sheet, "met1", bars["bias"][1], -NEAR_BAR, drains[-1] + 115, -NEAR_BAR, 290)

    # Met2 lines over the row: sources over the input pair, drains over the
    # cascodes and the mid lines along both, p below the axis and n above.
    nets = {"s_p": TRACKS[0], "mid_p": TRACKS[1], "mid_n": TRACKS[2], "s_n": TRACKS[3],
            "d_p": TRACKS[0], "d_n": TRACKS[3]}
    lines(sheet, strips, nets)

    # drain lines down on to their tank's left riser
    for net in ("d_p", "d_n"):
        last = max(x for x, name in strips if name == net)
        y = nets[net]
        wire(sheet, "met2", last, y, riser, y, 320)
        sheet.box("met2", riser - 160, y - 330, riser + 160, y + 330)
        for step in (-170, 170):
            via1(sheet, riser, y + step)

    # substrate ring
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "p")

    # Port and probe labels. The tank's circulating current is Q times the
    # signal, so d_p and d_n are labelled on the far bars and vss where the
    # tanks' plates meet the ring, for the parent to reach them there.
    def first(net):
        return next(x for x, name in strips if name == net)
    sheet.label("g_p", bars["g_p"][0], -NEAR_BAR)
    sheet.label("g_n", bars["g_n"][0], top + NEAR_BAR)
    sheet.label("bias", bars["bias"][0], -NEAR_BAR)
    sheet.label("cascode", join, axis)
    sheet.label("replica_mid", mids[0], TRACKS[0])
    for net in ("s_p", "mid_p", "mid_n", "s_n"):
        sheet.label(net, first(net), nets[net])
    middle = tank_left + tank_width() // 2
    sheet.label("d_p", middle, tank_far_bar(axis))
    sheet.label("d_n", middle, top - tank_far_bar(axis))
    sheet.label("vss", ring_right - 145, axis)

    # Nothing inside uses vdd, but LVS wants every port on a drawn shape, so
    # its label sits on a lone square of met1 where the parent can reach it.
    spare = -750, axis
    sheet.box("met1", spare[0] - 145, spare[1] - 145, spare[0] + 145, spare[1] + 145)
    sheet.label("vdd", *spare)
    return sheet


def main():
    for draw in (trim_mirror, mixer_core, lna_core):
        path = draw().write()
        print("wrote", path)


if __name__ == "__main__":
    sys.exit(main())
