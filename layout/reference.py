"""reference: the constant-gm core with its lvt cascodes, the two resistor chains, the start-up and the power-down pulls."""
from shapes import Sheet, cuts, fingers, gate, head, implant, mcon, snap, tap_ring, tap_strip, unit_row, via1, via2, wire


# nfet units of 20/2, one finger each on its own diffusion with the source on
# the left: a is xm1, b the four units of xm2, m the mixer output, t the trim
# output, d a dummy. xm2 and the mixer output have their centroid on xm1, and
# the inner dummy balances the trim output.
UNITS = "d m b b t a d b b m d".split()

# One lvt cascode over each output unit, or over the right unit of each xm2
# pair, with its source above that unit's drain: unit, width, drain net.
# xmc2 (30 um) is two fingers of 15 um, xmc4 (40 um) two of 20 um.
CASCODES = (
    (1, 20000, "ib_mixer"),
    (3, 15000, "vp"),
    (4, 20000, "ib_trim"),
    (5, 20000, "vn"),
    (7, 15000, "vp"),
    (9, 20000, "ib_mixer"),
)

# pfet units of 32/4: 3 is xm3, 4 is xm4, o a buffer output
PFETS = "d o 3 4 o d".split()

# Resistor units, all upright: r is a unit of xr, c one of xrcas. Both
# chains have their centroid on the middle unit.
RESISTORS = "c c r c r c r c r c c".split()

N_WIDTH = 20000
N_LENGTH = 2000
N_PITCH = 2 * 290 + N_LENGTH + 270
CASCODE_LENGTH = 1000
P_WIDTH = 32000
P_LENGTH = 4000
P_PITCH = 2 * 290 + P_LENGTH + 270

# The unit's length sets the core current; the chains carry 4 and 7 units.
RES_WIDTH = 1410
RES_LENGTH = 4850
RES_PITCH = 2000
RES_HEAD = 2100

# start-up and pull devices with gates of 0.15 um get wide strips, so that a
# strip's met1 riser clears the next gate's contact
SMALL_SD = 700


def check_centroid(placement, groups, middle):
    places = [i for i, name in enumerate(placement) if name in groups]
    assert sum(places) == middle * len(places), groups


def resistor(sheet, x, low, length):
    """One res_high_po unit, upright, its body from low to low + length, contacted in a head at each end."""
    right = x + RES_WIDTH
    centre = x + RES_WIDTH // 2
    high = low + length
    sheet.box("poly", x, low - RES_HEAD, right, high + RES_HEAD)
    sheet.box("poly_res", x, low, right, high)
    for a, b in ((low - RES_HEAD, low), (high, high + RES_HEAD)):
        for side in (-1, 1):
            sheet.box("licon", centre + side * 260, a + 80, centre + side * 450, b - 80)
        sheet.box("li1", x, a, right, b)
        cuts(sheet, "mcon", centre - 600, a + 100, centre + 600, b - 100, 170, 190)
        sheet.box("met1", centre - 655, a + 40, centre + 655, b - 40)
    return centre


def riser(sheet, x, y1, y2):
    """Met1 from a resistor head down or up to a met2 track, with its via."""
    sheet.box("met1", x - 200, y1, x + 200, y2)
    via1(sheet, x, y2)


def spine_tap(sheet, x1, x2, y):
    """Met2 line from a device at x1 to the met3 spine at x2."""
    wire(sheet, "met2", min(x1, x2) - 160, y, max(x1, x2) + 160, y, 320)
    via2(sheet, x2, y)


def draw():
    check_centroid(UNITS, "b", UNITS.index("a"))
    check_centroid(UNITS, "m", UNITS.index("a"))
    check_centroid(PFETS, "o", 2.5)
    check_centroid(PFETS, "34", 2.5)
    check_centroid(RESISTORS, "r", 5)
    check_centroid(RESISTORS, "c", 5)
    assert UNITS[0] == UNITS[-1] == PFETS[0] == PFETS[-1] == "d"
    sheet = Sheet("reference")

    # nfet unit row
    units = unit_row(sheet, len(UNITS), N_PITCH, N_WIDTH, N_LENGTH)
    row_right = units[-1][2] + 145
    implant(sheet, "nsdm", 0, 0, row_right, N_WIDTH)

    # rings, and the bias spines in met3 at the sides
    ring_left, ring_right = -2800, row_right + 2800
    ring_low = -1300
    vcas_x, vp_x = -1000, -1800
    vn_x, rs_x = row_right + 1000, row_right + 1800

    # unit gates, sources and drains
    head_y = N_WIDTH + 335
    rs_y, tail4_y, tail2_y = 1000, N_WIDTH - 2000, N_WIDTH - 1000
    vn_heads = []
    for name, (source, centre, drain) in zip(UNITS, units):
        if name == "d":
            gate(sheet, centre, N_LENGTH, -500, N_WIDTH + 130)
            head(sheet, centre, -335)
            wire(sheet, "met1", centre, -335, centre, ring_low + 145, 230)
            for x in (source, drain):
                wire(sheet, "met1", x, 20, x, ring_low + 145, 230)
            continue
        gate(sheet, centre, N_LENGTH, -130, head_y + 165)
        head(sheet, centre, head_y, metal=False)
        vn_heads.append(centre)
        if name == "b":
            via1(sheet, source, rs_y)
            via1(sheet, drain, tail2_y)
        else:
            if name == "m":
                via1(sheet, drain, tail4_y)
            wire(sheet, "met1", source, 20, source, ring_low + 145, 230)
    sheet.box("li1", vn_heads[0] - 85, head_y - 85, vn_heads[-1] + 85, head_y + 85)
    head(sheet, vn_heads[-1], head_y)
    via1(sheet, vn_heads[-1], head_y)
    spine_tap(sheet, vn_heads[-1], vn_x, head_y)
    rs_places = [units[k][0] for k, name in enumerate(UNITS) if name == "b"]
    tail2_places = [units[k][2] for k, name in enumerate(UNITS) if name == "b"]
    spine_tap(sheet, rs_places[0], rs_x, rs_y)
    tail4_places = [units[k][2] for k, name in enumerate(UNITS) if name == "m"]
    wire(sheet, "met2", tail2_places[0] - 160, tail2_y, tail2_places[-1] + 160, tail2_y, 320)
    wire(sheet, "met2", tail4_places[0] - 160, tail4_y, tail4_places[-1] + 160, tail4_y, 320)

    # Substrate strips across the cell above the units and above the
    # cascodes keep every nfet within 15 um of a tap. The lower one is li1
    # alone, because the tails cross it in met1.
    tap_strip(sheet, ring_left + 145, N_WIDTH + 700, ring_right - 145, N_WIDTH + 990, "psdm", metal=False)

    # lvt cascode row above, each source straight above its unit's drain
    cascode_low = N_WIDTH + 1800
    cascode_head = cascode_low + N_WIDTH + 335
    cascode_lines = {"vp": cascode_low + 1000, "vn": cascode_low + 2000, "ib_mixer": cascode_low + 3000}
    drains, cascode_gates = {}, []
    for k, width, drain_net in CASCODES:
        x = units[k][2]
        (_, drain), (centre,) = fingers(sheet, x - 145, cascode_low, width, CASCODE_LENGTH, 1)
        gate(sheet, centre, CASCODE_LENGTH, cascode_low - 130, cascode_head + 165)
        head(sheet, centre, cascode_head, metal=False)
        wire(sheet, "met1", x, N_WIDTH - 20, x, cascode_low + 20, 230)
        drains.setdefault(drain_net, []).append(drain)
        cascode_gates.append(centre)
    cascode_left = units[CASCODES[0][0]][2] - 145
    cascode_right = drains["ib_mixer"][-1] + 145
    implant(sheet, "nsdm", cascode_left, cascode_low, cascode_right, cascode_low + N_WIDTH)
    sheet.box("lvtn", cascode_left - 180, cascode_low - 180, cascode_right + 180, cascode_low + N_WIDTH + 180)
    for net, y in cascode_lines.items():
        for x in drains[net]:
            via1(sheet, x, y)
    spine_tap(sheet, drains["vp"][-1], vp_x, cascode_lines["vp"])
    spine_tap(sheet, drains["vn"][0], vn_x, cascode_lines["vn"])
    wire(sheet, "met2", drains["ib_mixer"][0] - 160, cascode_lines["ib_mixer"],
         drains["ib_mixer"][-1] + 160, cascode_lines["ib_mixer"], 320)
    sheet.box("li1", cascode_gates[0] - 85, cascode_head - 85, cascode_gates[-1] + 85, cascode_head + 85)
    head(sheet, cascode_gates[0], cascode_head)
    via1(sheet, cascode_gates[0], cascode_head)
    spine_tap(sheet, cascode_gates[0], vcas_x, cascode_head)
    tap_strip(sheet, ring_left + 145, cascode_head + 600, ring_right - 145, cascode_head + 890, "psdm")

    # Resistor units side by side, every one upright. Each chain links its
    # units at alternate ends on a met2 track of its own beyond the heads.
    res_left = snap((row_right - (len(RESISTORS) - 1) * RES_PITCH - RES_WIDTH) // 2)
    low_tracks = {"r": cascode_head + 1500, "c": cascode_head + 2200}
    body_low = cascode_head + 2800 + RES_HEAD
    body_high = body_low + RES_LENGTH
    high_tracks = {"c": body_high + RES_HEAD + 600, "r": body_high + RES_HEAD + 1300}
    centres = {"r": [], "c": []}
    for k, name in enumerate(RESISTORS):
        centres[name].append(resistor(sheet, res_left + k * RES_PITCH, body_low, RES_LENGTH))
    res_right = res_left + (len(RESISTORS) - 1) * RES_PITCH + RES_WIDTH
    sheet.box("psdm", res_left - 110, body_low - 2210, res_right + 110, body_high + 2210)
    sheet.box("npc", res_left - 95, body_low - 2195, res_right + 95, body_high + 2195)
    sheet.box("rpm", res_left - 200, body_low - 2300, res_right + 200, body_high + 2300)
    low_head, high_head = body_low - RES_HEAD // 2, body_high + RES_HEAD // 2

    # xrcas from vcas at its left end to vn, xr from rs at its right end to vss
    tap_low = high_tracks["r"] + 600
    for name, order in (("c", centres["c"]), ("r", centres["r"][::-1])):
        for i, (a, b) in enumerate(zip(order, order[1:])):
            if i % 2 == 0:
                y, mid = low_tracks[name], low_head
            else:
                y, mid = high_tracks[name], high_head
            for x in (a, b):
                riser(sheet, x, mid, y)
            wire(sheet, "met2", min(a, b) - 160, y, max(a, b) + 160, y, 320)
    riser(sheet, centres["c"][0], high_head, high_tracks["c"])
    spine_tap(sheet, centres["c"][0], vcas_x, high_tracks["c"])
    riser(sheet, centres["c"][-1], low_head, low_tracks["c"])
    spine_tap(sheet, centres["c"][-1], vn_x, low_tracks["c"])
    riser(sheet, centres["r"][-1], high_head, high_tracks["r"])
    spine_tap(sheet, centres["r"][-1], rs_x, high_tracks["r"])
    sheet.box("met1", centres["r"][0] - 200, high_head, centres["r"][0] + 200, tap_low + 145)

    # substrate strip across the cell under the start-up's nfets
    tap_strip(sheet, ring_left + 145, tap_low, ring_right - 145, tap_low + 290, "psdm")

    # Start-up nfets and pulls. Their nets run on three met2 tracks above:
    # vp and vn on the first, kick on the second, en_n on the third.
    nfet_low = tap_low + 290 + 1000
    nfet_head = nfet_low + 2000 + 335
    first, second, third = nfet_head + 700, nfet_head + 1400, nfet_head + 2100
    kick_left, pulls_left = 500, 4000

    # pfets of the start-up inside the well above, placed first because the
    # sense device's drain sits under the pull-up's last strip
    n_low = third + 700
    pfet_low = n_low + 290 + 800
    pfet_head = pfet_low + 840 + 335
    (vp_strip, vdd_pull), (en_gate,) = fingers(sheet, 0, pfet_low, 840, 150, 1, SMALL_SD)
    (vdd_enable, top_strip), (enable_gate,) = fingers(sheet, 2150, pfet_low, 420, 1000, 1)
    pull_strips, pull_gates = fingers(sheet, 4130, pfet_low, 420, 6000, 3)
    kick_strip = pull_strips[-1]
    implant(sheet, "psdm", 0, pfet_low, kick_strip + 145, pfet_low + 840)

    (kick_vp, kick_vss), (kick_gate,) = fingers(sheet, kick_left, nfet_low, 1000, 1000, 1)
    (pull_kick, pull_vss, pull_vn), pull_en = fingers(sheet, pulls_left, nfet_low, 420, 150, 2, SMALL_SD)
    sense_left = kick_strip - 1435
    (sense_vss, sense_kick), (sense_gate,) = fingers(sheet, sense_left, nfet_low, 2000, 1000, 1)
    implant(sheet, "nsdm", kick_left, nfet_low, sense_left + 1580, nfet_low + 2000)
    for x, length in ((kick_gate, 1000), (sense_gate, 1000), (pull_en[0], 150), (pull_en[1], 150)):
        gate(sheet, x, length, nfet_low - 130, nfet_head + 165)
        head(sheet, x, nfet_head)
    for x in (kick_vss, pull_vss, sense_vss):
        wire(sheet, "met1", x, nfet_low + 20, x, tap_low + 145, 230)
    for x, y1, y2 in ((kick_vp, nfet_low + 980, first), (pull_vn, nfet_low + 400, first), (sense_gate, nfet_head, first),
                      (kick_gate, nfet_head, second), (pull_kick, nfet_low + 400, second), (sense_kick, nfet_low + 1980, second),
                      (pull_en[0], nfet_head, third), (pull_en[1], nfet_head, third)):
        wire(sheet, "met1", x, y1, x, y2, 230)
        via1(sheet, x, y2)
    spine_tap(sheet, kick_vp, vp_x, first)
    spine_tap(sheet, pull_vn, vn_x, first)
    wire(sheet, "met2", kick_gate - 160, second, sense_kick + 160, second, 320)
    wire(sheet, "met2", enable_gate - 160, third, pull_en[1] + 160, third, 320)

    # start-up pfets: the power-down pull on vp, the enable switch and the
    # three long pull-ups in series
    for x, length in ((en_gate, 150), (enable_gate, 1000)):
        gate(sheet, x, length, pfet_low - 130, pfet_head + 165)
        head(sheet, x, pfet_head)
    for x in pull_gates:
        gate(sheet, x, 6000, pfet_low - 130, pfet_head + 165)
        head(sheet, x, pfet_head, metal=False)
    sheet.box("li1", pull_gates[0] - 85, pfet_head - 85, pull_gates[-1] + 85, pfet_head + 85)
    head(sheet, pull_gates[-1], pfet_head)
    via1(sheet, pull_gates[-1], pfet_head)
    spine_tap(sheet, pull_gates[-1], vn_x, pfet_head)
    for x in (vdd_pull, vdd_enable):
        wire(sheet, "met1", x, pfet_low + 20, x, n_low + 145, 230)
    via1(sheet, vp_strip, pfet_low + 420)
    spine_tap(sheet, vp_strip, vp_x, pfet_low + 420)
    wire(sheet, "met1", top_strip - 115, pfet_low + 210, pull_strips[0] + 115, pfet_low + 210, 230)

    # kick and en_n cross the well's ring in met2
    via1(sheet, kick_strip, pfet_low + 210)
    wire(sheet, "met2", kick_strip, second, kick_strip, pfet_low + 210, 320)
    via1(sheet, enable_gate, pfet_head)
    wire(sheet, "met2", enable_gate, third, enable_gate, pfet_head, 320)

    # pfet unit row, the vp bar below it, and a well tap in its middle that
    # keeps every pfet within 15 um of a tap
    prow_low = pfet_head + 1300
    prow_high = prow_low + P_WIDTH
    middle = len(PFETS) // 2
    tap_gap = 2 * 650 + 290 - 270
    prow_width = (len(PFETS) - 1) * P_PITCH + 2 * 290 + P_LENGTH + tap_gap
    prow_left = snap((row_right - prow_width) // 2)
    places = [prow_left + k * P_PITCH + (tap_gap if k >= middle else 0) for k in range(len(PFETS))]
    n_high = prow_high + 335 + 165 + 600 + 290
    bar_y = prow_low - 335
    vcas_y, buffer_y = prow_low + 1000, prow_low + 2000
    pfets, vp_heads, buffer_drains = [], [], []
    for k, name in enumerate(PFETS):
        (source, drain), (centre,) = fingers(sheet, places[k], prow_low, P_WIDTH, P_LENGTH, 1)
        pfets.append((source, centre, drain))
        wire(sheet, "met1", source, prow_high - 20, source, n_high - 145, 230)
        if name == "d":
            gate(sheet, centre, P_LENGTH, prow_low - 130, prow_high + 500)
            head(sheet, centre, prow_high + 335)
            wire(sheet, "met1", centre, prow_high + 335, centre, n_high - 145, 230)
            wire(sheet, "met1", drain, prow_high - 20, drain, n_high - 145, 230)
            continue
        gate(sheet, centre, P_LENGTH, bar_y - 165, prow_high + 130)
        head(sheet, centre, bar_y, metal=False)
        vp_heads.append(centre)
        if name == "o":
            via1(sheet, drain, buffer_y)
            buffer_drains.append(drain)
        elif name == "3":
            via1(sheet, drain, vcas_y)
            spine_tap(sheet, drain, vcas_x, vcas_y)
        else:
            wire(sheet, "met1", drain, prow_low + 20, drain, bar_y, 230)
            mcon(sheet, drain, bar_y)
    prow_right = pfets[-1][2] + 145
    implant(sheet, "psdm", prow_left, prow_low, pfets[middle - 1][2] + 145, prow_high)
    implant(sheet, "psdm", places[middle], prow_low, prow_right, prow_high)
    well_tap = pfets[middle - 1][2] + 145 + 650
    tap_strip(sheet, well_tap, prow_low, well_tap + 290, n_high - 145, "nsdm")
    sheet.box("li1", vp_heads[0] - 85, bar_y - 85, vp_heads[-1] + 85, bar_y + 85)
    head(sheet, vp_heads[0], bar_y)
    via1(sheet, vp_heads[0], bar_y)
    spine_tap(sheet, vp_heads[0], vp_x, bar_y)
    wire(sheet, "met2", buffer_drains[0] - 160, buffer_y, buffer_drains[-1] + 160, buffer_y, 320)

    # spines
    wire(sheet, "met3", vcas_x, cascode_head, vcas_x, vcas_y, 330)
    wire(sheet, "met3", vp_x, cascode_lines["vp"], vp_x, bar_y, 330)
    wire(sheet, "met3", vn_x, head_y, vn_x, pfet_head, 330)
    wire(sheet, "met3", rs_x, rs_y, rs_x, high_tracks["r"], 330)

    # well ring at vdd, substrate ring at vss
    n_left, n_right = ring_left + 1070, ring_right - 1070
    tap_ring(sheet, n_left, n_low, n_right, n_high, "n")
    sheet.box("nwell", n_left - 180, n_low - 180, n_right + 180, n_high + 180)
    ring_high = n_high + 180 + 600 + 290
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "p")

    # port labels
    def unit_drain(name):
        return units[UNITS.index(name)][2]
    sheet.label("ib_trim", drains["ib_trim"][0], cascode_low + N_WIDTH // 2)
    sheet.label("ib_mixer", drains["ib_mixer"][0], cascode_low + N_WIDTH // 2)
    sheet.label("ib_buffer", buffer_drains[0], prow_low + P_WIDTH // 2)
    sheet.label("en", en_gate, pfet_head)
    sheet.label("en_n", enable_gate, pfet_head)
    sheet.label("vdd", (n_left + n_right) // 2, n_high - 145)
    sheet.label("vss", (ring_left + ring_right) // 2, ring_low + 145)

    # inner nets that the chain's testbenches read on the extracted netlist
    sheet.label("vn", drains["vn"][0], cascode_low + N_WIDTH // 2)
    sheet.label("vp", drains["vp"][0], cascode_low + N_WIDTH // 2)
    sheet.label("vcas", pfets[PFETS.index("3")][2], prow_low + P_WIDTH // 2)
    sheet.label("rs", rs_places[0], N_WIDTH // 2)
    sheet.label("tail1", unit_drain("a"), N_WIDTH // 2)
    sheet.label("tail2", unit_drain("b"), N_WIDTH // 2)
    sheet.label("tail3", unit_drain("t"), N_WIDTH // 2)
    sheet.label("tail4", unit_drain("m"), N_WIDTH // 2)
    sheet.label("kick", kick_strip, pfet_low + 210)
    sheet.label("pull_top", top_strip, pfet_low + 210)
    sheet.label("pull1", pull_strips[1], pfet_low + 210)
    sheet.label("pull2", pull_strips[2], pfet_low + 210)
    return sheet
