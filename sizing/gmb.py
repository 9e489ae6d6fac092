"""The Gmb that the buffer's loop needs for Revision 3's design centre, and where its current comes from.

Design centre (architecture.md Revision 3, "Margin over the operating range"): at each locked corner
PM >= 45 deg at every load from 20 pF to 10 nF and GM >= 12 dB at 20 pF. Judged with make size's nodal
model of the drawn circuit (sizing/loop.py loop_gain_nodal, with the drawn core's wiring), its margins
read as buf_loop reads its own (loop.margins).

Gmb = gm(M8), the mirror M7/M8 of the capacitor multiplier. It is scaled by its current at the drawn
geometry (4 x 5/2 um each, as circuits/sar_refbuf.sp has them): at branch current I the gm is
(gm/ID)(I/W) x I, with gm/ID read from the corner's gm/ID table (make tables) at the current density
I/W and length L. So Gmb = k Gmb0 asks for the current I with
    (gm/ID)(I/W) I = k (gm/ID)(I0/W) I0,
which grows faster than k as the pair leaves weak inversion (RV3-3: about 2x the current for 1.5x
near gm/ID 16). With that current, from the same table: gm7 scales with gm8 (M7 matches M8); gds7 and
gds8 scale as (gm/ID) I / (gm/gds); the gate capacitances of M8 on vb (Cpb) and of M7 on g (Cg) scale
as Cgg/W. The cascodes M5/M6 carry the same dI more (their gm from the PMOS table at their geometry),
and so do M3/M4; the gds of M3-M6 are taken in proportion to their current (an estimate), which sets
go_b, go1 and the folding nodes' conductance. Gm1, GmL, Cb, Cbat, Cp1 and every other figure stay
as drawn. Two cases: Rb as drawn (GmbRb rises with Gmb) and GmbRb kept (Rb = Rb0/k).

Where the current comes from: M7's and M8's branch current is M3's (M4's) minus half the tail, so
dI more in each of M7 and M8 is dI more in each of M3 and M4, 2 dI from VDD, with the tail unchanged.
As bias: M3/M4 mirror Mb4, which takes units of IBIAS (Mb1's current); dI a side is dI / I_unit units
scaled up by the same mirror ratio (more units into Mb4, or more fingers of M3/M4).
"""
import math

import numpy as np

from sizing import gmid, loop

PM_MIN_DEG = 45.0          # Revision 3: design centre at the locked corners, every load
GM_MIN_DB = 12.0           # Revision 3: at 20 pF
SEARCH_LOADS = list(np.logspace(math.log10(20e-12), math.log10(10e-9), 28))
K_GRID = [round(0.5 + 0.05 * i, 3) for i in range(71)]      # Gmb / Gmb as drawn: 0.5 .. 4.0


def _gm(table, kind, l_um, w_um, i):
    """gm (S) of a device of width w_um at current i from the table's gm/ID at that density."""
    return gmid.at_density(table, kind, l_um, i / w_um)["gm_id"] * i


def _current_for_scale(table, l_um, w_um, i0, k):
    """Current I (A) at which (gm/ID)(I/W) I = k (gm/ID)(I0/W) I0 on the table's NMOS curve at L."""
    target = k * _gm(table, "nmos", l_um, w_um, i0)
    lo, hi = i0 * min(1.0, k) / 4, i0 * max(1.0, k) * 8
    if _gm(table, "nmos", l_um, w_um, lo) > target:
        raise gmid.TableError(f"Gmb x {k}: below the table's current range")
    while _gm(table, "nmos", l_um, w_um, hi) < target:
        hi *= 2
        if hi > i0 * 1e3:
            raise gmid.TableError(f"Gmb x {k}: out of the table's current range")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if _gm(table, "nmos", l_um, w_um, mid) < target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def scaled(q: dict, m: dict, table: dict, k: float, keep_gmbrb: bool) -> tuple:
    """The nodal figures with Gmb = k Gmb0 (see the module notes), and M8's new current."""
    i0 = m["i8"]
    i1 = _current_for_scale(table, m["l8_um"], m["w8_um"], i0, k)
    di = i1 - i0
    a = gmid.at_density(table, "nmos", m["l8_um"], i0 / m["w8_um"])
    b = gmid.at_density(table, "nmos", m["l8_um"], i1 / m["w8_um"])
    gds_ratio = (b["gm_id"] * i1 / b["gm_gds"]) / (a["gm_id"] * i0 / a["gm_gds"])
    c_ratio = b["cgg_per_w"] / a["cgg_per_w"]
    # the cascodes M5/M6 and the sources M3/M4 carry dI more: their gm from the PMOS table at their
    # length, their gds in proportion to the current
    g5 = m["gm5c"] * _gm(table, "pmos", m["l5_um"], m["w5_um"], m["i5"] + di) / \
        _gm(table, "pmos", m["l5_um"], m["w5_um"], m["i5"])
    g6 = m["gm6c"] * _gm(table, "pmos", m["l6_um"], m["w6_um"], m["i6"] + di) / \
        _gm(table, "pmos", m["l6_um"], m["w6_um"], m["i6"])
    gds5 = m["gds5"] * (m["i5"] + di) / m["i5"]
    gds6 = m["gds6"] * (m["i6"] + di) / m["i6"]
    gds3 = m["gds3"] * (m["i3"] + di) / m["i3"]
    gds4 = m["gds4"] * (m["i4"] + di) / m["i4"]
    s = dict(q)
    s["gmb"] = q["gmb"] * k
    s["gm7"] = q["gm7"] * k
    s["go_b"] = m["gds7"] * gds_ratio + gds5 * (gds3 + m["gds1"]) / g5
    s["go1"] = m["gds8"] * gds_ratio + gds6 * (gds4 + m["gds2"]) / g6
    s["gm5c"], s["gm6c"] = g5, g6
    s["g_nf1"], s["g_nf2"] = m["gds1"] + gds3, m["gds2"] + gds4
    s["cpb"] = q["cpb"] + m["cgate8"] * (c_ratio - 1)
    s["cg"] = q["cg"] + m["cgate7"] * (c_ratio - 1)
    if keep_gmbrb:
        s["rb"] = q["rb"] / k
    return s, i1


def judge(q: dict, loads=None, gm_excess=0.0, pm_min=PM_MIN_DEG, gm_min=GM_MIN_DB) -> dict:
    """Worst PM over the loads, GM at 20 pF less gm_excess (the nodal model's measured excess over
    buf_loop on the extracted core, dB), and whether the design centre holds."""
    loads = SEARCH_LOADS if loads is None else loads
    rows = [loop.pm_at_load_nodal(q, cl) for cl in loads]
    worst = min(rows, key=lambda x: x["pm_deg"])
    at20 = [r["gm_db"] for r in rows if abs(r["cl"] - 20e-12) < 1e-15]
    gm20 = (at20[0] if at20 else loop.pm_at_load_nodal(q, 20e-12)["gm_db"]) - gm_excess
    return {"pm_min": worst["pm_deg"], "cl_pm_min": worst["cl"], "gm20": gm20,
            "ok": worst["pm_deg"] >= pm_min and gm20 >= gm_min}


def search(q: dict, mirror: dict, table: dict, keep_gmbrb: bool, grid=None, gm_excess=0.0,
           **crit) -> dict:
    """Smallest k = Gmb / Gmb0 on the grid (then refined by bisection against the grid point below)
    at which the design centre holds; if none does, the best point of the grid. crit: judge's loads,
    pm_min and gm_min (the design centre's by default). Also the windows of k where it holds."""
    grid = K_GRID if grid is None else grid
    pm_min, gm_min = crit.get("pm_min", PM_MIN_DEG), crit.get("gm_min", GM_MIN_DB)

    def judge_k(k):
        s, i1 = scaled(q, mirror, table, k, keep_gmbrb)
        return dict(judge(s, gm_excess=gm_excess, **crit), k=k, i8=i1)

    scan = []
    for k in grid:
        try:
            scan.append(judge_k(k))
        except gmid.TableError as e:
            scan.append({"k": k, "error": str(e)})
    good = [x for x in scan if x.get("ok")]
    out = {"keep_gmbrb": keep_gmbrb, "gm_excess": gm_excess, "scan": scan, "found": bool(good)}
    if good:
        first = good[0]
        below = [x for x in scan if x["k"] < first["k"] and "error" not in x]
        if below:
            lo, hi = below[-1]["k"], first["k"]
            for _ in range(12):
                mid = (lo + hi) / 2
                if judge_k(mid)["ok"]:
                    hi = mid
                else:
                    lo = mid
            first = judge_k(hi)
        out["at"] = first
        after = [x for x in scan if x["k"] > first["k"] and "error" not in x]
        out["lost_again_at"] = next((x["k"] for x in after if not x["ok"]), None)
    else:
        ok_rows = [x for x in scan if "error" not in x]
        if not ok_rows:
            raise gmid.TableError(f"no Gmb of {grid[0]}..{grid[-1]}x lies in the table: "
                                  + scan[0]["error"])
        out["at"] = max(ok_rows, key=lambda x: min(x["pm_min"] - pm_min, x["gm20"] - gm_min))
        out["best_pm"] = max(ok_rows, key=lambda x: x["pm_min"])
        out["best_gm"] = max(ok_rows, key=lambda x: x["gm20"])
    windows, start = [], None
    for x in scan + [{"k": None}]:
        if x.get("ok") and start is None:
            start = x["k"]
        elif not x.get("ok") and start is not None:
            windows.append((start, prev))
            start = None
        prev = x["k"]
    out["windows"] = windows
    at = out["at"]
    out["gmb"] = q["gmb"] * at["k"]
    out["rb"] = q["rb"] / at["k"] if keep_gmbrb else q["rb"]
    out["gmbrb"] = out["gmb"] * out["rb"]
    return out


def account(mirror: dict, i8_new: float, i_buf: float) -> dict:
    """Where the extra M7/M8 current comes from: M3/M4 each carry dI more (the tail unchanged)."""
    di = i8_new - mirror["i8"]
    unit = mirror["i_unit"]
    per_finger = mirror["i3"] / mirror["n3"]
    return {"di_side": di, "di_vdd": 2 * di, "units_side": di / unit, "units_total": 2 * di / unit,
            "i3_new": mirror["i3"] + di, "m3_ratio": (mirror["i3"] + di) / mirror["i3"],
            "m3_fingers_side": di / per_finger, "i_buf_new": i_buf + 2 * di, "i_unit": unit,
            # the other way: Mb4 fed more units of IBIAS (its NMOS sinks Mb2), the M3/M4 ratio kept
            "mb4_units_new": mirror["mb4_units"] * (mirror["i3"] + di) / mirror["i3"],
            "mb4_extra_vdd": mirror["mb4_units"] * unit * di / mirror["i3"]}
