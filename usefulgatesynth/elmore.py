# ----------------------------------------------------------------------
# elmore.py  Elmore delay of the worst conduction path
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

import networkx as nx

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.networks import OUTPUT, RAIL, Networks

# Step response to 50% of a single RC
LN2 = 0.69


class ElmoreError(UsefulError):
    """Process figures or networks the estimator cannot take."""


@dataclass(frozen=True)
class Process:
    """Unit figures: kOhm per square, fF per um of width per terminal, um, fF."""

    rn0: float
    rp0: float
    cd0: float
    length: float
    cext: float

    def __post_init__(self):
        for name in ("rn0", "rp0", "cd0", "length", "cext"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ElmoreError(f"{name} must be a number, got {value!r}")
            if value < 0 or (value == 0 and name != "cext"):
                raise ElmoreError(f"{name} must be positive, got {value}")

    def unit(self, side: str) -> float:
        return self.rn0 if side == "n" else self.rp0


@dataclass(frozen=True)
class Path:
    """One rail-to-output path: devices from the rail, node capacitances, time constant."""

    devices: tuple[str, ...]
    nodes: tuple[str, ...]
    resistance: tuple[float, ...]
    capacitance: tuple[float, ...]
    tau: float


@dataclass(frozen=True)
class Delays:
    """Worst-path estimates in ps; tphl from the pull-down, tplh from the pull-up."""

    tphl: float
    tplh: float
    fall: Path
    rise: Path
    shape_factors: float


# ======================================================================
# Capacitance and resistance
# ======================================================================

def _widths(graph: nx.MultiGraph, side: str) -> dict[str, float]:
    widths = {}
    for _, _, leaf, data in graph.edges(keys=True, data=True):
        width = data.get("width")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
            raise ElmoreError(f"{side}MOS device {leaf} has no positive width (got {width!r})")
        widths[leaf] = float(width)
    return widths


def node_caps(networks: Networks, process: Process) -> dict[str, float]:
    """Diffusion capacitance of every net, each device counted at both terminals; Cext on the output."""
    caps: dict[str, float] = {}
    for side in ("n", "p"):
        graph = networks.graph(side)
        widths = _widths(graph, side)
        for _, _, leaf, data in graph.edges(keys=True, data=True):
            for net in (data["drain"], data["source"]):
                caps[net] = caps.get(net, 0.0) + process.cd0 * widths[leaf]
    caps[OUTPUT] = caps.get(OUTPUT, 0.0) + process.cext
    return caps


def _paths(graph: nx.MultiGraph, rail: str):
    """Every simple path of devices from the rail to the output."""
    def walk(net, seen, devices, nets):
        if net == OUTPUT:
            yield tuple(devices), tuple(nets)
            return
        for _, other, leaf in graph.edges(net, keys=True):
            if other in seen:
                continue
            yield from walk(other, seen | {other}, devices + [leaf], nets + [other])

    yield from walk(rail, {rail}, [], [])


def worst_path(networks: Networks, side: str, process: Process, caps: dict[str, float]) -> Path:
    """The path with the largest Elmore time constant, every node on it counted."""
    graph = networks.graph(side)
    widths = _widths(graph, side)
    worst = None
    for devices, nets in _paths(graph, RAIL[side]):
        resistance = tuple(process.unit(side) * process.length / widths[leaf] for leaf in devices)
        capacitance = tuple(caps[net] for net in nets)
        tau = 0.0
        upstream = 0.0
        for ohms, farads in zip(resistance, capacitance):
            upstream += ohms
            tau += upstream * farads
        path = Path(devices, nets, resistance, capacitance, tau)
        if worst is None or path.tau > worst.tau:
            worst = path
    if worst is None:
        raise ElmoreError(f"the {side}MOS network has no path from {RAIL[side]} to {OUTPUT}")
    return worst


# ======================================================================
# Estimates
# ======================================================================

def delays(networks: Networks, process: Process) -> Delays:
    """tpHL and tpLH of a gate whose network edges carry their widths in um."""
    caps = node_caps(networks, process)
    fall = worst_path(networks, "n", process, caps)
    rise = worst_path(networks, "p", process, caps)
    factors = sum(width / process.length
                  for side in ("n", "p") for width in _widths(networks.graph(side), side).values())
    return Delays(LN2 * fall.tau, LN2 * rise.tau, fall, rise, factors)


def inverter(process: Process, wn: float, wp: float) -> tuple[float, float]:
    """(tpHL, tpLH) of an inverter of the given widths driving Cext."""
    for name, width in (("wn", wn), ("wp", wp)):
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
            raise ElmoreError(f"inverter {name} must be a positive width, got {width!r}")
    load = process.cd0 * (wn + wp) + process.cext
    return (LN2 * process.rn0 * process.length / wn * load,
            LN2 * process.rp0 * process.length / wp * load)
