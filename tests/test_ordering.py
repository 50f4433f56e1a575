# ----------------------------------------------------------------------
# test_ordering.py  Break DP, orientation and the Euler chooser
# ----------------------------------------------------------------------
import itertools
import json
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import networkx as nx
import pytest

from usefulgatesynth.catalog import load
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build, device_nets, series_orders, with_series_order
from usefulgatesynth.ordering import (
    Group,
    Order,
    OrderError,
    _longest_run,
    breaks,
    choose,
    exhaustive,
    order_cell,
    orient,
)
from usefulgatesynth.report import required
from usefulgatesynth.sizing import size

ROOT = Path(__file__).parent.parent
BREAKS = tomllib.loads((ROOT / "tests" / "cases" / "ordering_breaks.toml").read_text())
BEST = tomllib.loads((ROOT / "tests" / "cases" / "ordering_catalogue.toml").read_text())
SEARCH = tomllib.loads((ROOT / "tests" / "cases" / "ordering_exhaustive.toml").read_text())
KIT = tomllib.loads((ROOT / "tests" / "cases" / "sizing_kit.toml").read_text())
WORKED = "!(D | A & (B | C))"
JSON_KEYS = {
    "cell", "expression", "drive", "rows", "copies", "inputs", "output", "columns", "leaves",
    "gaps", "breaks", "output_cap", "series", "devices", "alternatives",
}


def network(devices):
    graph = nx.MultiGraph()
    for leaf, drain, source in devices:
        graph.add_edge(drain, source, key=leaf, gate=leaf, leaf=leaf, drain=drain, source=source)
    return graph


def hand_cases():
    for name, table in BREAKS.items():
        for case in table["case"]:
            label = name + ":" + ",".join(f"{leaf}{fingers}" for leaf, fingers in case["sequence"])
            yield pytest.param(table["devices"], case["sequence"], case["breaks"], id=label)


def scores(orders):
    """(breaks, output diffusion) of every choice, from breaks() and orient() alone."""
    found = []
    for order in orders:
        sequence = order.sequence
        total = cap = 0
        for side in ("n", "p"):
            graph = order.networks.graph(side)
            nets = device_nets(graph)
            copies = order.sizing.copies[side]
            groups = [Group(leaf, nets[leaf], fingers, order.sizing.at(leaf, fingers).finger[side] * copies)
                      for leaf, fingers in sequence]
            count, side_cap, _ = orient(groups)
            assert count == breaks(sequence, graph)
            total += count
            cap += side_cap
        found.append((total, cap))
    return found


def assert_best_first(orders):
    found = scores(orders)
    stored = [(order.total_breaks, order.output_cap) for order in orders]
    assert stored == found
    assert found == sorted(found)

    # Among the choices tied with the first, none has fewer columns
    tied = [sum(fingers for _, fingers in order.sequence)
            for order, score in zip(orders, found) if score == found[0]]
    assert tied[0] == min(tied)
    return found


def brute_force(networks, sizing, keep=lambda orders: True):
    best = None
    leaves = list(networks.leaves)
    for orders in series_orders(networks):
        if not keep(orders):
            continue
        variant = with_series_order(networks, orders)
        for order in itertools.permutations(leaves):
            for raised in itertools.product((0, 1), repeat=len(leaves)):
                sequence = [(leaf, sizing.leaves[leaf].fingers + extra) for leaf, extra in zip(order, raised)]
                total = breaks(sequence, variant.pdn) + breaks(sequence, variant.pun)
                best = total if best is None else min(best, total)
    return best


# ----------------------------------------------------------------------
# Break DP
# ----------------------------------------------------------------------

@pytest.mark.parametrize("devices, sequence, expected", list(hand_cases()))
def test_breaks_against_hand_counts(devices, sequence, expected):
    assert breaks([tuple(item) for item in sequence], network(devices)) == expected


def test_oa211oi_1_common_euler_path():
    networks = build(parse(WORKED))
    dacb = [("D", 3), ("A", 3), ("C", 3), ("B", 3)]
    adbc = [("A", 3), ("D", 3), ("B", 3), ("C", 3)]
    assert (breaks(dacb, networks.pdn), breaks(dacb, networks.pun)) == (0, 0)
    assert (breaks(adbc, networks.pdn), breaks(adbc, networks.pun)) == (0, 1)


def test_oa211oi_1_with_even_a_costs_a_break():
    networks = build(parse(WORKED))
    dacb = [("D", 3), ("A", 2), ("C", 3), ("B", 3)]
    assert (breaks(dacb, networks.pdn), breaks(dacb, networks.pun)) == (1, 1)


@pytest.mark.parametrize("sequence, words", [
    ([("A", 1), ("B", 1)], "leaves out C; every device group is used once"),
    ([("A", 1)], "leaves out B, C;"),
    ([("A", 1), ("B", 1), ("C", 1), ("A", 1)], "appears twice"),
    ([("A", 1), ("B", 1), ("E", 1)], "not a device"),
    ([("A", 0), ("B", 1), ("C", 1)], "positive finger count"),
    ([("A", 1.5), ("B", 1), ("C", 1)], "positive finger count"),
    (["A", ("B", 1), ("C", 1)], "not a \\(leaf, fingers\\) pair"),
])
def test_garbled_sequences_fail(sequence, words):
    chain = network(BREAKS["chain"]["devices"])
    with pytest.raises(UsefulError, match=words) as refusal:
        breaks(sequence, chain)
    assert type(refusal.value) is OrderError
    assert issubclass(OrderError, UsefulError)


# ----------------------------------------------------------------------
# Orientation and output capacitance
# ----------------------------------------------------------------------

def test_even_group_keeps_output_inside_in_both_orders():
    # Y VSS Y has two output strips, VSS Y VSS one
    for nets, choice in ((("Y", "VSS"), 1), (("VSS", "Y"), 0)):
        count, cap, found = orient([Group("A", nets, 2, 300)])
        assert (count, cap, found) == (0, 300, [(choice,)])


def test_shared_output_gap_counts_the_wider_finger_in_both_orders():
    for widths in ((300, 500), (500, 300)):
        groups = [Group("A", ("VSS", "Y"), 1, widths[0]), Group("B", ("Y", "VSS"), 1, widths[1])]
        count, cap, found = orient(groups)
        assert (count, cap) == (0, 500)
        assert found == [(0, 0)]


def test_end_gap_counts_like_a_shared_gap():
    count, cap, _ = orient([Group("A", ("Y", "VSS"), 1, 400)])
    assert (count, cap) == (0, 400)


def test_orientation_of_nothing_fails():
    with pytest.raises(OrderError, match="no device groups to orient"):
        orient([])


def test_breaks_outrank_output_capacitance():
    # Y n1 Y | Y n2 Y has no break, so it wins over n1 Y n1 | n2 Y n2 (800)
    groups = [Group("A", ("Y", "n1"), 2, 300), Group("B", ("Y", "n2"), 2, 500)]
    assert orient(groups)[:2] == (0, 300 + 500 + 500)


def test_break_counts_only_the_output_side():
    # A faces Y at the left end or at the break; either way only A's 300 counts
    groups = [Group("A", ("Y", "n1"), 1, 300), Group("B", ("n2", "VSS"), 1, 500)]
    count, cap, found = orient(groups)
    assert (count, cap) == (1, 300)
    assert sorted(found) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_orientation_agrees_with_breaks():
    chain = BREAKS["chain"]["devices"]
    graph = network(chain)
    nets = {leaf: (drain, source) for leaf, drain, source in chain}
    for order in itertools.permutations("ABC"):
        for fingers in itertools.product((1, 2, 3), repeat=3):
            sequence = list(zip(order, fingers))
            groups = [Group(leaf, nets[leaf], count, 300) for leaf, count in sequence]
            assert orient(groups)[0] == breaks(sequence, graph)


# ----------------------------------------------------------------------
# Chooser
# ----------------------------------------------------------------------

def chosen(expression, drive=1, rows=1, late=""):
    networks = build(parse(expression), late)
    return choose(networks, size(networks, drive, rows, **KIT), late)


def test_chooser_finds_no_break_for_oa211oi_1():
    orders = chosen(WORKED)
    assert orders[0].breaks == {"n": 0, "p": 0}
    assert all(order.breaks == {"n": 0, "p": 0} for order in orders)


def test_chooser_reads_both_networks():
    # A D B C is an Euler path of the PDN only, so it must never be offered
    orders = chosen(WORKED)
    assert orders
    for order in orders:
        sequence = [leaf for leaf, _ in order.sequence]
        assert breaks(order.sequence, order.networks.pdn) == 0
        assert breaks(order.sequence, order.networks.pun) == 0
        assert sequence not in (["A", "D", "B", "C"], ["C", "B", "D", "A"])


@pytest.mark.parametrize("expression", [WORKED, "!((A1 | A2) & (B1 | B2))", "!(A1 & A2 | B1 | C1)"])
def test_chooser_reaches_brute_force_optimum(expression):
    networks = build(parse(expression))
    sizing = size(networks, 1, **KIT)
    assert choose(networks, sizing)[0].total_breaks == brute_force(networks, sizing)


def test_o221ai_1_needs_c1_away_from_the_output():
    networks = build(parse("!((A1 | A2) & (B1 | B2) & C1)"))
    sizing = size(networks, 1, **KIT)
    assert brute_force(networks, sizing, keep=lambda orders: orders["n"][0] == 2) == 1
    best = choose(networks, sizing)[0]
    assert best.total_breaks == 0
    assert best.series["n"][0]["order"][1] == "C1"


def test_chooser_result_does_not_depend_on_input_names():
    # D and A exchange names, so the enumeration meets the best choice in another place
    first = chosen(WORKED)[0]
    second = chosen("!(A | D & (B | C))")[0]
    rename = {"A": "D", "D": "A"}
    assert (first.total_breaks, first.output_cap, len(first.columns)) == (0, 3270, 13)
    assert (second.total_breaks, second.output_cap, len(second.columns)) == (0, 3270, 13)
    assert sorted((rename.get(leaf, leaf), count) for leaf, count in first.sequence) == sorted(second.sequence)


def test_choices_are_ranked():
    orders = chosen("!(A1 & A2 & A3 | B1 & B2)")
    ranks = [order.rank() for order in orders]
    assert ranks == sorted(ranks)
    assert orders[0].output_cap == min(order.output_cap for order in orders)
    least = min(order.output_cap for order in orders)
    tied = [order for order in orders if order.output_cap == least]
    assert len(orders[0].columns) == min(len(order.columns) for order in tied)

    found = assert_best_first(orders)
    assert found[0] == (0, 4225)
    assert len(set(found)) > 1
    assert sum(fingers for _, fingers in orders[0].sequence) == 15


def test_late_input_stays_at_the_output():
    orders = chosen("!(A & B & C)", late="A")
    assert orders
    for order in orders:
        assert order.series["n"][0]["order"][0] == "A"
        assert order.leaves()["A"]["n"]["nets"][0] == "Y"


def test_late_input_of_the_networks_is_kept_by_default():
    networks = build(parse("!(A & B & C)"), "A")
    orders = choose(networks, size(networks, 1, **KIT))
    assert orders
    for order in orders:
        assert order.networks.late == "A"
        assert order.series["n"][0]["order"][0] == "A"
        assert device_nets(order.networks.pdn)["A"] == ("Y", "n1")


def test_longest_run_spans_an_order_without_breaks():
    best = chosen("!(A & B | C)")[0]
    assert best.sequence == [("A", 2), ("B", 3), ("C", 2)]
    assert best.breaks == {"n": 0, "p": 0}
    assert best.longest_run == 7


@pytest.mark.parametrize("cut_n, cut_p, expected", [
    (None, None, 5),
    (2, None, 3),
    (3, None, 3),
    (None, 2, 3),
    (1, 4, 3),
    (4, 1, 3),
    (1, 1, 4),
])
def test_longest_run_between_breaks(cut_n, cut_p, expected):
    # five columns, so six gaps; a break holds two nets
    gaps = {}
    for side, cut in (("n", cut_n), ("p", cut_p)):
        gaps[side] = [["a", "b"] if index == cut else ["a"] for index in range(6)]
    assert _longest_run(gaps) == expected


def test_chooser_refuses_foreign_sizing():
    networks = build(parse(WORKED))
    other = size(build(parse("!(A & B)")), 1, **KIT)
    with pytest.raises(OrderError, match="does not belong"):
        choose(networks, other)


CHOICES = """
import json, sys, tomllib
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build
from usefulgatesynth.ordering import choose
from usefulgatesynth.sizing import size
kit = tomllib.loads(open(sys.argv[1]).read())
result = {}
for expression in sys.argv[2:]:
    networks = build(parse(expression))
    orders = choose(networks, size(networks, 1, **kit))
    result[expression] = [order.to_json(alternatives=False) for order in orders]
print(json.dumps(result, sort_keys=True))
"""


def choices_with_hash_seed(seed, expressions):
    environment = dict(os.environ, PYTHONHASHSEED=str(seed), PYTHONPATH=str(ROOT))
    kit = ROOT / "tests" / "cases" / "sizing_kit.toml"
    result = subprocess.run([sys.executable, "-c", CHOICES, str(kit), *expressions],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_chooser_is_deterministic():
    expressions = [WORKED, "!(A1 & A2 & A3 | B1 & B2)"]
    first = choices_with_hash_seed(1, expressions)
    second = choices_with_hash_seed(2, expressions)
    assert set(first) == set(expressions)
    assert all(first[expression] for expression in expressions)
    assert first == second


# ----------------------------------------------------------------------
# Order JSON
# ----------------------------------------------------------------------

def test_order_json_form():
    entry = next(entry for entry in load(ROOT / "cells" / "catalog.toml") if entry.name == "us_oa211oi_1")
    orders = order_cell(entry, **KIT)
    data = orders[0].to_json()
    assert set(data) == JSON_KEYS
    assert (data["cell"], data["expression"], data["drive"], data["rows"]) == ("us_oa211oi_1", WORKED, 1, 1)
    assert data["copies"] == {"n": 1, "p": 1}
    assert data["inputs"] == ["A", "B", "C", "D"] and data["output"] == "Y"
    assert data["breaks"] == {"n": 0, "p": 0} and data["output_cap"] == 3.27
    assert data["columns"] == ["B"] * 3 + ["C"] * 3 + ["A"] * 3 + ["D"] * 4

    # 32 choices, so the list of alternatives is full
    assert len(orders) == 32 and len(data["alternatives"]) == 8
    for alternative in data["alternatives"]:
        assert set(alternative) == JSON_KEYS - {"alternatives"}

    columns = data["columns"]
    for side in ("n", "p"):
        assert len(data["gaps"][side]) == len(columns) + 1
        assert sum(1 for gap in data["gaps"][side] if len(gap) == 2) == data["breaks"][side]

    fingers = {leaf: (entry_data["n"]["finger"], entry_data["p"]["finger"])
               for leaf, entry_data in data["leaves"].items()}
    assert fingers == {"A": (0.495, 0.75), "B": (0.495, 1.12), "C": (0.495, 1.12), "D": (0.3, 0.84)}
    for leaf, entry_data in data["leaves"].items():
        assert columns.count(leaf) == entry_data["fingers"]
        for side in ("n", "p"):
            finger = entry_data[side]["finger"]
            assert round(finger * 1000) % 5 == 0 and finger >= 0.30
            assert entry_data[side]["width"] == round(finger * entry_data["fingers"], 3)

    assert len(data["devices"]) == 8
    assert [device["name"] for device in data["devices"]] == [f"MN{i}" for i in range(4)] + [f"MP{i}" for i in range(4)]
    for device in data["devices"]:
        side = "n" if device["type"] == "nmos" else "p"
        leaf = data["leaves"][device["leaf"]]
        assert device["w"] == leaf[side]["width"] and device["ng"] == leaf["fingers"] and device["l"] == 0.13
        assert [device["drain"], device["source"]] == leaf[side]["nets"]
    json.dumps(data)


def test_gaps_follow_the_fingers():
    order = chosen(WORKED)[0]
    data = order.to_json()
    for side in ("n", "p"):
        gaps = data["gaps"][side]
        for column, leaf in enumerate(data["columns"]):
            nets = set(data["leaves"][leaf][side]["nets"])
            left, right = gaps[column][-1], gaps[column + 1][0]
            assert {left, right} == nets


def test_sized_networks_carry_the_order_widths():
    order = chosen(WORKED)[0]
    networks = order.sized_networks()
    for _, _, leaf, data in networks.pdn.edges(keys=True, data=True):
        assert data["fingers"] == order.fingers[leaf]
        assert data["width"] == order.leaves()[leaf]["n"]["width"]

    # B3 C3 A3 D4: nMOS fingers 495 nm except D on the 300 nm floor
    expected = {
        "n": {"A": (3, 1.485), "B": (3, 1.485), "C": (3, 1.485), "D": (4, 1.2)},
        "p": {"A": (3, 2.25), "B": (3, 3.36), "C": (3, 3.36), "D": (4, 3.36)},
    }
    for side in ("n", "p"):
        found = {leaf: (data["fingers"], data["width"])
                 for _, _, leaf, data in networks.graph(side).edges(keys=True, data=True)}
        assert found == expected[side]


@pytest.mark.parametrize("name, nmos, pmos", [
    ("us_nand4_4", 8, 8),
    ("us_nor4_4", 4, 8),
    ("us_nand6_1", 12, 6),
])
def test_double_height_lists_a_network_twice_where_both_halves_hold_it(name, nmos, pmos):
    entry = next(entry for entry in load(ROOT / "cells" / "catalog.toml") if entry.name == name)
    order = order_cell(entry, **KIT)[0]
    assert order.notes and "double height" in order.notes[0]
    devices = order.devices()
    count = {"n": nmos, "p": pmos}
    for side, model, rail in (("n", "nmos", "VSS"), ("p", "pmos", "VDD")):
        listed = [device for device in devices if device["type"] == model]
        assert len(listed) == count[side] == len(order.sequence) * order.sizing.copies[side]
        if order.sizing.copies[side] == 2:
            half = len(listed) // 2
            first = {device[end] for device in listed[:half] for end in ("drain", "source")}
            second = {device[end] for device in listed[half:] for end in ("drain", "source")}
            assert first & second == {"Y", rail}


# ----------------------------------------------------------------------
# Catalogue
# ----------------------------------------------------------------------

def test_whole_catalogue_orders():
    print()
    print(f"{'cell':14} {'rows':>4} {'columns':>7} {'breaks':>8} {'cap um':>7} {'choices':>7} {'time s':>7}  fingers")
    for entry in load(ROOT / "cells" / "catalog.toml"):
        start = time.perf_counter()
        orders = order_cell(entry, **KIT)
        elapsed = time.perf_counter() - start
        best = orders[0]
        fingers = " ".join(f"{leaf}:{count}" for leaf, count in best.sequence)
        print(f"{entry.name:14} {entry.rows:4} {len(best.columns):7} "
              f"{best.breaks['n']:>3}/{best.breaks['p']:<4} {best.output_cap / 1000:7.3f} "
              f"{len(orders):7} {elapsed:7.3f}  {fingers}")

        assert orders and best.cell == entry.name
        assert bool(best.notes) == (entry.rows == 2)

        expected = BEST[entry.name]
        for side in ("n", "p"):
            assert best.breaks[side] == expected["breaks_" + side]
            assert breaks(best.sequence, best.networks.graph(side)) == expected["breaks_" + side]
        assert best.output_cap == expected["output_cap"]
        assert sum(fingers for _, fingers in best.sequence) == len(best.columns) == expected["columns"]
        if "sequence" in expected:
            assert best.sequence == [tuple(item) for item in expected["sequence"]]
        assert_best_first(orders)

    assert sorted(BEST) == sorted(entry.name for entry in load(ROOT / "cells" / "catalog.toml"))


def test_order_repr_leaves_out_the_alternatives():
    orders = chosen(WORKED)
    assert len(orders) > 2 and orders[0].alternatives
    assert "alternatives" not in repr(orders[0])
    assert len(repr(orders[0])) < 20 * len(repr(orders[0].networks))


def test_split_inputs_count_inputs_whose_leaves_stand_apart():
    orders = chosen("!(A & B | A & C)")
    split = {tuple(leaf for leaf, _ in order.sequence): order.split_inputs for order in orders}
    apart = [sequence for sequence in split if abs(sequence.index("A") - sequence.index("A_2")) > 1]
    together = [sequence for sequence in split if abs(sequence.index("A") - sequence.index("A_2")) == 1]
    assert apart and together
    assert all(split[sequence] == 1 for sequence in apart)
    assert all(split[sequence] == 0 for sequence in together)


def test_orders_with_an_input_side_by_side_come_first_at_equal_breaks():
    orders = chosen("!(A & B | A & C)")
    assert orders[0].split_inputs == 0
    keys = [(order.total_breaks, order.split_inputs) for order in orders]
    assert keys == sorted(keys) and (0, 1) in keys


# ----------------------------------------------------------------------
# Exhaustive search
# ----------------------------------------------------------------------

def sequences_by_enumeration(networks, sizing):
    """Every sequence of the space, listed one by one, with its break count."""
    leaves = list(networks.leaves)
    found = []
    for orders in series_orders(networks):
        variant = with_series_order(networks, orders)
        for order in itertools.permutations(leaves):
            for raised in itertools.product((0, 1), repeat=len(leaves)):
                sequence = [(leaf, sizing.leaves[leaf].fingers + extra) for leaf, extra in zip(order, raised)]
                found.append((breaks(sequence, variant.pdn), breaks(sequence, variant.pun), sequence))
    return found


@pytest.mark.parametrize("name", sorted(SEARCH))
def test_exhaustive_count_against_hand_enumeration(name):
    case = SEARCH[name]
    networks = build(parse(case["expression"]), case.get("late", ""))
    sizing = size(networks, 1, **KIT)
    assert {leaf: sizing.leaves[leaf].fingers for leaf in networks.leaves} == case["fingers"]
    result = exhaustive(networks, sizing)
    assert result.sequences == case["sequences"]
    assert result.total_breaks == case["least_breaks"]
    assert result.columns == case["least_columns"]

    listed = sequences_by_enumeration(networks, sizing)
    assert len(listed) == case["sequences"]
    assert min(n + p for n, p, _ in listed) == case["least_breaks"]


@pytest.mark.parametrize("expression", [
    WORKED,
    "!((A1 | A2) & (B1 | B2))",
    "!(A1 & A2 | B1 | C1)",
    "!(A & B | A & C)",
    "!(A & B | C & D)",
])
def test_exhaustive_agrees_with_enumeration(expression):
    networks = build(parse(expression))
    sizing = size(networks, 1, **KIT)
    listed = sequences_by_enumeration(networks, sizing)
    result = exhaustive(networks, sizing)
    least = min(n + p for n, p, _ in listed)
    assert result.sequences == len(listed)
    assert result.total_breaks == least
    assert result.columns == min(sum(f for _, f in sequence) for n, p, sequence in listed if n + p == least)

    # the sequence it returns reaches what it claims
    assert sum(fingers for _, fingers in result.sequence) == result.columns
    assert breaks(result.sequence, result.networks.pdn) == result.breaks["n"]
    assert breaks(result.sequence, result.networks.pun) == result.breaks["p"]


@pytest.mark.parametrize("expression", [
    "!((A1 | A2) & (B1 | B2) & C1)",
    "!(C1 & (A1 | A2) & (B1 | B2))",
])
def test_exhaustive_takes_the_least_whichever_order_comes_first(expression):
    # the series order with C1 at the output breaks once; the one with C1 inside does not
    networks = build(parse(expression))
    result = exhaustive(networks, size(networks, 1, **KIT))
    assert result.total_breaks == 0
    assert result.series["n"][0]["order"][1] == "C1"
    forced = build(parse(expression), "C1")
    assert exhaustive(forced, size(forced, 1, **KIT)).total_breaks == 1


def test_exhaustive_refuses_foreign_sizing():
    networks = build(parse(WORKED))
    other = size(build(parse("!(A & B)")), 1, **KIT)
    with pytest.raises(OrderError, match="does not belong"):
        exhaustive(networks, other)


@pytest.fixture(scope="module")
def catalogue_choices():
    result = {}
    for entry in load(ROOT / "cells" / "catalog.toml"):
        chosen = order_cell(entry, **KIT)[0]
        result[entry.name] = (chosen, exhaustive(chosen.networks, chosen.sizing))
    return result


def test_chooser_has_no_break_wherever_the_optimum_has_none(catalogue_choices):
    zero = [name for name, (_, best) in catalogue_choices.items() if best.total_breaks == 0]
    assert "us_oa211oi_1" in zero and len(zero) >= 9
    for name in zero:
        chosen = catalogue_choices[name][0]
        found = (breaks(chosen.sequence, chosen.networks.pdn), breaks(chosen.sequence, chosen.networks.pun))
        assert found == (0, 0), f"{name}: chooser breaks {found}, optimum none"


def test_chooser_reaches_the_optimum_on_nine_of_ten_catalogue_cells(catalogue_choices):
    reached = 0
    for name, (chosen, best) in catalogue_choices.items():
        real = breaks(chosen.sequence, chosen.networks.pdn) + breaks(chosen.sequence, chosen.networks.pun)
        assert real == chosen.total_breaks >= best.total_breaks, name
        reached += chosen.total_breaks == best.total_breaks
    assert len(catalogue_choices) == 10
    assert reached >= required(10) == 9
