"""make size: the reference buffer's local-loop procedure, evaluated on the circuit as drawn.

Reference: Z. Yan et al., "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM
Frequency Compensation", IEEE TCAS-II, 2015, Sections II-B to III-C (equations in sizing/loop.py).
Project constraints: architecture.md's budgets and Revision 2, DR-5, DR-10, DR-11, DR-14.

Printed in this order:
 1. The procedure: (13) places the complex pole pair w_p2 = w_p3 = k w_mu for PM_LFL = 80 deg;
    (13) with (14) at PM_overall = 65 deg and the reference's w_mu = 1.5 GBW gives GmbRb (about 4).
 2. The drawn buffer at each corner (sizing/drawn.py: sizes from circuits/sar_refbuf.sp, gm, gds
    and capacitances from an ngspice .op of it): Gm1, Gmb, GmL, go1, goL, Rb, Cb, Cp1 (with its MIM
    and Cbat in series with M10's gate), Cpb, GmbRb, A1; (2) PM_LFL at 20 pF, (3) the lightest load
    for 45 deg, (4) LG at the locked loads, (10) the load and (11) the value of lowest PM, DR-11's
    ratio, the 10 nF bandwidth identity of Revision 2 and the 20 pF decay rate against its budget.
 3. Predicted PM against load beside the simulated one: buf_loop run through `signoff sim` at the
    four locked loads and at the load of lowest predicted PM, each corner (skipped with --no-sim,
    which says so).
 4. Switch lengths (Vthn + |Vthp| <= 0.9 V with body effect, DR-5) and the comparator's VCMT floor
    from the ss_cold tables (make tables).
Writes build/sizing/size.json. Usage: python3 -m sizing.size [--tables build/sizing] [--no-sim]
"""
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from sizing import drawn, gmid, kit, loop

TWO_PI = 2 * math.pi

TARGETS = {
    "pm_lfl_deg": 80.0,          # Section III-C
    "pm_overall_deg": 65.0,      # Section III-C, at the nominal load
    "ref_gbw_over_wmu": 1 / 1.5,  # the reference's w_mu = 1.5 GBW
    "dr11_max": 2.8,             # DR-11: A1 Cp1 / ((GmbRb - 1) Cb) at ff_hot
    "sigma_20p_min": 22e6,       # Revision 2: decay rate at 20 pF, ss_cold, rad/s
    "i_buf_max": 90e-6,          # Revision 2: buffer with its bias branches
    "tg_sum_max": 0.9,           # DR-5
}
LOCKED_LOADS = [20e-12, 100e-12, 1e-9, 10e-9]


def choose_g_and_r() -> dict:
    """Step 1: the reference point from (13)-(14)."""
    t = TARGETS
    k = loop.pole_ratio_13(t["pm_lfl_deg"])
    g_ref = loop.solve_gmbrb(t["pm_lfl_deg"], t["pm_overall_deg"], t["ref_gbw_over_wmu"])
    return {"k": k, "g_ref": g_ref, "gmb_over_gm1_ref": k / (t["ref_gbw_over_wmu"] * (g_ref - 1))}


def _vthb(path):
    import csv
    path = Path(path)
    if not path.is_file():
        raise gmid.TableError(f"threshold table not found: {path} (run `make tables`)")
    rows = [r for r in csv.DictReader(ln for ln in path.read_text().splitlines()
                                      if ln.strip() and not ln.startswith("#"))]
    out = {}
    try:
        for r in rows:
            out.setdefault((r["type"], float(r["l_um"])), []).append((float(r["vsb"]),
                                                                      float(r["vth"])))
    except (KeyError, ValueError, TypeError):
        raise gmid.TableError(f"{path}: garbled row") from None
    if not out:
        raise gmid.TableError(f"{path}: no rows")
    return {k: sorted(v) for k, v in out.items()}


def _interp(pts, x):
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    if x <= xs[0]:
        return ys[0]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[-1]


def switches(tables):
    """DR-5: worst Vthn(VSB = v) + |Vthp|(VSB = VDD - v) over v in 0..0.8 V, ss_cold, per length."""
    vt = tables["vthb_ss_cold"]
    vdd = kit.CORNERS["ss_cold"]["vdd"]
    rows = []
    for l in sorted({l for k, l in vt if k == "nmos"}):
        if ("pmos", l) not in vt:
            continue
        worst = max(_interp(vt[("nmos", l)], v) + _interp(vt[("pmos", l)], vdd - v)
                    for v in [i * 0.05 for i in range(17)])
        rows.append({"l_um": l, "worst_sum_v": worst})
    ok = [r for r in rows if r["worst_sum_v"] <= TARGETS["tg_sum_max"]]
    return {"rows": rows, "chosen_l_um": min(r["l_um"] for r in ok) if ok else None}


def vcmt(tables):
    """Comparator common mode: the NMOS pair at ss_cold needs Vth(VSB = 0.15 V) + 0.15 V of
    gate drive above a 0.15 V tail; the input length is the shortest whose VCMT fits 0.6-0.7 V."""
    vt = tables["vthb_ss_cold"]
    out = []
    for l in sorted({l for k, l in vt if k == "nmos"}):
        need = 0.15 + _interp(vt[("nmos", l)], 0.15) + 0.15
        out.append({"l_um": l, "vcmt_min_v": need})
    fit = [r for r in out if r["vcmt_min_v"] <= 0.7]
    pick = fit[0] if fit else None
    v = None if pick is None else round(max(0.6, math.ceil(pick["vcmt_min_v"] / 0.05 - 1e-9) * 0.05), 3)
    return {"rows": out, "l_in_um": pick and pick["l_um"], "vcmt_v": v}


def load_tables(folder) -> dict:
    folder = Path(folder)
    t = {c: gmid.load(folder / f"gmid_{c}.csv") for c in kit.CORNERS}
    t["vthb_ss_cold"] = _vthb(folder / "vthb_ss_cold.csv")
    t["gates"] = {c: gmid.load_gates(folder / f"gates_{c}.csv") for c in kit.CORNERS}
    return t




def simulate_loop(corner: str, loads: list, config="signoff/sar_adc.toml", schematic=True) -> dict:
    """buf_loop through `signoff sim` at one corner and the given loads (cpad = 0 cases), on the
    schematic (--schematic: what the nodal equations read; it carries no wiring since the core is drawn)
    or on the extracted core: {load label: {"pm_deg", "gm_db", "ugf_mhz"}}. signoff sim exits 1 when a
    row misses (the schematic's 20 pF gain margin does, without the drawn wiring on v1); the figures
    are read from every run's log, and a run that printed no margin fails, as does any other exit."""
    labels = [drawn.load_label(cl) for cl in loads]
    cmd = ["signoff", "sim", config, "buf_loop"] + (["--schematic"] if schematic else []) + [
        "--corner", corner, "--at", "cref=" + ",".join(labels)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=900)
    if proc.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(cmd)} failed (exit {proc.returncode}):\n"
                           + "\n".join((proc.stdout + proc.stderr).splitlines()[-8:]))
    name = Path(config).stem
    base = Path("build/signoff") / f"{name}.sim.buf_loop" / "spec" / "buf_loop"
    out = {}
    for lab in labels:
        log = base / f"{corner}_cref_{lab}" / "run.log"
        if not log.is_file():
            raise RuntimeError(f"no run log {log}")
        figs = {}
        for line in log.read_text().splitlines():
            m = re.match(r"^(pm_deg|gm_db|ugf_mhz) = ([-+0-9.eE]+)$", line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
        if set(figs) != {"pm_deg", "gm_db", "ugf_mhz"}:
            raise RuntimeError(f"{log}: margins not printed ({sorted(figs)})")
        out[lab] = figs
    return out


def predicted_min(curve: list) -> dict:
    return min(curve, key=lambda r: r["pm_deg"])


def _f(v, scale, fmt=".3g"):
    return format(v * scale, fmt)


def report(res) -> str:
    gr, ev = res["loop_choice"], res["drawn"]
    L = ["== make size: the drawn reference buffer (circuits/sar_refbuf.sp), local-loop procedure "
         "of Yan et al., TCAS-II 2015, Sections II-B..III-C"]
    L.append(f"(13) w_p2 = w_p3 = {gr['k']:.3f} w_mu for PM_LFL = 80 deg; (13)-(14) at w_mu = 1.5 "
             f"GBW and PM_overall 65 deg: GmbRb = {gr['g_ref']:.2f} (the reference: about 4), "
             f"Gmb/Gm1 = {gr['gmb_over_gm1_ref']:.2f} there (DR-10 wants <= 2)")
    L.append("-- the drawn buffer at each corner, from an ngspice .op (build/sizing/op/<corner>/op.log)")
    rows = [("Gm1 uS", "gm1", 1e6), ("Gmb uS", "gmb", 1e6), ("GmL uS", "gml", 1e6),
            ("go1 uS", "go1", 1e6), ("goL uS", "gol", 1e6), ("Rb kohm", "rb", 1e-3),
            ("Cb pF", "cb", 1e12), ("Cp1 pF", "cp1", 1e12), ("Cpb fF", "cpb", 1e15),
            ("Cbat pF", "cbat", 1e12), ("GmbRb", "gmbrb", 1), ("A1", "a1", 1),
            ("GBW MHz", "gbw_hz", 1e-6), ("w_p2 MHz", "wp2_hz", 1e-6), ("w_p3 MHz", "wp3_hz", 1e-6),
            ("w_z MHz", "wz_hz", 1e-6), ("w_mu(20p) MHz", "wmu20_hz", 1e-6),
            ("w_mu(20p)/GBW", "wmu20_over_gbw", 1), ("(2) PM_LFL 20p deg", "pm_lfl_20p", 1),
            ("(3) CL for 45 deg pF", "cl_min_45", 1e12), ("(10) CL at PMmin pF", "cl_pm_min", 1e12),
            ("(11) PMmin deg", "pm_min_deg", 1), ("DR-11 ratio", "dr11_ratio", 1),
            ("BW(10n) kHz", "bw10n_hz", 1e-3), ("sigma(20p) Mrad/s", "sigma_20p", 1e-6),
            ("I buffer uA", "i_buf", 1e6)]
    corners = list(ev)
    L.append(f"{'':22s}" + "".join(f"{c:>12s}" for c in corners))
    for lab, key, sc in rows:
        L.append(f"{lab:22s}" + "".join(f"{_f(ev[c][key], sc):>12s}" for c in corners))
    L.append("(4) LG at 20p, 100p, 1n, 10n: " + "; ".join(
        f"{c} " + "/".join(format(v, ".2g") for v in ev[c]["lg"].values()) for c in corners))
    for c in corners:
        b = ev[c]["bw10n_factors"]
        L.append(f"  {c}: 10 nF bandwidth identity A1 GmL/CL = {b['bw_hz'] / 1e3:.1f} kHz = "
                 f"[A1 Cp1/((GmbRb-1)Cb) = {b['ratio']:.2f}] x f_mu(20p) {b['fmu20_hz'] / 1e6:.2f} "
                 f"MHz x 20p/10n = {b['product_hz'] / 1e3:.1f} kHz")
    ss = ev["ss_cold"]["sigma_20p"]
    L.append(f"decay rate at 20 pF, ss_cold: {ss / 1e6:.1f} Mrad/s against the budget of "
             f"{TARGETS['sigma_20p_min'] / 1e6:.0f} (Revision 2): "
             + ("met" if ss >= TARGETS["sigma_20p_min"] else "NOT met")
             + f"; a -6.8 LSB kick decays to {6.8 * math.exp(-ss * 156e-9):.2f} LSB in 156 ns")
    ff = ev["ff_hot"]["dr11_ratio"]
    L.append(f"DR-11 ratio at ff_hot {ff:.2f} against <= {TARGETS['dr11_max']}: "
             + ("met" if ff <= TARGETS["dr11_max"] else "NOT met (so (11) predicts a low PM_min)"))
    it = ev["tt"]["i_buf"]
    L.append(f"buffer supply current at tt {it * 1e6:.1f} uA (with its bias branches) against "
             f"{TARGETS['i_buf_max'] * 1e6:.0f} uA: " + ("met" if it <= TARGETS["i_buf_max"]
                                                          else "NOT met"))
    L.append("-- phase margin against load: predicted from the drawn circuit's nodal equations "
             "(sizing/loop.py) and from the reference document's (5)/(8), both with the schematic's .op "
             "figures, and simulated (buf_loop through signoff sim) on the schematic, which has no "
             "wiring, and on the extracted core, which the sign-off judges")
    sim = res.get("simulated")
    ext = res.get("extracted")
    for c in corners:
        cur = ev[c]["pm_curve"]
        pmin = predicted_min(cur)
        ppmin = predicted_min(ev[c]["pm_curve_paper"])
        L.append(f"  {c}: predicted lowest PM {pmin['pm_deg']:.1f} deg at "
                 f"{drawn.load_label(pmin['cl'])} (nodal; (5)/(8): {ppmin['pm_deg']:.1f} deg at "
                 f"{drawn.load_label(ppmin['cl'])}; analytic (10)/(11): "
                 f"{ev[c]['pm_min_deg']:.1f} deg at {ev[c]['cl_pm_min'] * 1e12:.0f} pF)")
        loads = sorted(set(LOCKED_LOADS + [pmin["cl"]]))
        parts = []
        for cl in loads:
            lab = drawn.load_label(cl)
            pr = loop.pm_at_load_nodal(ev[c]["nodal"], cl)["pm_deg"]
            pp = loop.pm_at_load({k: ev[c][k] for k in ("gm1", "gmb", "gml", "rb", "cb", "cpb",
                                                          "cp1", "go1", "gol")}, cl)["pm_deg"]
            if sim is None:
                parts.append(f"{lab} {pr:.1f}/{pp:.1f}/not simulated")
            else:
                parts.append(f"{lab} {pr:.1f}/{pp:.1f}/{sim[c][lab]['pm_deg']:.1f}/"
                             f"{ext[c][lab]['pm_deg']:.1f}")
        L.append("     PM deg nodal/(5)-(8)/schematic/extracted: " + "; ".join(parts))
        if sim is not None:
            for what, figs in (("schematic", sim[c]), ("extracted", ext[c])):
                s_lo = min(figs.items(), key=lambda kv: kv[1]["pm_deg"])
                g_lo = min(figs.items(), key=lambda kv: kv[1]["gm_db"])
                L.append(f"     {what}: lowest PM of these {s_lo[1]['pm_deg']:.1f} deg at {s_lo[0]}, "
                         f"lowest GM {g_lo[1]['gm_db']:.1f} dB at {g_lo[0]}")
    if sim is None:
        L.append("  (--no-sim: buf_loop was not run; `make buf-sweep` sweeps 14 loads)")
    sw = res["switches"]
    L.append("-- DR-5 at ss_cold: worst Vthn + |Vthp| with body effect over 0..0.8 V: " +
             ", ".join(f"L {r['l_um']:g} um {r['worst_sum_v']:.3f} V" for r in sw["rows"]))
    L.append(f"   switch length: {sw['chosen_l_um']} um")
    vc = res["vcmt"]
    L.append(f"-- comparator: input length {vc['l_in_um']} um, VCMT floor = {vc['vcmt_v']} V (min per "
             "length: " + ", ".join(f"{r['l_um']:g} um {r['vcmt_min_v']:.2f} V"
                                     for r in vc["rows"]) + ")")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="reference buffer sizing (make size)")
    ap.add_argument("--tables", default="build/sizing")
    ap.add_argument("--circuits", default="circuits")
    ap.add_argument("--no-sim", action="store_true", help="do not run buf_loop (says so)")
    a = ap.parse_args(argv)
    try:
        tables = load_tables(a.tables)
    except gmid.TableError as e:
        print(f"size: {e}", file=sys.stderr)
        return 2
    try:
        ev = drawn.evaluate(a.tables, a.circuits)
    except drawn.DrawnError as e:
        print(f"size: {e}", file=sys.stderr)
        return 2
    res = {"targets": TARGETS, "loop_choice": choose_g_and_r(), "drawn": ev["corners"],
           "switches": switches(tables), "vcmt": vcmt(tables), "simulated": None, "extracted": None}
    if not a.no_sim:
        res["simulated"], res["extracted"] = {}, {}
        for c, f in ev["corners"].items():
            loads = sorted(set(LOCKED_LOADS + [predicted_min(f["pm_curve"])["cl"]]))
            res["simulated"][c] = simulate_loop(c, loads)
            res["extracted"][c] = simulate_loop(c, loads, schematic=False)
    print(report(res))
    out = Path(a.tables) / "size.json"
    out.write_text(json.dumps(res, indent=1, default=float))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
