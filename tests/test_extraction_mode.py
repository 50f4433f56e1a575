# ----------------------------------------------------------------------
# test_extraction_mode.py  Comparison of c and rc extraction
# ----------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from usefulgatesynth import extraction_mode as mode
from usefulgatesynth.extraction_mode import ComparisonError, Decision, Row

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CATALOG = FIXTURES / "char_catalog.toml"
NAND2 = FIXTURES / "char_us_nand2_1.spice"
CELL = "us_o22ai_1"
PROJECT = mode.CONFIG

# Stand-in for signoff extract: copies the netlist named by FAKE_C or FAKE_RC, after the
# parasitics of the configuration, or writes none ("none") or fails ("fail"). Every call is
# logged as the parasitics, the configuration and the --to folder.
FAKE_SIGNOFF = """#!{python}
import os, shutil, sys, tomllib
from pathlib import Path

arguments = sys.argv[1:]
assert arguments[0] == "extract", arguments
config = tomllib.loads(Path(arguments[1]).read_text())
parasitics = config["library"].get("parasitics", "c")
target = Path(arguments[arguments.index("--to") + 1])
cells = arguments[2:arguments.index("--to")]
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(" ".join([parasitics, arguments[1], str(target)]) + "\\n")
source = os.environ["FAKE_" + parasitics.upper()]
if source == "fail":
    print("FAIL  " + cells[0] + ": extraction failed")
    sys.exit(1)
if source != "none":
    for cell in cells:
        shutil.copyfile(source, target / (cell + ".spice"))
"""


# ======================================================================
# Decision
# ======================================================================

@pytest.mark.parametrize("first", [True, False], ids=["greater first", "greater second"])
@pytest.mark.parametrize("slower", ["rc", "c"])
@pytest.mark.parametrize("percent, kept", [(1.99, "c"), (2.01, "rc")])
def test_decision_at_two_percent(first, slower, percent, kept):
    ratio = 1 + percent / 100
    greater = (100.0, 100.0 * ratio) if slower == "rc" else (100.0 * ratio, 100.0)

    # the lesser pair goes the other way, so both orders have a greatest of their own
    lesser = (100.0, 99.5) if slower == "rc" else (99.5, 100.0)
    pairs = [greater, lesser] if first else [lesser, greater]
    decision = mode.decide(pairs)
    assert decision.mode == kept
    if slower == "rc":
        assert decision.rc_over_c == pytest.approx(percent)
        assert decision.c_over_rc == pytest.approx(0.5 / 99.5 * 100)
    else:
        assert decision.c_over_rc == pytest.approx(percent)
        assert decision.rc_over_c == pytest.approx(0.5 / 99.5 * 100)


@pytest.mark.parametrize("pairs", [
    [], [(0.0, 0.3)], [(0.3, -0.3)], [(math.nan, 0.3)], [(0.3, math.inf)], [("0.3", 0.3)], [(True, 0.3)],
    [(0.3, 0.3), (0.3, 0.0)],
], ids=["empty", "zero", "negative", "nan", "infinite", "text", "bool", "zero second"])
def test_decision_refuses_garbled_delays(pairs):
    with pytest.raises(ComparisonError):
        mode.decide(pairs)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["keeping first", "requiring first"])
def test_one_cell_over_the_limit_requires_rc(order):
    keeping = [Row("us_a_1", "A", "B = 1", "rise", 0.300, 0.303), Row("us_a_1", "A", "B = 1", "fall", 0.200, 0.199)]
    requiring = [Row("us_b_1", "A", "B = 1", "rise", 0.300, 0.3061), Row("us_b_1", "A", "B = 1", "fall", 0.2, 0.2)]
    groups = (keeping, requiring)
    by_cell = mode.decisions(groups[order[0]] + groups[order[1]])
    assert by_cell["us_a_1"].mode == "c" and by_cell["us_b_1"].mode == "rc"
    assert by_cell["us_b_1"].rc_over_c == pytest.approx(2.0333, abs=1e-3)
    assert by_cell["us_a_1"].c_over_rc == pytest.approx(0.5025, abs=1e-3)
    assert mode.overall(by_cell) == "rc"
    assert mode.overall({"us_a_1": Decision(1.99, 0.5, "c")}) == "c"


# ======================================================================
# Configurations of both modes
# ======================================================================

SETTING = re.compile(r"(?m)^parasitics\s*=.*\n")
VERILOG = 'verilog   = "build/verilog/{cell}.v"\n'
CORNER = "[[corner]]\n"


def project_text(existing):
    """The project's configuration with no parasitics key in [library], or with the one given."""
    text = PROJECT.read_text()
    bare, count = SETTING.subn("", text)
    assert count == 1 and VERILOG in bare
    if existing is None:
        return bare
    return bare.replace(VERILOG, f'{VERILOG}parasitics = "{existing}"\n', 1)


@pytest.mark.parametrize("existing", [None, "c", "rc"], ids=["no setting", "c set", "rc set"])
@pytest.mark.parametrize("wanted", mode.MODES)
def test_configuration_changes_parasitics_alone(existing, wanted):
    text = project_text(existing)
    original = tomllib.loads(text)
    assert original["library"].get("parasitics") == existing
    result = mode.mode_configuration(text, "signoff/usefulgatesynth.toml", wanted)
    assert SETTING.findall(result) == [f'parasitics = "{wanted}"\n']
    written = tomllib.loads(result)
    assert written["library"].pop("parasitics") == wanted
    original["library"].pop("parasitics", None)
    assert written == original
    assert written["include"] == "signoff/usefulgatesynth.limits.toml"


def test_configurations_of_the_two_modes_differ_in_parasitics_alone():
    text = PROJECT.read_text()
    c, rc = (tomllib.loads(mode.mode_configuration(text, "variant", wanted)) for wanted in ("c", "rc"))
    assert (c["library"].pop("parasitics"), rc["library"].pop("parasitics")) == ("c", "rc")
    assert c == rc


@pytest.mark.parametrize("old, new, wanted, words", [
    ("[library]", "[libraries]", "rc", "no [library]"),
    ("[library]", "[library", "c", "not TOML"),
    (CORNER, f'[[cell]]\nname = "us_o22ai_1"\nparasitics = "c"\n\n{CORNER}', "rc", "own parasitics"),
    (CORNER, f'[[cell]]\nname = "us_o22ai_1"\nparasitics = "rc"\n\n{CORNER}', "c", "own parasitics"),
    ('parasitics = "rc"', '"parasitics" = "rc"', "c", "not on a line of its own"),
    (VERILOG, VERILOG, "lc", "no extraction mode 'lc'"),
], ids=["no library", "garbled", "cell setting under rc", "cell setting under c", "quoted key", "unknown mode"])
def test_configuration_refused(old, new, wanted, words):
    text = PROJECT.read_text()
    assert old in text
    with pytest.raises(ComparisonError, match=re.escape(words)):
        mode.mode_configuration(text.replace(old, new, 1), "variant", wanted)


@pytest.mark.parametrize("wanted", mode.MODES)
def test_configuration_passes_signoff_validate(tmp_path, wanted):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    path = mode.write_configuration(mode.CONFIG, tmp_path / mode.CONFIGURATIONS[wanted], wanted)
    assert tomllib.loads(path.read_text())["library"]["parasitics"] == wanted
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


def test_missing_configuration_refused(tmp_path):
    with pytest.raises(ComparisonError, match="cannot read"):
        mode.write_configuration(tmp_path / "nokit.toml", tmp_path / "out.toml", "c")


# ======================================================================
# The project's own setting
# ======================================================================

@pytest.mark.parametrize("existing, setting", [
    (None, mode.Setting("c", False)), ("c", mode.Setting("c", True)), ("rc", mode.Setting("rc", True)),
], ids=["no setting", "c set", "rc set"])
def test_project_setting_read(tmp_path, existing, setting):
    path = tmp_path / "usefulgatesynth.toml"
    path.write_text(project_text(existing))
    assert mode.project_setting(path) == setting


@pytest.mark.parametrize("body, words", [
    (None, "cannot read"),
    ("[library\n", "not TOML"),
    ('include = "signoff/usefulgatesynth.limits.toml"\n', "no [library]"),
    ('[library]\nparasitics = "lc"\n', "'lc'"),
    ('[library]\nparasitics = "RC"\n', "'RC'"),
    ("[library]\nparasitics = 1\n", "is 1"),
], ids=["missing", "garbled", "no library", "unknown mode", "upper case", "number"])
def test_project_setting_refused(tmp_path, body, words):
    path = tmp_path / "usefulgatesynth.toml"
    if body is not None:
        path.write_text(body)
    with pytest.raises(ComparisonError, match=re.escape(words)):
        mode.project_setting(path)


@pytest.mark.parametrize("decided, setting, words", [
    ("c", mode.Setting("c", True), 'has parasitics = "c", which matches'),
    ("c", mode.Setting("c", False), "has no parasitics key (signoff's default \"c\"), which matches"),
    ("rc", mode.Setting("rc", True), 'has parasitics = "rc", which matches'),
    ("rc", mode.Setting("c", True), 'Mismatch: the project\'s configuration p.toml has parasitics = "c", '
                                    'but "rc" is required'),
    ("rc", mode.Setting("c", False), "Mismatch: the project's configuration p.toml has no parasitics key "
                                     "(signoff's default \"c\"), but \"rc\" is required"),
    ("c", mode.Setting("rc", True), 'Mismatch: the project\'s configuration p.toml has parasitics = "rc", '
                                    'where "c" would do'),
], ids=["c on c", "c on default", "rc on rc", "rc on c", "rc on default", "c on rc"])
def test_standing_names_a_mismatch(decided, setting, words):
    line = mode.standing(decided, setting, "p.toml")
    assert words in line
    assert line.startswith("Mismatch:") == (decided != setting.mode)


# ======================================================================
# Runs with a stand-in for signoff extract
# ======================================================================

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A signoff on PATH that hands out given netlists, and the netlist variants of us_nand2_1."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(tmp_path / "calls.txt"))
    text = NAND2.read_text()
    variants = {
        "plain": text,
        "loaded": text.replace(".ends us_nand2_1", "Cextra Y VSS 20f\n.ends us_nand2_1"),
        "broken": text.replace(" sg13_lv_nmos ", " sg13_lv_nosuch ", 1),
        "swapped": text.replace(".subckt us_nand2_1 Y A B VDD VSS", ".subckt us_nand2_1 Y B A VDD VSS"),
    }
    paths = {}
    for name, body in variants.items():
        assert name == "plain" or body != text
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(body)

    def use(c, rc):
        monkeypatch.setenv("FAKE_C", str(paths.get(c, c)))
        monkeypatch.setenv("FAKE_RC", str(paths.get(rc, rc)))
    return use


def nand2(tmp_path, *extra):
    return mode.main(["--cells", "us_nand2_1", "--pins", "A", "--jobs", "2", "--catalog", str(CATALOG),
                      "--out", str(tmp_path / "build"), *extra])


def report_of(tmp_path, corner="tt"):
    return tmp_path / "build" / "char" / "extraction" / corner / "report.md"


def table_rows(text):
    return [line for line in text.splitlines() if re.match(r"\| us_\w+ \| \w+ \| ", line)]


def snapshot(folder):
    """Every file and folder under folder, with its bytes and modification time."""
    entries = {".": (None, folder.stat().st_mtime_ns)}
    for item in sorted(folder.rglob("*")):
        entries[str(item.relative_to(folder))] = (item.read_bytes() if item.is_file() else None,
                                                  item.stat().st_mtime_ns)
    return entries


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The project's configuration as a copy with the parasitics setting given (None for no key)."""
    def use(existing):
        path = tmp_path / "project" / "usefulgatesynth.toml"
        path.parent.mkdir(exist_ok=True)
        path.write_text(project_text(existing))
        monkeypatch.setattr(mode, "CONFIG", path)
        return path
    return use


@pytest.fixture
def planted(tmp_path):
    """An earlier netlist in build/extracted, dated in the past; returns that folder's snapshot."""
    netlist = tmp_path / "build" / "extracted" / "us_nand2_1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("earlier netlist\n")
    os.utime(netlist, ns=(10**18, 10**18))
    os.utime(netlist.parent, ns=(10**18, 10**18))
    return snapshot(netlist.parent)


def extracted_of(tmp_path):
    return snapshot(tmp_path / "build" / "extracted")


def calls_of(tmp_path):
    path = tmp_path / "calls.txt"
    return path.read_text().splitlines() if path.exists() else []


def test_equal_netlists_keep_c(tmp_path, fake, project, planted, capsys):
    fake("plain", "plain")
    project("rc")
    assert nand2(tmp_path) == mode.KEEP_C
    text = report_of(tmp_path).read_text()
    rows = table_rows(text)
    assert [row.split(" | ")[3] for row in rows] == ["rise", "fall"]
    assert all(row.endswith("| +0.00 |") for row in rows)
    assert '"c" kept' in text and '"c" kept' in capsys.readouterr().out

    # each mode from its own copy into its own folder
    folder = (tmp_path / "build" / "char" / "extraction").resolve()
    assert calls_of(tmp_path) == [f"{name} {folder / mode.CONFIGURATIONS[name]} {folder / name}"
                                  for name in mode.MODES]
    for name in mode.MODES:
        assert tomllib.loads((folder / mode.CONFIGURATIONS[name]).read_text())["library"]["parasitics"] == name
        assert (folder / name / "us_nand2_1.spice").read_text() == NAND2.read_text()
    assert extracted_of(tmp_path) == planted


def test_loaded_rc_netlist_requires_rc(tmp_path, fake, project, planted, capsys):
    fake("plain", "loaded")
    project("rc")
    assert nand2(tmp_path) == mode.RC_REQUIRED
    text = report_of(tmp_path).read_text()
    differences = [float(row.split(" | ")[-1].rstrip(" |")) for row in table_rows(text)]
    assert len(differences) == 2 and all(value > 2 for value in differences)
    assert '"rc" required' in text and '"rc" required' in capsys.readouterr().out
    assert extracted_of(tmp_path) == planted


@pytest.mark.parametrize("existing, netlist, status, words", [
    ("c", "loaded", mode.RC_REQUIRED, 'Mismatch: the project\'s configuration {} has parasitics = "c", '
                                      'but "rc" is required.'),
    (None, "loaded", mode.RC_REQUIRED, "Mismatch: the project's configuration {} has no parasitics key "
                                       "(signoff's default \"c\"), but \"rc\" is required."),
    ("rc", "plain", mode.KEEP_C, 'Mismatch: the project\'s configuration {} has parasitics = "rc", '
                                 'where "c" would do.'),
    ("rc", "loaded", mode.RC_REQUIRED, 'The project\'s configuration {} has parasitics = "rc", which matches.'),
    ("c", "plain", mode.KEEP_C, 'The project\'s configuration {} has parasitics = "c", which matches.'),
    (None, "plain", mode.KEEP_C, "The project's configuration {} has no parasitics key "
                                 "(signoff's default \"c\"), which matches."),
], ids=["c where rc required", "default where rc required", "rc where c would do", "rc required and set",
        "c kept and set", "c kept by default"])
def test_project_setting_beside_the_decision(tmp_path, fake, project, planted, capsys, existing, netlist, status,
                                             words):
    fake("plain", netlist)
    path = project(existing)
    line = words.format(path)
    assert nand2(tmp_path) == status
    printed = capsys.readouterr().out.splitlines()
    report = report_of(tmp_path).read_text().splitlines()
    assert line in printed and line in report
    assert report.index(line) > max(number for number, text in enumerate(report) if text.startswith('"'))
    assert sum(text.startswith("Mismatch:") for text in printed) == line.startswith("Mismatch:")

    # both copies come from the project's file whatever it sets
    folder = tmp_path / "build" / "char" / "extraction"
    original = tomllib.loads(path.read_text())
    original["library"].pop("parasitics", None)
    for name in mode.MODES:
        written = tomllib.loads((folder / mode.CONFIGURATIONS[name]).read_text())
        assert written["library"].pop("parasitics") == name
        assert written == original
    assert [call.split()[0] for call in calls_of(tmp_path)] == list(mode.MODES)
    assert extracted_of(tmp_path) == planted


@pytest.mark.parametrize("c, rc, words", [
    ("plain", "none", "wrote no netlist for us_nand2_1"),
    ("plain", "fail", "failed with status 1"),
    ("plain", "broken", "1 of 2 runs failed"),
    ("plain", "swapped", "the ports of us_nand2_1 are Y B A VDD VSS"),
    ("none", "plain", "wrote no netlist for us_nand2_1"),
    ("broken", "plain", "1 of 2 runs failed"),
], ids=["rc netlist missing", "rc extraction fails", "rc run fails", "rc ports", "c netlist missing",
        "c run fails"])
def test_failure_gives_status_2_and_leaves_extracted_alone(tmp_path, fake, project, planted, capsys, c, rc, words):
    fake(c, rc)
    project("rc")

    # a netlist of an earlier run must not stand in for a missing one
    for name in mode.MODES:
        stale = tmp_path / "build" / "char" / "extraction" / name / "us_nand2_1.spice"
        stale.parent.mkdir(parents=True)
        stale.write_text(NAND2.read_text())
    report = report_of(tmp_path)
    report.parent.mkdir(parents=True)
    report.write_text("earlier report\n")

    assert nand2(tmp_path) == mode.FAILED
    assert words in capsys.readouterr().err
    assert not report.exists()
    assert extracted_of(tmp_path) == planted


def test_failed_c_extraction_stops_before_rc(tmp_path, fake, project, planted, capsys):
    fake("fail", "plain")
    project("rc")
    assert nand2(tmp_path) == mode.FAILED
    assert f"{mode.CONFIGURATIONS['c']} us_nand2_1 --to" in capsys.readouterr().err
    assert [call.split()[0] for call in calls_of(tmp_path)] == ["c"]
    assert extracted_of(tmp_path) == planted


@pytest.mark.parametrize("extra, words", [
    (["--corner", "ff"], "no corner ff"),
    (["--row", "7"], "--row 7"),
    (["--column", "-1"], "--column -1"),
    (["--pins", "C"], "no input C"),
    (["--jobs", "0"], "--jobs"),
], ids=["corner", "row", "column", "pin", "jobs"])
def test_bad_request_gives_status_2_before_any_extraction(tmp_path, fake, capsys, extra, words):
    fake("plain", "plain")
    assert nand2(tmp_path, *extra) == mode.FAILED
    assert words in capsys.readouterr().err
    assert not (tmp_path / "calls.txt").exists()


@pytest.mark.parametrize("old, new, words", [
    ('parasitics = "rc"', 'parasitics = "lc"', "'lc'"),
    ("[library]", "[library", "not TOML"),
    (CORNER, f'[[cell]]\nname = "us_nand2_1"\nparasitics = "c"\n\n{CORNER}', "own parasitics"),
    (None, None, "cannot read"),
], ids=["unknown mode", "garbled", "cell setting", "missing"])
def test_bad_project_configuration_gives_status_2_before_any_extraction(tmp_path, fake, project, planted, capsys,
                                                                         old, new, words):
    fake("plain", "plain")
    path = project("rc")
    if old is None:
        path.unlink()
    else:
        path.write_text(path.read_text().replace(old, new, 1))
        assert path.read_text() != project_text("rc")
    assert nand2(tmp_path) == mode.FAILED
    assert words in capsys.readouterr().err
    assert not (tmp_path / "calls.txt").exists()
    assert not report_of(tmp_path).exists()
    assert extracted_of(tmp_path) == planted


# ======================================================================
# Real extraction
# ======================================================================

def test_real_run_of_one_pin(tmp_path, capsys):
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is not built; run make cells")
    shared = ROOT / "build" / "extracted"
    before = snapshot(shared) if shared.is_dir() else None

    out = tmp_path / "build"
    status = mode.main(["--cells", CELL, "--pins", "A1", "--jobs", "2", "--out", str(out)])
    captured = capsys.readouterr()
    assert status in (mode.KEEP_C, mode.RC_REQUIRED), captured.err

    folder = out / "char" / "extraction"
    netlists = {name: (folder / name / f"{CELL}.spice").read_text() for name in mode.MODES}
    assert not re.search(r"(?m)^R", netlists["c"])
    assert re.search(r"(?m)^R", netlists["rc"])
    assert not (out / "extracted").exists()

    rows = table_rows(report_of(tmp_path).read_text())
    assert len(rows) == 6
    pairs = []
    for row in rows:
        fields = [field.strip() for field in row.strip("|").split("|")]
        c, rc, difference = float(fields[4]), float(fields[5]), float(fields[6])
        assert 20 < c < 2000 and 20 < rc < 2000
        assert difference == pytest.approx((rc / c - 1) * 100, abs=0.02)
        pairs.append((c, rc))
    assert (mode.decide(pairs).mode == "c") == (status == mode.KEEP_C)

    # the tree's own extracted netlists are left alone
    after = snapshot(shared) if shared.is_dir() else None
    assert after == before
