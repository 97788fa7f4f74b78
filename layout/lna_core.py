"""lna_core: the input pair, its replica, the cascodes and the two MOS tank capacitors."""
from shapes import (
    Mirrored, Sheet, alternate, finger_row, fingers, gate, gate_bars, implant, lines, mcon, tap_ring, tap_strip, via1, wire,
)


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


def draw():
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
