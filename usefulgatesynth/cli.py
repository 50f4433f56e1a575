# ----------------------------------------------------------------------
# cli.py  Command line of usefulgatesynth
# ----------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from usefulgatesynth import catalog, datasheet, ordering, plan, schematic, tech, verilog
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json, write_text
from usefulgatesynth.expr import parse

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "sg13g2_template.json"


class ArgumentError(UsefulError):
    """A command line that does not parse."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError("%s: %s" % (self.prog, message))


# ======================================================================
# Steps
# ======================================================================

def technology():
    rules = tech.load_rules(str(RULES))
    template = tech.load_template(str(TEMPLATE))
    return rules, template, tech.bands(rules, template)


def order_entry(entry, rules, template, bands):
    """Networks, sizing and gate order of one catalogue entry, best first."""
    inverter = {"n": template["inv_1"]["wn"], "p": template["inv_1"]["wp"]}
    floor = rules.value("Cnt.a") + 2 * rules.value("Cnt.c")
    orders = ordering.order_cell(entry, inv=inverter, bands=bands, floor=floor, grid=rules.grid)
    if entry.rows != 1:
        raise UsefulError("%s spans %d rows; double-height cells are not drawn yet"
                          % (entry.name, entry.rows))
    return orders


def klayout(script, **variables):
    command = ["klayout", "-b", "-r", str(ROOT / "layout" / script)]
    for name, value in variables.items():
        command += ["-rd", "%s=%s" % (name, value)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise UsefulError("klayout is not on PATH, so %s cannot run" % script) from None
    if result.returncode != 0:
        raise UsefulError("%s failed:\n%s%s" % (script, result.stdout, result.stderr))


def build_cell(entry, out):
    """Steps 2 to 7 for one cell; nothing is written unless all of them succeed."""
    rules, template, bands = technology()
    orders = order_entry(entry, rules, template, bands)
    cell_plan = plan.make_plan(orders[0].to_json(), rules, template, bands)
    chosen = orders[cell_plan["order_rank"]]
    order = chosen.to_json(alternatives=False)
    cdl_text = schematic.render_cdl(chosen)
    verilog_text = verilog.render_verilog(entry.name, entry.expression, entry.inputs)

    # draw and abstract in a scratch folder, then move everything into place
    paths = {
        "order": out / "order" / (entry.name + ".json"),
        "schematic": out / "cdl" / (entry.name + ".cdl"),
        "plan": out / "plan" / (entry.name + ".json"),
        "gds": out / "gds" / (entry.name + ".gds"),
        "lef": out / "lef" / (entry.name + ".lef"),
        "verilog": out / "verilog" / (entry.name + ".v"),
        "datasheet": out / "doc" / "cells" / (entry.name + ".md"),
    }
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        plan.write_plan(cell_plan, scratch / "plan.json")
        (scratch / "cell.cdl").write_text(cdl_text)
        klayout("draw_cell.rb", plan=scratch / "plan.json", rules=RULES, template=TEMPLATE,
                out=scratch / "cell.gds")
        klayout("write_lef.rb", gds=scratch / "cell.gds", cdl=scratch / "cell.cdl",
                template=TEMPLATE, out=scratch / "cell.lef")
        for key in paths:
            paths[key].parent.mkdir(parents=True, exist_ok=True)
        write_text(paths["order"], generated_json(
            "python -m usefulgatesynth build (usefulgatesynth/ordering.py)", order))
        os.replace(scratch / "cell.cdl", paths["schematic"])
        os.replace(scratch / "plan.json", paths["plan"])
        os.replace(scratch / "cell.gds", paths["gds"])
        os.replace(scratch / "cell.lef", paths["lef"])
        paths["verilog"].write_text(verilog_text)
        kit_lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / template["sources"]["lef"]
        paths["datasheet"].write_text(datasheet.render(
            order, cell_plan, paths["lef"], kit_lef, entry.nearest, template["site"]["width"]))
    return order, cell_plan, paths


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
    tree = parse(arguments.expr)
    inputs = arguments.inputs.split() if arguments.inputs else list(tree.inputs())
    if sorted(inputs) != sorted(tree.inputs()):
        raise UsefulError("--inputs %s differs from the expression's inputs %s"
                          % (" ".join(inputs), " ".join(tree.inputs())))
    late = arguments.late or ""
    if late and late not in inputs:
        raise UsefulError("--late %s is not an input of the expression" % late)
    if arguments.drive < 1 or arguments.rows not in (1, 2):
        raise UsefulError("--drive must be a positive integer and --rows 1 or 2")
    entry = catalog.Entry(arguments.name, arguments.expr, tuple(inputs), arguments.drive,
                          arguments.rows, late, "", "")
    order, cell_plan, paths = build_cell(entry, Path(arguments.out))
    print(summary(order, cell_plan))
    for key, path in paths.items():
        print("  %-10s %s" % (key, path))
    return 0


def command_build(arguments):
    entries = catalog.load(arguments.catalog)
    for name in arguments.cells:
        entry = catalog.find(entries, name)
        order, cell_plan, paths = build_cell(entry, Path(arguments.out))
        print(summary(order, cell_plan))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="usefulgatesynth")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("rules", help="write the rule table from the kit's DRC decks", add_help=False)
    commands.add_parser("template", help="measure the kit's cells into the template", add_help=False)

    cell = commands.add_parser("cell", help="build one cell from an expression")
    cell.add_argument("--expr", required=True)
    cell.add_argument("--drive", type=int, default=1)
    cell.add_argument("--name", required=True)
    cell.add_argument("--rows", type=int, default=1)
    cell.add_argument("--inputs", help="port order of the inputs, space separated")
    cell.add_argument("--late", help="input placed nearest the output")
    cell.add_argument("--out", default="build")

    build = commands.add_parser("build", help="build catalogue cells")
    build.add_argument("cells", nargs="+")
    build.add_argument("--catalog", default=str(ROOT / "cells" / "catalog.toml"))
    build.add_argument("--out", default="build")

    try:
        if argv and argv[0] in ("rules", "template"):
            module = __import__("usefulgatesynth." + argv[0], fromlist=["main"])
            return module.main(argv[1:])
        arguments = parser.parse_args(argv)
        if arguments.command == "cell":
            return command_cell(arguments)
        return command_build(arguments)
    except UsefulError as error:
        print("usefulgatesynth: %s" % error, file=sys.stderr)
        return 2
