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

TEMPLATES  = Path(__file__).parent / "templates"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CONDITION  = re.compile(r"\(([A-Za-z_]\w* == 1'b[01])( && [A-Za-z_]\w* == 1'b[01])*\)")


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
        pin = path["pin"]
        branches = path.get("conditions", [])
        if not isinstance(branches, list):
            raise VerilogError(f"{name}: the conditions of {pin} must be a list, got {branches!r}")
        conditions = []
        for branch in branches:
            condition = branch.get("condition") if isinstance(branch, dict) else None
            if not isinstance(condition, str) or not CONDITION.fullmatch(condition):
                raise VerilogError(f"{name}: condition {condition!r} of {pin} is not of the form "
                                   f"(A1 == 1'b1 && A2 == 1'b0)")
            names = re.findall(r"(\w+) ==", condition)
            if pin in names or not set(names) <= set(inputs) or len(set(names)) != len(names):
                raise VerilogError(f"{name}: condition {condition} of {pin} must name other inputs, each once")
            if any(condition == other["condition"] for other in conditions):
                raise VerilogError(f"{name}: condition {condition} of {pin} is given twice")
            conditions.append({"condition": condition, **_delays(name, f"{pin} if {condition}", branch)})
        rows.append({"pin": pin, **_delays(name, pin, path), "conditions": conditions})
    return {**header, "paths": rows}


def _delays(name, what, path) -> dict:
    delays = {}
    for edge in ("rise", "fall"):
        value = path.get(edge)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise VerilogError(f"{name}: specify {edge} delay of {what} must be a number of at least 0, got {value!r}")
        delays[edge] = "%.6g" % value
    return delays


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
