"""Tests of the sizing tool (sizing/). No ngspice needed: small typed tables under tests/cases/.

Hand-solved case: the figures of Z. Yan et al., "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for
pF-to-nF Load Using CM Frequency Compensation", IEEE TCAS-II, 2015, Section III-C (Gm1 = 33.4 uS,
Gmb = 103.8 uS, GmL = 428.9 uS, Cb = 0.556 pF, Rb = 38.5 kOhm, PM_LFL 80 deg, PM_overall 65 deg,
w_mu about 1.5 GBW, GBW about 3 MHz at 100 pF) and Table I (PM and UGF against load).
Solved by hand:
  GmbRb = 103.8u * 38.5k = 3.996; GBW = Gm1 / ((GmbRb - 1) Cb) = 2.005e7 rad/s = 3.19 MHz
  (13), PM_LFL 80 deg: k = (tan 80 + sqrt(tan^2 80 + 4)) / 2 = 5.842
  w_p2 = Gmb / Cb = 1.867e8 rad/s; w_mu(100 pF) = w_p2 / k = 3.196e7 rad/s = 1.59 GBW
  Cp1 from w_mu(100 pF) = GmL (GmbRb - 1) Cb / (100 pF Cp1): 0.2236 pF
  go1 from (10) with the lowest PM at 1 nF (Table I): 0.7145 uS (A1 = 46.7)
  (11): atan(4 go1 (GmbRb - 1) Cb / (Gm1 Cp1)) = atan(0.637) = 32.5 deg (Table I: 37.0 at 1 nF)
  (14) at that point: 90 - 32.1 + 15.0 - 6.2 = 66.7 deg (target 65)
"""
import math
from pathlib import Path

import numpy as np
import pytest

from sizing import gmid, loop, size

CASES = Path(__file__).parent / "cases"

GM1, GMB, GML, CB, RB = 33.4e-6, 103.8e-6, 428.9e-6, 0.556e-12, 38.5e3
G = GMB * RB
TABLE1_CL = [20e-12, 150e-12, 500e-12, 1e-9, 10e-9, 15e-9]
TABLE1_PM = [74.0, 53.4, 39.5, 37.0, 53.1, 59.8]
TABLE1_UGF_MHZ = [3.06, 2.26, 1.41, 1.05, 0.30, 0.22]
CP1 = 0.2236e-12
GO1 = 0.7145e-6


def test_gbw_of_the_reference_point():
    assert loop.gbw(GM1, G, CB) / (2 * math.pi) == pytest.approx(3.19e6, rel=0.01)


def test_swapped_sign_of_gmbrb_minus_one_is_caught():
    # the known answer uses GmbRb - 1; GmbRb + 1 gives 1.91 MHz and 1 - GmbRb a negative GBW
    right = loop.gbw(GM1, G, CB) / (2 * math.pi)
    assert right == pytest.approx(3.19e6, rel=0.01)
    assert GM1 / ((G + 1) * CB) / (2 * math.pi) == pytest.approx(1.91e6, rel=0.01)
    assert right != pytest.approx(GM1 / ((G + 1) * CB) / (2 * math.pi), rel=0.1)
    # (10) and (11) with the hand-solved go1 and Cp1
    assert loop.cl_pm_min(GML, G, CB, GO1) == pytest.approx(1e-9, rel=0.01)
    assert loop.pm_overall_min(GO1, G, CB, GM1, CP1) == pytest.approx(32.5, abs=0.3)
    # GmbRb + 1 would give atan(4 * 0.7145u * 4.996 * 0.556p / (33.4u * 0.2236p)) = 59.9 deg
    assert loop.pm_overall_min(GO1, G, CB, GM1, CP1) < 40
    with pytest.raises(ValueError, match="GmbRb > 1"):
        loop.gbw(GM1, 0.9, CB)


def test_pole_placement_13_and_gmbrb_from_13_14():
    k = loop.pole_ratio_13(80.0)
    assert k == pytest.approx(5.842, abs=0.002)
    wmu = loop.w_p2(GMB, CB) / k
    assert wmu / loop.gbw(GM1, G, CB) == pytest.approx(1.59, abs=0.02)  # "about 1.5 GBW"
    g = loop.solve_gmbrb(80.0, 65.0, 1 / 1.5)
    assert g == pytest.approx(3.79, abs=0.02)  # the reference: "GmbRb is ~4"
    assert 3.5 < g < 4.5
    gbw = loop.gbw(GM1, G, CB)
    pm = loop.pm_overall_14(G, gbw / wmu, gbw / loop.w_p2(GMB, CB))
    assert pm == pytest.approx(66.7, abs=0.3)  # target 65 deg
    # a larger PM_overall asks for a larger GmbRb (the zero term), never a smaller one
    assert loop.solve_gmbrb(80.0, 70.0, 1 / 1.5) > g


def test_lfl_margin_2_and_lightest_load_3_agree():
    cpb = CB / G  # w_p2 = w_p3
    clm = loop.cl_min(45.0, G, GML, RB, CB, cpb, CP1)
    assert clm == pytest.approx(27.7e-12, rel=0.02)
    wmu = loop.w_mu(GML, G, CB, clm, CP1)
    assert loop.pm_lfl(wmu, loop.w_p2(GMB, CB), loop.w_p3(RB, cpb)) == pytest.approx(45.0, abs=0.1)
    # heavier load, more LFL margin; lighter, less
    assert loop.pm_lfl(wmu / 2, GMB / CB, 1 / (RB * cpb)) > 45
    assert loop.pm_lfl(wmu * 2, GMB / CB, 1 / (RB * cpb)) < 45
    assert loop.loop_gain_mid(G, GML, CB, GO1, 1e-9) == pytest.approx(1.0, rel=0.01)


def test_pm_curve_against_table_1():
    p = {"gm1": GM1, "gmb": GMB, "gml": GML, "rb": RB, "cb": CB, "cpb": CB / G, "cp1": CP1,
         "go1": GO1, "gol": GM1 * GML / (GO1 * 10 ** (82 / 20))}  # DC gain 82 dB (Table I)
    res = [loop.pm_at_load(p, cl) for cl in TABLE1_CL]
    for r, ugf in zip(res, TABLE1_UGF_MHZ):
        assert r["ugf_hz"] / 1e6 == pytest.approx(ugf, rel=0.25)
    pms = [r["pm_deg"] for r in res]
    # the lowest predicted margin falls at Table I's lowest (1 nF), and PM recovers at 10-15 nF
    assert TABLE1_CL[pms.index(min(pms))] == TABLE1_CL[TABLE1_PM.index(min(TABLE1_PM))]
    assert pms[5] > pms[4] > pms[3]
    assert abs(pms[2] - TABLE1_PM[2]) < 6


def test_table_lookup_known_points():
    t = gmid.load(CASES / "sizing_gmid_small.csv")
    op = gmid.at_gm_id(t, "nmos", 0.5, 12.5)
    assert op["vgs"] == pytest.approx(0.55)
    assert op["id_per_w"] == pytest.approx(2e-5)
    # the strong-inversion side of the gm/ID peak, not the weak side (0.25 V)
    assert gmid.at_gm_id(t, "nmos", 0.5, 22.5)["vgs"] == pytest.approx(0.35)
    d = gmid.at_density(t, "nmos", 1.0, 4e-6)
    assert d["gm_id"] == pytest.approx(15.0)
    assert d["gm_gds"] == pytest.approx(40.0)
    assert gmid.lengths(t, "nmos") == [0.5, 1.0]
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.at_gm_id(t, "nmos", 0.5, 40.0)
    with pytest.raises(gmid.TableError, match="no pmos curve"):
        gmid.curve(t, "pmos", 0.5)


def test_missing_and_garbled_tables_fail_clearly(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.load(tmp_path / "gmid_tt.csv")
    with pytest.raises(gmid.TableError, match="not a number"):
        gmid.load(CASES / "sizing_gmid_garbled.csv")
    bad = tmp_path / "cols.csv"
    bad.write_text("type,l_um,vgs\nnmos,1,0.5\n")
    with pytest.raises(gmid.TableError, match="missing columns"):
        gmid.load(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\n")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.load(empty)
    with pytest.raises(gmid.TableError, match="not found"):
        size.load_tables(tmp_path)
    assert size.main(["--tables", str(tmp_path)]) == 2


def _vth_tables(order):
    # typed: L = 1 um sums to 0.95 V at worst, L = 2 um to 0.85 V; flat in VSB for a known answer
    pts = {("nmos", 1.0): 0.45, ("pmos", 1.0): 0.50, ("nmos", 2.0): 0.40, ("pmos", 2.0): 0.45}
    keys = list(pts) if order else list(reversed(list(pts)))
    return {"vthb_ss_cold": {k: [(0.0, pts[k]), (1.2, pts[k])] for k in keys}}


@pytest.mark.parametrize("order", [True, False])
def test_switch_length_picks_the_worst_and_the_shortest_that_fits(order):
    sw = size.switches(_vth_tables(order))
    sums = {r["l_um"]: r["worst_sum_v"] for r in sw["rows"]}
    assert sums[1.0] == pytest.approx(0.95)
    assert sums[2.0] == pytest.approx(0.85)
    assert sw["chosen_l_um"] == 2.0


@pytest.mark.parametrize("order", [True, False])
def test_switch_worst_over_the_signal_range(order):
    # Vthn rises with VSB (0.40 -> 0.56 V over 0..0.8 V); the PMOS sees VSB = VDD - v
    pts = [(0.0, 0.40), (0.8, 0.56)]
    ptp = [(0.28, 0.42), (1.08, 0.50)]
    t = {("nmos", 1.0): pts if order else pts[::-1], ("pmos", 1.0): ptp if order else ptp[::-1]}
    t = {k: sorted(v) for k, v in t.items()}
    sw = size.switches({"vthb_ss_cold": t})
    # at v = 0.8: 0.56 + 0.42 = 0.98 V; at v = 0: 0.40 + 0.50 = 0.90 V
    assert sw["rows"][0]["worst_sum_v"] == pytest.approx(0.98, abs=1e-6)
    assert sw["chosen_l_um"] is None


# ---- the nodal model of the drawn circuit (sizing/loop.py, loop_gain_nodal) ----
# Hand-solved case: with Cb and Cpb/Cg/Cng/Cout at zero, Cbat very large (ng10 follows v1), g_r = 0,
# gm7 = gm8 and go_b = 0, the multiplier drops out: vb = -Gm1/(2 gm7), v1 = Gm1/(go1 + s Cp1) and
# T = Gm1 GmL / ((go1 + s Cp1)(goL + s CL)) with GmL = gm9 + gm10. Chosen: Gm1 = 100 uS, go1 = 1 uS,
# Cp1 = 1 pF (pole 1e6 rad/s), gm9 = gm10 = 50 uS, goL = 10 uS, CL = 100 pF (pole 1e5 rad/s).
# T(0) = 100 * 10 = 1000. Unity at w_u: (1 + 100 x^2)(1 + x^2) = 1e6 with x = w_u / 1e6, a quadratic
# in x^2: x^2 = (-101 + sqrt(101^2 + 400 (1e6 - 1))) / 200 = 99.49, w_u = 9.975e6 rad/s;
# PM = 180 - atan(99.75) - atan(9.975) = 180 - 89.43 - 84.28 = 6.30 deg.
TWO_POLE = {"gm1": 100e-6, "gm7": 100e-6, "gmb": 100e-6, "gm9": 50e-6, "gm10": 50e-6, "go_b": 0.0,
            "go1": 1e-6, "gol": 10e-6, "g_r": 0.0, "rb": 10e3, "cb": 0.0, "cpb": 0.0, "cg": 0.0,
            "cp1n": 1e-12, "cbat": 1e-6, "cng": 0.0, "cout": 0.0,
            "gm5c": 1.0, "g_nf1": 0.0, "c_nf1": 0.0, "gm6c": 1.0, "g_nf2": 0.0, "c_nf2": 0.0}


def test_nodal_two_pole_case_solved_by_hand():
    r = loop.pm_at_load_nodal(TWO_POLE, 100e-12)
    assert r["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert 2 * math.pi * r["ugf_hz"] == pytest.approx(9.975e6, rel=0.01)
    assert r["pm_deg"] == pytest.approx(6.30, abs=0.1)


def test_nodal_swapped_sign_of_m10_is_caught():
    # M10 written as sinking (gm10 with the wrong sign) leaves GmL = gm9 - gm10 = 0: no loop gain
    q = dict(TWO_POLE, gm10=-50e-6)
    w = 2 * math.pi * np.logspace(2, 6, 50)
    assert abs(loop.loop_gain_nodal(q, 100e-12, w)[0]) < 1e-6


def test_nodal_multiplier_splits_the_poles():
    # with Cb = 1 pF and GmbRb = 5 an effective (GmbRb - 1) Cb = 4 pF links v1 to OUT: the two poles
    # of the case above split and the margin at 100 pF rises from 6 deg to about 40 deg
    q = dict(TWO_POLE, cb=1e-12, rb=50e3, cpb=50e-15, cg=50e-15)
    assert loop.pm_at_load_nodal(q, 100e-12)["pm_deg"] > 30.0
    # the same capacitor with Rb shorted (GmbRb - 1 = 0 in the reference document's terms, Cb then
    # loads g only) gives no splitting
    q0 = dict(q, rb=1.0)
    assert loop.pm_at_load_nodal(q0, 100e-12)["pm_deg"] < 15.0


def test_nodal_model_missing_figure_fails():
    q = dict(TWO_POLE)
    del q["cbat"]
    with pytest.raises(ValueError, match="cbat"):
        loop.pm_at_load_nodal(q, 100e-12)
