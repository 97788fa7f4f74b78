"""mixer_bias: the pfet mirror and its two sources in one common-centroid row, the two replica legs and the pulls."""
from shapes import Sheet, cuts, finger_row, fingers, gate, gate_bars, head, implant, lines, tap_ring, via1, wire


# Finger pairs of the pfet row, each two fingers round a shared drain: m is
# xmirror, g xsource_gate, l xsource_lo. Every device has its centroid on the
# middle of the row, and an end dummy closes each side.
PAIRS = "m g l m m l g m"
DRAINS = {"m": "ibias", "g": "gate_bias", "l": "lo_bias"}

PFET_WIDTH = 24000
PFET_LENGTH = 3000
PULL_SD = 600

RESISTOR_WIDTH = 350
RESISTOR_HEAD = 2100


def check_centroids(pairs):
    middle = (len(pairs) - 1) / 2
    for name in set(pairs):
        places = [i for i, other in enumerate(pairs) if other == name]
        assert sum(places) == middle * len(places), name
    assert [pairs.count(name) for name in "mgl"] == [4, 2, 2]


def row_tokens(pairs):
    tokens = ["vdd", "dummy", "vdd"]
    for name in pairs:
        tokens += ["ibias", DRAINS[name], "ibias", "vdd"]
    return tokens + ["dummy", "vdd"]


def resistor(sheet, x, y, length):
    """Straight res_high_po of 0.35 um along x from its left poly end, one contact slot a head.

    Returns the centres of the two heads.
    """
    half = RESISTOR_WIDTH // 2
    right = x + 2 * RESISTOR_HEAD + length
    sheet.box("poly", x, y - half, right, y + half)
    sheet.box("poly_res", x + RESISTOR_HEAD, y - half, right - RESISTOR_HEAD, y + half)
    sheet.box("psdm", x - 110, y - half - 110, right + 110, y + half + 110)
    sheet.box("npc", x - 95, y - half - 95, right + 95, y + half + 95)

    # rpm 0.46 um beyond the sides makes up its least width of 1.27 um
    sheet.box("rpm", x - 200, y - half - 460, right + 200, y + half + 460)
    centres = []
    for start in (x + 80, right - RESISTOR_HEAD + 80):
        end = start + RESISTOR_HEAD - 160
        sheet.box("licon", start, y - 95, end, y + 95)
        sheet.box("li1", start, y - half, end, y + half)
        cuts(sheet, "mcon", start, y - 85, end, y + 85, 170, 190)
        sheet.box("met1", start, y - 145, end, y + 145)
        centres.append((start + end) // 2)
    return centres


def draw():
    check_centroids(PAIRS.split())
    sheet = Sheet("mixer_bias")

    # pfet row with its gate bar above, and lines for the three drains over it
    strips, gates = finger_row(sheet, 0, 0, PFET_WIDTH, PFET_LENGTH, [row_tokens(PAIRS.split())])
    row_right = strips[-1][0] + 145
    top = PFET_WIDTH
    implant(sheet, "psdm", 0, 0, row_right, top)
    bar_y = top + 320
    gate_bars(sheet, [g for g in gates if g[1] == "ibias"], PFET_LENGTH, 0, top, {"ibias": bar_y})
    drain_y = {"lo_bias": 4000, "gate_bias": 10000, "ibias": 16000}
    spans = lines(sheet, strips, drain_y)

    # n-well ring on vdd
    ring_left, ring_right = -1090, row_right + 1090
    ring_low, ring_high = -1200, top + 3400
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "n")
    sheet.box("nwell", ring_left - 180, ring_low - 180, ring_right + 180, ring_high + 180)

    # sources strapped in met1 down to the ring
    for x, net in strips:
        if net == "vdd":
            cuts(sheet, "mcon", x - 85, 80, x + 85, top - 80, 170, 190)
            sheet.box("met1", x - 115, ring_low + 145, x + 115, top - 20)

    # end dummies, gate tied to the outer strip below the row
    dummy_y = -320
    for (x, _), outer in zip([g for g in gates if g[1] == "dummy"], (strips[0][0], strips[-1][0])):
        gate(sheet, x, PFET_LENGTH, dummy_y, top + 130)
        head(sheet, x, dummy_y)
        wire(sheet, "met1", min(x, outer), dummy_y, max(x, outer), dummy_y, 290)

    # mirror's drain line up to its gate bar at the row's end
    ibias_x = row_right + 450
    wire(sheet, "met2", spans["ibias"][1], drain_y["ibias"], ibias_x, drain_y["ibias"], 320)
    via1(sheet, ibias_x, drain_y["ibias"])
    wire(sheet, "met1", ibias_x, drain_y["ibias"], ibias_x, bar_y + 145, 230)
    wire(sheet, "met1", spans["ibias"][0], bar_y, ibias_x + 115, bar_y, 290)

    # pulls above the bar: xpull_ibias on the left, xpull_lo on the right
    pull_low = bar_y + 880
    en_y = pull_low + 1000 + 335
    (vdd_ibias, ibias_drain), (ibias_gate,) = fingers(sheet, 6000, pull_low, 840, 150, 1, PULL_SD)
    (vdd_lo, lo_drain), (lo_gate,) = fingers(sheet, row_right - 8000, pull_low, 1000, 500, 1, PULL_SD)
    implant(sheet, "psdm", 6000, pull_low, ibias_drain + 300, pull_low + 840)
    implant(sheet, "psdm", row_right - 8000, pull_low, lo_drain + 300, pull_low + 1000)
    gate(sheet, ibias_gate, 150, pull_low - 130, en_y)
    gate(sheet, lo_gate, 500, pull_low - 130, en_y)
    for x in (ibias_gate, lo_gate):
        head(sheet, x, en_y)
        via1(sheet, x, en_y)
    for x, height in ((vdd_ibias, 840), (vdd_lo, 1000)):
        wire(sheet, "li1", x, pull_low + height - 20, x, ring_high - 60, 170)
    wire(sheet, "met1", ibias_drain, bar_y, ibias_drain, pull_low + 20, 230)
    lo_pull_y = pull_low + 500
    via1(sheet, lo_drain, lo_pull_y)

    # columns outside the n-well: en on the left, gate and lo lines on the right
    en_x = ring_left - 700
    gate_x, lo_x = ring_right + 700, ring_right + 1400
    wire(sheet, "met2", en_x, en_y, lo_gate, en_y, 320)
    via1(sheet, en_x, en_y)
    wire(sheet, "met2", spans["gate_bias"][1], drain_y["gate_bias"], gate_x, drain_y["gate_bias"], 320)
    via1(sheet, gate_x, drain_y["gate_bias"])
    wire(sheet, "met2", spans["lo_bias"][1], drain_y["lo_bias"], lo_x, drain_y["lo_bias"], 320)
    via1(sheet, lo_x, drain_y["lo_bias"])
    wire(sheet, "met2", lo_drain, lo_pull_y, lo_x, lo_pull_y, 320)
    via1(sheet, lo_x, lo_pull_y)

    # level resistors, each drawn whole: xlevel_tail above, xlevel_sink below
    tail_y, sink_y = -7300, -9800
    tail_open_x, replica_tail_x = resistor(sheet, -1500, tail_y, 57000)
    sink_left = replica_tail_x + 4050 - 2 * RESISTOR_HEAD - 37000
    sink_vss_x, replica_source_x = resistor(sheet, sink_left, sink_y, 37000)

    # nfets, tops aligned, gates contacted above
    n_top = -3200
    n_head = n_top + 335
    gate_line, lo_line = -2200, -1700

    def nfet(x, width, length, sd=290):
        (left, right), (centre,) = fingers(sheet, x, n_top - width, width, length, 1, sd)
        implant(sheet, "nsdm", x, n_top - width, right + sd // 2, n_top)
        gate(sheet, centre, length, n_top - width - 130, n_head)
        head(sheet, centre, n_head)
        return left, centre, right

    # xreplica_switch, lvt, source over the tail resistor's head, diode to the lo line
    switch_source, switch_gate, switch_drain = nfet(replica_tail_x - 145, 1500, 150)
    sheet.box("lvtn", replica_tail_x - 145 - 180, n_top - 1500 - 180, switch_drain + 145 + 180, n_top + 180)
    wire(sheet, "met1", switch_drain, n_top - 20, switch_drain, lo_line, 230)
    via1(sheet, switch_drain, lo_line)
    wire(sheet, "met1", switch_source, n_top - 1500 + 20, switch_source, tail_y, 230)
    wire(sheet, "met2", switch_drain, lo_line, lo_x, lo_line, 320)
    via1(sheet, lo_x, lo_line)
    wire(sheet, "met1", lo_x, lo_line, lo_x, lo_pull_y, 230)

    # xreplica_gm, source over the sink resistor's head, diode to the gate line
    gm_source, gm_gate, gm_drain = nfet(replica_source_x - 145, 2500, 250)
    wire(sheet, "met1", gm_drain, n_top - 20, gm_drain, gate_line, 230)
    wire(sheet, "met1", gm_gate, n_head, gm_drain + 115, n_head, 290)
    via1(sheet, gm_drain, gate_line)
    wire(sheet, "met1", gm_source, n_top - 2500 + 20, gm_source, sink_y, 230)

    # xpull_gate, drain on the gate line, source to the ring on the right
    pull_drain, pull_gate, pull_vss = nfet(gm_drain + 1200, 1000, 500, PULL_SD)
    wire(sheet, "met1", pull_drain, n_top - 20, pull_drain, gate_line, 230)
    via1(sheet, pull_drain, gate_line)
    wire(sheet, "met2", gate_x, gate_line, pull_drain, gate_line, 320)
    via1(sheet, gate_x, gate_line)
    wire(sheet, "met1", gate_x, gate_line, gate_x, drain_y["gate_bias"], 230)

    # xopen_tail, drain over the tail resistor's far head, gate from the en column
    open_vss, open_gate, open_drain = nfet(tail_open_x - 145 - 440, 2000, 150)
    wire(sheet, "met1", open_drain, n_top - 2000 + 20, open_drain, tail_y, 230)
    wire(sheet, "met1", en_x, en_y, en_x, n_head, 230)
    wire(sheet, "met1", en_x - 115, n_head, open_gate, n_head, 290)

    # substrate ring round the cell
    outer_left, outer_right = en_x - 900, max(lo_x, pull_vss) + 1000
    outer_low, outer_high = sink_y - 1700, ring_high + 800
    tap_ring(sheet, outer_left, outer_low, outer_right, outer_high, "p")
    open_mid = n_top - 1000
    wire(sheet, "met1", outer_left + 145, open_mid, open_vss + 115, open_mid, 290)
    pull_mid = n_top - 500
    wire(sheet, "met1", pull_vss - 115, pull_mid, outer_right - 145, pull_mid, 290)
    wire(sheet, "met1", sink_vss_x, sink_y, sink_vss_x, outer_low + 145, 230)

    # port labels
    sheet.label("ibias", ibias_x, (drain_y["ibias"] + bar_y) // 2)
    sheet.label("gate_bias", gate_x, (gate_line + drain_y["gate_bias"]) // 2)
    sheet.label("lo_bias", lo_x, (lo_line + drain_y["lo_bias"]) // 2)
    sheet.label("en", en_x, (n_head + en_y) // 2)
    sheet.label("en_n", pull_gate, n_head)
    sheet.label("vdd", (ring_left + ring_right) // 2, ring_high - 145)
    sheet.label("vss", (outer_left + outer_right) // 2, outer_low + 145)

    # inner nets that testbenches probe on the extracted netlist
    sheet.label("replica_source", gm_source, (n_top - 2500 + sink_y) // 2)
    sheet.label("replica_tail", switch_source, (n_top - 1500 + tail_y) // 2)
    sheet.label("tail_open", open_drain, (n_top - 2000 + tail_y) // 2)
    return sheet
