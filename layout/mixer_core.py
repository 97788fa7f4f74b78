"""mixer_core: the transconductor pair in two cross-coupled rows and the switching quad mirrored about its middle."""
from shapes import Sheet, finger_row, fingers, gate, gate_bars, implant, lines, tap_ring, via2, wire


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


def draw():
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
