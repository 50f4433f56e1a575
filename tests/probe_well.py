# ----------------------------------------------------------------------
# probe_well.py  NWell, pSD and latch-up rule probes
# ----------------------------------------------------------------------
from math import isqrt

from probe_canvas import Probe

# Every edge that is not measured keeps CLEAR beyond its own rule, so a
# table that is one step wrong elsewhere raises no marker in these probes.
# The contact is the exception, because Cnt.a fixes its width exactly.
CLEAR  = 500    # nm
DEVICE = 1000   # nm, width of every transistor and P+Activ block
LENGTH = 2000   # nm, run length of a well probe

# ----------------------------------------------------------------------
# Shared shapes
# ----------------------------------------------------------------------


def snap_up(value, rules):
    return -(-value // rules["grid"]) * rules["grid"]


def snap_down(value, rules):
    return value // rules["grid"] * rules["grid"]


def tie_side(rules):
    """Side of a square tie that holds one contact and meets the Activ and Metal1 area rules."""
    least = max(rules["Cnt.a"] + 2 * rules["Cnt.c"],
                snap_up(isqrt(rules["Act.d"] - 1) + 1, rules),
                snap_up(isqrt(rules["M1.d"] - 1) + 1, rules))
    return least + CLEAR


def tie(canvas, x, y, rules, substrate=False):
    """Contacted tie with its lower left Activ corner at (x, y).

    The maximal deck flags a tie without a contact (LU.d, LU.d1), so every
    tie carries one contact under a Metal1 pad.
    """
    side = tie_side(rules)
    inset = snap_down((side - rules["Cnt.a"]) // 2, rules)
    canvas.box("Activ", x, y, x + side, y + side)
    canvas.box("Cont", x + inset, y + inset, x + inset + rules["Cnt.a"], y + inset + rules["Cnt.a"])
    canvas.box("Metal1", x, y, x + side, y + side)
    if substrate:
        grow = rules["pSD.c"]
        canvas.box("pSD", x - grow, y - grow, x + side + grow, y + side + grow)


def p_block(canvas, x, y, rules):
    """P+Activ block of DEVICE side under pSD."""
    grow = rules["pSD.c"] + CLEAR
    canvas.box("Activ", x, y, x + DEVICE, y + DEVICE)
    canvas.box("pSD", x - grow, y - grow, x + DEVICE + grow, y + DEVICE + grow)


def transistor(canvas, x, y, rules):
    """Gate across an Activ strip of DEVICE width; returns the Activ right edge and the gate span."""
    extension = rules["Act.c"] + CLEAR
    length = rules["Gat.a"] + CLEAR
    cap = rules["Gat.c"] + CLEAR
    right = x + 2 * extension + length
    gate = x + extension
    canvas.box("Activ", x, y, right, y + DEVICE)
    canvas.box("GatPoly", gate, y - cap, gate + length, y + DEVICE + cap)
    return right, (gate, gate + length)


# ----------------------------------------------------------------------
# NWell width and notch
# ----------------------------------------------------------------------


def draw_nw_a(canvas, value, rules):
    canvas.box("NWell", 0, 0, value, LENGTH)


def draw_nw_b(canvas, value, rules):
    # a notch in one well, so both sides are on the same net
    arm = rules["NW.a"] + CLEAR
    right = 2 * arm + value
    canvas.polygon("NWell", [(0, 0), (right, 0), (right, LENGTH), (arm + value, LENGTH),
                             (arm + value, arm), (arm, arm), (arm, LENGTH), (0, LENGTH)])


# ----------------------------------------------------------------------
# NWell enclosure and space to Activ
# ----------------------------------------------------------------------


def draw_nw_c(canvas, value, rules):
    # the pSD overhangs the measured NWell edge, so the probe starts at the pSD
    side = tie_side(rules)
    room = rules["pSD.c"] + CLEAR
    margin = rules["NW.c"] + CLEAR
    left = room + value
    p_block(canvas, left, margin, rules)
    tie_x = left + DEVICE + room + CLEAR
    tie(canvas, tie_x, margin, rules)
    canvas.box("NWell", room, 0, tie_x + side + rules["NW.e"] + CLEAR, 2 * margin + DEVICE)


def draw_nw_d(canvas, value, rules):
    well = rules["NW.a"] + CLEAR
    canvas.box("NWell", 0, 0, well, DEVICE + 2 * CLEAR)

    # N+Activ and its LU.b tie
    n_x = well + value
    canvas.box("Activ", n_x, CLEAR, n_x + DEVICE, CLEAR + DEVICE)
    tie(canvas, n_x + DEVICE + rules["pSD.d"] + CLEAR + rules["pSD.c"], CLEAR, rules, substrate=True)


def draw_nw_e(canvas, value, rules):
    side = tie_side(rules)
    margin = rules["NW.e"] + CLEAR
    tie(canvas, value, margin, rules)
    canvas.box("NWell", 0, 0, value + side + margin, side + 2 * margin)


def draw_nw_f(canvas, value, rules):
    side = tie_side(rules)
    well = rules["NW.a"] + CLEAR
    bottom = rules["pSD.c"] + CLEAR
    canvas.box("NWell", 0, 0, well, side + 2 * bottom)
    tie(canvas, well + value, bottom, rules, substrate=True)


# ----------------------------------------------------------------------
# pSD enclosure and space
# ----------------------------------------------------------------------


def draw_psd_c(canvas, value, rules):
    side = tie_side(rules)
    margin = rules["NW.c"] + CLEAR
    room = rules["pSD.c"] + CLEAR

    # P+Activ with one pSD edge at the measured enclosure
    canvas.box("Activ", margin, margin, margin + DEVICE, margin + DEVICE)
    canvas.box("pSD", margin - value, margin - room, margin + DEVICE + room, margin + DEVICE + room)

    # NWell tie for LU.a
    tie_x = margin + DEVICE + room + CLEAR
    tie(canvas, tie_x, margin, rules)
    canvas.box("NWell", 0, 0, tie_x + side + rules["NW.e"] + CLEAR, 2 * margin + DEVICE)


def draw_psd_d(canvas, value, rules):
    side = tie_side(rules)
    grow = rules["pSD.c"]
    tie(canvas, grow, CLEAR + grow, rules, substrate=True)
    n_x = grow + side + grow + value
    canvas.box("Activ", n_x, CLEAR, n_x + DEVICE, CLEAR + DEVICE)


def draw_psd_i(canvas, value, rules):
    side = tie_side(rules)
    margin = rules["NW.c"] + CLEAR
    room = rules["pSD.c"] + CLEAR

    # pFET with pSD at the measured distance below its gate
    right, _ = transistor(canvas, margin, margin, rules)
    canvas.box("pSD", margin - room, margin - value, right + room, margin + DEVICE + rules["pSD.i"] + CLEAR)

    # NWell tie for LU.a
    tie_x = right + room + CLEAR
    tie(canvas, tie_x, margin, rules)
    canvas.box("NWell", 0, 0, tie_x + side + rules["NW.e"] + CLEAR, 2 * margin + DEVICE)


def draw_psd_j(canvas, value, rules):
    # The gate end cap runs under the pSD, so the tie sits beside the gate
    # column. That tie is the nFET's LU.b tie as well.
    side = tie_side(rules)
    grow = rules["pSD.c"]
    bottom = rules["Gat.c"] + CLEAR
    top = bottom + DEVICE
    _, (_, gate_right) = transistor(canvas, CLEAR, bottom, rules)
    tie_x = gate_right + rules["Gat.d"] + CLEAR
    tie_y = top + value + grow
    tie(canvas, tie_x, tie_y, rules)
    canvas.box("pSD", CLEAR, top + value, tie_x + side + grow, tie_y + side + grow)


# ----------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------


def draw_lu_a(canvas, value, rules):
    # the value runs from the tie to the far edge of the P+Activ block
    side = tie_side(rules)
    margin = rules["NW.c"] + CLEAR
    tie_x = rules["NW.e"] + CLEAR
    reach = tie_x + side + value
    tie(canvas, tie_x, margin + snap_down((DEVICE - side) // 2, rules), rules)
    p_block(canvas, reach - DEVICE, margin, rules)
    canvas.box("NWell", 0, 0, reach + margin, 2 * margin + DEVICE)


# ----------------------------------------------------------------------
# Probe table
# ----------------------------------------------------------------------

PROBES = {
    "NW.a":  Probe("min", draw_nw_a,  span=(1000, 2500)),
    "NW.b":  Probe("min", draw_nw_b,  span=(3500, 2500)),
    "NW.c":  Probe("min", draw_nw_c,  span=(5500, 3000)),
    "NW.d":  Probe("min", draw_nw_d,  span=(5000, 2500)),
    "NW.e":  Probe("min", draw_nw_e,  span=(2500, 3000)),
    "NW.f":  Probe("min", draw_nw_f,  span=(3000, 3000)),
    "pSD.c": Probe("min", draw_psd_c, span=(5500, 3000)),
    "pSD.d": Probe("min", draw_psd_d, span=(3000, 2500)),
    "pSD.i": Probe("min", draw_psd_i, span=(6500, 3000)),
    "pSD.j": Probe("min", draw_psd_j, span=(4000, 4000)),
    "LU.a":  Probe("max", draw_lu_a,  span=(24000, 3000)),
}
