# ----------------------------------------------------------------------
# conftest.py  Listed misses and shared fixtures
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MISSES = Path(__file__).resolve().parent / "misses.txt"


def read_misses():
    """Test ids that fail today, each with its reason; a garbled line stops the run."""
    misses = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if "  " not in line:
            raise pytest.UsageError("%s:%d: expected 'TEST-ID  reason'" % (MISSES, number))
        test, reason = line.split("  ", 1)
        misses[test.strip()] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    for item in items:
        if item.nodeid in misses:
            # strict, so a miss that starts passing must be taken off the list
            item.add_marker(pytest.mark.xfail(reason="listed miss: " + misses[item.nodeid], strict=True))


def pytest_terminal_summary(terminalreporter):
    misses = read_misses()
    terminalreporter.section("listed misses (tests/misses.txt)")
    if not misses:
        terminalreporter.write_line("none")
    for test, reason in sorted(misses.items()):
        terminalreporter.write_line("%s  %s" % (test, reason))
