# ----------------------------------------------------------------------
# cli.py  Command line of usefulgatesynth
# ----------------------------------------------------------------------
import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from usefulgatesynth import catalog, datasheet, double, names, ordering, plan, schematic, tech, verilog
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.generated import generated_json, write_text

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"
DOUBLE = ROOT / "tech" / "sg13g2_template_double.json"
CATALOG = ROOT / "cells" / "catalog.toml"
GENERATOR = "python -m usefulgatesynth build (usefulgatesynth/ordering.py)"

# Orders offered to the planner; the Metal2 fallback may go further down the list
CANDIDATES = 64

# Views of one cell under the output folder, and their names in the scratch folder
VIEWS = {
    "order":     "order/{}.json",
    "schematic": "cdl/{}.cdl",
    "plan":      "plan/{}.json",
    "gds":       "gds/{}.gds",
    "lef":       "lef/{}.lef",
    "qa":        "qa/{}.json",
    "verilog":   "verilog/{}.v",
    "datasheet": "doc/cells/{}.md",
}
STAGED = {
    "order":     "order.json",
    "schematic": "cell.cdl",
    "plan":      "plan.json",
    "gds":       "cell.gds",
    "lef":       "cell.lef",
    "qa":        "qa.json",
    "verilog":   "cell.v",
    "datasheet": "cell.md",
}


class ArgumentError(UsefulError):
    """A command line that does not parse."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError("%s: %s" % (self.prog, message))


# ======================================================================
# Checks before the search
# ======================================================================

def technology():
    rules = tech.load_rules(str(RULES))
    template = tech.load_template(str(TEMPLATE))
    return rules, template, tech.bands(rules, template)


def preflight(entry, template):
    """Refusals of a cell that need neither the search nor the drawing; returns the kit LEF."""
    if entry.rows not in (1, 2):
        raise UsefulError("%s spans %d rows; only single and double-height cells are drawn"
                          % (entry.name, entry.rows))
    if entry.rows == 2:
        double.load(DOUBLE)
    kit_lef = names.kit_lef(template)
    if entry.nearest and entry.nearest not in names.kit_cells(kit_lef):
        raise UsefulError("the nearest kit cell %s of %s is not in the kit LEF %s"
                          % (entry.nearest, entry.name, kit_lef))
    return kit_lef


def cell_request(arguments):
    """The catalogue entry a cell command asks for, after every check of its options."""
    tree = parse(arguments.expr)

    # inputs
    if arguments.inputs is None:
        inputs = tree.inputs()
    else:
        inputs = arguments.inputs.split()
        if not inputs:
            raise UsefulError("--inputs is empty; leave it out to take the inputs in expression order")
    repeated = [name for name in dict.fromkeys(inputs) if inputs.count(name) > 1]
    if repeated:
        raise UsefulError("--inputs names %s more than once" % " ".join(repeated))
    if sorted(inputs) != sorted(tree.inputs()):
        raise UsefulError("--inputs %s differs from the expression's inputs %s"
                          % (" ".join(inputs), " ".join(tree.inputs())))
    names.check_inputs(inputs)

    # late input, drive and rows
    late = arguments.late
    if late is None:
        late = ""
    elif not late.strip():
        raise UsefulError("--late is empty; leave it out when no input arrives late")
    elif late not in inputs:
        raise UsefulError("--late %s is not an input of the expression" % late)
    catalog.check_late(tree, late)
    if not 1 <= arguments.drive <= catalog.DRIVE_LIMIT:
        raise UsefulError("--drive must be 1 to %d, got %d" % (catalog.DRIVE_LIMIT, arguments.drive))
    if arguments.rows not in (1, 2):
        raise UsefulError("--rows must be 1 or 2, got %d" % arguments.rows)
    ordering.check_size(tree, late)

    # cell name
    name = arguments.name
    names.check_cell_name(name, names.kit_cells())
    request = catalog.Entry(name, arguments.expr, tuple(inputs), arguments.drive,
                            arguments.rows, late, "", "")
    known = catalog.same_name(catalog.load(CATALOG), name)
    if known is None:
        return request
    if not known.same_cell(request):
        raise UsefulError(
            "cell name %s is taken by the catalogue cell %s (inputs %s, drive %d, rows %d%s); "
            "build it with 'build %s' or choose another name"
            % (name, known.expression, " ".join(known.inputs), known.drive, known.rows,
               ", late " + known.late if known.late else "", known.name))
    return known


# ======================================================================
# Output folder
# ======================================================================

def remove_empty(folders):
    for folder in folders:
        try:
            folder.rmdir()
        except OSError:
            break


def open_output(out):
    """Create the output folder and a scratch folder in it; returns the scratch and the folders made."""
    made = []
    folder = out.absolute()
    while not folder.exists() and folder.parent != folder:
        made.append(folder)
        folder = folder.parent
    if not folder.is_dir() and not made:
        raise UsefulError("output folder %s is a file" % out)
    if not folder.is_dir():
        raise UsefulError("output folder %s lies under the file %s" % (out, folder))
    try:
        out.mkdir(parents=True, exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix=".scratch-", dir=out))
    except OSError as error:
        remove_empty(made)
        raise UsefulError("cannot use %s as the output folder: %s" % (out, error.strerror or error)) from None
    return scratch, made


def move_into_place(staged, placed):
    for key, path in placed.items():
        if path.is_dir():
            raise UsefulError("cannot write the %s view: %s is a folder" % (key, path))
        path.parent.mkdir(parents=True, exist_ok=True)
    for key, path in placed.items():
        os.replace(staged[key], path)


# ======================================================================
# Steps
# ======================================================================

def sizing_values(rules, template, bands):
    """Lengths the sizing step takes from the template and the rule table (um)."""
    inverter = {side: tech.template_length(template, "inv_1", "w" + side) / 1000 for side in ("n", "p")}
    return {
        "inv":    inverter,
        "bands":  bands,
        "floor":  rules.value("Cnt.a") + 2 * rules.value("Cnt.c"),
        "grid":   rules.grid,
        "length": rules.value("Gat.a"),
    }


def order_entry(entry, rules, template, bands):
    """Networks, sizing and gate order of one catalogue entry, best first."""
    return ordering.order_cell(entry, **sizing_values(rules, template, bands))


def klayout(script, allowed=(0,), **variables):
    """Run a KLayout macro; returns its exit status, which must be one of allowed."""
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / script)]
    for name, value in variables.items():
        command += ["-rd", "%s=%s" % (name, value)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise UsefulError("klayout is not on PATH, so %s cannot run" % script) from None
    if result.returncode not in allowed:
        raise UsefulError("%s failed:\n%s%s" % (script, result.stdout, result.stderr))
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
    return result.returncode


def tracks_file():
    """The routing tracks of the block flow's platform."""
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    if not path.is_file():
        raise UsefulError("the platform's track file %s does not exist; set FLOW_HOME" % path)
    return path


def read_qa(path):
    try:
        return json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise UsefulError("cannot read the QA report %s: %s" % (path, error)) from None


def build_cell(entry, out):
    """Steps 2 to 7 for one cell; no view is moved into out unless all of them succeed."""
    rules, template, bands = technology()
    kit_lef = preflight(entry, template)
    doubled = double.load(DOUBLE) if entry.rows == 2 else None
    drawn_template = DOUBLE if doubled else TEMPLATE
    out = Path(out)
    scratch, made = open_output(out)
    staged = {key: scratch / name for key, name in STAGED.items()}
    placed = {key: out / view.format(entry.name) for key, view in VIEWS.items()}
    finished = False
    try:
        # order, plan and text views
        orders = order_entry(entry, rules, template, bands)
        offered = orders[0].to_json(alternatives=False)
        offered["alternatives"] = [order.to_json(alternatives=False) for order in orders[1:CANDIDATES]]
        cell_plan = plan.make_plan(offered, rules, template, bands, double=doubled)
        chosen = orders[cell_plan["order_rank"]]
        order = chosen.to_json(alternatives=False)
        write_text(staged["order"], generated_json(GENERATOR, order))
        plan.write_plan(cell_plan, staged["plan"])
        staged["schematic"].write_text(schematic.render_cdl(chosen))
        staged["verilog"].write_text(verilog.render_verilog(entry.name, entry.expression, entry.inputs))

        # layout, abstract and datasheet
        klayout("draw_cell.rb", plan=staged["plan"], rules=RULES, template=drawn_template, out=staged["gds"])
        klayout("write_lef.rb", gds=staged["gds"], cdl=staged["schematic"], template=drawn_template,
                out=staged["lef"])

        # A failing pin is reported in the QA file and the datasheet, and make qa fails on it
        klayout("qa.rb", allowed=(0, 1), gds=staged["gds"], plan=staged["plan"], rules=RULES,
                template=drawn_template, tracks=tracks_file(), out=staged["qa"])
        staged["datasheet"].write_text(datasheet.render(
            order, cell_plan, staged["lef"], kit_lef, entry.nearest, template["site"]["width"],
            entry.composed, read_qa(staged["qa"])))

        move_into_place(staged, placed)
        finished = True
    except OSError as error:
        raise UsefulError("cannot write the views of %s under %s: %s"
                          % (entry.name, out, error.strerror or error)) from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        if not finished:
            remove_empty(made)
    return order, cell_plan, placed


def timed_datasheet(entry, out, library):
    """The datasheet of a built cell again, with the timing section read from a typical Liberty."""
    from usefulgatesynth import liberty

    out = Path(out)
    views = {key: out / VIEWS[key].format(entry.name) for key in ("order", "plan", "lef", "qa", "datasheet")}
    try:
        order = json.loads(views["order"].read_text(encoding="utf-8"))
        cell_plan = json.loads(views["plan"].read_text(encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise UsefulError("cannot read the build of %s under %s: %s" % (entry.name, out, error)) from None
    template = tech.load_template(str(TEMPLATE))
    kit_lef = names.kit_lef(template)
    timing = liberty.datasheet_timing(library, entry.name, liberty.kit_liberty("tt"), entry.nearest)
    text = datasheet.render(order, cell_plan, views["lef"], kit_lef, entry.nearest, template["site"]["width"],
                            entry.composed, read_qa(views["qa"]), timing)
    write_text(views["datasheet"], text)
    return views["datasheet"]


def summary(order, cell_plan):
    sites = round(cell_plan["width"] / tech.load_template(str(TEMPLATE))["site"]["width"])
    fingers = " ".join("%s:%d" % (leaf, order["leaves"][leaf]["fingers"]) for leaf in
                       dict.fromkeys(cell_plan["columns"]))
    return ("%s: %d sites (%.2f um), gate order %s, fingers %s, breaks nMOS %d pMOS %d"
            % (order["cell"], sites, cell_plan["width"], " ".join(dict.fromkeys(cell_plan["columns"])),
               fingers, cell_plan["breaks"]["n"], cell_plan["breaks"]["p"]))


# ======================================================================
# Commands
# ======================================================================

def command_cell(arguments):
    entry = cell_request(arguments)
    order, cell_plan, paths = build_cell(entry, Path(arguments.out))
    print(summary(order, cell_plan))
    for key, path in paths.items():
        print("  %-10s %s" % (key, path))
    return 0


def command_build(arguments):
    entries = catalog.load(arguments.catalog)
    chosen = [catalog.find(entries, name) for name in arguments.cells]
    template = tech.load_template(str(TEMPLATE))
    for entry in chosen:
        preflight(entry, template)
    for entry in chosen:
        order, cell_plan, paths = build_cell(entry, Path(arguments.out))
        print(summary(order, cell_plan))
    return 0


# commands with parsers of their own
MODULES = {"rules": "rules", "template": "template", "double-template": "double",
           "ordering-report": "report", "characterise": "characterise"}


def make_parser():
    parser = Parser(prog="usefulgatesynth")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("rules", help="write the rule table from the kit's DRC decks", add_help=False)
    commands.add_parser("template", help="measure the kit's cells into the template", add_help=False)
    commands.add_parser("double-template", help="mirror the template into the double-height one",
                        add_help=False)
    commands.add_parser("site-lef", help="write the LEF of the double-height site", add_help=False)
    commands.add_parser("characterise", help="characterise built cells into Liberty, Verilog and datasheets",
                        add_help=False)
    commands.add_parser("ordering-report", help="compare the gate order with the exhaustive search",
                        add_help=False)

    cell = commands.add_parser("cell", help="build one cell from an expression")
    cell.add_argument("--expr", required=True)
    cell.add_argument("--drive", type=int, default=1, help="drive strength, 1 to %d" % catalog.DRIVE_LIMIT)
    cell.add_argument("--name", required=True)
    cell.add_argument("--rows", type=int, default=1)
    cell.add_argument("--inputs", help="port order of the inputs, space separated")
    cell.add_argument("--late", help="input placed nearest the output")
    cell.add_argument("--out", default="build")

    build = commands.add_parser("build", help="build catalogue cells")
    build.add_argument("cells", nargs="+")
    build.add_argument("--catalog", default=str(CATALOG))
    build.add_argument("--out", default="build")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = make_parser()
    try:
        if argv and argv[0] in MODULES:
            module = __import__("usefulgatesynth." + MODULES[argv[0]], fromlist=["main"])
            return module.main(argv[1:])
        if argv and argv[0] == "site-lef":
            return double.main_site_lef(argv[1:])
        arguments = parser.parse_args(argv)
        if arguments.command == "cell":
            return command_cell(arguments)
        return command_build(arguments)
    except ArgumentError as error:
        # the parser's message already starts with the program name
        print(error, file=sys.stderr)
        return 2
    except UsefulError as error:
        print("usefulgatesynth: %s" % error, file=sys.stderr)
        return 2
