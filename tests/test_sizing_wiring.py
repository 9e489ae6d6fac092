"""Tests of make size's reading of the drawn core's wiring (sizing/wiring.py) and of its use in the
node capacitances (sizing/drawn.py). No ngspice, no extraction: a small typed extracted netlist in
tests/cases/extracted_small.spice with known answers.

Hand-summed answers (fF), from the C lines of that file:
  v1 alone:  Cw0 100 (to VSS, written with v1 second) + Cw11 10 (VSS, a second line of the same pair)
             + Cw1 2 (VDD) + Cw2 4 (ng10) + Cw3 1.5 (vb, v1 second) + Cw4 3 (cfb) = 120.5
             VSS 110, VDD 2, nets 8.5
  v1 with cfb tied on (TRK low): Cw4 is inside the group and drops out; cfb's Cw5 50 to VSS joins:
             120.5 - 3 + 50 = 167.5 (VSS 160, VDD 2, nets 5.5; v1's own 117.5, cfb's 50)
  vb 24 + 1.5 = 25.5;  g 20 + 6 (OUT) = 26;  ng10 19 + 5 + 4 = 28
A reader that counts each coupling capacitor on both of its nets twice, halves it, or reads only the
first net of a line gives another figure for v1 (241, 116.75 or 10.5 + ...).
"""
import math
from pathlib import Path

import pytest

from sizing import drawn, wiring

CASES = Path(__file__).parent / "cases"
NET = CASES / "extracted_small.spice"
fF = 1e-15


def test_wiring_known_answer_without_ties():
    w = wiring.read(NET, ("v1", "vb", "g", "ng10"), ties={})
    v1 = w["v1"]
    assert v1["total"] == pytest.approx(120.5 * fF, rel=1e-9)
    assert v1["vss"] == pytest.approx(110 * fF, rel=1e-9)
    assert v1["vdd"] == pytest.approx(2 * fF, rel=1e-9)
    assert v1["nets"] == pytest.approx(8.5 * fF, rel=1e-9)
    assert v1["to"]["ng10"] == pytest.approx(4 * fF, rel=1e-9)
    assert v1["total"] == pytest.approx(v1["vss"] + v1["vdd"] + v1["nets"], rel=1e-12)
    assert w["vb"]["total"] == pytest.approx(25.5 * fF, rel=1e-9)
    assert w["g"]["total"] == pytest.approx(26 * fF, rel=1e-9)
    assert w["g"]["to"]["OUT"] == pytest.approx(6 * fF, rel=1e-9)
    assert w["ng10"]["total"] == pytest.approx(28 * fF, rel=1e-9)
    # the v1-ng10 coupling counts once, at its full value, on each of its two nets
    assert w["ng10"]["to"]["v1"] == pytest.approx(4 * fF, rel=1e-9)


def test_wiring_with_the_flying_capacitor_tied_on():
    w = wiring.read(NET, ("v1", "ng10"))           # the default ties: cfb on v1, cft on ng10
    v1 = w["v1"]
    assert v1["group"] == ["v1", "cfb"]
    assert v1["total"] == pytest.approx(167.5 * fF, rel=1e-9)
    assert v1["vss"] == pytest.approx(160 * fF, rel=1e-9)
    assert v1["own"] == pytest.approx(117.5 * fF, rel=1e-9)
    assert v1["tied"]["cfb"] == pytest.approx(50 * fF, rel=1e-9)
    assert "cfb" not in v1["to"]
    # cft has no wiring in this file: it is in the group, adds nothing
    assert w["ng10"]["total"] == pytest.approx(28 * fF, rel=1e-9)


def test_missing_node_and_a_node_without_wiring_fail():
    with pytest.raises(wiring.WiringError, match="nf1 is not in the extracted netlist"):
        wiring.read(NET, ("v1", "nf1"))
    # trkb is a net of the netlist (X4's gate) but carries no C line: no capacitance extracted
    with pytest.raises(wiring.WiringError, match="trkb carries no wiring"):
        wiring.read(NET, ("trkb",))
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.read(CASES / "no_such.spice")
    with pytest.raises(wiring.WiringError, match="no .subckt"):
        wiring.read(NET, subckt="other_cell")


def test_extraction_without_a_layout_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no drawn core"):
        wiring.extract(tmp_path / "none.gds", out_dir=tmp_path / "ext")
    assert not (tmp_path / "ext").exists()


def _prints():
    """The typed .op prints of tests/test_drawn.py for drawn_small.sp (M9's gate 102 fF on v1, M8's
    drain 8.5 fF, M10's gates 2.002 pF on ng10; Cp1 1 pF, Cbat 2 pF, Cb 0.9 pF)."""
    p = {}
    for dev, cgg, cjd in (("@n.xbuf.xm9_1.nsg13_lv_nmos", 100e-15, 5e-15),
                          ("@n.xbuf.xm8_1.nsg13_lv_nmos", 50e-15, 7e-15),
                          ("@n.xbuf.xm10_1.nsg13_lv_pmos", 2e-12, 3e-15)):
        p.update({f"{dev}[cgg]": cgg, f"{dev}[cgsol]": 1e-15, f"{dev}[cgdol]": 1e-15,
                  f"{dev}[cdd]": 0.5e-15, f"{dev}[cjd]": cjd, f"{dev}[cjs]": 2e-15})
    for n, c in (("xcp1", 1e-12), ("xcbat", 2e-12), ("xcb", 0.9e-12)):
        p[f"imag(i(v{n}_t))"] = -c * 2 * math.pi * 1e6
    return p


def test_wiring_enters_the_node_capacitance():
    # drawn_small.sp with the typed .op prints of test_drawn: v1's own figure, then 50 fF of wiring on
    # v1 and 30 fF on ng10 (behind Cbat 2 pF in series with ng10's 2.002 pF)
    net = drawn.read_netlist(CASES / "drawn_small.sp")
    bare = drawn.Point(net, _prints(), "tt").node_cap("v1", skip=("XCb",))
    wired = drawn.Point(net, _prints(), "tt", {"v1": {"total": 50 * fF}, "ng10": {"total": 30 * fF}})
    cng = 2e-12 + 2e-15
    series = 2e-12 * cng / (2e-12 + cng)
    series_w = 2e-12 * (cng + 30 * fF) / (2e-12 + cng + 30 * fF)
    assert wired.node_cap("v1", skip=("XCb",)) == pytest.approx(bare + 50 * fF - series + series_w,
                                                                  rel=1e-9)
    assert wired.node_cap("ng10", skip=("XCbat",)) == pytest.approx(cng + 30 * fF, rel=1e-9)


def test_hold_path_devices_and_port_are_accepted():
    net = drawn.read_netlist(CASES / "drawn_hold.sp")
    assert net["ports"][-1] == "HOLD_N"
    roles = {drawn.role(n) for n in net["elements"]}
    assert {"Mh", "Mswhb", "MR", "Msw"} <= roles
    # the follower bench ties HOLD_N low (the clockless state, as buf_loop); an unknown port fails
    assert drawn._instance(net["ports"]).endswith("trk hold_n sar_refbuf")
    with pytest.raises(drawn.DrawnError, match="does not know"):
        drawn._instance(net["ports"] + ["FOO"])
    # Mh's conductance joins MR's on ng10; Msw's group is Msw alone, not Mswhb
    p = {}
    for n, e in net["elements"].items():
        for k in ("gm", "gds"):
            p[f"@n.xbuf.{n.lower()}.n{e['model']}[{k}]"] = 1e-9
    pt = drawn.Point(net, p, "tt")
    assert pt.group("Msw") == ["XMsw"]
    assert pt.optional_sum("Mh", "gds") == pytest.approx(1e-9)
    assert pt.optional_sum("Mnone", "gds") == 0.0
    assert math.isfinite(pt.sum("MR", "gm"))
