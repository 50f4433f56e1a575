# ----------------------------------------------------------------------
# plan.py  Column geometry, routing, pins and Metal2 joins of a cell
# ----------------------------------------------------------------------
import heapq
import itertools
from dataclasses import dataclass, field

import networkx as nx

from usefulgatesynth.errors import UsefulError
from usefulgatesynth.generated import generated_json, write_text

RAILS = {"n": "VSS", "p": "VDD"}

# candidates tried on Metal1 before any Metal2 join
METAL1_CANDIDATES = 9


class RoutingError(UsefulError):
    """No order of the chooser's list could be routed."""


class JoinError(UsefulError):
    """Metal2 joins of one candidate that break a Metal2 or Via1 rule."""


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000.0, 3)


# ======================================================================
# Rule-derived dimensions
# ======================================================================

@dataclass
class Dimensions:
    """Lengths in integer nanometres, all taken from the rule table and template."""

    rules: object
    template: dict
    bands: dict
    end_tie: int = 0

    def __post_init__(self):
        rule = lambda name: nm(self.rules.value(name))
        self.grid = nm(self.rules.grid)
        self.gate = rule("Gat.a")
        self.gate_space = rule("Gat.b")
        self.gate_overhang = rule("Gat.c")
        self.gate_to_activ = rule("Gat.d")
        self.contact = rule("Cnt.a")
        self.contact_space = rule("Cnt.b")
        self.activ_enclosure = rule("Cnt.c")
        self.poly_enclosure = rule("Cnt.d")
        self.poly_contact_to_activ = rule("Cnt.e")
        self.contact_to_gate = rule("Cnt.f")
        self.activ_space = rule("Act.b")
        self.activ_extension = rule("Act.c")
        self.m1_width = rule("M1.a")
        self.m1_space = rule("M1.b")
        self.m1_wide_space = rule("M1.e")
        self.m1_endcap = rule("M1.c1")
        self.m1_enclosure = rule("M1.c")
        self.via = rule("V1.a")
        self.via_enclosure = rule("V1.c")
        self.via_endcap = rule("V1.c1")
        self.via_space = rule("V1.b")
        self.m2_width = rule("M2.a")
        self.m2_space = rule("M2.b")
        self.m2_enclosure = rule("M2.c")
        self.m2_endcap = rule("M2.c1")
        self.m2_area = int(round(self.rules.value("M2.d") * 1e6))
        self.psd_enclosure = rule("pSD.c")

        site = self.template["site"]
        self.site = nm(site["width"])
        self.height = nm(site["height"])
        self.rail_half = self.high(nm(self.template["rail"]["width"]))
        self.psd_overhang = nm(self.template["psd"]["pmos"]["x_overhang"])
        self.band = {side: (nm(low), nm(high)) for side, (low, high) in self.bands.items()}

        # gate centre to the diffusion contact after and before it, and to a strip end
        self.after_gate = self.high(self.gate) + self.contact_to_gate + self.low(self.contact)
        self.before_gate = self.low(self.gate) + self.contact_to_gate + self.high(self.contact)
        self.end_right = self.after_gate + self.high(self.contact) + self.activ_enclosure
        self.end_left = self.before_gate + self.low(self.contact) + self.activ_enclosure
        self.poly_pad = self.contact + 2 * self.poly_enclosure
        self.pitch = {
            "contacted": self.after_gate + self.before_gate,
            "break": self.end_right + self.activ_space + self.end_left,
            "uncontacted": self.poly_pad + self.gate_space,
        }

        self.track_pitch = self.m1_width + self.m1_space
        self.contact_pad = (self.contact + 2 * self.m1_endcap, self.contact + 2 * self.m1_enclosure)
        # A pin bar takes a Via1 with its endcap above and below, so the via can
        # slide along the bar with only V1.c at its sides.
        self.pin_height = max(self.via + 2 * self.via_endcap, self.contact_pad[1])
        self.m2_wire = max(self.m2_width, self.via + 2 * self.m2_enclosure)

        # side margin: half a spacing rule to the boundary, and the pSD enclosure
        activ_margin = max(self.high(self.activ_space), self.psd_enclosure - self.psd_overhang)
        self.margin = max(activ_margin + self.high(self.contact) + self.activ_enclosure,
                          self.high(self.m1_space) + self.high(self.contact_pad[0]))
        # A double-height cell's NWell ties sit at its ends, and every gate keeps Gat.d to them.
        if self.end_tie:
            self.margin = max(self.margin, self.end_tie + self.gate_to_activ + self.high(self.gate)
                              - min(self.before_gate, self.after_gate))
        self.margin = self.snap_up(self.margin)

    def low(self, width):
        """Part of a centred shape below or left of its centre, on the grid."""
        return self.snap_down(width // 2)

    def high(self, width):
        return width - self.low(width)

    def snap_up(self, value):
        return -((-value) // self.grid) * self.grid

    def snap_down(self, value):
        return (value // self.grid) * self.grid

    def tracks(self):
        """Horizontal Metal1 tracks, bottom to top, as (name, y)."""
        # the rails are wide Metal1, so the long outer tracks keep the wide-line space
        outer_n = self.snap_up(self.rail_half + max(self.m1_space, self.m1_wide_space)
                               + self.high(self.m1_width))
        row_n = outer_n + self.track_pitch
        outer_p = self.height - outer_n
        row_p = outer_p - self.track_pitch
        low_n, high_n = self.band["n"]
        low_p, high_p = self.band["p"]
        clearance = self.high(self.pin_height) + self.m1_space + self.high(self.m1_width)
        reach = self.high(self.contact) + self.activ_enclosure
        if row_n - reach < low_n or row_n + reach > high_n:
            raise UsefulError("the nMOS contact row at %.3f um does not fit the nMOS band" % um(row_n))
        if row_p - reach < low_p or row_p + reach > high_p:
            raise UsefulError("the pMOS contact row at %.3f um does not fit the pMOS band" % um(row_p))

        # the pad track sits on the grid point nearest the middle that clears both bands
        pad_reach = self.high(self.contact) + self.poly_contact_to_activ
        lowest = self.snap_up(high_n + pad_reach)
        highest = self.snap_down(low_p - pad_reach)
        if lowest > highest:
            raise UsefulError("the poly contact track needs %.3f um between the bands at %.3f and %.3f um"
                              % (um(2 * pad_reach), um(high_n), um(low_p)))
        pin = min(max(self.snap_down((high_n + low_p) // 2), lowest), highest)

        lower = []
        y = row_n + self.track_pitch
        while y <= pin - clearance:
            lower.append(y)
            y += self.track_pitch
        upper = []
        y = row_p - self.track_pitch
        while y >= pin + clearance:
            upper.append(y)
            y -= self.track_pitch
        tracks = [("outer_n", outer_n), ("row_n", row_n)]
        tracks += [("inner_n%d" % index, y) for index, y in enumerate(lower)]
        tracks += [("pin", pin)]
        tracks += [("inner_p%d" % index, y) for index, y in enumerate(reversed(upper))]
        tracks += [("row_p", row_p), ("outer_p", outer_p)]
        return tracks


# ======================================================================
# Columns, gaps and diffusion
# ======================================================================

def needs_contact(order):
    """Which gap sides carry a diffusion contact, per network."""
    result = {}
    for side in ("n", "p"):
        count = {}
        for entry in order["gaps"][side]:
            for net in set(entry) if len(entry) == 1 else entry:
                count[net] = count.get(net, 0) + 1
        flags = []
        last = len(order["gaps"][side]) - 1
        for index, entry in enumerate(order["gaps"][side]):
            sides = []
            for net in entry:
                shared = count[net] > 1 or net in ("Y", RAILS[side]) or index in (0, last)
                sides.append(shared)
            flags.append(sides)
        result[side] = flags
    return result


def input_runs(order):
    """Side-by-side columns of one input, each as (input, leaves, column indices)."""
    runs = []
    for index, leaf in enumerate(order["columns"]):
        name = order["leaves"][leaf]["input"]
        if runs and runs[-1][0] == name:
            if leaf not in runs[-1][1]:
                runs[-1][1].append(leaf)
            runs[-1][2].append(index)
        else:
            runs.append((name, [leaf], [index]))
    return runs


def split_inputs(order):
    """Inputs driving more than one run, in input order."""
    names = [name for name, _, _ in input_runs(order)]
    return [name for name in order["inputs"] if names.count(name) > 1]


def pad_columns(order):
    """Routing columns that give every pad and the output pin two pin track nodes."""
    return 2 * (len(input_runs(order)) + 1)


def place_columns(dims, order, spares=False):
    """Gate x positions from the gap kinds, and the routing columns."""
    ncols = len(order["columns"])
    contact = needs_contact(order)
    gaps = order["gaps"]
    kinds = []
    for index in range(ncols + 1):
        broken = any(len(gaps[side][index]) == 2 for side in ("n", "p"))
        contacted = any(any(contact[side][index]) for side in ("n", "p"))
        if index in (0, ncols):
            kinds.append("end")
        elif broken:
            kinds.append("break")
        elif contacted:
            kinds.append("contacted")
        else:
            kinds.append("uncontacted")

    gates = []
    x = 0
    for index in range(ncols):
        if index > 0:
            x += dims.pitch[kinds[index]]
        gates.append(x)

    # routing columns: one per gap, two across a break
    columns = []
    for index in range(ncols + 1):
        if index == 0:
            columns.append({"x": gates[0] - dims.before_gate, "gap": 0, "part": "end"})
        elif index == ncols:
            columns.append({"x": gates[-1] + dims.after_gate, "gap": index, "part": "end"})
        elif kinds[index] == "break":
            columns.append({"x": gates[index - 1] + dims.after_gate, "gap": index, "part": "left"})
            columns.append({"x": gates[index] - dims.before_gate, "gap": index, "part": "right"})
        elif kinds[index] == "contacted":
            columns.append({"x": gates[index - 1] + dims.after_gate, "gap": index, "part": "centre"})
        else:
            middle = gates[index - 1] + dims.snap_down((gates[index] - gates[index - 1]) // 2)
            columns.append({"x": middle, "gap": index, "part": "centre"})

    # Spare columns go on the right of a short cell. They keep the contacted pitch
    # to make a pin bar across them as long as any other.
    if spares:
        while len(columns) < pad_columns(order):
            columns.append({"x": columns[-1]["x"] + dims.pitch["contacted"], "gap": None, "part": "spare"})

    # centre the content on whole sites
    span = columns[-1]["x"] - columns[0]["x"] + 2 * dims.margin
    width = -(-span // dims.site) * dims.site
    shift = dims.snap_down((width - span) // 2) + dims.margin - columns[0]["x"]
    gates = [x + shift for x in gates]
    for column in columns:
        column["x"] += shift
    return gates, kinds, columns, width, contact


def finger_extent(dims, side, finger):
    """Activ y range of one finger, placed so that it covers its contact row."""
    tracks = dict(dims.tracks())
    low, high = dims.band[side]
    reach = dims.high(dims.contact) + dims.activ_enclosure
    if side == "n":
        row = tracks["row_n"]
        bottom = low if low + finger >= row + reach else row + reach - finger
        return bottom, bottom + finger
    row = tracks["row_p"]
    top = high if high - finger <= row - reach else row - reach + finger
    return top - finger, top


def activ_rects(dims, order, gates, kinds):
    """Activ rectangles per network; a wider finger stops short of a narrower gate."""
    ncols = len(gates)
    rects = {"n": [], "p": []}
    for side in ("n", "p"):
        widths = [nm(order["leaves"][leaf][side]["finger"]) for leaf in order["columns"]]
        extents = [finger_extent(dims, side, width) for width in widths]
        for index in range(ncols):
            low, high = extents[index]
            gap = order["gaps"][side][index]
            if index == 0 or len(gap) == 2:
                left = gates[index] - dims.end_left
            else:
                neighbour = widths[index - 1]
                if widths[index] > neighbour:
                    left = max(gates[index] - dims.low(dims.gate) - dims.activ_extension,
                               gates[index - 1] + dims.high(dims.gate) + dims.gate_to_activ)
                else:
                    left = gates[index - 1]
            gap = order["gaps"][side][index + 1]
            if index == ncols - 1 or len(gap) == 2:
                right = gates[index] + dims.end_right
            else:
                neighbour = widths[index + 1]
                if widths[index] > neighbour:
                    right = min(gates[index] + dims.high(dims.gate) + dims.activ_extension,
                                gates[index + 1] - dims.low(dims.gate) - dims.gate_to_activ)
                else:
                    right = gates[index + 1]
            rects[side].append((left, low, right, high))
    return rects, {
        side: [finger_extent(dims, side, nm(order["leaves"][leaf][side]["finger"]))
               for leaf in order["columns"]]
        for side in ("n", "p")}


# ======================================================================
# Routing grid
# ======================================================================

class Grid:
    """Metal1 nodes at routing columns and tracks; one net a node."""

    def __init__(self, columns, tracks):
        self.columns = columns
        self.tracks = tracks
        self.track_index = {name: index for index, (name, _) in enumerate(tracks)}
        self.graph = nx.Graph()
        for ci in range(len(columns)):
            for ti in range(len(tracks)):
                self.graph.add_node((ci, ti))
        for ci in range(len(columns)):
            for ti in range(len(tracks)):
                if ci + 1 < len(columns):
                    length = columns[ci + 1]["x"] - columns[ci]["x"]
                    self.graph.add_edge((ci, ti), (ci + 1, ti), length=length)
                if ti + 1 < len(tracks):
                    length = tracks[ti + 1][1] - tracks[ti][1]
                    self.graph.add_edge((ci, ti), (ci, ti + 1), length=length)

        # neighbours with edge lengths, sorted, for the router's inner loop
        self.adjacent = {node: [(other, self.graph.edges[node, other]["length"])
                                for other in sorted(self.graph.neighbors(node))]
                         for node in self.graph.nodes}

    def column_of(self, gap, part=None):
        found = [ci for ci, column in enumerate(self.columns)
                 if column["gap"] == gap and (part is None or column["part"] == part)]
        return found

    def beside(self, x):
        """The routing columns either side of a gate at x."""
        left = max(ci for ci, column in enumerate(self.columns) if column["x"] < x)
        return left, left + 1


@dataclass
class Net:
    name: str
    terminals: list                             # each a list of alternative nodes
    pins: list = field(default_factory=list)    # groups of alternative node pairs
    runs: list = field(default_factory=list)    # the input run of each group
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    pads: list = field(default_factory=list)    # the pair taken in each group
    pin: tuple = None


def steiner(grid, net, cost, blocked):
    """Grow a tree from the pin or first terminal to each other, nearest first.

    Each group of pins is met by one whole pair, both nodes and the edge between
    them. The tree grows from the first group's pair, which is the pin bar.
    """
    terminals = [set(t) - blocked for t in net.terminals]
    groups = [[tuple(sorted(pair)) for pair in group if not set(pair) & blocked] for group in net.pins]
    if any(not t for t in terminals) or any(not group for group in groups):
        return None
    tree_nodes = set()
    tree_edges = set()
    pads = [None] * len(groups)
    if groups:
        _, pair = min((sum(cost(node) for node in pair), pair) for pair in groups[0])
        tree_nodes.update(pair)
        tree_edges.add(pair)
        pads[0] = pair
    else:
        first = min(terminals[0], key=lambda node: (cost(node), node))
        tree_nodes.add(first)

    pending = [t for t in terminals if not t & tree_nodes]
    open_groups = list(range(1, len(groups)))
    while pending or open_groups:
        targets = set().union(*pending)

        # pair ends; a pair with both nodes in the tree but no edge would close a loop
        partners = {}
        for index in open_groups:
            for a, b in groups[index]:
                if a in tree_nodes and b in tree_nodes:
                    continue
                partners.setdefault(a, []).append((b, index))
                partners.setdefault(b, []).append((a, index))

        # Dijkstra from the whole tree
        # An entry flagged 1 reaches the far node of a pair from its near node, and
        # a pair counts as reached only then.
        distance = {node: 0 for node in tree_nodes}
        previous = {}
        heap = [(0, node, 0) for node in sorted(tree_nodes)]
        heapq.heapify(heap)
        reached = None
        while heap:
            entry = heapq.heappop(heap)
            dist, node = entry[0], entry[1]
            if entry[2] == 1:
                reached = entry
                break
            if dist > distance.get(node, float("inf")):
                continue
            if node in targets:
                reached = entry
                break
            for partner, index in sorted(partners.get(node, [])):
                if partner not in tree_nodes:
                    step = grid.graph.edges[node, partner]["length"] + cost(partner)
                    heapq.heappush(heap, (dist + step, partner, 1, index, node))
            for other, length in grid.adjacent[node]:
                if other in blocked:
                    continue
                step = length + cost(other)
                if dist + step < distance.get(other, float("inf")):
                    distance[other] = dist + step
                    previous[other] = node
                    heapq.heappush(heap, (dist + step, other, 0))
        if reached is None:
            return None

        node = reached[1] if reached[2] == 0 else reached[4]
        while node not in tree_nodes:
            tree_nodes.add(node)
            tree_edges.add(tuple(sorted((node, previous[node]))))
            node = previous[node]
        if reached[2] == 1:
            _, far, _, index, near = reached
            pair = tuple(sorted((near, far)))
            tree_nodes.add(far)
            tree_edges.add(pair)
            pads[index] = pair

        # a path along the pin track can take a pair on its way
        pending = [t for t in pending if not t & tree_nodes]
        for index in open_groups:
            if pads[index] is None:
                pads[index] = next((pair for pair in groups[index] if pair in tree_edges), None)
        open_groups = [index for index in open_groups if pads[index] is None]
    return tree_nodes, tree_edges, pads


def negotiate(grid, nets, fixed, iterations):
    """Negotiated congestion routing; fixed maps a node to the net that owns it."""
    history = {}
    present = 1.0
    base = 400
    for _ in range(iterations):
        usage = {}
        for net in nets:
            net.nodes, net.edges, net.pads, net.pin = set(), set(), [], None
        for net in nets:
            blocked = {node for node, owner in fixed.items() if owner != net.name}

            def cost(node, net=net):
                names = usage.get(node, ())
                others = len(names) - (net.name in names)
                return (base + history.get(node, 0)) * (1 + present * others)

            result = steiner(grid, net, cost, blocked)
            if result is None:
                return False
            net.nodes, net.edges, net.pads = result
            net.pin = net.pads[0] if net.pads else None
            for node in net.nodes:
                usage.setdefault(node, set()).add(net.name)
        overused = [node for node, names in usage.items() if len(names) > 1]
        if not overused:
            return True
        for node in overused:
            history[node] = history.get(node, 0) + base * (len(usage[node]) - 1)
        present *= 1.6
    return False


# ======================================================================
# Plan of one order
# ======================================================================

def plan_order(dims, order, iterations=80, spares=False, joins="metal1"):
    """Route one order; with Metal2 joins every run of a split input is a net of its own."""
    gates, kinds, columns, width, contact = place_columns(dims, order, spares)
    tracks = dims.tracks()
    grid = Grid(columns, tracks)
    row = {"n": grid.track_index["row_n"], "p": grid.track_index["row_p"]}
    outer = {"n": grid.track_index["outer_n"], "p": grid.track_index["outer_p"]}
    pin_track = grid.track_index["pin"]

    # diffusion terminals
    terminals = {}
    fixed = {}
    rail_columns = {"n": [], "p": []}
    diffusion = []
    for side in ("n", "p"):
        for gap, entry in enumerate(order["gaps"][side]):
            if len(entry) == 2:
                parts = [("left", entry[0], contact[side][gap][0]),
                         ("right", entry[1], contact[side][gap][1])]
            else:
                parts = [(None, entry[0], contact[side][gap][0])]
            for part, net, needed in parts:
                if not needed:
                    continue
                choices = grid.column_of(gap, part if part else None)
                if part is None and len(choices) == 2:
                    part = "left"
                    choices = choices[:1]
                ci = choices[0]
                node = (ci, row[side])
                fixed[node] = net
                diffusion.append({"side": side, "gap": gap, "column": ci, "net": net,
                                  "track": row[side]})
                if net == RAILS[side]:
                    fixed[(ci, outer[side])] = net
                    rail_columns[side].append(ci)
                else:
                    terminals.setdefault(net, []).append([node])

    # run pads: the two routing columns beside one of the run's gates
    runs = input_runs(order)
    split = split_inputs(order) if joins == "metal2" else []
    nets = []
    output = order["output"]
    pairs_y = [((ci, pin_track), (ci + 1, pin_track)) for ci in range(len(columns) - 1)]
    nets.append(Net(output, terminals.pop(output, []), pins=[pairs_y]))
    for name in sorted(terminals, key=lambda net: (net[0], net)):
        nets.append(Net(name, terminals[name]))
    for name in order["inputs"]:
        own = [number for number, run in enumerate(runs) if run[0] == name]
        groups = []
        for number in own:
            pairs = []
            for index in runs[number][2]:
                left, right = grid.beside(gates[index])
                pairs.append(((left, pin_track), (right, pin_track)))
            groups.append(pairs)
        # runs of a split input route apart under the input's name
        if name in split:
            for number, group in zip(own, groups):
                nets.append(Net(name, [], pins=[group], runs=[number]))
        else:
            nets.append(Net(name, [], pins=groups, runs=own))

    if not negotiate(grid, nets, fixed, iterations):
        return None

    # contacts further into wide fingers, where the column is free or already the net's
    owner = dict(fixed)
    for net in nets:
        for node in net.nodes:
            owner[node] = net.name
    rects, extents = activ_rects(dims, order, gates, kinds)
    extra_contacts = []
    for item in diffusion:
        side, gap, ci, net = item["side"], item["gap"], item["column"], item["net"]
        low, high = contact_range(dims, order, extents, side, gap, columns[ci])
        step = 1 if side == "n" else -1
        ti = row[side] + step
        while 0 <= ti < len(tracks) and low <= tracks[ti][1] <= high:
            node = (ci, ti)
            if owner.get(node, net) != net:
                break
            owner[node] = net
            extra_contacts.append({"column": ci, "track": ti, "net": net, "side": side})
            ti += step
    return {
        "gates": gates, "kinds": kinds, "columns": columns, "width": width,
        "tracks": tracks, "nets": nets, "fixed": fixed, "owner": owner,
        "diffusion": diffusion, "extra_contacts": extra_contacts,
        "rail_columns": rail_columns, "activ": rects, "extents": extents,
        "runs": runs, "pin_track": pin_track, "split": split,
    }


def contact_range(dims, order, extents, side, gap, column):
    """y range of contact centres that the diffusion at this gap side allows."""
    ncols = len(order["columns"])
    neighbours = []
    if column["part"] in ("left", "end", "centre") and gap > 0:
        neighbours.append(gap - 1)
    if column["part"] in ("right", "end", "centre") and gap < ncols:
        neighbours.append(gap)
    if column["part"] == "left":
        neighbours = [gap - 1]
    if column["part"] == "right":
        neighbours = [gap]
    if len(order["gaps"][side][gap]) == 1 and column["part"] in ("left", "right"):
        neighbours = [index for index in (gap - 1, gap) if 0 <= index < ncols]
    reach = dims.high(dims.contact) + dims.activ_enclosure
    low = max(extents[side][index][0] for index in neighbours) + reach
    high = min(extents[side][index][1] for index in neighbours) - reach
    return low, high


# ======================================================================
# Shapes
# ======================================================================

def shapes(dims, order, routed):
    """Rectangles and centres for the drawing, in um."""
    gates, columns, tracks = routed["gates"], routed["columns"], routed["tracks"]
    extents = routed["extents"]
    xs = [column["x"] for column in columns]
    ys = [y for _, y in tracks]
    low_half, high_half = dims.low(dims.m1_width), dims.high(dims.m1_width)
    plan = {"activ": [], "gates": [], "poly_straps": [], "poly_contacts": [],
            "activ_contacts": [], "metal1": [], "pins": [], "metal2": [], "vias": []}

    for side in ("n", "p"):
        for rect in routed["activ"][side]:
            plan["activ"].append({"type": side, "rect": [um(v) for v in rect]})

    for index, x in enumerate(gates):
        low = extents["n"][index][0] - dims.gate_overhang
        high = extents["p"][index][1] + dims.gate_overhang
        plan["gates"].append({"x": um(x), "y0": um(low), "y1": um(high),
                              "input": order["leaves"][order["columns"][index]]["input"]})

    # poly straps and pads, one of each a run
    pin_y = ys[routed["pin_track"]]
    for net in routed["nets"]:
        if net.name not in order["inputs"]:
            continue
        for number, pair in zip(net.runs, net.pads):
            _, leaves, indices = routed["runs"][number]
            left, right = sorted(node[0] for node in pair)
            pad_x = next(gates[index] for index in indices if xs[left] < gates[index] < xs[right])
            plan["poly_contacts"].append({"x": um(pad_x), "y": um(pin_y), "net": net.name, "leaves": leaves})
            plan["poly_straps"].append({"x0": um(gates[indices[0]]), "x1": um(gates[indices[-1]]),
                                        "y": um(pin_y), "input": net.name, "leaves": leaves})

    # diffusion contacts
    for item in routed["diffusion"] + routed["extra_contacts"]:
        plan["activ_contacts"].append({"x": um(xs[item["column"]]), "y": um(ys[item["track"]]),
                                       "net": item["net"], "side": item["side"]})

    # Metal1: wires as centre lines, rail teeth down to the rails
    wires = []
    for net in routed["nets"]:
        for a, b in sorted(net.edges):
            wires.append({"net": net.name, "from": [um(xs[a[0]]), um(ys[a[1]])],
                          "to": [um(xs[b[0]]), um(ys[b[1]])]})
        for node in sorted(net.nodes):
            wires.append({"net": net.name, "from": [um(xs[node[0]]), um(ys[node[1]])],
                          "to": [um(xs[node[0]]), um(ys[node[1]])]})
    for item in routed["extra_contacts"]:
        ci, ti = item["column"], item["track"]
        step = -1 if item["side"] == "n" else 1
        wires.append({"net": item["net"], "from": [um(xs[ci]), um(ys[ti])],
                      "to": [um(xs[ci]), um(ys[ti + step])]})
    for side, rail_y in (("n", 0), ("p", dims.height)):
        row_y = ys[[i for i, (name, _) in enumerate(tracks) if name == "row_" + side][0]]
        for ci in routed["rail_columns"][side]:
            wires.append({"net": RAILS[side], "from": [um(xs[ci]), um(rail_y)],
                          "to": [um(xs[ci]), um(row_y)], "width": "contact"})
    plan["metal1"] = wires

    # pins: the first pad pair of an input, every pad pair of a split input, the output's pad pair
    bars = {}
    for net in routed["nets"]:
        if net.pin is None:
            continue
        left, right = sorted(node[0] for node in net.pin)
        rect = (xs[left] - low_half, pin_y - dims.low(dims.pin_height),
                xs[right] + high_half, pin_y + dims.high(dims.pin_height))
        plan["pins"].append({"net": net.name, "rect": [um(v) for v in rect]})
        if net.name in routed["split"]:
            bars.setdefault(net.name, []).append(rect)

    # Metal2 joins of the split inputs
    wires, vias = metal2_joins(dims, bars)
    plan["metal2"] = [{"net": name, "rect": [um(v) for v in rect]} for name, rect in wires]
    plan["vias"] = [{"net": name, "x": um(x), "y": um(y)} for name, x, y in vias]
    return plan


def metal2_joins(dims, bars):
    """One straight Metal2 wire a split input, on a Via1 in the middle of each of its pin bars.

    bars maps an input to its pin bars (x0, y0, x1, y1) in nm, all on the pin track.
    """
    wires = []
    vias = []
    for name in sorted(bars):
        centres = sorted((dims.snap_down((x0 + x1) // 2), (y0 + y1) // 2) for x0, y0, x1, y1 in bars[name])
        y = centres[0][1]
        vias += [(name, x, y) for x, _ in centres]
        rect = (centres[0][0] - dims.low(dims.via) - dims.m2_endcap, y - dims.low(dims.m2_wire),
                centres[-1][0] + dims.high(dims.via) + dims.m2_endcap, y + dims.high(dims.m2_wire))
        area = (rect[2] - rect[0]) * (rect[3] - rect[1])
        if area < dims.m2_area:
            raise JoinError("the Metal2 of %s covers %.4f um2, under M2.d" % (name, area / 1e6))
        wires.append((name, rect))

    # one Metal2 track, so the wires of two inputs must keep M2.b along it
    for (name_a, a), (name_b, b) in itertools.combinations(sorted(wires, key=lambda wire: wire[1]), 2):
        if b[0] - a[2] < dims.m2_space:
            raise JoinError("the Metal2 of %s and %s overlap on the pin track" % (name_a, name_b))
    for (name_a, xa, _), (name_b, xb, _) in itertools.combinations(sorted(vias, key=lambda via: via[1]), 2):
        if xb - xa - dims.via < dims.via_space:
            raise JoinError("the Via1s of %s at %.3f um and of %s at %.3f um are closer than V1.b"
                            % (name_a, um(xa), name_b, um(xb)))
    return wires, vias


def check_order(order):
    """Refuse an order whose parts do not fit together."""
    required = ("cell", "rows", "inputs", "output", "columns", "leaves", "gaps")
    missing = [key for key in required if key not in order]
    if missing:
        raise UsefulError("order has no %s" % ", ".join(missing))
    columns = order["columns"]
    if not columns:
        raise UsefulError("order of %s has no columns" % order["cell"])
    for index, leaf in enumerate(columns):
        if index > 0 and leaf != columns[index - 1] and leaf in columns[:index]:
            raise UsefulError("order of %s: the columns of leaf %s are not side by side" % (order["cell"], leaf))
        if leaf not in order["leaves"]:
            raise UsefulError("order of %s: column leaf %s is not among its leaves" % (order["cell"], leaf))
        data = order["leaves"][leaf]
        if data.get("input") not in order["inputs"]:
            raise UsefulError("order of %s: leaf %s has no input of the cell" % (order["cell"], leaf))
        for side in ("n", "p"):
            finger = data.get(side, {}).get("finger")
            if not isinstance(finger, (int, float)) or finger <= 0:
                raise UsefulError("order of %s: leaf %s has no %sMOS finger width" % (order["cell"], leaf, side))
    for side in ("n", "p"):
        gaps = order["gaps"].get(side)
        if not isinstance(gaps, list) or len(gaps) != len(columns) + 1:
            raise UsefulError("order of %s: %sMOS gaps must number the columns plus one"
                              % (order["cell"], side))
        for index, entry in enumerate(gaps):
            if not isinstance(entry, list) or len(entry) not in (1, 2) \
                    or not all(isinstance(net, str) and net for net in entry):
                raise UsefulError("order of %s: %sMOS gap %d is not one net or a pair"
                                  % (order["cell"], side, index))


def count_breaks(order):
    return {side: sum(1 for entry in order["gaps"][side] if len(entry) == 2) for side in ("n", "p")}


def make_plan(order, rules, template, bands, iterations=80, double=None):
    """Plan the first candidate order that routes, on Metal1 alone if any does; report every failure.

    The first METAL1_CANDIDATES candidates are tried on Metal1, each without spare
    columns and then with them. Only if none routes are the candidates with a split
    input tried again with Metal2 joins. A double-height order (rows 2) needs the
    double-height template; its lower half is planned on the single-row template
    and mirrored.
    """
    rows = order.get("rows", 1)
    if rows == 2:
        if double is None:
            raise UsefulError("%s spans two rows and needs the double-height template" % order["cell"])
        dims = Dimensions(rules, double["row"], bands, end_tie=nm(double["ties"]["end_length"]))
    elif rows == 1:
        dims = Dimensions(rules, template, bands)
    else:
        raise UsefulError("%s spans %r rows; only 1 and 2 are drawn" % (order["cell"], rows))
    candidates = []
    for candidate in [order] + list(order.get("alternatives", [])):
        candidate = dict(candidate)
        for key in ("cell", "expression", "drive", "rows", "inputs", "output"):
            if key in order:
                candidate.setdefault(key, order[key])
        check_order(candidate)
        candidates.append(candidate)

    attempts = [(index, candidate, "metal1") for index, candidate in enumerate(candidates[:METAL1_CANDIDATES])]
    attempts += [(index, candidate, "metal2") for index, candidate in enumerate(candidates)
                 if split_inputs(candidate)]
    tried = []
    for index, candidate, joins in attempts:
        label = " ".join(candidate["columns"])
        # spare columns only after a short cell fails without them
        short = len(place_columns(dims, candidate)[2]) < pad_columns(candidate)
        for spares in (False, True) if short else (False,):
            how = "Metal1" if joins == "metal1" else "Metal2 joins of " + " ".join(split_inputs(candidate))
            if spares:
                how += " with spare columns"
            routed = plan_order(dims, candidate, iterations, spares, joins)
            if routed is None:
                tried.append("%s (%s)" % (label, how))
                continue
            try:
                plan = shapes(dims, candidate, routed)
                if rows == 2:
                    plan = double_plan(plan, candidate, double, dims, routed["width"])
            except JoinError as error:
                tried.append("%s (%s: %s)" % (label, how, error))
                break
            plan.update({
                "generator": "python -m usefulgatesynth plan (usefulgatesynth/plan.py)",
                "cell": order["cell"],
                "width": um(routed["width"]),
                "height": um(dims.height * rows),
                "rows": order["rows"],
                "ports": [order["output"]] + list(order["inputs"]) + ["VDD", "VSS"],
                "order_rank": index,
                "columns": candidate["columns"],
                "gap_kinds": routed["kinds"],
                "gate_pitches": {kind: um(value) for kind, value in dims.pitch.items()},
                "tracks": [{"name": name, "y": um(y)} for name, y in routed["tracks"]],
                "routing_columns": [{"x": um(c["x"]), "gap": c["gap"], "part": c["part"]}
                                    for c in routed["columns"]],
                "breaks": count_breaks(candidate),
                "joins": joins,
                "spare_columns": sum(1 for column in routed["columns"] if column["part"] == "spare"),
                "tried": tried,
            })
            return plan
    raise RoutingError("%s does not route on Metal1 or with Metal2 joins; orders tried: %s"
                       % (order["cell"], "; ".join(tried)))


def double_plan(plan, order, double, dims, width):
    """Mirror a lower-half plan; a cell too wide for its end ties is refused."""
    from usefulgatesynth import double as double_module

    reach = nm(double["latch_up"]["LU.a"])
    if width > 2 * reach:
        raise JoinError("%s is %.2f um wide, so its middle lies over LU.a (%.2f um) from the end ties"
                          % (order["cell"], um(width), um(reach)))
    try:
        return double_module.mirror_plan(plan, order, double, order["copies"], dims)
    except double_module.DoubleError as error:
        raise JoinError(str(error)) from None


def write_plan(plan, path):
    body = {key: value for key, value in plan.items() if key != "generator"}
    return write_text(path, generated_json(plan["generator"], body))
