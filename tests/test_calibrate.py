# ----------------------------------------------------------------------
# test_calibrate.py  Elmore calibration and extracted-delay comparison
# ----------------------------------------------------------------------
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth import calibrate, catalog, cli, tech
from usefulgatesynth.calibrate import (
    Arc,
    CalibrationError,
    Corner,
    Fit,
    Point,
    check_fit,
    corner_deck,
    delay_deck,
    fit,
    gate_capacitance,
    input_arcs,
    inverter_points,
    load_corners,
    measure_names,
    one_deck,
    pick_corners,
    read_log,
    side_levels,
    subckt_ports,
)
from usefulgatesynth.elmore import Process, delays, inverter
from usefulgatesynth.errors import UsefulError
from usefulgatesynth.expr import parse
from usefulgatesynth.networks import build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = (CASES / "calibrate_tt.txt").read_text()
LOG_CASES = tomllib.loads((CASES / "calibrate_logs.toml").read_text())["case"]
BENCH_TEXT = calibrate.BENCH.read_text()
TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0)
WN, WP, LENGTH = 0.74, 1.12, 0.13
UNITS = {"rn0": 18.0, "rp0": 34.0, "cd0": 1.9}
OA211OI_PORTS = ["Y", "A", "B", "C", "D", "VDD", "VSS"]


def exact_points(loads, **units):
    values = dict(UNITS, **units)
    points = []
    for load in loads:
        process = Process(values["rn0"], values["rp0"], values["cd0"], LENGTH, load)
        points.append(Point(load, *inverter(process, WN, WP)))
    return points


def exact_fit(loads, **changes):
    values = dict(UNITS, cg0=1.6, wn=WN, wp=WP, length=LENGTH, points=tuple(exact_points(loads)))
    values.update(changes)
    return Fit(corner=TT, **values)


def sized(name):
    rules, template, bands = cli.technology()
    entry = catalog.find(catalog.load(cli.CATALOG), name)
    return cli.order_entry(entry, rules, template, bands)[0].sized_networks()


def set_width(networks, side, leaf, width):
    for _, _, key, data in networks.graph(side).edges(keys=True, data=True):
        if key == leaf:
            data["width"] = width


# ----------------------------------------------------------------------
# Calibration log
# ----------------------------------------------------------------------

def test_bench_log_is_read_in_full():
    values = read_log(LOG, measure_names(BENCH_TEXT))
    assert len(values) == 12
    assert values["tphl_c10"] == pytest.approx(3.032144e-11)
    assert values["qin_fall"] == pytest.approx(-3.71743e-15)


def edited_log(case):
    lines = []
    for line in LOG.splitlines():
        if line.startswith(case["line"]):
            if "text" in case:
                lines.append(case["text"])
            continue
        lines.append(line)
    assert lines != LOG.splitlines(), "the case edits no line"
    return "\n".join(lines)


@pytest.mark.parametrize("case", LOG_CASES, ids=[case["label"] for case in LOG_CASES])
def test_garbled_or_missing_measure_fails(case):
    with pytest.raises(CalibrationError) as refusal:
        read_log(edited_log(case), measure_names(BENCH_TEXT))
    for words in case["words"]:
        assert words in str(refusal.value)
    assert isinstance(refusal.value, UsefulError)


def test_points_from_the_log():
    points = inverter_points(read_log(LOG, measure_names(BENCH_TEXT)))
    assert [point.load for point in points] == [0, 5, 10, 15, 20]
    assert points[2].tphl == pytest.approx(30.32144)
    assert points[2].tplh == pytest.approx(37.47268)


@pytest.mark.parametrize("value, refused", [(0.0, True), (-1e-12, True), (1e-15, False)])
def test_delay_must_be_positive(value, refused):
    values = {"tphl_c0": value, "tplh_c0": 1e-11, "tphl_c5": 2e-11, "tplh_c5": 2e-11}
    if refused:
        with pytest.raises(CalibrationError, match="tphl_c0 is .*must be positive"):
            inverter_points(values)
    else:
        assert inverter_points(values)[0].tphl == pytest.approx(1e-3)


def test_load_needs_both_delays():
    with pytest.raises(CalibrationError, match="load 5 fF has tphl but not both"):
        inverter_points({"tphl_c0": 1e-11, "tplh_c0": 1e-11, "tphl_c5": 2e-11})


def test_decimal_load_in_a_name():
    points = inverter_points({"tphl_c2p5": 1e-11, "tplh_c2p5": 1e-11})
    assert points[0].load == 2.5


@pytest.mark.parametrize("rise, fall", [(-3.7e-15, -3.7e-15), (3.7e-15, 3.7e-15), (0.0, -3.7e-15)])
def test_input_charge_signs(rise, fall):
    with pytest.raises(CalibrationError, match="wrong signs"):
        gate_capacitance({"qin_rise": rise, "qin_fall": fall}, 1.2, WN, WP)


def test_gate_capacitance_averages_both_edges():
    found = gate_capacitance({"qin_rise": 3.6e-15, "qin_fall": -3.8e-15}, 1.2, WN, WP)
    assert found == pytest.approx(3.7 / 1.2 / (WN + WP))


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def test_fit_recovers_exact_units_from_two_loads():
    found = fit(exact_points([0.0, 10.0]), TT, WN, WP, LENGTH, 1.6)
    assert found.rn0 == pytest.approx(UNITS["rn0"], rel=1e-4)
    assert found.rp0 == pytest.approx(UNITS["rp0"], rel=1e-4)
    assert found.cd0 == pytest.approx(UNITS["cd0"], rel=1e-4)


def test_fit_keeps_rise_and_fall_apart():
    found = fit(exact_points([0.0, 5.0, 20.0], rn0=40.0, rp0=12.0), TT, WN, WP, LENGTH, 1.6)
    assert found.rn0 == pytest.approx(40.0, rel=1e-4)
    assert found.rp0 == pytest.approx(12.0, rel=1e-4)


@pytest.mark.parametrize("loads", [[10.0], [10.0, 10.0]])
def test_fit_needs_two_loads(loads):
    with pytest.raises(CalibrationError, match="two or more loads, got 1"):
        fit(exact_points(loads), TT, WN, WP, LENGTH, 1.6)


def test_fit_refuses_a_negative_load():
    points = [Point(-1.0, 5.0, 6.0), Point(10.0, 30.0, 37.0)]
    with pytest.raises(CalibrationError, match="negative"):
        fit(points, TT, WN, WP, LENGTH, 1.6)


def test_fit_refuses_delays_without_self_loading():
    points = [Point(load, 2.2 * load, 2.8 * load) for load in (5.0, 10.0, 20.0)]
    with pytest.raises(CalibrationError, match="edge of the search"):
        fit(points, TT, WN, WP, LENGTH, 1.6)


def test_fit_of_the_written_log_holds():
    values = read_log(LOG, measure_names(BENCH_TEXT))
    found = fit(inverter_points(values), TT, WN, WP, LENGTH, gate_capacitance(values, 1.2, WN, WP))
    check_fit(found)
    assert found.rp0 > found.rn0 > 0


def off_by(result, index, edge, error):
    """The fit with the measured delay of one point moved so the model is off by error."""
    points = list(result.points)
    model = inverter(result.process(points[index].load), WN, WP)[0 if edge == "tphl" else 1]
    points[index] = dataclasses.replace(points[index], **{edge: model / (1 + error)})
    return dataclasses.replace(result, points=tuple(points))


@pytest.mark.parametrize("edge", ["tphl", "tplh"])
@pytest.mark.parametrize("error", [0.049, -0.049])
def test_fit_just_inside_the_tolerance_holds(edge, error):
    check_fit(off_by(exact_fit([0.0, 10.0]), 1, edge, error))


@pytest.mark.parametrize("edge, word", [("tphl", "tpHL"), ("tplh", "tpLH")])
@pytest.mark.parametrize("error", [0.051, -0.051])
def test_fit_just_past_the_tolerance_fails(edge, word, error):
    words = f"misses the inverter's {word} at 10 fF by {100 * error:+.1f}%"
    with pytest.raises(CalibrationError, match=re.escape(words)):
        check_fit(off_by(exact_fit([0.0, 10.0]), 1, edge, error))


@pytest.mark.parametrize("bad, good", [(0, 1), (1, 0)])
def test_fit_check_names_the_worst_point_in_both_orders(bad, good):
    result = off_by(exact_fit([0.0, 10.0]), bad, "tphl", 0.08)
    result = off_by(result, good, "tphl", 0.06)
    with pytest.raises(CalibrationError, match=f"at {result.points[bad].load:g} fF by \\+8.0%"):
        check_fit(result)


# ----------------------------------------------------------------------
# Corners and decks
# ----------------------------------------------------------------------

def test_corners_of_the_specification():
    corners = load_corners()
    assert corners["tt"] == TT
    assert corners["ss"] == SS


def test_unknown_corner_is_refused():
    with pytest.raises(CalibrationError, match="no corner ff; the corners are tt, ss"):
        pick_corners(load_corners(), ["tt", "ff"])


@pytest.mark.parametrize("text, words", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 25\n", "is garbled"),
    ("[[corner]]\nname = 'tt'\nprocess = 'typical'\nvdd = 1.2\ntemp = 25\n", "has process 'typical'"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 0\ntemp = 25\n", "vdd 0"),
    ("kind = 'cells'\n", "names no corner"),
    ("[[corner]\n", "cannot read the corners"),
])
def test_garbled_corners_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CalibrationError, match=re.escape(words)):
        load_corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="cannot read the corners"):
        load_corners(tmp_path / "absent.toml")


def test_corner_lines_are_rewritten():
    text = corner_deck(BENCH_TEXT, SS)
    assert ".lib cornerMOSlv.lib mos_ss\n" in text
    assert ".temp 125\n" in text
    assert ".param vsupply = 1.08\n" in text
    assert "mos_tt" not in text and ".temp 25\n" not in text


@pytest.mark.parametrize("line", [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vsupply = 1.2"])
def test_deck_without_a_corner_line_fails(line):
    with pytest.raises(CalibrationError, match="exactly one .* found 0"):
        corner_deck(BENCH_TEXT.replace(line + "\n", ""), SS)


def test_deck_with_two_corner_lines_fails():
    with pytest.raises(CalibrationError, match="exactly one temp line .* found 2"):
        corner_deck(BENCH_TEXT.replace(".temp 25\n", ".temp 25\n.temp 27\n"), SS)


def test_deck_measures_must_be_named_once():
    with pytest.raises(CalibrationError, match="measures a name twice"):
        measure_names(BENCH_TEXT.replace("meas tran tplh_c0 ", "meas tran tphl_c0 "))
    with pytest.raises(CalibrationError, match="no measure"):
        measure_names("title\n.end\n")


def test_bench_loads_match_the_measure_names():
    # every tphl_cN and tplh_cN reads a Y that carries N fF and nothing else
    capacitors = {}
    for node, value in re.findall(r"^C\w+\s+(\w+)\s+0\s+(\S+)f\s*$", BENCH_TEXT, re.M):
        capacitors[node] = capacitors.get(node, 0.0) + float(value)
    measured = re.findall(r"^meas tran tp(?:hl|lh)_c(\d+)\s.*targ v\((\w+)\)", BENCH_TEXT, re.M)
    assert len(measured) == 10
    for load, node in measured:
        assert capacitors.get(node, 0.0) == float(load)


def test_bench_step_is_the_reported_one():
    step = re.search(r"^tran (\S+)p ", BENCH_TEXT, re.M).group(1)
    assert float(step) == pytest.approx(calibrate.STEP * 1000)


def test_missing_include_is_refused(tmp_path):
    with pytest.raises(CalibrationError, match="includes build/extracted/sg13g2_inv_1.spice.*signoff extract"):
        calibrate.run_deck(calibrate.BENCH, TT, tmp_path / "run", root=tmp_path)


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "sg13g2_inv_1.spice").write_text("* empty\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(CalibrationError, match="ngspice is not on PATH"):
        calibrate.run_deck(calibrate.BENCH, TT, tmp_path / "run", root=root)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "sg13g2_inv_1.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CalibrationError, match="kit's ngspice setup .* does not exist"):
        calibrate.run_deck(calibrate.BENCH, TT, tmp_path / "run", root=root)


def test_failed_measure_in_a_real_run_fails(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text(
        "probe of a failing measure\n"
        ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vsupply = 1.2\n"
        "Vin in 0 pwl(0 0 1n {vsupply})\nR1 in out 1k\nC1 out 0 1p\n"
        ".control\ntran 10p 2n\n"
        "meas tran settles trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1\n"
        "meas tran never trig v(in) val=0.6 rise=1 targ v(out) val=2.0 rise=1\n"
        ".endc\n.end\n")
    with pytest.raises(CalibrationError, match="probe.log: log line .*never"):
        calibrate.run_deck(deck, TT, tmp_path / "run", root=tmp_path)
    assert "settles" in (tmp_path / "run" / "probe.log").read_text()


def test_ngspice_error_in_a_real_run_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(
        "probe of an unknown subcircuit\n"
        ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vsupply = 1.2\n"
        "X1 a b nosuchcell\nV1 a 0 1\n"
        ".control\ntran 10p 1n\nmeas tran peak max v(a)\n.endc\n.end\n")
    with pytest.raises(CalibrationError, match="broken"):
        calibrate.run_deck(deck, TT, tmp_path / "run", root=tmp_path)


# ----------------------------------------------------------------------
# Arcs, side levels and delay decks
# ----------------------------------------------------------------------

PROCESS = Process(18.0, 34.0, 1.9, 0.13, 10.0)


@pytest.mark.parametrize("name", ["us_oa211oi_1", "us_o22ai_1", "us_a211oi_1"])
def test_slowest_arcs_are_the_cell_estimate(name):
    networks = sized(name)
    arcs = input_arcs(networks, PROCESS)
    whole = delays(networks, PROCESS)
    assert max(sides["n"].delay for sides in arcs.values()) == pytest.approx(whole.tphl)
    assert max(sides["p"].delay for sides in arcs.values()) == pytest.approx(whole.tplh)


@pytest.mark.parametrize("slow, fast", [("B", "C"), ("C", "B")])
def test_arc_takes_the_slower_parallel_path_in_both_orders(slow, fast):
    networks = sized("us_oa211oi_1")
    set_width(networks, "n", slow, 0.6)
    set_width(networks, "n", fast, 1.8)
    arc = input_arcs(networks, PROCESS)["A"]["n"]
    assert arc.devices == (slow, "A")
    assert arc.levels == {"D": 0, slow: 1, fast: 0}


def test_arc_levels_switch_through_the_path():
    arcs = input_arcs(sized("us_oa211oi_1"), PROCESS)
    assert arcs["D"]["n"].devices == ("D",)
    assert arcs["D"]["n"].levels == {"A": 0, "B": 0, "C": 0}
    assert arcs["D"]["p"].devices[-1] == "D"
    assert arcs["D"]["p"].levels["A"] == 1


def test_path_that_cannot_switch_is_refused():
    networks = sized("us_oa211oi_1")
    with pytest.raises(CalibrationError, match="no side state lets A switch Y through A"):
        side_levels(networks, "n", "A", ("A",))


def test_second_conducting_path_is_refused():
    # the repeated A and B close both branches at once, so no state isolates one path
    networks = build(parse("!(A & B | B & A)"))
    for side in ("n", "p"):
        for _, _, _, data in networks.graph(side).edges(keys=True, data=True):
            data["width"] = 1.0
    with pytest.raises(CalibrationError, match="switch Y through B A alone"):
        side_levels(networks, "n", "A", ("B", "A"))


def oa211oi_arcs():
    arcs = input_arcs(sized("us_oa211oi_1"), PROCESS)
    return calibrate.port_order(arcs, ["A", "B", "C", "D"])


def test_delay_deck_wires_each_copy():
    text = delay_deck("us_oa211oi_1", OA211OI_PORTS, oa211oi_arcs())
    assert text.splitlines()[0].endswith("generated by " + calibrate.GENERATOR)
    assert re.search(r"^Xhl_d\s+yhl_d low low low rise vdd vss us_oa211oi_1$", text, re.M)
    assert re.search(r"^Xlh_d\s+ylh_d high low low fall vdd vss us_oa211oi_1$", text, re.M)
    assert ".param cload   = 10f" in text
    assert measure_names(text) == [f"{edge}_{name}" for name in "abcd" for edge in ("tphl", "tplh")]


def test_delay_deck_follows_the_netlist_port_order():
    ports = ["VDD", "VSS", "D", "C", "B", "A", "Y"]
    text = delay_deck("us_oa211oi_1", ports, oa211oi_arcs())
    assert re.search(r"^Xhl_d\s+vdd vss rise low low low yhl_d us_oa211oi_1$", text, re.M)


@pytest.mark.parametrize("ports", [
    ["Y", "A", "B", "C", "VDD", "VSS"],
    ["Y", "A", "B", "C", "D", "E", "VDD", "VSS"],
    ["Z", "A", "B", "C", "D", "VDD", "VSS"],
])
def test_delay_deck_refuses_other_ports(ports):
    with pytest.raises(CalibrationError, match="are not Y, VDD, VSS and the inputs"):
        delay_deck("us_oa211oi_1", ports, oa211oi_arcs())


def test_one_deck_for_all_corners():
    arcs = oa211oi_arcs()
    assert one_deck("us_oa211oi_1", OA211OI_PORTS, {"tt": arcs, "ss": arcs}).startswith("us_oa211oi_1 ")


@pytest.mark.parametrize("changed", ["tt", "ss"])
def test_corners_with_other_paths_are_refused(changed):
    arcs = oa211oi_arcs()
    other = dict(arcs)
    other["A"] = dict(arcs["A"], n=Arc("A", "n", ("C", "A"), 1.0, {"B": 0, "C": 1, "D": 0}))
    corners = {"tt": arcs, "ss": arcs}
    corners[changed] = other
    with pytest.raises(CalibrationError, match="differ from those at tt"):
        one_deck("us_oa211oi_1", OA211OI_PORTS, corners)


@pytest.mark.parametrize("text, count", [
    ("* nothing\n", 0),
    (".subckt us_oa211oi_1 Y A VDD VSS\n.ends\n.subckt us_oa211oi_1 Y A VDD VSS\n.ends\n", 2),
])
def test_netlist_needs_one_definition(text, count):
    with pytest.raises(CalibrationError, match=f"holds {count} definitions of us_oa211oi_1"):
        subckt_ports(text, "us_oa211oi_1")


def test_port_order_refuses_other_inputs():
    arcs = input_arcs(sized("us_oa211oi_1"), PROCESS)
    with pytest.raises(CalibrationError, match="are not those of the networks"):
        calibrate.port_order(arcs, ["A", "B", "C", "E"])


@pytest.mark.parametrize("name", ["us_oa211oi_1", "us_o22ai_1", "us_a211oi_1"])
def test_committed_deck_measures_every_input(name):
    text = (ROOT / "benches" / f"delay_{name}.sp").read_text()
    assert text.splitlines()[0].endswith("generated by " + calibrate.GENERATOR)
    inputs = catalog.find(catalog.load(cli.CATALOG), name).inputs
    assert sorted(measure_names(text)) == sorted(f"{edge}_{pin.lower()}" for pin in inputs
                                                 for edge in ("tphl", "tplh"))


# ----------------------------------------------------------------------
# Runs on the extracted kit inverter and cell
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A scratch project root with the extracted kit inverter and us_oa211oi_1."""
    root = tmp_path_factory.mktemp("calibrate")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    built = subprocess.run([sys.executable, "-m", "usefulgatesynth", "build", "us_oa211oi_1",
                            "--out", str(root / "build")], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    extracted = subprocess.run(["signoff", "extract", "signoff/usefulgatesynth.toml", "us_oa211oi_1",
                                calibrate.REFERENCE], cwd=root, capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    return root


@pytest.fixture(scope="module")
def fits(project):
    template = tech.load_template(str(cli.TEMPLATE))
    wn = tech.template_length(template, "inv_1", "wn") / 1000
    wp = tech.template_length(template, "inv_1", "wp") / 1000
    return {corner.name: calibrate.calibrate(corner, wn, wp, LENGTH, project / "runs" / corner.name,
                                             root=project)
            for corner in (TT, SS)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fit_reproduces_the_extracted_inverter(fits, corner):
    result = fits[corner]
    assert len(result.points) == 5
    for point, fall, rise in result.errors():
        assert abs(fall) <= 0.05, f"tpHL at {point.load} fF off by {fall:+.3f}"
        assert abs(rise) <= 0.05, f"tpLH at {point.load} fF off by {rise:+.3f}"
    assert result.rp0 > result.rn0 > 0 and result.cd0 > 0 and result.cg0 > 0


def test_ss_is_slower_than_tt(fits):
    assert fits["ss"].rn0 > fits["tt"].rn0
    assert fits["ss"].rp0 > fits["tt"].rp0


def test_cell_deck_runs_on_the_extracted_cell(project, fits, tmp_path):
    networks, inputs = calibrate.built_networks("us_oa211oi_1", project / "build")
    ports = subckt_ports((project / "build" / "extracted" / "us_oa211oi_1.spice").read_text(), "us_oa211oi_1")
    arcs = calibrate.port_order(input_arcs(networks, fits["tt"].process(calibrate.LOAD)), inputs)
    deck = tmp_path / "delay_us_oa211oi_1.sp"
    deck.write_text(delay_deck("us_oa211oi_1", ports, arcs))
    rows = calibrate.compare("us_oa211oi_1", arcs, calibrate.run_deck(deck, TT, tmp_path / "run", root=project))
    assert [row.input for row in rows] == ["A", "B", "C", "D"]
    for row in rows:
        assert 0.5 < row.fall.delay / row.tphl < 2.0
        assert 0.5 < row.rise.delay / row.tplh < 2.0


def test_stale_build_is_refused(project, tmp_path):
    shutil.copytree(project / "build" / "order", tmp_path / "order")
    shutil.copytree(project / "build" / "plan", tmp_path / "plan")
    order = tmp_path / "order" / "us_oa211oi_1.json"
    data = json.loads(order.read_text())
    data["columns"] = data["columns"][::-1]
    order.write_text(json.dumps(data))
    with pytest.raises(CalibrationError, match="built columns differ from the current order; rebuild"):
        calibrate.built_networks("us_oa211oi_1", tmp_path)


@pytest.mark.parametrize("rank, words", [
    (-1, "order_rank -1 is not an order of the cell"),
    (32, "order_rank 32 is not an order of the cell"),
    ("0", "order_rank '0' is not an order of the cell"),
    # the last of the 32 orders is accepted as a rank and then differs from the built one
    (31, "built columns differ from the current order"),
])
def test_plan_rank_must_name_an_order(project, tmp_path, rank, words):
    shutil.copytree(project / "build" / "order", tmp_path / "order")
    shutil.copytree(project / "build" / "plan", tmp_path / "plan")
    plan = tmp_path / "plan" / "us_oa211oi_1.json"
    data = json.loads(plan.read_text())
    data["order_rank"] = rank
    plan.write_text(json.dumps(data))
    with pytest.raises(CalibrationError, match=re.escape(words)):
        calibrate.built_networks("us_oa211oi_1", tmp_path)


def test_unbuilt_cell_is_refused(tmp_path):
    with pytest.raises(CalibrationError, match="us_oa211oi_1 is not built under"):
        calibrate.built_networks("us_oa211oi_1", tmp_path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def command(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "usefulgatesynth.calibrate", *arguments,
                           "--out", str(tmp_path / "elmore.md"), "--runs", str(tmp_path / "runs"),
                           "--benches", str(tmp_path / "benches")],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, words", [
    (["--corners", "ff"], "no corner ff"),
    (["--cells", "us_nokit_1"], "us_nokit_1 is not built"),
    (["--bogus"], "unrecognized arguments"),
])
def test_command_refusals_exit_2(tmp_path, arguments, words):
    result = command(tmp_path, *arguments)
    assert result.returncode == 2
    assert words in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "elmore.md").exists()
