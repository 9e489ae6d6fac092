"""Local-loop equations of the reference buffer.

Reference: Z. Yan et al., "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM
Frequency Compensation", IEEE TCAS-II, 2015, Sections II-B to III-C. Equation numbers below are the
paper's. Symbols: Gm1 (input pair), Gmb (folding mirror M7-M8), GmL (gm9 + gm10), Rb, Cb, Cpb (mirror
gate node), Cp1 (first-stage output v1), go1 and goL (stage output conductances), CL (load).
G stands for the multiplication factor's GmbRb. All angles in degrees, frequencies in rad/s.

Pole expressions. The paper quotes (2) and (3) without writing out w_mu, w_p2 and w_p3. Reading (3) as
the root of (2) fixes them uniquely:
    w_mu = GmL (G - 1) Cb / (CL Cp1)        (LFL unity-gain frequency, between w_p1 and w_p2)
    w_p2 = Gmb / Cb,   w_p2 w_p3 = Gmb / (Rb Cb Cpb),   so  w_p3 = 1 / (Rb Cpb)
and they agree with (14), whose zero term ((G + 1)/2) GBW / w_p2 is GBW / w_z with
w_z = 2 Gmb / ((G + 1) Cb) from (5). With w_p2 = w_p3 (13), Cpb = Cb / G.
"""
import math

import numpy as np


def _check_g(g: float) -> None:
    if not g > 1:
        raise ValueError(f"GmbRb = {g:.3g}: the capacitor multiplier needs GmbRb > 1")


def gbw(gm1: float, g: float, cb: float) -> float:
    """GBW of case 1, after (5): Gm1 / ((GmbRb - 1) Cb), rad/s."""
    _check_g(g)
    return gm1 / ((g - 1) * cb)


def w_mu(gml: float, g: float, cb: float, cl: float, cp1: float) -> float:
    """LFL unity-gain frequency (see module notes), rad/s."""
    _check_g(g)
    return gml * (g - 1) * cb / (cl * cp1)


def w_p2(gmb: float, cb: float) -> float:
    return gmb / cb


def w_p3(rb: float, cpb: float) -> float:
    return 1.0 / (rb * cpb)


def w_z(gmb: float, g: float, cb: float) -> float:
    """Left-half-plane zero of (5): 2 Gmb / ((GmbRb + 1) Cb)."""
    return 2 * gmb / ((g + 1) * cb)


def pm_lfl(wmu: float, wp2: float, wp3: float) -> float:
    """(2): phase margin of the local feedback loop."""
    x = wmu / wp2
    y = 1 - wmu * wmu / (wp2 * wp3)
    return 90.0 - math.degrees(math.atan2(x, y))


def cl_min(pm_lfl_deg: float, g: float, gml: float, rb: float, cb: float, cpb: float,
           cp1: float) -> float:
    """(3): lightest load that keeps the LFL phase margin at pm_lfl_deg."""
    _check_g(g)
    t = math.tan(math.radians(pm_lfl_deg))
    root = math.sqrt(1 + 4 * g / (t * t) * cpb / cb) - 1
    return 2 * (g - 1) * gml * rb * cb / (root * t) * cpb / cp1


def loop_gain_mid(g: float, gml: float, cb: float, go1: float, cl: float) -> float:
    """(4): mid-band LFL gain; the LFL loses control of the response where it falls to 1."""
    return (g - 1) * gml * cb / (go1 * cl)


def cl_pm_min(gml: float, g: float, cb: float, go1: float) -> float:
    """(10): load of lowest overall phase margin (LG = 1)."""
    _check_g(g)
    return gml * (g - 1) * cb / go1


def pm_overall_min(go1: float, g: float, cb: float, gm1: float, cp1: float) -> float:
    """(11): the lowest overall phase margin, at the load of (10)."""
    _check_g(g)
    return math.degrees(math.atan(4 * go1 * (g - 1) * cb / (gm1 * cp1)))


def dr11_ratio(a1: float, cp1: float, g: float, cb: float) -> float:
    """A1 Cp1 / ((GmbRb - 1) Cb): (11) gives PM_min >= 55 deg while this is <= 2.8."""
    _check_g(g)
    return a1 * cp1 / ((g - 1) * cb)


def pole_ratio_13(pm_lfl_deg: float) -> float:
    """(13): w_p2 = w_p3 = k w_mu for the wanted LFL phase margin; returns k."""
    t = math.tan(math.radians(pm_lfl_deg))
    return (t + math.sqrt(t * t + 4)) / 2


def pm_overall_14(g: float, gbw_over_wmu: float, gbw_over_wp2: float) -> float:
    """(14): overall phase margin at the nominal load with w_p2 = w_p3.

    The last term is (7)'s with w_p2 = w_p3: atan((GBW/w_p2) / (1 - (GBW/w_p2)^2)).
    """
    x = gbw_over_wp2
    return (90.0 - math.degrees(math.atan(gbw_over_wmu))
            + math.degrees(math.atan((g + 1) / 2 * x))
            - math.degrees(math.atan2(x, 1 - x * x)))


def solve_gmbrb(pm_lfl_deg: float, pm_overall_deg: float, gbw_over_wmu: float) -> float:
    """Solve (13) and (14) together for GmbRb, given the two margins and GBW / w_mu."""
    k = pole_ratio_13(pm_lfl_deg)
    x = gbw_over_wmu / k
    lo, hi = 1.0 + 1e-9, 1e3

    def f(g):
        return pm_overall_14(g, gbw_over_wmu, x) - pm_overall_deg

    if f(lo) > 0:
        return lo
    if f(hi) < 0:
        raise ValueError(f"PM_overall {pm_overall_deg} deg is out of reach at GBW/w_mu = "
                         f"{gbw_over_wmu:.3g}")
    for _ in range(200):
        mid = (lo + hi) / 2
        if f(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def max_gbw_over_wmu(g: float, pm_lfl_deg: float, pm_overall_deg: float) -> float:
    """Largest GBW / w_mu (smallest LFL bandwidth, so the least Gmb) that (13)-(14) allow for G."""
    k = pole_ratio_13(pm_lfl_deg)
    lo, hi = 1e-3, 5.0

    def f(r):
        return pm_overall_14(g, r, r / k) - pm_overall_deg

    if f(lo) < 0:
        raise ValueError(f"GmbRb = {g}: PM_overall {pm_overall_deg} deg out of reach")
    if f(hi) > 0:
        return hi
    for _ in range(200):
        mid = (lo + hi) / 2
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return lo


def _pm_from_response(freqs: np.ndarray, h: np.ndarray) -> tuple:
    """Unity-gain frequency and phase margin of a sampled loop response (unity feedback)."""
    mag = np.abs(h)
    idx = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(idx) == 0:
        raise ValueError("the loop gain never crosses unity in the frequency range")
    i = idx[0]
    lm = np.log(mag[i:i + 2])
    lf = np.log(freqs[i:i + 2])
    fu = math.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0]))
    ph = np.unwrap(np.angle(h))
    ph_u = np.interp(math.log(fu), np.log(freqs), ph)
    return fu, 180.0 + math.degrees(ph_u)


def pm_at_load(p: dict, cl: float) -> dict:
    """Overall phase margin at one load from the paper's transfer functions.

    LG >= 1: (5) with its dominant pole, LHP zero and the third-order LFL term; LG < 1: (8), with the
    poles shifted as Section II-C case 3 does at LG = 1: w_pd = goL / ((1 + LG) CL) and
    w_p1 = (1 + LG) go1 / Cp1, which gives (11) at LG = 1 and (9) for LG << 1. p holds gm1 gmb gml rb cb cpb cp1 go1 gol.
    Returns load, LG, the case used, UGF (Hz) and PM (deg).
    """
    g = p["gmb"] * p["rb"]
    lg = loop_gain_mid(g, p["gml"], p["cb"], p["go1"], cl)
    adc = p["gm1"] * p["gml"] / (p["go1"] * p["gol"])
    w = np.logspace(2, 10, 1600)
    s = 1j * w
    if lg >= 1:
        wd = p["go1"] * p["gol"] / (p["gml"] * (g - 1) * p["cb"])
        wz = w_z(p["gmb"], g, p["cb"])
        wm = w_mu(p["gml"], g, p["cb"], cl, p["cp1"])
        wp2 = w_p2(p["gmb"], p["cb"])
        wp3 = w_p3(p["rb"], p["cpb"])
        h = adc * (1 + s / wz) / ((1 + s / wd) *
                                  (1 + s / wm + s ** 2 / (wm * wp2) + s ** 3 / (wm * wp2 * wp3)))
        case = "(5)"
    else:
        wpd = p["gol"] / ((1 + lg) * cl)
        wp1 = (1 + lg) * p["go1"] / p["cp1"]
        h = adc / ((1 + s / wpd) * (1 + s / wp1))
        case = "(8)"
    fu, pm = _pm_from_response(w, h)
    return {"cl": cl, "lg": lg, "case": case, "ugf_hz": fu / (2 * math.pi), "pm_deg": pm}


def bw_identity(a1: float, gml: float, cp1: float, g: float, cb: float, cl: float) -> dict:
    """Revision 2's 10 nF bandwidth identity: A1 GmL / CL = [A1 Cp1 / ((GmbRb - 1) Cb)] x
    w_mu(20 pF) x (20 pF / CL). The first factor is the one that (11) bounds for PM_min, so the
    bandwidth at a heavy load is fixed by the loop, not by current. Returns both sides in Hz."""
    ratio = dr11_ratio(a1, cp1, g, cb)
    wmu20 = w_mu(gml, g, cb, 20e-12, cp1)
    rhs = ratio * wmu20 * 20e-12 / cl
    return {"bw_hz": a1 * gml / cl / (2 * math.pi), "ratio": ratio, "fmu20_hz": wmu20 / (2 * math.pi),
            "product_hz": rhs / (2 * math.pi)}


def open_loop_polys(p: dict, cl: float) -> tuple:
    """Numerator and denominator (numpy.poly1d in s) of the loop gain that pm_at_load evaluates."""
    g = p["gmb"] * p["rb"]
    lg = loop_gain_mid(g, p["gml"], p["cb"], p["go1"], cl)
    adc = p["gm1"] * p["gml"] / (p["go1"] * p["gol"])
    if lg >= 1:
        wd = p["go1"] * p["gol"] / (p["gml"] * (g - 1) * p["cb"])
        wz = w_z(p["gmb"], g, p["cb"])
        wm = w_mu(p["gml"], g, p["cb"], cl, p["cp1"])
        wp2 = w_p2(p["gmb"], p["cb"])
        wp3 = w_p3(p["rb"], p["cpb"])
        num = np.poly1d([adc / wz, adc])
        den = np.poly1d([1 / wd, 1]) * np.poly1d([1 / (wm * wp2 * wp3), 1 / (wm * wp2), 1 / wm, 1])
    else:
        wpd = p["gol"] / ((1 + lg) * cl)
        wp1 = (1 + lg) * p["go1"] / p["cp1"]
        num = np.poly1d([adc])
        den = np.poly1d([1 / wpd, 1]) * np.poly1d([1 / wp1, 1])
    return num, den


def decay_rate(p: dict, cl: float) -> float:
    """Slowest decay rate (rad/s) of the unity-feedback closed loop, -max Re(pole) of N/(N + D).
    Revision 2 budgets it at 20 pF: a kick decays as exp(-sigma t) to the next strobe."""
    num, den = open_loop_polys(p, cl)
    poles = np.roots((num + den).coeffs)
    if len(poles) == 0:
        raise ValueError("the closed loop has no pole")
    return float(-max(r.real for r in poles))


# ---- the drawn circuit's own small-signal equations ----
# The paper's (5) and (8) are two asymptotes joined at LG = 1, where they are least accurate (both
# read 15-20 deg low near 70-100 pF on the drawn buffer). The nodal form below keeps every pole and
# zero of the drawn circuit's five high-impedance nodes instead. Loop broken at INN (vin = 1 there),
# KCL at each node, currents leaving the node on the left (M7's gate is g; M8's gate is vb):
#   vb:   (1/Rb + go_b + s Cpb) vb - g/Rb + gm7 g                  = -Gm1/2 vin F1  (M1 via M5)
#   g:    -vb/Rb + (1/Rb + s (Cg + Cb)) g - s Cb out               = 0
#   v1:   gm8 vb + (go1 + s (Cp1n + Cbat)) v1 - s Cbat ng10        = +Gm1/2 vin F2  (M2 via M6)
#   ng10: -s Cbat v1 + (g_r + s (Cbat + Cng)) ng10                 = 0            (MR, its switch)
#   out:  gm9 v1 + gm10 ng10 - s Cb g + (goL + s (CL + Cout + Cb)) out = 0
# The pair's signal current reaches vb and v1 through the cascodes M5 and M6 from the folding nodes
# nf1 and nf2, which divide it with their own conductance and capacitance (the folding poles, a few
# hundred MHz: about 2 dB of the 20 pF gain margin):
#   F1 = gm5c / (gm5c + g_nf1 + s C_nf1),  gm5c = gm(M5) + gmb(M5), g_nf1 = gds(M1) + gds(M3)
#   F2 = gm6c / (gm6c + g_nf2 + s C_nf2),  gm6c = gm(M6) + gmb(M6), g_nf2 = gds(M2) + gds(M4)
# and the loop gain is T = -out / vin. q holds gm1 gm7 gmb(=gm8) gm9 gm10 go_b go1 gol g_r rb cb
# cpb cg cp1n cbat cng cout gm5c g_nf1 c_nf1 gm6c g_nf2 c_nf2 (SI units).
NODAL_KEYS = ("gm1", "gm7", "gmb", "gm9", "gm10", "go_b", "go1", "gol", "g_r", "rb", "cb", "cpb",
              "cg", "cp1n", "cbat", "cng", "cout", "gm5c", "g_nf1", "c_nf1", "gm6c", "g_nf2",
              "c_nf2")


def loop_gain_nodal(q: dict, cl: float, w: np.ndarray) -> np.ndarray:
    """T(jw) of the drawn buffer from the five nodal equations above."""
    missing = [k for k in NODAL_KEYS if k not in q]
    if missing:
        raise ValueError(f"nodal model lacks {missing}")
    s = 1j * np.asarray(w, dtype=float)
    n = len(s)
    gb = 1.0 / q["rb"]
    y = np.zeros((n, 5, 5), dtype=complex)
    y[:, 0, 0] = gb + q["go_b"] + s * q["cpb"]
    y[:, 0, 1] = -gb + q["gm7"]
    y[:, 1, 0] = -gb
    y[:, 1, 1] = gb + s * (q["cg"] + q["cb"])
    y[:, 1, 4] = -s * q["cb"]
    y[:, 2, 0] = q["gmb"]
    y[:, 2, 2] = q["go1"] + s * (q["cp1n"] + q["cbat"])
    y[:, 2, 3] = -s * q["cbat"]
    y[:, 3, 2] = -s * q["cbat"]
    y[:, 3, 3] = q["g_r"] + s * (q["cbat"] + q["cng"])
    y[:, 4, 1] = -s * q["cb"]
    y[:, 4, 2] = q["gm9"]
    y[:, 4, 3] = q["gm10"]
    y[:, 4, 4] = q["gol"] + s * (cl + q["cout"] + q["cb"])
    rhs = np.zeros((n, 5, 1), dtype=complex)
    rhs[:, 0, 0] = -q["gm1"] / 2 * q["gm5c"] / (q["gm5c"] + q["g_nf1"] + s * q["c_nf1"])
    rhs[:, 2, 0] = q["gm1"] / 2 * q["gm6c"] / (q["gm6c"] + q["g_nf2"] + s * q["c_nf2"])
    return -np.linalg.solve(y, rhs)[:, 4, 0]


def margins(freqs: np.ndarray, h: np.ndarray) -> dict:
    """Phase and gain margin of a sampled return ratio, read as benches/inc/buf_loop_probe.sp reads
    buf_loop's: PM the smallest 180 + phase (continuous, wrapped into (-360, 0]) over every 0 dB
    crossing; GM the smallest -|T| in dB over every crossing of the continuous phase through an odd
    multiple of -180 deg (60 dB if none in the range); UGF at the last falling 0 dB crossing."""
    mag = 20 * np.log10(np.abs(h))
    ph = np.degrees(np.unwrap(np.angle(h)))
    a, b = mag[:-1], mag[1:]
    cross = np.where(((a >= 0) & (b < 0)) | ((a < 0) & (b >= 0)))[0]
    if len(cross) == 0:
        raise ValueError("the loop gain never crosses unity in the frequency range")
    fr = a[cross] / (a[cross] - b[cross])
    phx = ph[cross] + fr * (ph[cross + 1] - ph[cross])
    pm = float(np.min(180 + phx - 360 * np.ceil(phx / 360)))
    fall = np.where((a >= 0) & (b < 0))[0]
    i = fall[-1] if len(fall) else cross[-1]
    f = a[i] / (a[i] - b[i])
    fu = math.exp(math.log(freqs[i]) + f * (math.log(freqs[i + 1]) - math.log(freqs[i])))
    c = np.floor((ph + 180) / 360)
    k = np.where(c[:-1] != c[1:])[0]
    gm = float(min(60.0, np.min(-(a[k] + b[k]) / 2))) if len(k) else 60.0
    return {"pm_deg": pm, "gm_db": gm, "ugf": fu}


NODAL_W = 2 * math.pi * np.logspace(1, 9, 641)   # 10 Hz .. 1 GHz, 80 points a decade (the bench: 40)


def pm_at_load_nodal(q: dict, cl: float, w: np.ndarray = None) -> dict:
    """Phase margin, gain margin and UGF at one load from loop_gain_nodal (unity feedback), read as
    the bench reads its own (margins above)."""
    w = NODAL_W if w is None else w
    h = loop_gain_nodal(q, cl, w)
    m = margins(w, h)
    return {"cl": cl, "case": "nodal", "ugf_hz": m["ugf"] / (2 * math.pi), "pm_deg": m["pm_deg"],
            "gm_db": m["gm_db"], "dc_gain_db": 20 * math.log10(abs(h[0]))}
