# ----------------------------------------------------------------------
# double.py  Double-height template and mirrored plans
# ----------------------------------------------------------------------
import copy
import re
from pathlib import Path

from usefulgatesynth import rules as rule_module
from usefulgatesynth import tech
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json, write_text

GENERATOR = "python -m usefulgatesynth double-template (usefulgatesynth/double.py); do not edit"
FIRST_LINE = '{"generator": "python -m usefulgatesynth double-template'
DEFAULT_OUT = Path("tech/sg13g2_template_double.json")
SITE = "us_DoubleSite"

INTERNAL = re.compile(r"^([np])(\d+)$")


class DoubleError(UsefulError):
    """A double-height template or plan that cannot be made."""


def nm(value):
    return tech.nanometres(value)


def um(value):
    return round(value / 1000.0, 3)


# ======================================================================
# Template
# ======================================================================

def derive(single, rules):
    """The single-row template mirrored about its VDD rail."""
    grid = nm(rules.grid)
    row = nm(single["site"]["height"])
    height = 2 * row
    mirror = lambda y: height - y
    rail = single["rail"]
    if nm(rail["vss_y"]) != 0 or nm(rail["vdd_y"]) != row:
        raise DoubleError("the single-row template does not put VSS at 0 and VDD at the row height")

    # ties
    ties = single["ties"]
    substrate = [nm(ties["substrate"]["activ_y_low"]), nm(ties["substrate"]["activ_y_high"])]
    well = [nm(ties["well"]["activ_y_low"]), nm(ties["well"]["activ_y_high"])]
    if mirror(well[1]) != well[0]:
        raise DoubleError("the NWell tie strip is not centred on the VDD rail")
    offset = ties["contact_offset"]
    pitch = ties["contact_pitch"]
    offset = offset[1] if isinstance(offset, list) else offset
    pitch = pitch[1] if isinstance(pitch, list) else pitch

    # An end tie meets the Activ area rule and encloses its one contact.
    strip = well[1] - well[0]
    area = rules.value("Act.d") * 1e6
    by_area = -(-int(round(area)) // strip)
    by_contact = nm(offset) + nm(ties["contact_size"]) // 2 + nm(rules.value("Cnt.c"))
    end_length = -(-max(by_area, by_contact) // grid) * grid

    # wells and implants
    nwell = single["nwell"]
    psd = single["psd"]
    pmos = [nm(psd["pmos"]["y_low"]), nm(psd["pmos"]["y_high"])]
    tie_psd = [nm(psd["tie"]["y_low"]), nm(psd["tie"]["y_high"])]

    bands = tech.bands(rules, single)
    band_n = [nm(value) for value in bands["n"]]
    band_p = [nm(value) for value in bands["p"]]
    flip = lambda pair: [um(mirror(pair[1])), um(mirror(pair[0]))]

    template = {key: copy.deepcopy(single[key]) for key in
                ("kit", "grid", "layers", "pins", "boundary", "inv_1")}
    template.update({
        "rows": 2,
        "row": {key: value for key, value in copy.deepcopy(single).items()
                if key not in ("generator", "measured", "left_out", "differ", "notes", "sources")},
        "site": {"name": SITE, "width": single["site"]["width"], "height": um(height),
                 "symmetry": "X Y", "class": "CORE"},
        "mirror_y": um(row),
        "rail": {"width": rail["width"],
                 "rails": [{"net": "VSS", "y": 0.0}, {"net": "VDD", "y": um(row)},
                           {"net": "VSS", "y": um(height)}]},
        "ties": {
            "contact_offset": offset,
            "contact_pitch": pitch,
            "contact_size": ties["contact_size"],
            "end_length": um(end_length),
            "strips": [
                {"net": "VSS", "span": "full", "activ_y_low": um(substrate[0]), "activ_y_high": um(substrate[1])},
                {"net": "VDD", "span": "ends", "activ_y_low": um(well[0]), "activ_y_high": um(well[1])},
                {"net": "VSS", "span": "full", "activ_y_low": flip(substrate)[0],
                 "activ_y_high": flip(substrate)[1]},
            ],
        },
        "nwell": {"x_overhang": nwell["x_overhang"], "y_low": nwell["y_low"],
                  "y_high": um(mirror(nm(nwell["y_low"])))},
        "psd": [
            {"x_overhang": psd["tie"]["x_overhang"], "y_low": um(tie_psd[0]), "y_high": um(tie_psd[1])},
            {"x_overhang": psd["pmos"]["x_overhang"], "y_low": um(pmos[0]), "y_high": um(pmos[1])},
            {"x_overhang": psd["pmos"]["x_overhang"], "y_low": flip(pmos)[0], "y_high": flip(pmos)[1]},
            {"x_overhang": psd["tie"]["x_overhang"], "y_low": flip(tie_psd)[0], "y_high": flip(tie_psd)[1]},
        ],
        "bands": {"n": [[um(v) for v in band_n], flip(band_n)],
                  "p": [[um(v) for v in band_p], flip(band_p)]},
        "latch_up": {"LU.a": rules.value("LU.a")},
    })
    if nm(template["nwell"]["y_high"]) - nm(nwell["y_low"]) <= 0:
        raise DoubleError("the mirrored NWell is empty")
    return template


def load(path=DEFAULT_OUT):
    template = tech.read_generated(path, FIRST_LINE, "double-height template")
    if template.get("rows") != 2 or "row" not in template:
        raise DoubleError("%s is not a double-height template" % path)
    return template


def generate(template_path, rules_path, out):
    single = tech.load_template(template_path)
    rules = tech.load_rules(rules_path)
    return write_text(out, generated_json(GENERATOR, derive(single, rules)))


# ======================================================================
# Plan
# ======================================================================

def copy_net(net, copies, offsets):
    """Name of a net in the upper half; internal nets are numbered on."""
    match = INTERNAL.match(net)
    if not match:
        return net
    side, number = match.group(1), int(match.group(2))
    return "%s%d" % (side, number + offsets[side])


def internal_counts(order):
    counts = {"n": 0, "p": 0}
    for data in order["leaves"].values():
        for side in ("n", "p"):
            for net in data[side]["nets"]:
                match = INTERNAL.match(net)
                if match and match.group(1) == side:
                    counts[side] = max(counts[side], int(match.group(2)))
    return counts


def mirror_plan(half, order, double, copies, dims):
    """The lower-half plan with its mirror above the VDD rail.

    Inputs keep their poly pads and pins in the lower half only, because every
    gate column runs straight through both halves. A network drawn once
    (copies 1) is left out of the upper half. The two halves of the output are
    joined by a vertical Metal2 strap between Via1s at the middle of its pin bars.
    """
    height = nm(double["site"]["height"])
    row = nm(double["mirror_y"])
    if 2 * row != height:
        raise DoubleError("the double-height site is not two rows high")
    flip = lambda y: um(height - nm(y))
    inputs = set(order["inputs"])
    output = order["output"]
    offsets = internal_counts(order)

    def kept(net, side=None):
        if net in inputs:
            return False
        if side is not None and copies[side] == 1:
            return False
        match = INTERNAL.match(net)
        if match and copies[match.group(1)] == 1:
            return False
        return True

    def flip_rect(rect):
        x0, y0, x1, y1 = rect
        return [x0, flip(y1), x1, flip(y0)]

    plan = copy.deepcopy(half)
    for item in half["activ"]:
        if copies[item["type"]] == 2:
            plan["activ"].append({"type": item["type"], "rect": flip_rect(item["rect"])})

    # one straight gate a column through all four bands
    for gate in plan["gates"]:
        if nm(gate["y1"]) >= row:
            raise DoubleError("a gate of the lower half reaches the VDD rail")
        gate["y1"] = flip(gate["y0"])

    for item in half["activ_contacts"]:
        if copies[item["side"]] == 2 and kept(item["net"], item["side"]):
            plan["activ_contacts"].append(dict(item, y=flip(item["y"]), net=copy_net(item["net"], copies, offsets)))

    # A rail tooth belongs to the network of the rail it reaches.
    rail_side = {"VSS": "n", "VDD": "p"}
    for wire in half["metal1"]:
        net = wire["net"]
        if net in rail_side and copies[rail_side[net]] == 1:
            continue
        if not kept(net):
            continue
        mirrored = dict(wire, net=copy_net(net, copies, offsets),
                        **{"from": [wire["from"][0], flip(wire["from"][1])],
                           "to": [wire["to"][0], flip(wire["to"][1])]})
        plan["metal1"].append(mirrored)

    bars = [pin for pin in half["pins"] if pin["net"] == output]
    if len(bars) != 1:
        raise DoubleError("the lower half has %d pin bars of %s, not one" % (len(bars), output))
    lower = bars[0]["rect"]
    upper = flip_rect(lower)
    plan["pins"].append({"net": output, "rect": upper})

    # output strap
    x = um(dims.snap_down((nm(lower[0]) + nm(lower[2])) // 2))
    y_low = um((nm(lower[1]) + nm(lower[3])) // 2)
    y_high = flip(y_low)
    reach = dims.high(dims.via) + dims.m2_endcap
    half_wire = dims.low(dims.m2_wire)
    strap = [um(nm(x) - half_wire), um(nm(y_low) - reach), um(nm(x) - half_wire + dims.m2_wire),
             um(nm(y_high) + reach)]
    for wire in half["metal2"]:
        a, b = [nm(v) for v in wire["rect"]], [nm(v) for v in strap]
        if a[0] - dims.m2_space < b[2] and b[0] - dims.m2_space < a[2] \
                and a[1] - dims.m2_space < b[3] and b[1] - dims.m2_space < a[3]:
            raise DoubleError("the Metal2 strap of %s comes within M2.b of the Metal2 of %s"
                              % (output, wire["net"]))
    for via in half["vias"]:
        if abs(nm(via["x"]) - nm(x)) < dims.via + dims.via_space:
            raise DoubleError("the Via1 of %s at %.3f um is too close to the strap of %s"
                              % (via["net"], via["x"], output))
    plan["metal2"].append({"net": output, "rect": strap})
    plan["vias"] += [{"net": output, "x": x, "y": y_low}, {"net": output, "x": x, "y": y_high}]

    plan["height"] = um(height)
    plan["rows"] = 2
    plan["copies"] = dict(copies)
    plan["end_ties"] = double["ties"]["end_length"]
    return plan


# ======================================================================
# Site LEF
# ======================================================================

SITE_GENERATOR = "python -m usefulgatesynth site-lef (usefulgatesynth/double.py)"


def site_lef(double):
    """LEF of the double-height site, for the block's rows and the cells' LEF."""
    site = double["site"]
    return "\n".join([
        "# generated by %s from the double-height template" % SITE_GENERATOR,
        "VERSION 5.7 ;",
        "",
        "SITE %s" % site["name"],
        "  CLASS %s ;" % site["class"],
        "  SYMMETRY %s ;" % site["symmetry"],
        "  SIZE %s BY %s ;" % (lef_number(site["width"]), lef_number(site["height"])),
        "END %s" % site["name"],
        "",
        "END LIBRARY",
        "",
    ])


def lef_number(value):
    return ("%.3f" % value).rstrip("0").rstrip(".")


def main_site_lef(argv):
    parser = rule_module.Parser(prog="usefulgatesynth site-lef",
                                description="Write the LEF of the double-height site")
    parser.add_argument("--template", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--out", type=Path, default=Path("lef/us_sites.lef"))
    options = parser.parse_args(argv)
    write_text(options.out, site_lef(load(options.template)))
    return 0


# ======================================================================
# Command line
# ======================================================================

def main(argv):
    parser = rule_module.Parser(prog="usefulgatesynth double-template",
                                description="Write the double-height template from the single-row one")
    parser.add_argument("--template", type=Path, default=Path("tech/sg13g2_template.json"))
    parser.add_argument("--rules", type=Path, default=Path("tech/sg13g2_rules.json"))
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    options = parser.parse_args(argv)
    generate(options.template, options.rules, options.out)
    return 0
