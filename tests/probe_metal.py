# ----------------------------------------------------------------------
# probe_metal.py  Metal1, Via1 and Metal2 rule probes
# ----------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

from probe_canvas import Probe, ProbeError

# M1.e's width and run length and the GatPoly area are deck parameters
# that the rule table lacks, so they are read when a probe is drawn. The
# deck merges sg13g2_tech_default.json over the pycell values, so this
# file holds the numbers it checks.
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK_VALUES = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

SPAN = (3000, 3000)


def deck_value(name, scale=1e3):
    try:
        value = json.loads(DECK_VALUES.read_text(encoding="utf-8"))["drc_rules"][name]
        return round(float(value) * scale)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ProbeError(f"cannot read deck value {name} from {DECK_VALUES}: {error!r}")


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

def place(canvas, shapes):
    """Draw boxes (layer, x0, y0, x1, y1) and outlines (layer, points) shifted into the first quadrant."""
    corners = []
    for _, *rest in shapes:
        corners += rest[0] if len(rest) == 1 else [rest[0:2], rest[2:4]]
    left = min(x for x, _ in corners)
    bottom = min(y for _, y in corners)
    for layer, *rest in shapes:
        if len(rest) == 1:
            canvas.polygon(layer, [(x - left, y - bottom) for x, y in rest[0]])
        else:
            x0, y0, x1, y1 = rest
            canvas.box(layer, x0 - left, y0 - bottom, x1 - left, y1 - bottom)


def round_up(length, grid):
    return -(-length // grid) * grid


def half_up(length, grid):
    return round_up(-(-length // 2), grid)


def run_for(area, width, grid):
    """Shortest length on the grid that gives a line of this width the area."""
    return round_up(-(-area // width), grid)


def enclosure_for(size, least, area, grid):
    """Enclosure of a square, at least `least`, whose outer square reaches the area."""
    enclosure = least
    while (size + 2 * enclosure) ** 2 < area:
        enclosure += grid
    return enclosure


def outline(area, least, grid):
    """Outline of exactly `area` nm2 on the grid, no part narrower than `least`."""
    if area <= 0 or area % (grid * grid):
        raise ProbeError(f"area {area} nm2 is not a positive whole number of grid squares")
    units = area // (grid * grid)
    narrowest = -(-least // grid)
    heights = range(math.isqrt(units), narrowest - 1, -1)
    for height in heights:
        if units % height == 0:
            return rectangle(units // height * grid, height * grid)

    # one grid-high tab on the top edge makes up the rest
    for height in heights:
        width, rest = divmod(units, height)
        if narrowest <= rest <= width:
            w, h, tab = width * grid, height * grid, rest * grid
            return [(0, 0), (w, 0), (w, h + grid), (w - tab, h + grid), (w - tab, h), (0, h)]
    raise ProbeError(f"no outline of {area} nm2 is at least {least} nm wide")


def rectangle(width, height):
    return [(0, 0), (width, 0), (width, height), (0, height)]


def contact(rules):
    """Cont at the origin on a GatPoly pad with the Cnt.d enclosure."""
    # Field poly rather than Activ, because N+ Activ in PWell would need a
    # substrate tie for LU.b and the tie brings pSD rules the table lacks.
    size, grid = rules["Cnt.a"], rules["grid"]
    least = max(rules["Cnt.d"], half_up(rules["Gat.a"] - size, grid))
    enclosure = enclosure_for(size, least, deck_value("Gat_e", 1e6), grid)
    return [("Cont", 0, 0, size, size),
            ("GatPoly", -enclosure, -enclosure, size + enclosure, size + enclosure)]


def via(rules, x=0, size=None):
    size = rules["V1.a"] if size is None else size
    return ("Via1", x, 0, x + size, size)


def pad(layer, inner, enclosure, area, grid):
    """Square pad around the box `inner` with at least this enclosure and area."""
    _, x0, y0, x1, y1 = inner
    width, height = x1 - x0, y1 - y0
    margin = enclosure_for(max(width, height), enclosure, area, grid)
    return (layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def metal1_pad(rules, inner):
    return pad("Metal1", inner, rules["V1.c1"], rules["M1.d"], rules["grid"])


def metal2_pad(rules, inner):
    return pad("Metal2", inner, rules["M2.c1"], rules["M2.d"], rules["grid"])


def hull(*boxes):
    return ("", min(b[1] for b in boxes), min(b[2] for b in boxes),
            max(b[3] for b in boxes), max(b[4] for b in boxes))


# ----------------------------------------------------------------------
# Metal1
# ----------------------------------------------------------------------

def m1_width(canvas, value, rules):
    length = run_for(rules["M1.d"], value, rules["grid"])
    place(canvas, [("Metal1", 0, 0, length, value)])


def m1_space(canvas, value, rules):
    width = rules["M1.a"]
    length = run_for(rules["M1.d"], width, rules["grid"])
    place(canvas, [("Metal1", 0, 0, length, width),
                   ("Metal1", 0, width + value, length, 2 * width + value)])


def m1_cont_enclosure(canvas, value, rules):
    # Cont on the lower edge of a pad, end caps on the other three sides
    size, cap = rules["Cnt.a"], rules["M1.c1"]
    width = size + 2 * cap
    height = max(size + cap + value, run_for(rules["M1.d"], width, rules["grid"]))
    place(canvas, contact(rules) + [("Metal1", -cap, -value, size + cap, height - value)])


def m1_cont_endcap(canvas, value, rules):
    size, grid = rules["Cnt.a"], rules["grid"]
    side = max(rules["M1.c"], half_up(rules["M1.a"] - size, grid))
    width = size + 2 * side
    length = max(size + value + rules["M1.c1"], run_for(rules["M1.d"], width, grid))
    place(canvas, contact(rules) + [("Metal1", -value, -side, length - value, size + side)])


def m1_area(canvas, value, rules):
    # value in nm2; the table area 90000 nm2 is drawn as 300 x 300 nm
    place(canvas, [("Metal1", outline(value, rules["M1.a"], rules["grid"]))])


def m1_wide_space(canvas, value, rules):
    # lines twice the deck's width and run length, so only the space decides
    wide = 2 * deck_value("M1_e_w")
    run = 2 * deck_value("M1_e_cr")
    narrow = rules["M1.a"]
    place(canvas, [("Metal1", 0, 0, run, wide),
                   ("Metal1", 0, wide + value, run, wide + value + narrow)])


# ----------------------------------------------------------------------
# Metal2
# ----------------------------------------------------------------------

def m2_width(canvas, value, rules):
    length = run_for(rules["M2.d"], value, rules["grid"])
    place(canvas, [("Metal2", 0, 0, length, value)])


def m2_space(canvas, value, rules):
    width = rules["M2.a"]
    length = run_for(rules["M2.d"], width, rules["grid"])
    place(canvas, [("Metal2", 0, 0, length, width),
                   ("Metal2", 0, width + value, length, 2 * width + value)])


def m2_via_enclosure(canvas, value, rules):
    # Via1 on the lower edge of a pad, end caps on the other three sides
    cut = via(rules)
    size, cap = rules["V1.a"], rules["M2.c1"]
    width = size + 2 * cap
    height = max(size + cap + value, run_for(rules["M2.d"], width, rules["grid"]))
    place(canvas, [cut, metal1_pad(rules, cut),
                   ("Metal2", -cap, -value, size + cap, height - value)])


def m2_via_endcap(canvas, value, rules):
    cut = via(rules)
    size, grid = rules["V1.a"], rules["grid"]
    side = max(rules["M2.c"], half_up(rules["M2.a"] - size, grid))
    width = size + 2 * side
    length = max(size + value + rules["M2.c1"], run_for(rules["M2.d"], width, grid))
    place(canvas, [cut, metal1_pad(rules, cut),
                   ("Metal2", -value, -side, length - value, size + side)])


def m2_area(canvas, value, rules):
    # value in nm2; the table area 144000 nm2 is drawn as 360 x 400 nm
    place(canvas, [("Metal2", outline(value, rules["M2.a"], rules["grid"]))])


# ----------------------------------------------------------------------
# Via1
# ----------------------------------------------------------------------

def v1_width(canvas, value, rules):
    cut = via(rules, size=value)
    place(canvas, [cut, metal1_pad(rules, cut), metal2_pad(rules, cut)])


def v1_space(canvas, value, rules):
    first = via(rules)
    second = via(rules, x=rules["V1.a"] + value)
    both = hull(first, second)
    place(canvas, [first, second, metal1_pad(rules, both), metal2_pad(rules, both)])


def v1_enclosure(canvas, value, rules):
    # a Metal1 line over the via, the sides at the enclosure under test
    cut = via(rules)
    size, cap = rules["V1.a"], rules["V1.c1"]
    width = size + 2 * value
    length = max(size + 2 * cap, run_for(rules["M1.d"], width, rules["grid"]))
    place(canvas, [cut, metal2_pad(rules, cut),
                   ("Metal1", -cap, -value, length - cap, size + value)])


def v1_endcap(canvas, value, rules):
    cut = via(rules)
    size, grid = rules["V1.a"], rules["grid"]
    side = rules["V1.c"]
    width = size + 2 * side
    length = max(size + value + rules["V1.c1"], run_for(rules["M1.d"], width, grid))
    place(canvas, [cut, metal2_pad(rules, cut),
                   ("Metal1", -value, -side, length - value, size + side)])


# ----------------------------------------------------------------------
# Probe list
# ----------------------------------------------------------------------

# A Cont sticking out of Metal1 is also caught by Cnt.h (Cont must be
# covered with Metal1) and by M1.c1, whose check flags any uncovered part.
# V1.c1 repeats the V1.c minimum inside its own check, so a Via1 enclosure
# below V1.c raises V1.c1 as well.
CONT_UNCOVERED = ("Cnt.h", "M1.c1")
VIA_SIDE = ("V1.c1",)

PROBES = {
    "M1.a":  Probe("min",   m1_width,          SPAN),
    "M1.b":  Probe("min",   m1_space,          SPAN),
    "M1.c":  Probe("min",   m1_cont_enclosure, SPAN, also=CONT_UNCOVERED),
    "M1.c1": Probe("min",   m1_cont_endcap,    SPAN),
    "M1.d":  Probe("min",   m1_area,           SPAN),
    "M1.e":  Probe("min",   m1_wide_space,     SPAN),
    "M2.a":  Probe("min",   m2_width,          SPAN),
    "M2.b":  Probe("min",   m2_space,          SPAN),
    "M2.c":  Probe("min",   m2_via_enclosure,  SPAN),
    "M2.c1": Probe("min",   m2_via_endcap,     SPAN),
    "M2.d":  Probe("min",   m2_area,           SPAN),
    "V1.a":  Probe("exact", v1_width,          SPAN),
    "V1.b":  Probe("min",   v1_space,          SPAN),
    "V1.c":  Probe("min",   v1_enclosure,      SPAN, also=VIA_SIDE),
    "V1.c1": Probe("min",   v1_endcap,         SPAN),
}
