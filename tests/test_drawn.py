"""Tests of make size's reading of the drawn buffer (sizing/drawn.py) and of the loop figures it
adds (sizing/loop.py: decay rate, 10 nF bandwidth identity). No ngspice: a small typed netlist in
tests/cases/drawn_small.sp and typed operating-point prints with known answers."""
import math
from pathlib import Path

import pytest

from sizing import drawn, loop

CASES = Path(__file__).parent / "cases"
TWO_PI_MHZ = 2 * math.pi * 1e6


def test_spice_numbers_and_garbled_ones():
    assert drawn.value("2u") == pytest.approx(2e-6)
    assert drawn.value("0.68p") == pytest.approx(0.68e-12)
    assert drawn.value("25k") == pytest.approx(25e3)
    assert drawn.value("1meg") == pytest.approx(1e6)
    assert drawn.value("4f") == pytest.approx(4e-15)
    with pytest.raises(drawn.DrawnError, match="not a SPICE number"):
        drawn.value("two")


def test_netlist_reading_roles_and_continuations():
    net = drawn.read_netlist(CASES / "drawn_small.sp")
    el = net["elements"]
    assert net["ports"][-1] == "TRK"
    assert el["XCbat"]["params"]["l"] == "36.5u"          # the '+' line was joined
    assert el["XM9_1"]["nodes"] == ["OUT", "v1", "VSS", "VSS"]
    assert el["Cw_v1"]["model"] == "C"
    assert drawn.role("XM8_1") == "M8" and drawn.role("XMb3_2") == "Mb3"
    assert drawn.role("XCbat") == "Cbat"
    with pytest.raises(drawn.DrawnError, match="not found"):
        drawn.read_netlist(CASES / "no_such_netlist.sp")
    with pytest.raises(drawn.DrawnError, match="no .subckt"):
        drawn.read_netlist(CASES / "drawn_small.sp", subckt="nokit_buffer")


def _prints(cbat_f=2e-12, cp1_f=1e-12):
    p = {}
    m9 = "@n.xbuf.xm9_1.nsg13_lv_nmos"
    m8 = "@n.xbuf.xm8_1.nsg13_lv_nmos"
    m10 = "@n.xbuf.xm10_1.nsg13_lv_pmos"
    for dev, cgg, cjd in ((m9, 100e-15, 5e-15), (m8, 50e-15, 7e-15), (m10, 2e-12, 3e-15)):
        p.update({f"{dev}[cgg]": cgg, f"{dev}[cgsol]": 1e-15, f"{dev}[cgdol]": 1e-15,
                  f"{dev}[cdd]": 0.5e-15, f"{dev}[cjd]": cjd, f"{dev}[cjs]": 2e-15})
    p["imag(i(vxcp1_t))"] = -cp1_f * TWO_PI_MHZ
    p["imag(i(vxcbat_t))"] = -cbat_f * TWO_PI_MHZ
    p["imag(i(vxcb_t))"] = -0.9e-12 * TWO_PI_MHZ
    return p


def test_node_capacitance_known_answer():
    net = drawn.read_netlist(CASES / "drawn_small.sp")
    pt = drawn.Point(net, _prints(), "tt")
    # v1: M9 gate 102 fF, M8 drain 7 + 1 + 0.5 = 8.5 fF, Cp1 1 pF, wire 4 fF, and Cbat 2 pF in
    # series with ng10's own 2.002 pF (M10's gate with its overlaps): 1.0005 pF
    cng10 = 2e-12 + 2e-15
    expect = 102e-15 + 8.5e-15 + 1e-12 + 4e-15 + 2e-12 * cng10 / (2e-12 + cng10)
    assert pt.node_cap("v1", skip=("XCb",)) == pytest.approx(expect, rel=1e-9)
    # Cb is skipped where asked, counted (to OUT, in series with OUT's own) otherwise
    assert pt.node_cap("v1") == pytest.approx(expect, rel=1e-9)  # Cb is not on v1
    assert pt.passive("Cbat") == pytest.approx(2e-12)
    # a bigger Cbat shares more of M10's gate onto v1: the sum must grow, not shrink
    big = drawn.Point(net, _prints(cbat_f=4e-12), "tt").node_cap("v1", skip=("XCb",))
    assert big > expect


def test_missing_operating_point_fails():
    net = drawn.read_netlist(CASES / "drawn_small.sp")
    p = _prints()
    del p["@n.xbuf.xm9_1.nsg13_lv_nmos[cgg]"]
    with pytest.raises(drawn.DrawnError, match="gave no"):
        drawn.Point(net, p, "tt").node_cap("v1")
    with pytest.raises(drawn.DrawnError, match="no device of role M1"):
        drawn.Point(net, _prints(), "tt").group("M1")


def test_load_labels():
    assert [drawn.load_label(c) for c in (20e-12, 2.2e-9, 15e-9, 470e-12)] == \
        ["20p", "2.2n", "15n", "470p"]
    assert len(drawn.SWEEP_LOADS) >= 12
    assert min(drawn.SWEEP_LOADS) == 20e-12 and max(drawn.SWEEP_LOADS) == 15e-9


# Hand-solved two-pole case on the (8) branch (LG < 1):
#   go1 = goL = 1 uS, Gm1 = GmL = 100 uS -> Adc = 1e4; Cb = 1 pF, Gmb = 100 uS, Rb = 50 k (G = 5);
#   CL = 1 nF -> LG = 4 * 100u * 1p / (1u * 1n) = 0.4; w_pd = 1u / (1.4 * 1n) = 714.3 rad/s,
#   Cp1 = 1 pF -> w_p1 = 1.4u / 1p = 1.4e6 rad/s. Closed loop: s^2 + (w_pd + w_p1) s + (1 + Adc)
#   w_pd w_p1 = 0, discriminant < 0, so sigma = (w_pd + w_p1) / 2 = 7.00357e5 rad/s.
P2 = {"gm1": 100e-6, "gml": 100e-6, "go1": 1e-6, "gol": 1e-6, "cb": 1e-12, "gmb": 100e-6,
      "rb": 50e3, "cp1": 1e-12, "cpb": 0.2e-12}


def test_decay_rate_hand_solved_and_sign():
    sigma = loop.decay_rate(P2, 1e-9)
    assert sigma == pytest.approx((714.2857 + 1.4e6) / 2, rel=1e-4)
    # positive feedback (N - D) would put a pole in the right half plane: a negative "decay"
    num, den = loop.open_loop_polys(P2, 1e-9)
    import numpy as np
    assert max(r.real for r in np.roots((den - num).coeffs)) > 0


def test_bandwidth_identity_both_sides():
    b = loop.bw_identity(10.0, 100e-6, 1e-12, 5.0, 1e-12, 10e-9)
    assert b["bw_hz"] == pytest.approx(1e5 / (2 * math.pi), rel=1e-9)
    assert b["ratio"] == pytest.approx(2.5)
    assert b["product_hz"] == pytest.approx(b["bw_hz"], rel=1e-9)
    with pytest.raises(ValueError, match="GmbRb > 1"):
        loop.bw_identity(10.0, 100e-6, 1e-12, 1.0, 1e-12, 10e-9)
