"""The capacitor DAC: 9 binary groups and a dummy a side (circuits/sar_cdac.sp), Vcm-based switching
with bottom-plate sampling.

Unit capacitor (kit cap_cmim, area and edge terms of its model card cmim_core):
    C_u = CJ * W * L + CJSW * 2 (W + L)          CJ = cap_carea of the corner, CJSW = 40 aF/um
Unit mismatch, from the kit's ngspice library capacitors_mod_mismatch.lib, section "cmim" (subcircuit
cap_cmim, parameter cap_carea_mm = agauss(1, 0.01, 1), scale 1 + (cap_carea_mm - 1)/sqrt(W L / um2)):
    sigma(C_u)/C_u = 1 % / sqrt(W L / um2)
A group of n units: C = C_u (n + sqrt(n) sigma_u e), e ~ N(0, 1).

Charge on a top plate X (side s), groups i with bottom plates B_i, top-plate parasitic Cp to ground:
    Q_X = sum_i C_i (X - B_i) + Cp X,   Cx = sum_i C_i + Cp
At the sampling instant X = VCMT and B_i = v_s; once the bottoms are on VCM:
    X_cm = VCMT + (sum_i C_i / Cx) (VCM - v_s)
A group moved to VREF or to ground moves X by C_i (B_i - VCM) / Cx, so at a strobe
    X = X_cm + sum_{i on REF} C_i (VREF - VCM) / Cx - sum_{i on GND} C_i VCM / Cx
The charge that a step draws from VREF is the change of the bottom-plate charge C_i (B_i - X) of every
group on VREF after it (the moving group's from C_g (VCM - X) before), plus the moving group's strap,
charged from VCM to VREF: C_strap,g (VREF - VCM).
"""
import re

import numpy as np

CJSW = 40e-18            # F per um of edge (cmim_core)
A_MM = 0.01              # relative unit mismatch at 1 um2 (cap_carea_mm)
GROUPS = 10              # bits 0..8 and the dummy (index 9)
REF, CM, GND = 1, 0, -1  # bottom-plate states


def unit_capacitance(w_um, l_um, carea):
    return carea * w_um * l_um + CJSW * 2 * (w_um + l_um)


def unit_sigma(w_um, l_um):
    return A_MM / np.sqrt(w_um * l_um)


def parse_array(netlist_text):
    """Units per group and side, the unit's W and L, and the bottom-plate straps, read from the
    netlist's sar_cdac subcircuit. Returns {'units': {'p': [10], 'n': [10]}, 'w_um', 'l_um',
    'strap': {'p': [10], 'n': [10]} (F)}. Raises on a missing or inconsistent group."""
    m = re.search(r"^\.subckt sar_cdac\b.*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not m:
        raise ValueError("the netlist has no sar_cdac subcircuit")
    body = m.group(0)
    units = {"p": [None] * GROUPS, "n": [None] * GROUPS}
    strap = {"p": [0.0] * GROUPS, "n": [0.0] * GROUPS}
    sizes = set()
    for line in body.splitlines():
        f = line.split("$")[0].split()
        if not f:
            continue
        cm = re.fullmatch(r"XC([pn])(\d|d)", f[0], flags=re.I)
        if cm and "cap_cmim" in [x.lower() for x in f]:
            side, g = cm.group(1).lower(), cm.group(2)
            idx = 9 if g == "d" else int(g)
            kv = dict(x.split("=", 1) for x in f if "=" in x)
            w = float(kv["w"].rstrip("u")); l = float(kv["l"].rstrip("u"))
            sizes.add((w, l))
            units[side][idx] = int(kv.get("m", "1"))
        sm = re.fullmatch(r"Cw_b([pn])(\d|d)", f[0], flags=re.I)
        if sm:
            side, g = sm.group(1).lower(), sm.group(2)
            strap[side][9 if g == "d" else int(g)] = spice_number(f[3])
    for side in "pn":
        if None in units[side]:
            raise ValueError(f"sar_cdac: group {units[side].index(None)} of side {side} not found")
    if len(sizes) != 1:
        raise ValueError(f"sar_cdac: units of more than one size {sorted(sizes)}")
    w, l = sizes.pop()
    return {"units": units, "w_um": w, "l_um": l, "strap": strap}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", s.strip(), flags=re.I)
    if not m:
        raise ValueError(f"not a number: {s}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def draw_groups(units, c_unit, sigma_unit, rng, ndraw):
    """Capacitance of each group (GROUPS x ndraw); rng None: nominal."""
    n = np.asarray(units, dtype=float)[:, None]
    if rng is None:
        return np.repeat(c_unit * n, ndraw, axis=1)
    e = rng.standard_normal((len(units), ndraw))
    return c_unit * (n + np.sqrt(n) * sigma_unit * e)


def top_after_cm(vcmt, vcm, v_s, c, cx):
    """X once every bottom plate is on VCM after sampling v_s (c: groups x draws, cx: draws)."""
    return vcmt + c.sum(axis=0) / cx * (vcm - v_s)


def top_at(x_cm, c, state, vref, vcm, cx):
    """X with the groups in `state` (+1 REF, 0 CM, -1 GND; groups x draws) and VREF = vref."""
    on_ref = (state == REF) * c
    on_gnd = (state == GND) * c
    return x_cm + (on_ref.sum(axis=0) * (vref - vcm) - on_gnd.sum(axis=0) * vcm) / cx


def ref_charge(c, state, vref, x):
    """Charge that VREF holds on the groups connected to it (through their capacitors to X)."""
    return ((state == REF) * c).sum(axis=0) * (vref - x)
