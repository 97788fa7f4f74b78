"""if_buffer: two body-tied followers over deep n-well with their drain switches, the sink row and the bias pull."""
from shapes import Sheet, fingers, gate, gate_bars, head, implant, tap_ring, tap_strip, unit_row, via1, via2, wire


# Sink row, one 10/2 unit a letter, each on its own diffusion with the source
# on the left: i is the bias diode, p and n the two sinks, d an end dummy.
PLACEMENT = "d p n p n p n p n i n p n p n p n p d".split()

UNIT_WIDTH = 10000
UNIT_LENGTH = 2000
UNIT_PITCH = 2 * 290 + UNIT_LENGTH + 270
HEAD_Y = UNIT_WIDTH + 335
BUS_Y = {"out_p": 3500, "out_n": 6500}

FINGER = 20000
FOLLOWER_LENGTH = 250
SWITCH_LENGTH = 350

# Each half sits in its own deep n-well, the p half left of the axis and the n
# half its mirror image. The follower's p-well is the hole in the n-well ring
# at the bottom of the deep n-well; the drain switch sits in the n-well above it.
DEEP_LEFT, DEEP_RIGHT = -28150, -3150
DEEP_LOW, DEEP_HIGH = 14400, 22900
HOLE_HIGH = 19540
FOLLOWER_LEFT, FOLLOWER_LOW = -25550, 16800
SWITCH_LEFT, SWITCH_LOW = -24355, 20200
FOLLOWER_BAR = FOLLOWER_LEFT - 320
SWITCH_BAR = SWITCH_LEFT + FINGER + 360
RISER_X = -14250
DRAIN_X = -15550
STUBS = (-22550, -8550)
SWITCH_STUBS = (-20355, -8355)

PULL_LOW = 11100
PULL_HEAD = 12420
TAP_LOW = 13000
RING = (-29550, -1000, 29550, 24300)


class Turned:
    """Draws a part with x and y exchanged, for devices whose fingers run along x."""

    def __init__(self, part):
        self.part = part

    def box(self, layer, x1, y1, x2, y2):
        self.part.box(layer, y1, x1, y2, x2)


class Flipped:
    """Draws a part mirrored about the line x = 0."""

    def __init__(self, sheet):
        self.sheet = sheet

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, -x1, y1, -x2, y2)


def check_centroids(placement):
    middle = (len(placement) - 1) / 2
    assert placement[int(middle)] == "i"
    for group in ("p", "n"):
        places = [k for k, name in enumerate(placement) if name == group]
        assert len(places) == 8 and sum(places) == middle * len(places), group
    assert placement[0] == placement[-1] == "d"


def half(part, bus_y):
    """One follower and its drain switch, drawn for the p side."""
    turned = Turned(part)

    # deep n-well, n-well ring to vdd and the follower's p-well hole
    hole = (DEEP_LEFT + 1030, DEEP_LOW + 1030, DEEP_RIGHT - 1030, HOLE_HIGH)
    outer = (DEEP_LEFT - 400, DEEP_LOW - 400, DEEP_RIGHT + 400, DEEP_HIGH + 400)
    part.box("dnwell", DEEP_LEFT, DEEP_LOW, DEEP_RIGHT, DEEP_HIGH)
    part.box("nwell", outer[0], outer[1], hole[0], outer[3])
    part.box("nwell", hole[2], outer[1], outer[2], outer[3])
    part.box("nwell", hole[0], outer[1], hole[2], hole[1])
    part.box("nwell", hole[0], hole[3], hole[2], outer[3])
    tap_ring(part, DEEP_LEFT + 170, DEEP_LOW + 170, DEEP_RIGHT - 170, DEEP_HIGH - 170, "n")
    tap_ring(part, hole[0] + 400, hole[1] + 400, hole[2] - 400, hole[3] - 400, "p")
    ring_low = hole[1] + 545
    ring_high = hole[3] - 545

    # follower, two fingers along x, sources outward, gate contacted at its left end
    follower_right = FOLLOWER_LEFT + FINGER
    (source_low, drain, source_high), gates = fingers(turned, FOLLOWER_LOW, FOLLOWER_LEFT, FINGER, FOLLOWER_LENGTH, 2)
    follower_high = source_high + 145
    implant(part, "nsdm", FOLLOWER_LEFT, FOLLOWER_LOW, follower_right, follower_high)
    part.box("lvtn", FOLLOWER_LEFT - 180, FOLLOWER_LOW - 180, follower_right + 180, follower_high + 180)
    gate_bars(turned, [(y, "in") for y in gates], FOLLOWER_LENGTH, FOLLOWER_LEFT, follower_right,
              {"in": FOLLOWER_BAR})

    # body on the source: both source strips to the p-tap ring
    for x in STUBS:
        wire(part, "met1", x, source_low, x, ring_low, 230)
        wire(part, "met1", x, source_high, x, ring_high, 230)

    # drain switch, vdd strips outward, gate contacted at its right end
    switch_right = SWITCH_LEFT + FINGER
    (vdd_low, switch_drain, vdd_high), switch_gates = fingers(turned, SWITCH_LOW, SWITCH_LEFT, FINGER, SWITCH_LENGTH, 2)
    implant(part, "psdm", SWITCH_LEFT, SWITCH_LOW, switch_right, vdd_high + 145)
    gate_bars(turned, [(y, "en_n") for y in switch_gates], SWITCH_LENGTH, SWITCH_LEFT, switch_right,
              {"en_n": SWITCH_BAR})
    vdd_ring_left = DEEP_LEFT + 315
    vdd_ring_top = DEEP_HIGH - 315
    wire(part, "met1", vdd_ring_left, vdd_low, SWITCH_LEFT + 20, vdd_low, 230)
    for x in SWITCH_STUBS:
        wire(part, "met1", x, vdd_high, x, vdd_ring_top, 230)

    # drain between follower and switch
    via1(part, DRAIN_X, drain)
    via1(part, DRAIN_X, switch_drain)
    wire(part, "met2", DRAIN_X, drain, DRAIN_X, switch_drain, 320)

    # output down to its bus over the sink row in met3, clear of the other bus
    via1(part, RISER_X, ring_low)
    wire(part, "met2", RISER_X, ring_low, RISER_X, ring_low - 600, 320)
    via2(part, RISER_X, ring_low - 600)
    wire(part, "met3", RISER_X, ring_low - 600, RISER_X, bus_y, 330)
    via2(part, RISER_X, bus_y)

    # input out to the cell's side in met2
    via1(part, FOLLOWER_BAR, drain)
    wire(part, "met2", RING[0], drain, FOLLOWER_BAR, drain, 320)

    # switch gate towards the axis in met2, vdd rings joined in met1 across it
    via1(part, SWITCH_BAR, switch_drain)
    wire(part, "met2", SWITCH_BAR, switch_drain, 0, switch_drain, 320)
    wire(part, "met1", DEEP_RIGHT - 315, vdd_ring_top, 0, vdd_ring_top, 290)

    return {"in": (FOLLOWER_BAR, drain), "out": (RISER_X, ring_low), "drain": (DRAIN_X, drain),
            "en_n": (SWITCH_BAR, switch_drain), "vdd": (0, vdd_ring_top)}


def sink_row(sheet):
    """The seventeen 10/2 units and their end dummies, gates on one bar above the row."""
    left = -(len(PLACEMENT) * UNIT_PITCH - 270) // 2
    ring_low = RING[1] + 145
    units = unit_row(sheet, len(PLACEMENT), UNIT_PITCH, UNIT_WIDTH, UNIT_LENGTH, left)
    implant(sheet, "nsdm", left, 0, units[-1][2] + 145, UNIT_WIDTH)
    gate_bars(sheet, [(centre, "ibias") for name, (_, centre, _) in zip(PLACEMENT, units) if name != "d"],
              UNIT_LENGTH, 0, UNIT_WIDTH, {"ibias": HEAD_Y})

    buses = {}
    for name, (source, centre, drain) in zip(PLACEMENT, units):
        wire(sheet, "met1", source, 20, source, ring_low, 230)
        if name == "d":
            # dummy gate tied in li1 to its outer strip, both strips to the ring
            outer = source if centre < 0 else drain
            gate(sheet, centre, UNIT_LENGTH, -130, HEAD_Y)
            head(sheet, centre, HEAD_Y, metal=False)
            wire(sheet, "li1", outer, HEAD_Y, centre, HEAD_Y, 170)
            wire(sheet, "li1", outer, UNIT_WIDTH - 20, outer, HEAD_Y + 85, 170)
            wire(sheet, "met1", drain, 20, drain, ring_low, 230)
        elif name == "i":
            wire(sheet, "met1", drain, UNIT_WIDTH - 20, drain, HEAD_Y, 230)
        else:
            net = "out_" + name
            via1(sheet, drain, BUS_Y[net])
            buses.setdefault(net, []).append(drain)
    for net, places in buses.items():
        wire(sheet, "met2", min(places) - 160, BUS_Y[net], max(places) + 160, BUS_Y[net], 320)


def draw():
    check_centroids(PLACEMENT)
    sheet = Sheet("if_buffer")

    sink_row(sheet)
    places = {"p": half(sheet, BUS_Y["out_p"]), "n": half(Flipped(sheet), BUS_Y["out_n"])}

    # Bias pull above the diode, drain down to the gate bar and source up to the
    # substrate strip in li1, gate on the switches' en_n line.
    (drain, source), (centre,) = fingers(sheet, -540, PULL_LOW, 1000, 500, 1, metal=False)
    implant(sheet, "nsdm", -540, PULL_LOW, 540, PULL_LOW + 1000)
    gate(sheet, centre, 500, PULL_LOW - 130, PULL_HEAD)
    head(sheet, centre, PULL_HEAD)
    via1(sheet, centre, PULL_HEAD)
    wire(sheet, "li1", drain, PULL_LOW + 20, drain, HEAD_Y, 170)
    wire(sheet, "li1", source, PULL_LOW + 980, source, TAP_LOW + 145, 170)
    wire(sheet, "met2", centre, PULL_HEAD, centre, places["p"]["en_n"][1], 320)

    # substrate ring, and a strip of it between the sink row and the deep n-wells
    tap_ring(sheet, *RING, "p")
    tap_strip(sheet, RING[0], TAP_LOW, RING[2], TAP_LOW + 290, "psdm")

    # port labels, and the drains that testbenches probe
    for side, spots in places.items():
        sign = -1 if side == "n" else 1
        for net in ("in", "out", "drain"):
            x, y = spots[net]
            sheet.label("%s_%s" % (net, side), sign * x, y)
    sheet.label("en_n", *places["p"]["en_n"])
    sheet.label("ibias", 0, HEAD_Y)
    sheet.label("vdd", *places["p"]["vdd"])
    sheet.label("vss", 0, RING[1] + 145)
    return sheet
