# ----------------------------------------------------------------------
# calibrate.py  Elmore unit values fitted to extracted SG13G2 cells
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from usefulgatesynth import catalog, cli, tech
from usefulgatesynth.elmore import LN2, Process, inverter, node_caps
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import write_text
from usefulgatesynth.networks import OUTPUT, RAIL, SIDES, Networks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "calibrate_inverter.sp"
BENCHES = ROOT / "benches"
BUILD = ROOT / "build"
RUNS = ROOT / "build" / "elmore"
LIMITS = ROOT / "signoff" / "usefulgatesynth.limits.toml"
CONFIG = ROOT / "signoff" / "usefulgatesynth.toml"
DEFAULT_OUT = ROOT / "doc" / "elmore.md"
GENERATOR = "python3 -m usefulgatesynth.calibrate (usefulgatesynth/calibrate.py)"
KIT = "ihp-sg13g2"
REFERENCE = "sg13g2_inv_1"

# Comparison load (fF) and the fit's allowed error on every calibration point
LOAD      = 10.0
TOLERANCE = 0.05

# Input edges of every deck (ns): 1 ps, close enough to a step for the model
EDGE_AT   = 0.2
EDGE_TIME = 0.001
STOP      = 0.8
STEP      = 0.5e-3

# ngspice is given this long (s) for one deck
DECK_TIMEOUT = 600

EDGES = {"n": "tphl", "p": "tplh"}
WORDS = {"n": "tpHL", "p": "tpLH"}


class CalibrationError(UsefulError):
    """A calibration or comparison run that cannot be read, fitted or trusted."""


# ======================================================================
# Corners
# ======================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS) -> dict[str, Corner]:
    """Corners of the specification, by name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CalibrationError(f"cannot read the corners in {path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CalibrationError(f"{path}: corner {entry!r} is garbled ({error})") from None
        if not re.fullmatch(r"[a-z]{2}", corner.process) or not corner.vdd > 0:
            raise CalibrationError(f"{path}: corner {corner.name} has process {corner.process!r} "
                                   f"and vdd {corner.vdd}")
        corners[corner.name] = corner
    if not corners:
        raise CalibrationError(f"{path} names no corner")
    return corners


def pick_corners(corners: dict[str, Corner], names: list[str]) -> list[Corner]:
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CalibrationError(f"no corner {', '.join(unknown)}; the corners are {', '.join(corners)}")
    return [corners[name] for name in names]


# ======================================================================
# Decks and their runs
# ======================================================================

CORNER_LINES = (
    ("model",   re.compile(r"^\.lib\s+cornerMOSlv\.lib\s+\S+\s*$", re.I | re.M)),
    ("temp",    re.compile(r"^\.temp\s+\S+\s*$", re.I | re.M)),
    ("vsupply", re.compile(r"^\.param\s+vsupply\s*=\s*\S+\s*$", re.I | re.M)),
)
MEASURE = re.compile(r"^\s*meas\s+tran\s+(\w+)\s", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)


def corner_deck(text: str, corner: Corner) -> str:
    """The deck with its model, temperature and supply lines set to the corner."""
    values = {
        "model":   f".lib cornerMOSlv.lib mos_{corner.process}",
        "temp":    f".temp {corner.temp:g}",
        "vsupply": f".param vsupply = {corner.vdd:g}",
    }
    for key, pattern in CORNER_LINES:
        found = pattern.findall(text)
        if len(found) != 1:
            raise CalibrationError(f"the deck needs exactly one {key} line to set the corner, found {len(found)}")
        text = pattern.sub(values[key], text)
    return text


def measure_names(text: str) -> list[str]:
    names = [name.lower() for name in MEASURE.findall(text)]
    if not names:
        raise CalibrationError("the deck has no measure")
    if len(set(names)) != len(names):
        raise CalibrationError("the deck measures a name twice")
    return names


def read_log(text: str, names: list[str]) -> dict[str, float]:
    """Every measure the deck names, from its ngspice log; anything else read is an error."""
    values: dict[str, float] = {}
    wanted = set(names)
    for number, line in enumerate(text.splitlines(), start=1):
        if re.search(r"\berror\b|failed", line, re.I):
            raise CalibrationError(f"log line {number}: {line.strip()}")
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise CalibrationError(f"log line {number}: measure {name} is garbled: {line.strip()}") from None
        if not math.isfinite(value):
            raise CalibrationError(f"log line {number}: measure {name} is not a number: {line.strip()}")
        if name in values:
            raise CalibrationError(f"log line {number}: measure {name} appears twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CalibrationError(f"the log lacks the measures {', '.join(missing)}")
    return values


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def run_deck(deck: Path, corner: Corner, folder: Path, root: Path = ROOT) -> dict[str, float]:
    """Run one deck at one corner in folder and return its measures."""
    try:
        text = Path(deck).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CalibrationError(f"cannot read the deck {deck}: {error}") from None
    names = measure_names(text)
    for include in INCLUDE.findall(text):
        if not (Path(root) / include).is_file():
            raise CalibrationError(f"{Path(deck).name} includes {include}, which does not exist under {root}; "
                                   f"run signoff extract first")
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CalibrationError(f"the kit's ngspice setup {spiceinit} does not exist; set PDK_ROOT")

    # The kit's .spiceinit loads the device models and sets the model search path
    folder = Path(folder)
    name = Path(deck).stem
    try:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        (folder / f"{name}.sp").write_text(corner_deck(text, corner), encoding="utf-8")
    except OSError as error:
        raise CalibrationError(f"cannot write the run folder {folder}: {error}") from None

    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT,
                       NGSPICE_INPUT_DIR=str(root), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=DECK_TIMEOUT)
    except FileNotFoundError:
        raise CalibrationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CalibrationError(f"ngspice ran {name}.sp at {corner.name} for over {DECK_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise CalibrationError(f"ngspice failed on {name}.sp at {corner.name} (status {result.returncode}); "
                               f"see {folder / (name + '.log')}")
    try:
        return read_log(log, names)
    except CalibrationError as error:
        raise CalibrationError(f"{folder / (name + '.log')}: {error}") from None


def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise CalibrationError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise CalibrationError("ngspice -v names no version")
    return match.group(0)


# ======================================================================
# Fit to the reference inverter
# ======================================================================

@dataclass(frozen=True)
class Point:
    """Measured delays (ps) of the inverter at one load (fF)."""

    load: float
    tphl: float
    tplh: float


@dataclass(frozen=True)
class Fit:
    corner: Corner
    rn0: float
    rp0: float
    cd0: float
    cg0: float
    wn: float
    wp: float
    length: float
    points: tuple[Point, ...]

    def process(self, cext: float) -> Process:
        return Process(self.rn0, self.rp0, self.cd0, self.length, cext)

    def errors(self) -> list[tuple[Point, float, float]]:
        """(point, tpHL error, tpLH error) of the model, as fractions of the measured delay."""
        rows = []
        for point in self.points:
            tphl, tplh = inverter(self.process(point.load), self.wn, self.wp)
            rows.append((point, tphl / point.tphl - 1, tplh / point.tplh - 1))
        return rows


def inverter_points(values: dict[str, float]) -> list[Point]:
    """Points from measures named tphl_cN and tplh_cN (N the load in fF, p for a decimal point)."""
    delays: dict[float, dict[str, float]] = {}
    for name, value in values.items():
        match = re.fullmatch(r"(tphl|tplh)_c(\d+(?:p\d+)?)", name)
        if not match:
            continue
        if not value > 0:
            raise CalibrationError(f"measure {name} is {value}; a delay must be positive")
        load = float(match.group(2).replace("p", "."))
        delays.setdefault(load, {})[match.group(1)] = value * 1e12
    for load, edges in delays.items():
        if len(edges) != 2:
            raise CalibrationError(f"the load {load:g} fF has {', '.join(edges)} but not both delays")
    return [Point(load, edges["tphl"], edges["tplh"]) for load, edges in sorted(delays.items())]


def gate_capacitance(values: dict[str, float], vdd: float, wn: float, wp: float) -> float:
    """fF per um of gate width: input charge over swing, both edges averaged."""
    rise, fall = values["qin_rise"], values["qin_fall"]
    if not rise > 0 or not fall < 0:
        raise CalibrationError(f"the input charges {rise:g} C (rise) and {fall:g} C (fall) have the wrong signs")
    return (rise - fall) / 2 / vdd * 1e15 / (wn + wp)


def _spread(points: list[Point], self_load: float) -> tuple[float, dict[str, float]]:
    """Squared relative error of the best line through the origin at -self_load, and its slopes."""
    total = 0.0
    slopes = {}
    for edge in ("tphl", "tplh"):
        ratios = [(self_load + point.load) / getattr(point, edge) for point in points]
        slope = sum(ratios) / sum(ratio * ratio for ratio in ratios)
        total += sum((slope * ratio - 1) ** 2 for ratio in ratios)
        slopes[edge] = slope
    return total, slopes


def fit(points: list[Point], corner: Corner, wn: float, wp: float, length: float, cg0: float) -> Fit:
    """Rn0, Rp0 and Cd0 that minimise the squared relative delay error, Cd0 shared by both edges."""
    loads = sorted({point.load for point in points})
    if len(loads) < 2:
        raise CalibrationError(f"the fit needs delays at two or more loads, got {len(loads)}")
    if loads[0] < 0:
        raise CalibrationError(f"the load {loads[0]:g} fF is negative")

    # golden-section search for the self-load in fF
    upper = 10 * loads[-1]
    low, high = 0.0, upper
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _spread(points, left)[0] <= _spread(points, right)[0]:
            high = right
        else:
            low = left
    self_load = (low + high) / 2
    if self_load < 1e-3 or self_load > upper - 1e-3:
        raise CalibrationError(f"the fitted self-load {self_load:.4g} fF lies at the edge of the search "
                               f"(0 to {upper:g} fF), so the delays do not follow the model")

    slopes = _spread(points, self_load)[1]
    return Fit(
        corner=corner,
        rn0=slopes["tphl"] / LN2 * wn / length,
        rp0=slopes["tplh"] / LN2 * wp / length,
        cd0=self_load / (wn + wp),
        cg0=cg0,
        wn=wn,
        wp=wp,
        length=length,
        points=tuple(points),
    )


def check_fit(result: Fit, tolerance: float = TOLERANCE) -> None:
    """Refuse a fit that misses any measured inverter delay by more than the tolerance."""
    worst = None
    for point, fall, rise in result.errors():
        for edge, error in (("tpHL", fall), ("tpLH", rise)):
            if worst is None or abs(error) > abs(worst[2]):
                worst = (point, edge, error)
    point, edge, error = worst
    if abs(error) > tolerance:
        raise CalibrationError(f"{result.corner.name}: the fit misses the inverter's {edge} at {point.load:g} fF "
                               f"by {100 * error:+.1f}%, over the {100 * tolerance:g}% allowed")


def calibrate(corner: Corner, wn: float, wp: float, length: float, folder: Path, root: Path = ROOT,
              bench: Path = BENCH) -> Fit:
    values = run_deck(bench, corner, folder, root)
    result = fit(inverter_points(values), corner, wn, wp, length,
                 gate_capacitance(values, corner.vdd, wn, wp))
    check_fit(result)
    return result


# ======================================================================
# Arcs of a cell
# ======================================================================

@dataclass(frozen=True)
class Arc:
    """The slowest conducting path through one input on one side, and the side levels that select it."""

    input: str
    side: str
    devices: tuple[str, ...]
    tau: float
    levels: dict[str, int]

    @property
    def delay(self) -> float:
        return LN2 * self.tau


def _paths(graph: nx.MultiGraph, rail: str):
    """(devices, nets) of every simple path from the rail to the output."""
    for edges in nx.all_simple_edge_paths(graph, rail, OUTPUT):
        net = rail
        nets = []
        for u, v, key in edges:
            net = v if u == net else u
            nets.append(net)
        yield tuple(key for _, _, key in edges), tuple(nets)


def _conducting(networks: Networks, side: str, levels: dict[str, int]) -> list[tuple[str, ...]]:
    """Device paths of one network that conduct at the given input levels."""
    on = 1 if side == "n" else 0
    graph = networks.graph(side)
    closed = nx.MultiGraph()
    closed.add_nodes_from(graph.nodes)
    closed.add_edges_from((u, v, key) for u, v, key in graph.edges(keys=True)
                          if levels[networks.leaves[key]] == on)
    return [devices for devices, _ in _paths(closed, RAIL[side])]


def side_levels(networks: Networks, side: str, name: str, devices: tuple[str, ...]) -> dict[str, int]:
    """Levels of the other inputs that leave only the path of devices to switch the output."""
    on = 1 if side == "n" else 0
    other = "p" if side == "n" else "n"
    path_inputs = {networks.leaves[leaf] for leaf in devices}
    levels = {signal: on if signal in path_inputs else 1 - on
              for signal in networks.tree.inputs() if signal != name}

    # before the edge only the other network conducts, after it only this path
    before = dict(levels, **{name: 1 - on})
    after = dict(levels, **{name: on})
    if (_conducting(networks, side, before) or not _conducting(networks, other, before)
            or _conducting(networks, side, after) != [devices] or _conducting(networks, other, after)):
        raise CalibrationError(f"no side state lets {name} switch Y through {' '.join(devices)} alone")
    return levels


def input_arcs(networks: Networks, process: Process) -> dict[str, dict[str, Arc]]:
    """For every input, its slowest pull-down path (tpHL) and pull-up path (tpLH)."""
    caps = node_caps(networks, process)
    arcs: dict[str, dict[str, Arc]] = {name: {} for name in networks.tree.inputs()}
    for side in SIDES:
        graph = networks.graph(side)
        widths = {key: data["width"] for _, _, key, data in graph.edges(keys=True, data=True)}

        # sorted, so a tie goes to the same path whatever order the graph lists
        for devices, nets in sorted(_paths(graph, RAIL[side])):
            tau = 0.0
            upstream = 0.0
            for leaf, net in zip(devices, nets):
                upstream += process.unit(side) * process.length / widths[leaf]
                tau += upstream * caps[net]
            for name in {networks.leaves[leaf] for leaf in devices}:
                if side not in arcs[name] or tau > arcs[name][side].tau:
                    arcs[name][side] = Arc(name, side, devices, tau, {})
    for name, sides in arcs.items():
        for side in SIDES:
            if side not in sides:
                raise CalibrationError(f"input {name} lies on no path of the {side}MOS network")
            arc = sides[side]
            sides[side] = Arc(name, side, arc.devices, arc.tau, side_levels(networks, side, name, arc.devices))
    return arcs


# ======================================================================
# Built cells and their single-point decks
# ======================================================================

def built_networks(name: str, build: Path = BUILD) -> tuple[Networks, list[str]]:
    """Sized networks and inputs of a built cell, checked against its order file."""
    try:
        order_file = json.loads((Path(build) / "order" / f"{name}.json").read_text(encoding="utf-8"))
        plan_file = json.loads((Path(build) / "plan" / f"{name}.json").read_text(encoding="utf-8"))
        rank = plan_file["order_rank"]
    except (OSError, ValueError, KeyError) as error:
        raise CalibrationError(f"{name} is not built under {build} ({error}); run make cells") from None
    rules, template, bands = cli.technology()
    entry = catalog.find(catalog.load(cli.CATALOG), name)
    orders = cli.order_entry(entry, rules, template, bands)
    if not isinstance(rank, int) or not 0 <= rank < len(orders):
        raise CalibrationError(f"{name}: the plan's order_rank {rank!r} is not an order of the cell")
    chosen = orders[rank]
    current = chosen.to_json(alternatives=False)
    for key in ("columns", "leaves"):
        if current[key] != order_file.get(key):
            raise CalibrationError(f"{name}: the built {key} differ from the current order; rebuild the cell")
    return chosen.sized_networks(), list(entry.inputs)


def subckt_ports(text: str, cell: str) -> list[str]:
    """Port order of a cell in a netlist."""
    found = [line.split()[2:] for line in text.splitlines()
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise CalibrationError(f"the netlist holds {len(found)} definitions of {cell}, not one")
    return found[0]


def delay_deck(cell: str, ports: list[str], arcs: dict[str, dict[str, Arc]], load: float = LOAD) -> str:
    """Single-point deck: each input steps alone with the side levels of its two arcs."""
    inputs = list(arcs)
    expected = {"Y", "VDD", "VSS", *inputs}
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in expected):
        raise CalibrationError(f"{cell}: the netlist's ports {' '.join(ports)} are not Y, VDD, VSS "
                               f"and the inputs {' '.join(inputs)}")
    rising = f"pwl(0 0  {EDGE_AT:g}n 0  {EDGE_AT + EDGE_TIME:g}n {{vsupply}})"
    falling = f"pwl(0 {{vsupply}}  {EDGE_AT:g}n {{vsupply}}  {EDGE_AT + EDGE_TIME:g}n 0)"
    lines = [
        f"{cell} step-input delays at {load:g} fF, generated by {GENERATOR}",
        "* " + "-" * 70,
        f"* delay_{cell}.sp  Step-input delays of {cell} for doc/elmore.md",
        "* " + "-" * 70,
        "",
        f".include build/extracted/{cell}.spice",
        "",
        "* corner lines, rewritten for each corner by usefulgatesynth/calibrate.py",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".param vsupply = 1.2",
        "",
        f".param cload   = {load:g}f",
        ".csparam vsupply = {vsupply}",
        "",
        "* supplies and side levels",
        "Vdd    vdd   0    {vsupply}",
        "Vss    vss   0    0",
        "Vhigh  high  0    {vsupply}",
        "Vlow   low   0    0",
        "",
        f"* steps at {EDGE_AT:g} ns with {EDGE_TIME * 1000:g} ps edges",
        f"Vrise  rise  0    {rising}",
        f"Vfall  fall  0    {falling}",
    ]
    measures = []
    for name in inputs:
        lines += ["", "* " + "=" * 70, f"* Input {name}", "* " + "=" * 70]
        for side, source in (("n", "rise"), ("p", "fall")):
            arc = arcs[name][side]
            tag = f"{EDGES[side][2:]}_{name.lower()}"
            state = ", ".join(f"{other} = {level}" for other, level in arc.levels.items()) or "no side input"
            nets = []
            for port in ports:
                if port.upper() == "Y":
                    nets.append(f"y{tag}")
                elif port.upper() in ("VDD", "VSS"):
                    nets.append(port.lower())
                elif port.upper() == name.upper():
                    nets.append(source)
                else:
                    level = next(level for other, level in arc.levels.items() if other.upper() == port.upper())
                    nets.append("high" if level else "low")
            lines.append(f"* {WORDS[side]} through {' '.join(arc.devices)}, {state}")
            lines.append(f"X{tag:<8} {' '.join(nets)} {cell}")
            lines.append(f"C{tag:<8} y{tag} 0 {{cload}}")
            edge = "rise" if side == "n" else "fall"
            target = "fall" if side == "n" else "rise"
            measures.append(f"meas tran {EDGES[side]}_{name.lower():<6} trig v({source}) val=$&half {edge}=1 "
                            f"targ v(y{tag}) val=$&half {target}=1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set norefvalue",
        f"tran {STEP:g}n {STOP:g}n 0 {STEP:g}n",
        "let half = vsupply/2",
        "",
        "* delays from 50 % of the input to 50 % of Y",
        *measures,
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def port_order(arcs: dict[str, dict[str, Arc]], inputs: list[str]) -> dict[str, dict[str, Arc]]:
    """The arcs in the port order of the inputs."""
    by_name = {name.upper(): name for name in arcs}
    if sorted(by_name) != sorted(name.upper() for name in inputs):
        raise CalibrationError(f"the inputs {' '.join(inputs)} are not those of the networks "
                               f"({' '.join(arcs)})")
    ordered = {}
    for name in inputs:
        sides = arcs[by_name[name.upper()]]
        ordered[by_name[name.upper()]] = {
            side: Arc(arc.input, side, arc.devices, arc.tau,
                      {by_name[other.upper()]: arc.levels[by_name[other.upper()]]
                       for other in inputs if by_name[other.upper()] in arc.levels})
            for side, arc in sides.items()
        }
    return ordered


def one_deck(cell: str, ports: list[str], arcs: dict[str, dict[str, dict[str, Arc]]]) -> str:
    """The cell's deck, which must be the same for the arcs of every corner."""
    decks = {corner: delay_deck(cell, ports, corner_arcs) for corner, corner_arcs in arcs.items()}
    first = next(iter(decks))
    for corner, text in decks.items():
        if text != decks[first]:
            raise CalibrationError(f"{cell}: the slowest paths or side levels at {corner} differ from "
                                   f"those at {first}, so one deck cannot serve both corners")
    return decks[first]


# ======================================================================
# Comparison
# ======================================================================

@dataclass(frozen=True)
class Row:
    cell: str
    input: str
    fall: Arc
    rise: Arc
    tphl: float
    tplh: float


def compare(cell: str, arcs: dict[str, dict[str, Arc]], values: dict[str, float]) -> list[Row]:
    rows = []
    for name, sides in arcs.items():
        measured = {}
        for side in SIDES:
            value = values[f"{EDGES[side]}_{name.lower()}"]
            if not value > 0:
                raise CalibrationError(f"{cell}: measure {EDGES[side]}_{name.lower()} is {value}; "
                                       f"a delay must be positive")
            measured[side] = value * 1e12
        rows.append(Row(cell, name, sides["n"], sides["p"], measured["n"], measured["p"]))
    return rows


# ======================================================================
# Report
# ======================================================================

def _state(arc: Arc) -> str:
    return " ".join(f"{name}={level}" for name, level in arc.levels.items()) or "none"


def render(fits: list[Fit], rows: dict[str, list[Row]], command: str, version: str) -> str:
    names = [result.corner.name for result in fits]
    corners = " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]
    reference = fits[0]
    out = [
        f"<!-- generated by {GENERATOR} -->",
        "# Elmore delays against extraction",
        "",
        "`usefulgatesynth/elmore.py` estimates tpHL and tpLH as 0.69 times the Elmore time constant of the "
        "worst conducting path. Its unit values for SG13G2 are fitted here to the kit's drive-1 inverter "
        f"({REFERENCE}) after extraction, and the estimates are then set beside ngspice delays of the "
        "extracted central cells under the same conditions. The hand-worked 0.25 um cases of "
        "`tests/test_elmore.py` check the model only and are never compared with these figures.",
        "",
        f"Every figure below comes from the run of `{command}` that wrote this file, at the corners "
        f"{corners}. The run folders and ngspice logs are in `build/elmore/CORNER/`.",
        "",
        "## 1 Conditions",
        "",
        "Every deck ran under the conditions below.",
        "",
        "| item | value |",
        "|---|---|",
        f"| netlists | `build/extracted/CELL.spice` from `signoff extract signoff/usefulgatesynth.toml` "
        "(Magic, wiring capacitance, no wiring resistance) |",
        "| models | `.lib cornerMOSlv.lib mos_PROCESS` with the kit's own `.spiceinit` |",
        f"| simulator | {version}, `set num_threads=1`, step limit {STEP * 1000:g} ps |",
        f"| input | a step with {EDGE_TIME * 1000:g} ps edges, at {EDGE_AT:g} ns |",
        "| delay | from 50 % of the input to 50 % of Y |",
        f"| gate length | {reference.length:g} um |",
        "",
        "The corners are those of `signoff/usefulgatesynth.limits.toml` listed below. The extracted netlists "
        "carry no wiring resistance, so the corner's res and cap entries do not change them.",
        "",
        "| corner | MOS models | supply (V) | temperature (C) |",
        "|---|---|---:|---:|",
    ]
    for result in fits:
        corner = result.corner
        out.append(f"| {corner.name} | mos_{corner.process} | {corner.vdd:g} | {corner.temp:g} |")

    loads = [f"{point.load:g}" for point in reference.points]
    out += [
        "",
        "## 2 Calibration",
        "",
        f"`benches/calibrate_inverter.sp` steps the input of one copy of the extracted {REFERENCE} "
        f"(Wn {reference.wn:g} um, Wp {reference.wp:g} um) for each of the loads {', '.join(loads[:-1])} and "
        f"{loads[-1]} fF. Rn0 and Rp0 follow from the slopes of tpHL and tpLH against the load. Both lines "
        "reach zero delay at the same load below zero, whose size is the inverter's own drain capacitance "
        "and gives Cd0 over Wn + Wp. The three values are chosen together to minimise the sum of squared "
        "relative errors over both edges and all loads. Cg0 is the input charge of the "
        "10 fF copy over the supply, averaged over both edges and divided by Wn + Wp. The estimator takes "
        "loads in fF, so it does not use Cg0.",
        "",
        "The fitted values are listed below.",
        "",
        "| corner | Rn0 (kOhm per square) | Rp0 (kOhm per square) | Cd0 (fF/um) | Cg0 (fF/um) |",
        "|---|---:|---:|---:|---:|",
    ]
    for result in fits:
        out.append(f"| {result.corner.name} | {result.rn0:.2f} | {result.rp0:.2f} | {result.cd0:.3f} | "
                   f"{result.cg0:.3f} |")
    out += [
        "",
        f"The run fails unless the fitted values reproduce every measured inverter delay within "
        f"{100 * TOLERANCE:g} %. The measured and fitted delays are listed below.",
        "",
        "| corner | load (fF) | tpHL ngspice (ps) | tpHL fit (ps) | error (%) | tpLH ngspice (ps) "
        "| tpLH fit (ps) | error (%) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for result in fits:
        for point, fall, rise in result.errors():
            out.append(f"| {result.corner.name} | {point.load:g} | {point.tphl:.2f} | {point.tphl * (1 + fall):.2f} | "
                       f"{100 * fall:+.1f} | {point.tplh:.2f} | {point.tplh * (1 + rise):.2f} | {100 * rise:+.1f} |")

    out += [
        "",
        "## 3 Cells against the estimate",
        "",
        f"Each input of each cell steps alone with {LOAD:g} fF on Y, once rising (tpHL) and once falling "
        "(tpLH), in `benches/delay_CELL.sp`. For each edge the estimate takes the slowest path of the "
        "switching network through that input, with the corner's fitted values. The side inputs "
        "turn on the rest of that path and turn off every other device of the same network, so the "
        "simulated cell switches through the path that the estimate takes. The estimate charges every "
        "node of the path, including those that the side levels have already taken to the rail before the edge. "
        "The ratio is the estimate over ngspice.",
    ]
    for number, result in enumerate(fits, start=1):
        corner_rows = rows[result.corner.name]
        falls = [row.fall.delay / row.tphl for row in corner_rows]
        rises = [row.rise.delay / row.tplh for row in corner_rows]
        out += [
            "",
            f"### 3.{number} Corner {result.corner.name}",
            "",
            f"The delays at {result.corner.name} are listed below. The ratio lies between {min(falls):.2f} "
            f"and {max(falls):.2f} for tpHL and between {min(rises):.2f} and {max(rises):.2f} for tpLH.",
            "",
            "| cell | input | tpHL Elmore (ps) | tpHL ngspice (ps) | ratio | tpLH Elmore (ps) "
            "| tpLH ngspice (ps) | ratio |",
            "|---|---|---:|---:|---:|---:|---:|---:|",
        ]
        for row in corner_rows:
            out.append(f"| {row.cell} | {row.input} | {row.fall.delay:.2f} | {row.tphl:.2f} | "
                       f"{row.fall.delay / row.tphl:.2f} | {row.rise.delay:.2f} | {row.tplh:.2f} | "
                       f"{row.rise.delay / row.tplh:.2f} |")

    out += [
        "",
        "## 4 Paths and side states",
        "",
        "The paths (devices from the rail to Y, named by input) and side levels of every arc are listed "
        "below. The run stops unless they are the same at every corner, so one deck serves all corners.",
        "",
        "| cell | input | tpHL path | tpHL side levels | tpLH path | tpLH side levels |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows[fits[0].corner.name]:
        out.append(f"| {row.cell} | {row.input} | {' '.join(row.fall.devices)} | {_state(row.fall)} | "
                   f"{' '.join(row.rise.devices)} | {_state(row.rise)} |")

    out += [
        "",
        "## 5 Commands",
        "",
        "`make elmore-report` extracts the built cells and the kit inverter and writes this file. "
        "It runs the commands below from the repository root.",
        "",
        "```",
        "signoff extract signoff/usefulgatesynth.toml CELLS sg13g2_inv_1",
        command,
        "```",
        "",
        "The calibrate command regenerates `benches/delay_CELL.sp` for every cell, runs each deck at "
        "each corner in `build/elmore/CORNER/` and stops on an ngspice error or a measure that is "
        "missing or garbled in a log.",
    ]
    return "\n".join(out) + "\n"


# ======================================================================
# Command
# ======================================================================

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CalibrationError(f"{self.prog}: {message}")


def library_cells(path=CONFIG) -> list[str]:
    try:
        return list(tomllib.loads(Path(path).read_text(encoding="utf-8"))["library"]["cells"])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CalibrationError(f"cannot read the library cells of {path}: {error}") from None


def run(argv: list[str]) -> int:
    parser = Parser(prog="python3 -m usefulgatesynth.calibrate",
                    description="Fit the Elmore unit values and compare the estimate with extraction")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--cells", nargs="+", default=None)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--benches", type=Path, default=BENCHES)
    options = parser.parse_args(argv)

    corners = load_corners()
    chosen = pick_corners(corners, options.corners or list(corners))
    cells = options.cells or library_cells()
    rules, template, _ = cli.technology()
    wn = tech.template_length(template, "inv_1", "wn") / 1000
    wp = tech.template_length(template, "inv_1", "wp") / 1000
    length = rules.value("Gat.a")

    # every cell is read before any deck runs
    built = {}
    for cell in cells:
        networks, inputs = built_networks(cell)
        netlist = BUILD / "extracted" / f"{cell}.spice"
        try:
            ports = subckt_ports(netlist.read_text(encoding="utf-8"), cell)
        except OSError:
            raise CalibrationError(f"{netlist} does not exist; run signoff extract first") from None
        built[cell] = (networks, inputs, ports)

    version = ngspice_version()
    fits = []
    for corner in chosen:
        result = calibrate(corner, wn, wp, length, options.runs / corner.name)
        fits.append(result)
        print(f"{corner.name}: Rn0 {result.rn0:.2f} kOhm, Rp0 {result.rp0:.2f} kOhm, "
              f"Cd0 {result.cd0:.3f} fF/um, Cg0 {result.cg0:.3f} fF/um")

    rows: dict[str, list[Row]] = {corner.name: [] for corner in chosen}
    for cell, (networks, inputs, ports) in built.items():
        arcs = {result.corner.name: port_order(input_arcs(networks, result.process(LOAD)), inputs)
                for result in fits}
        deck = options.benches / f"delay_{cell}.sp"
        write_text(deck, one_deck(cell, ports, arcs))
        for corner in chosen:
            values = run_deck(deck, corner, options.runs / corner.name)
            rows[corner.name] += compare(cell, arcs[corner.name], values)

    command = "python3 -m usefulgatesynth.calibrate --corners " + " ".join(corner.name for corner in chosen)
    if options.cells:
        command += " --cells " + " ".join(cells)
    write_text(options.out, render(fits, rows, command, version))
    print(f"wrote {options.out}")
    return 0


def main(argv: list[str] | None = None) -> int:
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except UsefulError as error:
        print(f"usefulgatesynth.calibrate: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
