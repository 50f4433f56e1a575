# ----------------------------------------------------------------------
# schematic.py  CDL schematic written from the chosen order
# ----------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.networks import OUTPUT, RAIL

LIBRARY = "us_gates"
MODELS  = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK    = {"nmos": RAIL["n"], "pmos": RAIL["p"]}
SCALES  = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}

TEMPLATES = Path(__file__).parent / "templates"


class SchematicError(UsefulError):
    """A schematic that cannot be written or read."""


def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


# ----------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------

def spice_length(micrometres: float) -> str:
    """Kit style: 740.00n below 1 um, 1.485u or 1.12u above."""
    nanometres = round(micrometres * 1000, 3)
    if nanometres < 1000:
        return f"{nanometres:.2f}n"
    text = f"{nanometres / 1000:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return f"{text}u"


def _micrometres(text: str, where: str) -> float:
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALES:
        raise SchematicError(f"{where}: '{text}' is not a length")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def render_cdl(order) -> str:
    data = order.to_json(alternatives=False)
    if not data["cell"]:
        raise SchematicError("the order has no cell name")
    inputs = data["inputs"]
    ports = [OUTPUT, *inputs, RAIL["p"], RAIL["n"]]
    pininfo = [f"{name}:I" for name in inputs] + [f"{OUTPUT}:O", f"{RAIL['p']}:B", f"{RAIL['n']}:B"]

    devices = []
    for device in data["devices"]:
        devices.append({
            "name": device["name"],
            "drain": device["drain"],
            "gate": device["gate"],
            "source": device["source"],
            "bulk": BULK[device["type"]],
            "model": MODELS[device["type"]],
            "w": spice_length(device["w"]),
            "l": spice_length(device["l"]),
            "ng": device["ng"],
        })

    template = _environment().get_template("cell.cdl.j2")
    return template.render(
        expression=data["expression"],
        library=LIBRARY,
        cell=data["cell"],
        ports=ports,
        pininfo=pininfo,
        devices=devices,
    )


def write_cdl(order, path) -> Path:
    path = Path(path)
    text = render_cdl(order)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_cdl(path) -> dict:
    """The first subcircuit of a CDL file: name, ports, pin directions, devices."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")

    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    result: dict = {"header": lines[0][1] if lines else "", "name": "", "ports": [], "pininfo": {}, "devices": []}
    inside = False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if inside or result["name"]:
                raise SchematicError(f"{where}: a second .SUBCKT")
            if len(words) < 2:
                raise SchematicError(f"{where}: .SUBCKT without a name")
            result["name"], result["ports"] = words[1], words[2:]
            inside = True
        elif keyword == "*.PININFO":
            for item in words[1:]:
                name, _, direction = item.partition(":")
                if not direction:
                    raise SchematicError(f"{where}: pin '{item}' has no direction")
                result["pininfo"][name] = direction
        elif keyword == ".ENDS":
            if not inside:
                raise SchematicError(f"{where}: .ENDS without .SUBCKT")
            inside = False
        elif line.startswith("*"):
            continue
        elif keyword.startswith("M"):
            if not inside:
                raise SchematicError(f"{where}: device outside a subcircuit")
            result["devices"].append(_device(words, where))
        else:
            raise SchematicError(f"{where}: cannot read '{line.strip()}'")

    if not result["name"]:
        raise SchematicError(f"{path}: no .SUBCKT found")
    if inside:
        raise SchematicError(f"{path}: .SUBCKT {result['name']} has no .ENDS")
    return result


def _device(words: list[str], where: str) -> dict:
    if len(words) < 6:
        raise SchematicError(f"{where}: a device needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise SchematicError(f"{where}: parameter '{item}' has no value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise SchematicError(f"{where}: device {name} has no {key}")
    try:
        multiplier = int(parameters.get("m", "1"))
        fingers = int(parameters.get("ng", "1"))
    except ValueError:
        raise SchematicError(f"{where}: device {name} has a bad m or ng") from None
    return {
        "name": name,
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "model": model,
        "m": multiplier,
        "w": _micrometres(parameters["w"], where),
        "l": _micrometres(parameters["l"], where),
        "ng": fingers,
    }
