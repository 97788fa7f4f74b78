"""mode_control: two minimum inverters in one column pair, enable to en_n and en_n to en."""
from shapes import Sheet, fingers, gate, head, implant, mcon, tap_ring, tap_strip, wire


# Strips of 0.6 um keep each gate's contact clear of the rail strip beside it.
SD = 600
N_WIDTH = 420
P_WIDTH = 840
LENGTH = 150


def draw():
    sheet = Sheet("mode_control")

    # nfets below, pfets above, each row the two inverters about a shared rail strip
    n_low, p_low = 0, 1200
    n_high, p_high = n_low + N_WIDTH, p_low + P_WIDTH
    (n_out_n, n_vss, n_out), (first, second) = fingers(sheet, 0, n_low, N_WIDTH, LENGTH, 2, SD)
    (p_out_n, p_vdd, p_out), _ = fingers(sheet, 0, p_low, P_WIDTH, LENGTH, 2, SD)
    right = n_out + SD // 2
    implant(sheet, "nsdm", 0, n_low, right, n_high)
    implant(sheet, "psdm", 0, p_low, right, p_high)

    # enable from below, en_n from between the rows
    input_y = n_low - 335
    middle_y = n_high + 335
    gate(sheet, first, LENGTH, input_y, p_high + 130)
    head(sheet, first, input_y)
    gate(sheet, second, LENGTH, n_low - 130, p_high + 130)
    head(sheet, second, middle_y, metal=False)

    # outputs joined across the rows, en_n on to the second gate
    for x in (n_out_n, n_out):
        wire(sheet, "met1", x, n_low + 20, x, p_high - 20, 230)
    mcon(sheet, n_out_n, middle_y)
    wire(sheet, "li1", n_out_n, middle_y, second, middle_y, 170)

    # n-well with its tap strip on vdd above the pfets
    tap_low = p_high + 660
    tap_strip(sheet, -200, tap_low, right + 200, tap_low + 290, "nsdm")
    sheet.box("nwell", -400, p_low - 180, right + 400, tap_low + 290 + 180)
    wire(sheet, "li1", p_vdd, p_high - 20, p_vdd, tap_low + 60, 170)

    # substrate ring, the nfets' rail strip run down to it
    ring_left, ring_right = -1200, right + 1200
    ring_low, ring_high = input_y - 865, tap_low + 290 + 180 + 690
    tap_ring(sheet, ring_left, ring_low, ring_right, ring_high, "p")
    wire(sheet, "li1", n_vss, n_low + 20, n_vss, ring_low + 230, 170)

    # port labels
    sheet.label("enable", first, input_y)
    sheet.label("en_n", n_out_n, (n_high + p_low) // 2)
    sheet.label("en", n_out, (n_high + p_low) // 2)
    sheet.label("vdd", (right) // 2, tap_low + 145)
    sheet.label("vss", (ring_left + ring_right) // 2, ring_low + 145)
    return sheet
