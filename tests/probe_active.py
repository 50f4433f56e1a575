# ----------------------------------------------------------------------
# probe_active.py  Activ, GatPoly, Cont and drawing grid rule probes
# ----------------------------------------------------------------------
from math import isqrt

from probe_canvas import Probe, ProbeError

# Every edge that is not measured keeps this much room beyond its own
# rule, so a wrong value elsewhere in the table stays out of these probes.
ROOM = 100            # nm
SPAN = (6000, 6000)   # nm
BASE = 1000           # nm, lower left corner of the measured shapes
TIE  = 4000           # nm, lower left corner of the substrate tie


# ----------------------------------------------------------------------
# Shared shapes
# ----------------------------------------------------------------------

def inset(rules):
    """Activ or GatPoly enclosure of a contact on an unmeasured side."""
    return rules["Cnt.c"] + ROOM


def cover(canvas, x0, y0, x1, y1, rules):
    """Metal1 over the contacts in this box, grown until it meets twice the area rule."""
    grow = rules["M1.c1"] + ROOM
    while (x1 - x0 + 2 * grow) * (y1 - y0 + 2 * grow) < 2 * rules["M1.d"]:
        grow += rules["grid"]
    canvas.box("Metal1", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def contact(canvas, x, y, rules, size=None):
    size = rules["Cnt.a"] if size is None else size
    canvas.box("Cont", x, y, x + size, y + size)
    cover(canvas, x, y, x + size, y + size, rules)


def tie(canvas, x, y, rules, left=None, contacts=1, space=None, size=None):
    """Substrate tie in pSD holding a row of contacts, lower left Activ corner at (x, y).

    left is the Activ enclosure on the left of the first contact, space the
    gap between contacts and size their side; each defaults to a legal value.
    """
    size = rules["Cnt.a"] if size is None else size
    left = inset(rules) if left is None else left
    space = rules["Cnt.b"] + ROOM if space is None else space
    margin = inset(rules)
    while (2 * margin + rules["Cnt.a"]) ** 2 < 2 * rules["Act.d"]:
        margin += rules["grid"]
    row = contacts * size + (contacts - 1) * space
    right = x + left + row + margin
    top = y + 2 * margin + size
    canvas.box("Activ", x, y, right, top)
    for number in range(contacts):
        canvas.box("Cont", x + left + number * (size + space), y + margin,
                   x + left + number * (size + space) + size, y + margin + size)
    cover(canvas, x + left, y + margin, x + left + row, y + margin + size, rules)
    grow = rules["pSD.c"]
    canvas.box("pSD", x - grow, y - grow, right + grow, top + grow)


def nmos(canvas, x, y, rules, left=None, right=None, cap=None, length=None, width=None):
    """NFET with its Activ lower left corner at (x, y); returns the gate's x span.

    left and right are the Activ extensions beyond the gate, cap the GatPoly
    end cap above the Activ. The cap below is always a legal one.
    """
    left = 2 * rules["Act.c"] if left is None else left
    right = 2 * rules["Act.c"] if right is None else right
    cap = 2 * rules["Gat.c"] if cap is None else cap
    length = rules["Gat.a"] if length is None else length
    width = 4 * rules["Act.a"] if width is None else width
    gate = (x + left, x + left + length)
    canvas.box("Activ", x, y, gate[1] + right, y + width)
    canvas.box("GatPoly", gate[0], y - 2 * rules["Gat.c"], gate[1], y + width + cap)
    return gate


def poly_line(canvas, x, y, rules, width):
    # twenty gate lengths keep the line well above the GatPoly area rule (Gat.e)
    canvas.box("GatPoly", x, y, x + width, y + 20 * rules["Gat.a"])


def outline(area, least, rules):
    """Outline of exactly `area` nm2 on the grid, no part narrower than `least`."""
    grid = rules["grid"]
    if area <= 0 or area % (grid * grid):
        raise ProbeError(f"area {area} nm2 is not a whole number of grid squares")
    units = area // (grid * grid)
    narrowest = -(-least // grid)
    heights = range(isqrt(units), narrowest - 1, -1)
    for height in heights:
        if units % height == 0:
            width = units // height * grid
            return [(0, 0), (width, 0), (width, height * grid), (0, height * grid)]

    # a step one grid high on the top edge makes up the rest
    for height in heights:
        width, rest = divmod(units, height)
        if narrowest <= rest <= width:
            w, h, tab = width * grid, height * grid, rest * grid
            return [(0, 0), (w, 0), (w, h + grid), (w - tab, h + grid), (w - tab, h), (0, h)]
    raise ProbeError(f"no outline of {area} nm2 is at least {least} nm wide")


# ----------------------------------------------------------------------
# Activ
# ----------------------------------------------------------------------

def act_a(canvas, value, rules):
    canvas.box("Activ", BASE, BASE, BASE + value, BASE + 20 * rules["Act.a"])
    tie(canvas, TIE, BASE, rules)


def act_b(canvas, value, rules):
    width = 2 * rules["Act.a"]
    length = 20 * rules["Act.a"]
    canvas.box("Activ", BASE, BASE, BASE + width, BASE + length)
    canvas.box("Activ", BASE + width + value, BASE, BASE + 2 * width + value, BASE + length)
    tie(canvas, TIE, BASE, rules)


def act_c(canvas, value, rules):
    nmos(canvas, BASE, BASE, rules, right=value)
    tie(canvas, TIE, BASE, rules)


def act_d(canvas, value, rules):
    # value in nm2
    points = outline(value, rules["Act.a"] + ROOM, rules)
    canvas.polygon("Activ", [(BASE + x, BASE + y) for x, y in points])
    tie(canvas, TIE, BASE, rules)


# ----------------------------------------------------------------------
# Cont
# ----------------------------------------------------------------------

def cnt_a(canvas, value, rules):
    tie(canvas, BASE, BASE, rules, size=value)


def cnt_b(canvas, value, rules):
    tie(canvas, BASE, BASE, rules, contacts=2, space=value)


def cnt_c(canvas, value, rules):
    tie(canvas, BASE, BASE, rules, left=value)


def cnt_d(canvas, value, rules):
    margin = rules["Cnt.d"] + ROOM
    size = rules["Cnt.a"]
    canvas.box("GatPoly", BASE, BASE, BASE + value + size + margin, BASE + 2 * margin + size)
    contact(canvas, BASE + value, BASE + margin, rules)


def cnt_e(canvas, value, rules):
    # the gate is as long as the contact pad, so no GatPoly edge faces the Activ (Gat.d)
    margin = rules["Cnt.d"] + ROOM
    size = rules["Cnt.a"]
    width = 4 * rules["Act.a"]
    cap = value + size + margin
    gate = nmos(canvas, BASE, BASE, rules, cap=cap, length=size + 2 * margin, width=width)
    contact(canvas, gate[0] + margin, BASE + width + value, rules)
    tie(canvas, TIE, BASE, rules)


def cnt_f(canvas, value, rules):
    size = rules["Cnt.a"]
    margin = inset(rules)
    gate = nmos(canvas, BASE, BASE, rules, right=value + size + margin, width=size + 2 * margin)
    contact(canvas, gate[1] + value, BASE + margin, rules)
    tie(canvas, TIE, BASE, rules)


# ----------------------------------------------------------------------
# GatPoly
# ----------------------------------------------------------------------

def gat_a(canvas, value, rules):
    poly_line(canvas, BASE, BASE, rules, value)


def gat_b(canvas, value, rules):
    width = 2 * rules["Gat.a"]
    poly_line(canvas, BASE, BASE, rules, width)
    poly_line(canvas, BASE + width + value, BASE, rules, width)


def gat_c(canvas, value, rules):
    nmos(canvas, BASE, BASE, rules, cap=value)
    tie(canvas, TIE, BASE, rules)


def gat_d(canvas, value, rules):
    width = 4 * rules["Act.a"]
    canvas.box("Activ", BASE, BASE, BASE + width, BASE + 20 * rules["Act.a"])
    poly_line(canvas, BASE + width + value, BASE, rules, 2 * rules["Gat.a"])
    tie(canvas, TIE, BASE, rules)


# ----------------------------------------------------------------------
# Drawing grid
# ----------------------------------------------------------------------

def grid(canvas, value, rules):
    # value is an offset from the slot origin, on the grid or one nm off it
    side = 10 * rules["Gat.a"]
    canvas.box("GatPoly", BASE + value, BASE + value, BASE + value + side, BASE + value + side)


PROBES = {
    "Act.a": Probe("min",   act_a, SPAN),
    "Act.b": Probe("min",   act_b, SPAN),
    "Act.c": Probe("min",   act_c, SPAN),
    "Act.d": Probe("min",   act_d, SPAN),
    # an oversized contact is no longer a square Cont to the maximal deck,
    # which then checks it as a ContBar, too narrow and too short
    "Cnt.a": Probe("exact", cnt_a, SPAN, also=("CntB.a", "CntB.a1")),
    "Cnt.b": Probe("min",   cnt_b, SPAN),
    "Cnt.c": Probe("min",   cnt_c, SPAN),
    "Cnt.d": Probe("min",   cnt_d, SPAN),
    "Cnt.e": Probe("min",   cnt_e, SPAN),
    "Cnt.f": Probe("min",   cnt_f, SPAN),
    "Gat.a": Probe("min",   gat_a, SPAN),
    "Gat.b": Probe("min",   gat_b, SPAN),
    "Gat.c": Probe("min",   gat_c, SPAN),
    "Gat.d": Probe("min",   gat_d, SPAN),
    "grid":  Probe("grid",  grid,  SPAN, flags=("gatpoly_drw_Offgrid",)),
}
