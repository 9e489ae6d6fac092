"""Tests of make size's search for the Gmb the loop needs (sizing/gmb.py). No ngspice: typed gm/ID
tables in tests/cases/ and a hand-solved loop.

Current for a Gmb (tests/cases/sizing_gmid_small.csv, NMOS L = 1 um, W = 1 um): at 1 uA the density
is 1e-6 A/um, gm/ID 20 /V, gm 20 uS. Three times that, 60 uS, is reached at 4 uA, where gm/ID is 15
(a table point): 3x Gmb costs 4x the current as the pair leaves weak inversion.

Hand-solved search (tests/cases/sizing_gmid_flat.csv: gm/ID, gm/gds and Cgg/W flat, so gm, gds and
the gate capacitances follow the current exactly). In the nodal model with Cb = Cg = 0, g = vb, go_b
= 0, Cbat so large that ng10 follows v1, g_r = Cng = Cout = 0, folding nodes ideal, and gm7 = gm8 = G:
    vb = -Gm1 / (2 (G + s Cpb)),   v1 = Gm1 (1 + s/(2p)) / ((1 + s/p)(go1 + s Cp1)),  p = G / Cpb
    T = GmL / (goL + s CL) x v1
the mirror's pole-zero doublet (pole p, zero 2p) on a two-pole loop, independent of Rb. With
Gm1 = 100 uS, go1 = 1 uS, Cp1 = 1 pF (pole 1e6 rad/s), GmL = goL = 1 S, CL = 20 pF (pole 5e10 rad/s),
Cpb = 0.5 pF and G0 = 100 uS (p0 = 2e8 rad/s): T(0) = 100. For PM = 80 deg the doublet may cost at
most about 10 deg at the unity crossing: p = 2.365e8 rad/s, w_u = 9.468e7 rad/s,
    PM = 180 - atan(94.68) - atan(0.4003) + atan(0.2002) - atan(0.00189)
       = 180 - 89.395 - 21.82 + 11.32 - 0.11 = 80.0 deg,
so k = p / p0 = 1.1827, the same with Rb as drawn and with GmbRb kept (Rb drops out), and 5 uA x
1.1827 = 5.91 uA in M8 (flat gm/ID), 0.91 uA more a side, 1.83 uA more from VDD.
"""
import math
from pathlib import Path

import pytest

from sizing import gmb, gmid

CASES = Path(__file__).parent / "cases"

Q = {"gm1": 100e-6, "gm7": 100e-6, "gmb": 100e-6, "gm9": 0.5, "gm10": 0.5, "go_b": 0.0,
     "go1": 1e-6, "gol": 1.0, "g_r": 0.0, "rb": 10e3, "cb": 0.0, "cpb": 0.5e-12, "cg": 0.0,
     "cp1n": 1e-12, "cbat": 1e-3, "cng": 0.0, "cout": 0.0,
     "gm5c": 1.0, "g_nf1": 0.0, "c_nf1": 0.0, "gm6c": 1.0, "g_nf2": 1e-6, "c_nf2": 0.0}
# M8 at 5 uA (gm/ID 20: 100 uS) on 1 um; go1 rebuilt by scaled() as gds8 + gds6 (gds4 + gds2) / gm6c
# with gds8 = gds4 = 0 and gds6 = gm6c (both follow the current): go1 = gds2 = 1 uS at every k
MIRROR = {"w8_um": 1.0, "l8_um": 2.0, "i8": 5e-6, "w5_um": 1.0, "l5_um": 0.5, "w6_um": 1.0,
          "l6_um": 0.5, "i5": 5e-6, "i6": 5e-6, "i3": 10e-6, "i4": 10e-6, "n3": 2, "gm5c": 1.0,
          "gm6c": 1.0, "gds1": 0.0, "gds2": 1e-6, "gds3": 0.0, "gds4": 0.0, "gds5": 0.0, "gds6": 1.0,
          "gds7": 0.0, "gds8": 0.0, "cgate7": 0.1e-12, "cgate8": 0.1e-12, "i_unit": 2.5e-6,
          "mb4_units": 1}
CRIT = {"loads": [20e-12], "pm_min": 80.0, "gm_min": 12.0}


def _pm_by_hand(p):
    """PM of the doublet case at mirror pole p (rad/s), from the closed form in the docstring."""
    def mag(x):
        return (100 / math.hypot(1, x / 1e6) * math.hypot(1, x / (2 * p)) / math.hypot(1, x / p)
                / math.hypot(1, x / 5e10))
    lo, hi = 1e6, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    x = lo
    return 180 - math.degrees(math.atan(x / 1e6) + math.atan(x / p) - math.atan(x / (2 * p))
                              + math.atan(x / 5e10))


def test_current_for_a_gmb_from_the_table():
    t = gmid.load(CASES / "sizing_gmid_small.csv")
    assert gmb._current_for_scale(t, 1.0, 1.0, 1e-6, 3.0) == pytest.approx(4e-6, rel=1e-6)
    assert gmb._current_for_scale(t, 1.0, 1.0, 1e-6, 1.0) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(gmid.TableError, match="no nmos curve"):
        gmb._current_for_scale(t, 2.0, 1.0, 1e-6, 2.0)


def test_scaling_at_one_is_the_drawn_point():
    t = gmid.load(CASES / "sizing_gmid_flat.csv")
    for keep in (False, True):
        s, i8 = gmb.scaled(Q, MIRROR, t, 1.0, keep)
        assert i8 == pytest.approx(5e-6, rel=1e-6)
        for k in ("gmb", "gm7", "go1", "go_b", "cpb", "cg", "rb", "g_nf2"):
            assert s[k] == pytest.approx(Q[k], rel=1e-6, abs=1e-18), k


def test_hand_solved_case_closed_form():
    # the closed form at the hand-solved point, and the nodal model beside it
    from sizing import loop
    assert _pm_by_hand(2.365e8) == pytest.approx(80.0, abs=0.05)
    q = dict(Q, gmb=100e-6 * 1.1827, gm7=100e-6 * 1.1827)
    assert loop.pm_at_load_nodal(q, 20e-12)["pm_deg"] == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("keep", [False, True])
def test_smallest_gmb_on_the_hand_solved_case(keep):
    t = gmid.load(CASES / "sizing_gmid_flat.csv")
    r = gmb.search(Q, MIRROR, t, keep, **CRIT)
    assert r["found"]
    assert r["at"]["k"] == pytest.approx(1.1827, abs=0.002)
    assert r["gmb"] == pytest.approx(118.27e-6, rel=0.002)
    assert r["at"]["pm_min"] >= 80.0
    assert r["windows"][0][0] == pytest.approx(1.2)     # first grid point that holds
    assert r["lost_again_at"] is None                   # more Gmb only pushes the doublet out
    acc = gmb.account(MIRROR, r["at"]["i8"], 50e-6)
    assert acc["di_side"] == pytest.approx(0.914e-6, rel=0.01)
    assert acc["di_vdd"] == pytest.approx(1.827e-6, rel=0.01)
    assert acc["units_total"] == pytest.approx(1.827 / 2.5, rel=0.01)
    assert acc["i_buf_new"] == pytest.approx(51.827e-6, rel=0.001)


def test_no_gmb_reaches_it_says_so():
    t = gmid.load(CASES / "sizing_gmid_flat.csv")
    r = gmb.search(Q, MIRROR, t, False, **dict(CRIT, pm_min=89.0))
    assert not r["found"] and r["windows"] == []
    # the best point is the largest Gmb of the grid: the doublet furthest out
    assert r["at"]["k"] == pytest.approx(gmb.K_GRID[-1])
    assert r["best_pm"]["pm_min"] < 89.0
