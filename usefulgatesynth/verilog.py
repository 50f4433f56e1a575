# ----------------------------------------------------------------------
# verilog.py  Functional Verilog model of one cell
# ----------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse, render
from usefulgatesynth.networks import OUTPUT

TEMPLATES = Path(__file__).parent / "templates"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerilogError(UsefulError):
    """A model that cannot be written."""


def render_verilog(name: str, expression: str, inputs) -> str:
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise VerilogError(f"'{name}' is not a Verilog module name")
    tree = parse(expression)
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise VerilogError(f"{name}: input list {inputs} names an input twice")
    if sorted(inputs) != sorted(tree.inputs()):
        raise VerilogError(f"{name}: input list {inputs} differs from the expression's inputs {tree.inputs()}")

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("cell.v.j2").render(
        expression=expression,
        name=name,
        ports=[OUTPUT, *inputs],
        output=OUTPUT,
        inputs=inputs,
        function=render(tree),
    )


def write_verilog(name: str, expression: str, inputs, path) -> Path:
    path = Path(path)
    text = render_verilog(name, expression, inputs)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
