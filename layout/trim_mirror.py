"""trim_mirror: the 41 trim units in one common-centroid row, their bit logic and the input's pull-up."""
from shapes import Sheet, fingers, gate, head, implant, mcon, strip, tap_ring, tap_strip, unit_row, via1, wire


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


def draw():
    check_centroids(PLACEMENT)
    sheet = Sheet("trim_mirror")
    top = UNIT_WIDTH

    # unit row
    units = unit_row(sheet, len(PLACEMENT), UNIT_PITCH, UNIT_WIDTH, UNIT_LENGTH)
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
