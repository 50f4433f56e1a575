# ----------------------------------------------------------------------
# datasheet.py  Short cell datasheet from the built views
# ----------------------------------------------------------------------
import os
import re

import jinja2

from usefulgatesynth.errors import UsefulError


def lef_macros(path):
    """SIZE and pin antenna areas of every MACRO in a LEF file."""
    macros = {}
    name = pin = None
    properties = False
    if not os.path.isfile(path):
        raise UsefulError("LEF file %s does not exist" % path)
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            try:
                name, pin, properties = _lef_line(macros, words, name, pin, properties)
            except (IndexError, ValueError):
                raise UsefulError("%s line %d: cannot read '%s'" % (path, number, line.strip())) from None
    return macros


def _lef_line(macros, words, name, pin, properties):
    # PROPERTYDEFINITIONS declares MACRO properties, not cells
    if words[0] == "PROPERTYDEFINITIONS":
        properties = True
    elif words[:2] == ["END", "PROPERTYDEFINITIONS"]:
        properties = False
    elif properties:
        pass
    elif words[0] == "MACRO":
        name = words[1]
        macros[name] = {"pins": {}}
    elif words[0] == "SIZE" and name:
        if words[2] != "BY":
            raise ValueError("SIZE without BY")
        macros[name]["size"] = (float(words[1]), float(words[3]))
    elif words[0] == "PIN" and name:
        pin = words[1]
        macros[name]["pins"][pin] = {}
    elif words[0] == "DIRECTION" and pin:
        macros[name]["pins"][pin]["direction"] = words[1].lower()
    elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin:
        macros[name]["pins"][pin][words[0]] = float(words[1])
    elif words[0] == "END" and len(words) > 1 and words[1] == pin:
        pin = None
    return name, pin, properties


def kit_row(kit_macros, cells, site):
    """Sites, width, height and area of kit cells placed side by side in one row."""
    sizes = []
    for name in cells:
        if name not in kit_macros or "size" not in kit_macros[name]:
            raise UsefulError("the kit LEF has no MACRO %s with a SIZE" % name)
        sizes.append(kit_macros[name]["size"])
    heights = {height for _, height in sizes}
    if len(heights) != 1:
        raise UsefulError("the kit cells %s differ in height" % " + ".join(cells))
    width = sum(width for width, _ in sizes)
    height = heights.pop()
    return {"name": " + ".join(cells), "sites": round(width / site), "width": width,
            "height": height, "area": width * height}


def qa_rows(qa):
    """Pin rows and counts of a QA report, refused when a section is missing."""
    try:
        pins = [{"name": name, "least": data["metal2_least"], "phase": data["least_phase"],
                 "share": data["metal1_share"]}
                for name, data in qa["pins"].items()]
        summary = {"drawn": qa["breaks"]["drawn"], "planned": qa["breaks"]["plan"],
                   "metal2": qa["metal2_shapes"], "passed": qa["pass"], "failures": qa["failures"],
                   "phases": len(qa["phases"])}
    except (KeyError, TypeError) as error:
        raise UsefulError("the QA report has no %s" % error) from None
    if not pins:
        raise UsefulError("the QA report lists no pins")
    return pins, summary


def render(order, plan, lef_path, kit_lef, nearest, site, composed=(), qa=None, timing=None):
    macros = lef_macros(lef_path)
    if order["cell"] not in macros or "size" not in macros[order["cell"]]:
        raise UsefulError("%s has no MACRO %s with a SIZE" % (lef_path, order["cell"]))
    own = macros[order["cell"]]
    width, height = own["size"]
    kit = None
    compositions = []
    if nearest or composed:
        kit_macros = lef_macros(kit_lef)
        if nearest:
            kit = kit_row(kit_macros, [nearest], site)
        compositions = [kit_row(kit_macros, list(cells), site) for cells in composed]
    ports = []
    for port, data in own["pins"].items():
        area = data.get("ANTENNAGATEAREA")
        ports.append({"name": port, "direction": data.get("direction", ""),
                      "area": "%.4f" % area if area is not None else ""})
    groups = []
    for leaf in dict.fromkeys(plan["columns"]):
        leaf_data = order["leaves"][leaf]
        groups.append({"leaf": leaf, "fingers": leaf_data["fingers"],
                       "wn": leaf_data["n"]["width"], "wp": leaf_data["p"]["width"]})
    if qa is None:
        raise UsefulError("the datasheet needs the QA report of %s" % order["cell"])
    pins, summary = qa_rows(qa)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
        keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("cell.md.j2").render(
        cell=order["cell"], rows=order["rows"], drive=order["drive"],
        expression=re.sub(r"\s+", " ", order["expression"]), ports=ports,
        sites=round(width / site), width=width, height=height, area=width * height, kit=kit,
        compositions=compositions, pins=pins, qa=summary,
        groups=groups, breaks=plan["breaks"], copies=order.get("copies", {"n": 1, "p": 1}),
        strap=sum(1 for wire in plan.get("metal2", []) if wire["net"] == order["output"]),
        joins=sum(1 for wire in plan.get("metal2", []) if wire["net"] != order["output"]),
        timing=timing)
