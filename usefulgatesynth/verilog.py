# ----------------------------------------------------------------------
# verilog.py  Functional Verilog model of one cell
# ----------------------------------------------------------------------
from __future__ import annotations

import math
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


def specify_block(name: str, inputs, timing) -> dict:
    """Checked specify entry with its delays as text, one path per input."""
    try:
        paths = list(timing["paths"])
        header = {key: timing[key] for key in ("library", "template", "index_1", "index_2")}
    except (KeyError, TypeError) as error:
        raise VerilogError(f"{name}: the specify timing has no {error}") from None
    pins = [path.get("pin") if isinstance(path, dict) else None for path in paths]
    if sorted(map(str, pins)) != sorted(inputs) or len(set(pins)) != len(pins):
        raise VerilogError(f"{name}: specify paths {pins} must name every input {list(inputs)} once")
    rows = []
    for path in paths:
        delays = []
        for edge in ("rise", "fall"):
            value = path.get(edge)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise VerilogError(f"{name}: specify {edge} delay of {path['pin']} must be a number of at "
                                   f"least 0, got {value!r}")
            delays.append("%.6g" % value)
        rows.append({"pin": path["pin"], "rise": delays[0], "fall": delays[1]})
    return {**header, "paths": rows}


def render_verilog(name: str, expression: str, inputs, timing=None) -> str:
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
        timing=specify_block(name, inputs, timing) if timing is not None else None,
    )


def write_verilog(name: str, expression: str, inputs, path, timing=None) -> Path:
    path = Path(path)
    text = render_verilog(name, expression, inputs, timing)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
