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


def render(order, plan, lef_path, kit_lef, nearest, site):
    macros = lef_macros(lef_path)
    if order["cell"] not in macros or "size" not in macros[order["cell"]]:
        raise UsefulError("%s has no MACRO %s with a SIZE" % (lef_path, order["cell"]))
    own = macros[order["cell"]]
    width, height = own["size"]
    kit = None
    if nearest:
        kit_macros = lef_macros(kit_lef)
        if nearest not in kit_macros:
            raise UsefulError("the kit LEF has no MACRO %s" % nearest)
        kit_width, kit_height = kit_macros[nearest]["size"]
        kit = {"name": nearest, "sites": round(kit_width / site), "width": kit_width,
               "height": kit_height, "area": kit_width * kit_height}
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
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
        keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("cell.md.j2").render(
        cell=order["cell"], rows=order["rows"], drive=order["drive"],
        expression=re.sub(r"\s+", " ", order["expression"]), ports=ports,
        sites=round(width / site), width=width, height=height, area=width * height, kit=kit,
        groups=groups, breaks=plan["breaks"], metal2=len(plan.get("metal2", [])))
