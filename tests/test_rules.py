"""Tests of rules/own_rules.drc (LU.b and the wide-metal spacing rules) on small drawn cases with
known answers (tests/cases/rules_cases.py).

The script runs as the sign-off tool runs it: klayout -b -r rules/own_rules.drc -rd input=X.gds
-rd top_cell=TOP -rd report=X.lyrdb. KLayout takes about 1.5 s to start, so all cases are drawn into
one top cell, each in a square of its own 200 um apart (far beyond the 20 um reach of LU.b and the
5 um of TM2.bR), and each marker is counted for the case whose square holds it; one case is also run
alone to show that the sharing changes nothing. A run that cannot be made or read fails the tests.
"""
import collections
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "own_rules.drc"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from rules_cases import CASES, CATEGORIES, LAYERS  # noqa: E402

PITCH = 200.0      # um between case origins
COLUMNS = 10
MARGIN = 50.0      # um: a case's square reaches this far left of and below its origin


class RunError(RuntimeError):
    """The script could not be run, or its report not read."""


def origin(index):
    return (index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH


def write_gds(path, cases):
    """Draw the cases into cell TOP, case i at origin(i); dbu 1 nm."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise RunError(f"the klayout Python module is needed to draw the cases: {error}") from None
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    for index, name in enumerate(cases):
        x0, y0 = origin(index)
        for layer, x1, y1, x2, y2 in CASES[name]["boxes"]:
            top.shapes(layers[layer]).insert(db.DBox(x0 + x1, y0 + y1, x0 + x2, y0 + y2))
    layout.write(str(path))


def run_script(gds, report):
    argv = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={gds}", "-rd", "top_cell=TOP", "-rd", f"report={report}"]
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"klayout did not run: {error}") from None
    if done.returncode != 0 or "ERROR" in done.stderr + done.stdout:
        raise RunError(f"klayout failed ({done.returncode}): {(done.stderr + done.stdout)[-2000:]}")
    return read_report(report)


def read_report(report, top="TOP"):
    """(declared categories, [(category, (xmin, ymin, xmax, ymax)) per marker]) from a .lyrdb on `top`."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RunError(f"no readable report {report}: {error}") from None
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise RunError(f"{report} is no report on {top}")
    declared = [c.findtext("name") for c in root.iterfind("categories/category")]
    markers = []
    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip("'\"")
        text = " ".join(v.text or "" for v in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in re.findall(r"(-?\d[\d.e+-]*),(-?\d[\d.e+-]*)", text)]
        if not points:
            raise RunError(f"a marker of {category} has no coordinates: {text!r}")
        xs, ys = zip(*points)
        markers.append((category, (min(xs), min(ys), max(xs), max(ys))))
    return declared, markers


def count_by_case(cases, markers):
    """{case: Counter(category)}; a marker outside every case's square raises."""
    counts = {name: collections.Counter() for name in cases}
    for category, (x1, y1, x2, y2) in markers:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        column, row = math.floor((cx + MARGIN) / PITCH), math.floor((cy + MARGIN) / PITCH)
        index = row * COLUMNS + column
        if not (0 <= column < COLUMNS and 0 <= index < len(cases)):
            raise RunError(f"a {category} marker at ({cx:.3f}, {cy:.3f}) lies in no case's square")
        counts[cases[index]][category] += 1
    return counts


@pytest.fixture(scope="module")
def all_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    names = list(CASES)
    write_gds(folder / "cases.gds", names)
    declared, markers = run_script(folder / "cases.gds", folder / "cases.lyrdb")
    return declared, count_by_case(names, markers)


def test_report_declares_every_category(all_cases):
    declared, _ = all_cases
    assert sorted(declared) == sorted(CATEGORIES)


def _params():
    for name, entry in CASES.items():
        marks = [pytest.mark.xfail(reason=entry["miss"], strict=True, raises=AssertionError)] if entry["miss"] else []
        yield pytest.param(name, marks=marks, id=name)


@pytest.mark.parametrize("name", list(_params()))
def test_case(all_cases, name):
    _, counts = all_cases
    expect = {category: n for category, n in CASES[name]["expect"].items() if n}
    assert dict(counts[name]) == expect


def test_a_case_alone_gives_the_same(all_cases, tmp_path):
    """The shared top cell changes nothing: one breaking case drawn and run by itself."""
    name = "lu_b_break_tie_right"
    write_gds(tmp_path / "one.gds", [name])
    declared, markers = run_script(tmp_path / "one.gds", tmp_path / "one.lyrdb")
    assert dict(count_by_case([name], markers)[name]) == dict(all_cases[1][name]) == {"LU.b": 1}


def test_unreadable_run_fails(tmp_path):
    """A missing layout is an error of the run, never a pass with no markers."""
    with pytest.raises(RunError):
        run_script(tmp_path / "missing.gds", tmp_path / "missing.lyrdb")
