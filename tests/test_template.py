# ----------------------------------------------------------------------
# test_template.py  Cell template measured from the kit cells
# ----------------------------------------------------------------------
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from usefulgatesynth import template
from usefulgatesynth.errors import UsefulError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"
COMMITTED = Path(__file__).parents[1] / "tech" / "sg13g2_template.json"
KIT_GDS = KIT / template.GDS

NWELL = (31, 0)
BOUNDARY = (189, 4)
SMALL = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]


@pytest.fixture(scope="module")
def kit_template():
    return template.build(KIT)


def small_gds(path, cells, moved=(), shift=-50, drop=(), widened=()):
    # Copy kit cells into a new GDS. In the moved cells the NWell bottom
    # edge goes down by shift nm, in the dropped cells NWell is removed,
    # and in the widened cells the outline grows by one site.
    source = db.Layout()
    source.read(str(KIT_GDS))
    layout = db.Layout()
    layout.dbu = source.dbu
    for name in cells:
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        index = layout.find_layer(*NWELL)
        if name in moved:
            boxes = [shape.bbox() for shape in cell.shapes(index).each()]
            cell.shapes(index).clear()
            for box in boxes:
                cell.shapes(index).insert(db.Box(box.left, box.bottom + shift, box.right, box.top))
        if name in drop:
            cell.shapes(index).clear()
        if name in widened:
            outline = layout.find_layer(*BOUNDARY)
            box = cell.bbox_per_layer(outline)
            cell.shapes(outline).clear()
            cell.shapes(outline).insert(db.Box(box.left, box.bottom, box.right + 480, box.top))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Real kit
# ----------------------------------------------------------------------

def test_kit_values(kit_template):
    assert kit_template["rail"] == {"width": 0.44, "vss_y": 0.0, "vdd_y": 3.78}
    assert kit_template["nwell"]["y_low"] == 1.75
    assert kit_template["inv_1"] == {"wn": 0.74, "wp": 1.12, "l": 0.13}
    assert kit_template["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert kit_template["layers"]["prBoundary"] == [189, 4]
    assert kit_template["layers"]["Metal1.pin"] == [8, 2]
    assert kit_template["ties"]["contact_pitch"] == 0.48
    assert kit_template["ties"]["contact_size"] == 0.16
    assert kit_template["ties"]["full_width"] is True
    assert kit_template["pins"]["text_size"] == 0.2


def test_kit_selection(kit_template):
    measured = kit_template["measured"]
    left_out = kit_template["left_out"]
    assert "sg13g2_inv_1" in measured and "sg13g2_a21oi_1" in measured
    assert left_out["sg13g2_fill_1"] == "LEF class CORE SPACER"
    assert left_out["sg13g2_tiehi"].startswith("no logic input")
    assert left_out["sg13g2_dfrbp_1"].startswith("sequential")
    assert not set(measured) & set(left_out)


def test_kit_differences_are_listed(kit_template):
    # the kit's a21oi_1 has a single contact on its well tie
    assert kit_template["differ"]["ties.contact_offset"]["sg13g2_a21oi_1"] == [0.24, 2.16]
    assert kit_template["differ"]["nwell.y_low"] == {"sg13g2_mux4_1": 1.615}


def test_committed_template_is_fresh(kit_template):
    assert COMMITTED.read_text(encoding="utf-8") == template.render(kit_template)


def test_output_format(tmp_path):
    out = tmp_path / "template.json"
    assert template.main(["--kit", str(KIT), "--out", str(out)]) == 0
    text = out.read_text(encoding="utf-8")
    assert text.splitlines()[0] == ('{"generator": "python -m usefulgatesynth template '
                                    '(usefulgatesynth/template.py); do not edit",')
    assert json.loads(text)["kit"] == "ihp-sg13g2"
    again = tmp_path / "again.json"
    template.main(["--kit", str(KIT), "--out", str(again)])
    assert again.read_bytes() == out.read_bytes()


# ----------------------------------------------------------------------
# Small GDS built in tmp_path
# ----------------------------------------------------------------------

@pytest.mark.parametrize("odd", [SMALL[0], SMALL[-1]])
def test_one_differing_cell_is_reported(tmp_path, odd):
    gds = small_gds(tmp_path / "cells.gds", SMALL, moved=[odd])
    result = template.build(KIT, gds=gds, cells=SMALL)
    assert result["measured"] == SMALL
    assert result["nwell"]["y_low"] == 1.75
    assert result["differ"] == {"nwell.y_low": {odd: 1.7}}


def test_half_split_has_no_majority(tmp_path):
    cells = SMALL + ["sg13g2_nor3_1"]
    gds = small_gds(tmp_path / "cells.gds", cells, moved=cells[:2])
    with pytest.raises(UsefulError, match=r"no majority for nwell\.y_low"):
        template.build(KIT, gds=gds, cells=cells)


def test_two_cell_split_has_no_majority(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL[:2], moved=[SMALL[1]])
    with pytest.raises(UsefulError, match="no majority"):
        template.build(KIT, gds=gds, cells=SMALL[:2])


def test_off_grid_majority_stops(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL, moved=SMALL[:2], shift=-2)
    with pytest.raises(UsefulError, match="off the 5 nm grid"):
        template.build(KIT, gds=gds, cells=SMALL)


def test_missing_gds_stops(tmp_path):
    with pytest.raises(UsefulError, match="does not exist"):
        template.build(KIT, gds=tmp_path / "absent.gds", cells=SMALL)


def test_cell_without_nwell_stops(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL, drop=[SMALL[1]])
    with pytest.raises(UsefulError, match=rf"{SMALL[1]} has nothing on NWell"):
        template.build(KIT, gds=gds, cells=SMALL)


def test_outline_unlike_lef_stops(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL, widened=[SMALL[0]])
    with pytest.raises(UsefulError, match=rf"{SMALL[0]}: prBoundary.boundary outline"):
        template.build(KIT, gds=gds, cells=SMALL)


def test_cell_missing_from_gds_stops(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL[:2])
    with pytest.raises(UsefulError, match=rf"{SMALL[2]} is not in"):
        template.build(KIT, gds=gds, cells=SMALL)


def test_gds_without_measured_cells_stops(tmp_path):
    gds = small_gds(tmp_path / "cells.gds", SMALL)
    with pytest.raises(UsefulError, match="is not in"):
        template.main(["--kit", str(KIT), "--out", str(tmp_path / "out.json"),
                       "--gds", str(gds)])


def test_wrong_kit_stops(tmp_path):
    with pytest.raises(UsefulError, match="nokit"):
        template.main(["--kit", str(tmp_path / "nokit"), "--out", str(tmp_path / "out.json")])


# ----------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------

def test_spice_lengths():
    assert template.spice_length("740.00n", "here") == 740
    assert template.spice_length("1.12u", "here") == 1120
    with pytest.raises(UsefulError):
        template.spice_length("1.12x", "here")
    with pytest.raises(UsefulError):
        template.spice_length("0.5n", "here")


def test_inverter_with_unequal_widths_stops():
    cdl = template.read_cdl(CASES / "template_inv.cdl")
    assert template.inverter_sizes(cdl, "template_inv.cdl") == {"wn": 0.74, "wp": 1.12, "l": 0.13}
    with pytest.raises(UsefulError, match="nmos widths"):
        template.inverter_sizes(cdl, "template_inv.cdl", name="split_inv")
    with pytest.raises(UsefulError, match="no subcircuit"):
        template.inverter_sizes(cdl, "template_inv.cdl", name="absent_inv")
