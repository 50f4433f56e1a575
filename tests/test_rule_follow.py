# ----------------------------------------------------------------------
# test_rule_follow.py  Drawn GatPoly spacing against Gat.b of the table
# ----------------------------------------------------------------------
import contextlib
import io
import itertools
import json
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from usefulgatesynth import catalog, cli, plan, tech
from usefulgatesynth.errors import UsefulError

ROOT = Path(__file__).parent.parent
UNCONTACTED = ROOT / "tests" / "cases" / "follow_uncontacted_order.toml"
CELL = "us_oa211oi_1"

# Spaces past this are not measured; it is wider than any cell's gate pitch.
REACH = 2000

# Gat.b values in um around the limits of the drawn us_oa211oi_1. Its least
# GatPoly space with the kit table is 0.295 (the pad of C to the strap of B),
# and draw_cell.rb refuses the strap of A only past 0.38.
STEP_UP          = 0.185
AT_PAD_SPACE     = 0.295
PAST_PAD_SPACE   = 0.3
AT_STRAP_CHECK   = 0.38
PAST_STRAP_CHECK = 0.385


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def kit():
    rules = tech.load_rules(str(cli.RULES))
    template = tech.load_template(str(cli.TEMPLATE))
    return rules, template


# ======================================================================
# Rule table copies
# ======================================================================

def table_copy(folder, value):
    """The kit table with the value of Gat.b replaced by a JSON literal, or with Gat.b left out for None."""
    text = cli.RULES.read_text()
    if value is None:
        changed, count = re.subn(r'\s*"Gat\.b": \{[^{}]*\},', "", text)
    else:
        changed, count = re.subn(r'("Gat\.b": \{[^{}]*"value": )[^,\s}]+',
                                 lambda match: match.group(1) + value, text)
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rules.json"
    path.write_text(changed)
    return path


def build(folder, rules=None):
    """The build command on the kit table, or on the table at rules; returns status, stderr and the output folder."""
    out = folder / "out"
    stderr = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(io.StringIO()), \
            contextlib.redirect_stderr(stderr):
        if rules is not None:
            patch.setattr(cli, "RULES", rules)
        status = cli.main(["build", CELL, "--out", str(out)])
    return status, stderr.getvalue(), out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Every build takes several seconds, so each table is built once for the module.
    made = {}

    def build_with(value):
        if value not in made:
            folder = tmp_path_factory.mktemp("gat_b")
            rules = None if value == "kit" else table_copy(folder, value)
            made[value] = build(folder, rules)
        return made[value]
    return build_with


# ======================================================================
# Measuring the drawn GatPoly
# ======================================================================

def read_layers(gds, template):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    regions = {}
    for name in ("GatPoly", "Activ", "Cont"):
        # copied, so the regions outlive the layout
        regions[name] = kdb.Region()
        index = layout.find_layer(*template["layers"][name])
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))
    return regions


def least(edge_pairs):
    return min((pair.distance() for pair in edge_pairs.each()), default=REACH)


def pads_of(regions, rules):
    """Drawn poly pads, one region each: a contact off Activ grown by Cnt.d."""
    contacts = regions["Cont"].not_interacting(regions["Activ"])
    return [kdb.Region(polygon) for polygon in contacts.sized(nm(rules.value("Cnt.d"))).each()]


def spacings(regions, rules):
    """Least GatPoly space in nm: any two edges, pad to another input's poly, and pad to pad."""
    poly = regions["GatPoly"].merged()
    pieces = [kdb.Region(polygon) for polygon in poly.each()]
    pads = pads_of(regions, rules)
    assert pads

    # each pad is drawn GatPoly and lies on exactly one piece, the poly of its own input
    to_poly = REACH
    owners = []
    for pad in pads:
        assert (pad - poly).is_empty()
        own = [number for number, piece in enumerate(pieces) if not piece.interacting(pad).is_empty()]
        assert len(own) == 1
        owners.append(own[0])
        others = kdb.Region()
        for number, piece in enumerate(pieces):
            if number != own[0]:
                others += piece
        to_poly = min(to_poly, least(pad.separation_check(others, REACH)))
    assert len(set(owners)) == len(pads)

    to_pad = min((least(a.separation_check(b, REACH)) for a, b in itertools.combinations(pads, 2)),
                 default=REACH)
    return {"any": least(poly.space_check(REACH)), "pad_to_poly": to_poly, "pad_to_pad": to_pad}


def gate_centres(regions):
    channels = regions["GatPoly"] & regions["Activ"]
    return sorted({polygon.bbox().center().x for polygon in channels.each()})


# ======================================================================
# us_oa211oi_1 on the kit table and one grid step up
# ======================================================================

@pytest.mark.parametrize("value", ["kit", str(STEP_UP)])
def test_drawn_poly_keeps_gat_b_of_its_table(kit, built, value):
    rules, template = kit
    status, stderr, out = built(value)
    assert status == 0, stderr
    gat_b = nm(rules.value("Gat.b")) if value == "kit" else nm(float(value))
    assert gat_b == (180 if value == "kit" else 185)

    regions = read_layers(out / "gds" / (CELL + ".gds"), template)
    entry = catalog.find(catalog.load(cli.CATALOG), CELL)
    assert len(pads_of(regions, rules)) == len(entry.inputs)
    found = spacings(regions, rules)
    assert min(found.values()) >= gat_b, found


def test_grid_step_of_gat_b_reaches_the_plan(built):
    for value, pitch in (("kit", 0.48), (str(STEP_UP), 0.485)):
        status, stderr, out = built(value)
        assert status == 0, stderr
        written = json.loads((out / "plan" / (CELL + ".json")).read_text())
        assert written["gate_pitches"]["uncontacted"] == pitch


# ======================================================================
# us_oa211oi_1 near the limits of Gat.b
# ======================================================================

@pytest.mark.parametrize("value", [AT_PAD_SPACE, PAST_PAD_SPACE, AT_STRAP_CHECK])
def test_wide_gat_b_is_kept_or_refused(kit, built, value):
    template = kit[1]
    status, stderr, out = built(str(value))
    if status == 2:
        assert "Gat.b" in stderr or "%.3f um" % value in stderr, stderr
        assert not out.exists()
        return
    assert status == 0, stderr
    copy = tech.load_rules(str(out.parent / "rules.json"))
    found = spacings(read_layers(out / "gds" / (CELL + ".gds"), template), copy)
    assert min(found.values()) >= nm(value), found


def test_gat_b_past_the_strap_check_is_refused(built):
    status, stderr, out = built(str(PAST_STRAP_CHECK))
    assert status == 2
    assert stderr.startswith("usefulgatesynth: ")
    assert "Traceback" not in stderr
    assert "poly strap of" in stderr and "within %.3f um" % PAST_STRAP_CHECK in stderr, stderr
    assert not out.exists()


# ======================================================================
# Garbled Gat.b
# ======================================================================

GARBLED = {
    "missing": None,
    "text": '"0.185"',
    "zero": "0",
}


@pytest.mark.parametrize("label", sorted(GARBLED))
def test_garbled_gat_b_is_refused(tmp_path, label):
    status, stderr, out = build(tmp_path, table_copy(tmp_path, GARBLED[label]))
    assert status == 2
    assert "Gat.b" in stderr, stderr
    assert not out.exists()


# ======================================================================
# Uncontacted pitch
# ======================================================================

def draw_uncontacted(rules_path, folder):
    """Plan the hand-written order on a rule table and draw it with the same table."""
    order = tomllib.loads(UNCONTACTED.read_text())
    rules = tech.load_rules(str(rules_path))
    template = tech.load_template(str(cli.TEMPLATE))
    made = plan.make_plan(order, rules, template, tech.bands(rules, template))
    plan.write_plan(made, folder / "plan.json")
    cli.klayout("draw_cell.rb", plan=folder / "plan.json", rules=rules_path, template=cli.TEMPLATE,
                out=folder / "cell.gds")
    return made, folder / "cell.gds"


@pytest.fixture(scope="module")
def drawn_uncontacted(tmp_path_factory):
    drawn = {}
    for label, value in (("kit", None), ("step", str(STEP_UP))):
        folder = tmp_path_factory.mktemp("uncontacted_" + label)
        rules_path = cli.RULES if value is None else table_copy(folder, value)
        drawn[label] = (rules_path,) + draw_uncontacted(rules_path, folder)
    return drawn


@pytest.mark.parametrize("label", ["kit", "step"])
def test_uncontacted_pitch_follows_gat_b_in_the_gds(kit, drawn_uncontacted, label):
    template = kit[1]
    rules_path, made, gds = drawn_uncontacted[label]
    rules = tech.load_rules(str(rules_path))
    r = lambda name: nm(rules.value(name))
    assert made["gap_kinds"] == ["end", "contacted", "uncontacted", "end"]

    regions = read_layers(gds, template)
    centres = gate_centres(regions)
    assert len(centres) == 3
    assert centres[2] - centres[1] == r("Cnt.a") + 2 * r("Cnt.d") + r("Gat.b")
    assert centres[2] - centres[1] == (480 if label == "kit" else 485)
    found = spacings(regions, rules)
    assert min(found.values()) >= r("Gat.b"), found


def test_kit_plan_drawn_on_a_wider_gat_b_is_refused(drawn_uncontacted, tmp_path):
    kit_plan = drawn_uncontacted["kit"][1]
    plan.write_plan(kit_plan, tmp_path / "plan.json")
    refusal = "gates 1 and 2 are 0.480 um apart, the uncontacted pitch is 0.485 um"
    with pytest.raises(UsefulError, match=re.escape(refusal)):
        cli.klayout("draw_cell.rb", plan=tmp_path / "plan.json", rules=drawn_uncontacted["step"][0],
                    template=cli.TEMPLATE, out=tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()
