"""The project's own rules script (rules/own_rules.drc: LU.b and the wide-metal spacing) on the drawn
reference-buffer core, build/layout/sar_refbuf.gds (make layout, which `make test` runs first). The
sign-off's configuration of kind analog takes no own deck, so this test runs the script on the core:
any marker fails, and so does a missing layout or report."""
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sar_refbuf.gds"
SCRIPT = ROOT / "rules" / "own_rules.drc"


def test_drawn_core_has_no_own_rule_marker(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing: run make layout"
    report = tmp_path / "own.lyrdb"
    proc = subprocess.run(["klayout", "-b", "-r", str(SCRIPT), "-rd", f"input={GDS}",
                           "-rd", "top_cell=sar_refbuf", "-rd", f"report={report}"],
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert report.is_file(), "the script wrote no report"
    root = ET.parse(report).getroot()
    cats = [c.find("name").text for c in root.find("categories").iter("category")
            if c.find("name") is not None]
    assert "LU.b" in cats and "M2.e" in cats, f"report lacks the rule categories: {cats}"
    items = [(it.find("category").text.strip("'"), it.find("values")[0].text[:80])
             for it in root.iter("item")]
    assert items == [], f"{len(items)} markers: {items[:5]}"
