# ----------------------------------------------------------------------
# template.py  Row template measured from the SG13G2 standard cells
# ----------------------------------------------------------------------
import argparse
import json
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from usefulgatesynth import rules
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json, write_text

GENERATOR = "python -m usefulgatesynth template (usefulgatesynth/template.py); do not edit"
DEFAULT_OUT = rules.REPOSITORY / "tech" / "sg13g2_template.json"

LIBRARY = Path("libs.ref/sg13g2_stdcell")
GDS = LIBRARY / "gds" / "sg13g2_stdcell.gds"
LEF = LIBRARY / "lef" / "sg13g2_stdcell.lef"
CDL = LIBRARY / "cdl" / "sg13g2_stdcell.cdl"
LIBERTY = LIBRARY / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LAYERS_DEF = Path("libs.tech/klayout/tech/drc/rule_decks/layers_def.drc")
LAYER_PROPERTIES = Path("libs.tech/klayout/tech/sg13g2.lyp")

# template name          layers_def.drc variable
DECK_LAYERS = {
    "Activ":       "activ_drw",
    "GatPoly":     "gatpoly_drw",
    "Cont":        "cont_drw",
    "Metal1":      "metal1_drw",
    "Metal1.pin":  "metal1_pin",
    "Metal1.text": "metal1_text",
    "Via1":        "via1_drw",
    "Metal2":      "metal2_drw",
    "Metal2.pin":  "metal2_pin",
    "Metal2.text": "metal2_text",
    "pSD":         "psd_drw",
    "nSD":         "nsd_drw",
    "NWell":       "nwell_drw",
}

# The cells carry their outline on 189/4, which layers_def.drc does not
# define (it has only prboundary_drw on 189/0), so the outline layer is
# taken from the layer properties file.
BOUNDARY_PROPERTY = "prBoundary.boundary"

# Via1, Metal2 and nSD are not drawn in the kit's logic cells, so they
# are not required of a measured cell.
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
            "pSD", "NWell", "prBoundary")

NOTES = [
    "Each value is the one shared by most measured cells, and differ lists the other cells.",
    "A pair under x_overhang is [left, right].",
    "A pair under contact_offset or contact_pitch is [substrate strip, well strip], "
    "and null marks a strip with fewer than two contacts.",
    "A list under pins.text_size holds every label size found in the cell.",
]

DECK_LAYER = re.compile(
    r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)
SEQUENTIAL = re.compile(r"\b(ff|latch|statetable|clock_gating_integrated_cell)\s*[(:]")
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', re.M)
SPICE_SCALE = {"": 1, "m": Fraction(1, 10**3), "u": Fraction(1, 10**6),
               "n": Fraction(1, 10**9), "p": Fraction(1, 10**12)}


def micron(nanometres):
    return float(Fraction(nanometres) / 1000)


def nanometres(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise UsefulError(f"{where}: {text!r} is not a number")
    if value != value.to_integral_value():
        raise UsefulError(f"{where}: {text} um is not a whole number of nanometres")
    return int(value)


def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise UsefulError(f"cannot read {what} {path}: {error.strerror}")


def relative(path, kit):
    try:
        return str(Path(path).resolve().relative_to(Path(kit).resolve()))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------
# Layer numbers
# ----------------------------------------------------------------------

def read_layers(kit):
    text = read_text(kit / LAYERS_DEF, "layer definitions")
    defined = {}
    for match in DECK_LAYER.finditer(text):
        line = text.count("\n", 0, match.start(1)) + 1
        defined.setdefault(match.group(1), ([int(match.group(2)), int(match.group(3))], line))

    layers, origin = {}, {}
    for name, variable in DECK_LAYERS.items():
        if variable not in defined:
            raise UsefulError(f"{LAYERS_DEF} does not define {variable} ({name})")
        layers[name], line = defined[variable]
        origin[name] = {"file": str(LAYERS_DEF), "line": line}

    tree_text = read_text(kit / LAYER_PROPERTIES, "layer properties")
    try:
        tree = ElementTree.fromstring(tree_text)
    except ElementTree.ParseError as error:
        raise UsefulError(f"{LAYER_PROPERTIES}: not valid XML ({error})")
    for properties in tree.iter("properties"):
        if (properties.findtext("name") or "").strip() != BOUNDARY_PROPERTY:
            continue
        source = (properties.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise UsefulError(f"{LAYER_PROPERTIES}: {BOUNDARY_PROPERTY} has source {source!r}")
        layers["prBoundary"] = [int(match.group(1)), int(match.group(2))]
        origin["prBoundary"] = {"file": str(LAYER_PROPERTIES), "name": BOUNDARY_PROPERTY}
        break
    else:
        raise UsefulError(f"{LAYER_PROPERTIES} does not define {BOUNDARY_PROPERTY}")
    return layers, origin


# ----------------------------------------------------------------------
# LEF, CDL and liberty views
# ----------------------------------------------------------------------

def read_lef(path):
    text = read_text(path, "LEF")
    sites, macros = {}, {}
    for match in re.finditer(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        kind = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M)
        if not size:
            raise UsefulError(f"{path}: site {match.group(1)} has no SIZE")
        where = f"{path} site {match.group(1)}"
        sites[match.group(1)] = {
            "class": kind.group(1) if kind else "",
            "width": nanometres(size.group(1), where),
            "height": nanometres(size.group(2), where),
        }
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        kind = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        if not size:
            raise UsefulError(f"{path}: macro {match.group(1)} has no SIZE")
        where = f"{path} macro {match.group(1)}"
        macros[match.group(1)] = {
            "class": " ".join(kind.group(1).split()) if kind else "",
            "width": nanometres(size.group(1), where),
            "height": nanometres(size.group(2), where),
            "site": site.group(1) if site else "",
        }
    if not macros:
        raise UsefulError(f"{path}: no MACRO found")
    return sites, macros


def read_cdl(path):
    lines = read_text(path, "CDL netlist").splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells, current = {}, None
    for number, line in enumerate(joined, start=1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and len(words) > 1:
            current = {"pins": {}, "devices": [], "line": number}
            cells[words[1]] = current
        elif head == ".ENDS":
            current = None
        elif current is not None and head == "*.PININFO":
            for item in words[1:]:
                pin, _, direction = item.rpartition(":")
                current["pins"][pin] = direction.upper()
        elif current is not None and head.startswith("M") and len(words) >= 6:
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            current["devices"].append({"model": words[5], "parameters": parameters,
                                       "line": number})
    return cells


def sequential_cells(path):
    text = read_text(path, "liberty")
    found = {}
    starts = list(LIBERTY_CELL.finditer(text))
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        group = SEQUENTIAL.search(text, match.end(), end)
        if group:
            found[match.group(1)] = group.group(1)
    if not starts:
        raise UsefulError(f"{path}: no cell groups found")
    return found


def spice_length(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SPICE_SCALE:
        raise UsefulError(f"{where}: {text!r} is not a length")
    metres = Fraction(Decimal(match.group(1))) * SPICE_SCALE[match.group(2).lower()]
    value = metres * 10**9
    if value.denominator != 1:
        raise UsefulError(f"{where}: {text} is not a whole number of nanometres")
    return int(value)


def inverter_sizes(cdl, cdl_path, name="sg13g2_inv_1"):
    if name not in cdl:
        raise UsefulError(f"{cdl_path}: no subcircuit {name}")
    widths = {"nmos": set(), "pmos": set()}
    lengths = set()
    for device in cdl[name]["devices"]:
        where = f"{cdl_path} line {device['line']}"
        kind = "nmos" if "nmos" in device["model"] else "pmos" if "pmos" in device["model"] else None
        if kind is None:
            continue
        for key in ("w", "l"):
            if key not in device["parameters"]:
                raise UsefulError(f"{where}: device has no {key}=")
        widths[kind].add(spice_length(device["parameters"]["w"], where))
        lengths.add(spice_length(device["parameters"]["l"], where))
    for kind, found in widths.items():
        if len(found) != 1:
            raise UsefulError(f"{cdl_path}: {name} has {kind} widths {sorted(found)} nm")
    if len(lengths) != 1:
        raise UsefulError(f"{cdl_path}: {name} has lengths {sorted(lengths)} nm")
    return {"wn": micron(widths["nmos"].pop()), "wp": micron(widths["pmos"].pop()),
            "l": micron(lengths.pop())}


# ----------------------------------------------------------------------
# Cell selection
# ----------------------------------------------------------------------

def core_site(sites):
    core = [name for name, site in sites.items() if site["class"] == "CORE"]
    if len(core) != 1:
        raise UsefulError(f"expected one CORE site in the LEF, found {core or 'none'}")
    return core[0]


def select_cells(macros, site_name, site, cdl, sequential, candidates=None):
    measured, left_out = [], {}
    for name in sorted(candidates if candidates is not None else macros):
        macro = macros.get(name)
        if macro is None:
            raise UsefulError(f"cell {name} is not in the LEF")
        pins = cdl.get(name, {}).get("pins", {})
        if macro["class"] != "CORE":
            left_out[name] = f"LEF class {macro['class'] or 'missing'}"
        elif macro["site"] != site_name or macro["height"] != site["height"]:
            left_out[name] = "not on a single CoreSite row"
        elif macro["width"] % site["width"]:
            left_out[name] = "width not a whole number of sites"
        elif name not in cdl:
            left_out[name] = "no CDL subcircuit"
        elif "I" not in pins.values() or "O" not in pins.values():
            left_out[name] = "no logic input or output pin in the CDL (tie or keeper cell)"
        elif name in sequential:
            left_out[name] = f"sequential ({sequential[name]} group in the liberty file)"
        else:
            measured.append(name)
    if not measured:
        raise UsefulError("no cell qualifies for measurement")
    return measured, left_out


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def load_layout(path):
    if not Path(path).is_file():
        raise UsefulError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UsefulError(f"cannot read GDS file {path}: {error}")
    return layout


class CellShapes:
    def __init__(self, cell, layers, scale):
        self.cell = cell
        self.scale = scale
        self.regions = {}
        self.texts = {}
        for name in REQUIRED:
            index = cell.layout().find_layer(*layers[name])
            if index is None or cell.begin_shapes_rec(index).at_end():
                raise UsefulError(f"cell {cell.name} has nothing on {name} "
                                  f"({layers[name][0]}/{layers[name][1]})")
            self.regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
            self.texts[name] = db.Texts(cell.begin_shapes_rec(index))

    def nm(self, value):
        result = value * self.scale
        if result.denominator != 1:
            raise UsefulError(f"cell {self.cell.name}: coordinate {value} is not a whole nanometre")
        return int(result)

    def box(self, box):
        return (self.nm(box.left), self.nm(box.bottom), self.nm(box.right), self.nm(box.top))


def across(y, x_low, x_high):
    return db.Box(x_low - 1, y - 1, x_high + 1, y + 1)


def one_box(region):
    polygons = list(region.each())
    return len(polygons) == 1 and polygons[0].is_box()


def interval(values):
    if len(set(values)) == 1:
        return values[0]
    return list(values)


def full_width_part(shapes, region, y, width):
    # Erode horizontally by nearly the covered width: what survives is
    # the y span over which the layer runs the whole way across.
    crossing = (region & db.Region(across(y, -10 * width, 11 * width))).merged()
    pieces = list(crossing.each())
    if len(pieces) != 1:
        return None
    covered = pieces[0].bbox()
    clipped = region & db.Region(db.Box(covered.left, region.bbox().bottom,
                                        covered.right, region.bbox().top))
    half = covered.width() // 2 - 1
    core = clipped.sized(-half, 0, 2)
    found = [polygon.bbox() for polygon in core.each()
             if polygon.bbox().bottom <= y <= polygon.bbox().top]
    if len(found) != 1:
        return None
    return covered.left, found[0].bottom, covered.right, found[0].top


def measure_cell(shapes, width, height):
    values = {}

    # outline against the LEF
    outline = shapes.regions["prBoundary"]
    if not one_box(outline) or shapes.box(outline.bbox()) != (0, 0, width, height):
        raise UsefulError(f"cell {shapes.cell.name}: {BOUNDARY_PROPERTY} outline "
                          f"{outline.bbox()} does not match the LEF size")
    dbu_width = outline.bbox().width()
    dbu_height = outline.bbox().height()

    # power rails
    rails = []
    for edge in (0, dbu_height):
        part = full_width_part(shapes, shapes.regions["Metal1"], edge, dbu_width)
        if part is None or part[0] > 0 or part[2] < dbu_width:
            raise UsefulError(f"cell {shapes.cell.name}: no Metal1 rail across y = "
                              f"{micron(shapes.nm(edge))}")
        rails.append((shapes.nm(part[1]), shapes.nm(part[3])))
    values["rail.width"] = interval([high - low for low, high in rails])
    values["rail.vss_y"] = Fraction(rails[0][0] + rails[0][1], 2)
    values["rail.vdd_y"] = Fraction(rails[1][0] + rails[1][1], 2)

    # well
    well = shapes.regions["NWell"]
    left, bottom, right, top = shapes.box(well.bbox())
    values["nwell.y_low"] = bottom
    values["nwell.y_high"] = top
    values["nwell.x_overhang"] = interval([-left, right - width])
    values["nwell.rectangle"] = one_box(well)

    # implant boxes
    implant = shapes.regions["pSD"]
    band = db.Region(across(0, -10 * dbu_width, 11 * dbu_width))
    tie = implant.interacting(band)
    pmos = implant.not_interacting(band)
    for key, region in (("psd.tie", tie), ("psd.pmos", pmos)):
        if region.is_empty():
            raise UsefulError(f"cell {shapes.cell.name}: no {key.split('.')[1]} pSD box")
        left, bottom, right, top = shapes.box(region.bbox())
        values[key + ".y_low"] = bottom
        values[key + ".y_high"] = top
        values[key + ".x_overhang"] = interval([-left, right - width])
        values[key + ".rectangle"] = one_box(region)

    # tie strips and their contacts
    contacts = shapes.regions["Cont"]
    centres, sizes, full = [], set(), True
    for key, edge in (("substrate", 0), ("well", dbu_height)):
        part = full_width_part(shapes, shapes.regions["Activ"], edge, dbu_width)
        if part is None:
            raise UsefulError(f"cell {shapes.cell.name}: no Activ tie strip at y = "
                              f"{micron(shapes.nm(edge))}")
        full = full and part[0] <= 0 and part[2] >= dbu_width
        values[f"ties.{key}.activ_y_low"] = shapes.nm(part[1])
        values[f"ties.{key}.activ_y_high"] = shapes.nm(part[3])
        strip = db.Box(*part)
        inside = [polygon.bbox() for polygon in contacts.each()
                  if strip.contains(polygon.bbox().p1) and strip.contains(polygon.bbox().p2)]
        xs = sorted(shapes.nm(box.center().x) for box in inside)
        for box in inside:
            sizes.add((shapes.nm(box.width()), shapes.nm(box.height())))
        centres.append(xs)
    values["ties.full_width"] = full

    pitches = []
    for xs in centres:
        steps = {b - a for a, b in zip(xs, xs[1:])}
        pitches.append(steps.pop() if len(steps) == 1 else sorted(steps) or None)
    values["ties.contact_pitch"] = pitches[0] if pitches[0] == pitches[1] else pitches
    firsts = [xs[0] if xs else None for xs in centres]
    values["ties.contact_offset"] = interval(firsts)
    squares = {w for w, h in sizes if w == h}
    values["ties.contact_size"] = squares.pop() if len(sizes) == 1 and squares else sorted(sizes)

    # pin labels
    text_sizes = sorted({shapes.nm(text.size) for text in shapes.texts["Metal1.text"].each()})
    values["pins.text_size"] = interval(text_sizes)
    return values


def hashable(value):
    if isinstance(value, list):
        return tuple(hashable(item) for item in value)
    return value


def plain(value):
    if isinstance(value, bool) or value is None:
        return value
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    return micron(value)


def settle(per_cell, grid_nm):
    shared, differ = {}, {}
    keys = sorted({key for values in per_cell.values() for key in values})
    count = len(per_cell)
    for key in keys:
        tally = Counter(hashable(values[key]) for values in per_cell.values())
        ranked = tally.most_common()
        winner, votes = ranked[0]
        if votes * 2 <= count:
            listing = ", ".join(f"{plain(list(value) if isinstance(value, tuple) else value)}"
                                f" in {number}" for value, number in ranked)
            raise UsefulError(f"no majority for {key} over {count} cells: {listing}")
        if isinstance(winner, (int, Fraction)) and not isinstance(winner, bool):
            if Fraction(winner) % grid_nm:
                raise UsefulError(f"{key} = {plain(winner)} um is off the "
                                  f"{grid_nm} nm grid")
        elif not isinstance(winner, bool):
            raise UsefulError(f"{key} has no single value in most cells "
                              f"({plain(list(winner) if isinstance(winner, tuple) else winner)})")
        shared[key] = winner
        odd = {cell: plain(values[key]) for cell, values in sorted(per_cell.items())
               if hashable(values[key]) != winner}
        if odd:
            differ[key] = odd
    return shared, differ


def nest(shared):
    tree = {}
    for key, value in shared.items():
        parts = key.split(".")
        branch = tree
        for part in parts[:-1]:
            branch = branch.setdefault(part, {})
        branch[parts[-1]] = plain(value)
    return tree


# ----------------------------------------------------------------------
# Template assembly
# ----------------------------------------------------------------------

def build(kit, gds=None, cells=None):
    kit = Path(kit)
    if not kit.is_dir():
        raise UsefulError(f"kit directory {kit} does not exist")
    gds = Path(gds) if gds is not None else kit / GDS

    grid_nm = nanometres(repr(rules.collect(kit)["grid"]["value"]), "grid")
    layers, layer_origin = read_layers(kit)
    sites, macros = read_lef(kit / LEF)
    site_name = core_site(sites)
    site = sites[site_name]
    cdl = read_cdl(kit / CDL)
    sequential = sequential_cells(kit / LIBERTY)
    measured, left_out = select_cells(macros, site_name, site, cdl, sequential, cells)

    layout = load_layout(gds)
    scale = Fraction(Decimal(repr(layout.dbu))) * 1000
    per_cell = {}
    for name in measured:
        cell = layout.cell(name)
        if cell is None:
            raise UsefulError(f"cell {name} is not in {gds}")
        shapes = CellShapes(cell, layers, scale)
        per_cell[name] = measure_cell(shapes, macros[name]["width"], macros[name]["height"])

    shared, differ = settle(per_cell, grid_nm)
    template = nest(shared)
    template.update({
        "kit": kit.absolute().name,
        "grid": micron(grid_nm),
        "layers": layers,
        "sources": {
            "gds": relative(gds, kit),
            "lef": str(LEF),
            "cdl": str(CDL),
            "liberty": str(LIBERTY),
            "layers": layer_origin,
        },
        "site": {"name": site_name, "width": micron(site["width"]),
                 "height": micron(site["height"])},
        "boundary": {"layer": "prBoundary"},
        "inv_1": inverter_sizes(cdl, CDL),
        "measured": measured,
        "left_out": left_out,
        "differ": differ,
        "notes": NOTES,
    })
    template["pins"].update({"layer": "Metal1.pin", "text": "Metal1.text"})
    return template


def render(template):
    return generated_json(GENERATOR, template)


def generate(kit, out, gds=None):
    return write_text(out, render(build(kit, gds)))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str]) -> int:
    parser = rules.Parser(prog="usefulgatesynth template",
                          description="Write the SG13G2 cell template")
    parser.add_argument("--kit", type=Path, help="kit root, default $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="output JSON")
    parser.add_argument("--gds", type=Path, help="cell GDS, default the kit's sg13g2_stdcell.gds")
    options = parser.parse_args(argv)
    generate(options.kit or rules.default_kit(), options.out, options.gds)
    return 0
