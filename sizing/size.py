"""make size: the reference buffer's local-loop procedure, evaluated on the circuit as drawn.

Reference: Z. Yan et al., "A 0.0045-mm2 32.4-uW Two-Stage Amplifier for pF-to-nF Load Using CM
Frequency Compensation", IEEE TCAS-II, 2015, Sections II-B to III-C (equations in sizing/loop.py).
Project constraints: architecture.md's budgets and Revision 2, DR-5, DR-10, DR-11, DR-14.

Printed in this order:
 1. The procedure: (13) places the complex pole pair w_p2 = w_p3 = k w_mu for PM_LFL = 80 deg;
    (13) with (14) at PM_overall = 65 deg and the reference's w_mu = 1.5 GBW gives GmbRb (about 4).
 2. The drawn core's wiring capacitance on the loop nodes v1, vb, g, ng10 (and OUT, nf1, nf2), from
    make size's own extraction of build/layout/sar_refbuf.gds (sizing/wiring.py; no layout, or a
    node missing from the extraction, and make size fails), and each node's capacitance per corner
    without and with it.
 3. The drawn buffer at each corner (sizing/drawn.py: sizes from circuits/sar_refbuf.sp, gm, gds
    and capacitances from an ngspice .op of it, plus the wiring of 2): Gm1, Gmb, GmL, go1, goL, Rb,
    Cb, Cp1 (with its MIM and Cbat in series with M10's gate), Cpb, GmbRb, A1; (2) PM_LFL at 20 pF,
    (3) the lightest load for 45 deg, (4) LG at the locked loads, (10) the load and (11) the value of
    lowest PM, DR-11's ratio, the 10 nF bandwidth identity of Revision 2 and the 20 pF decay rate.
 4. Predicted PM and GM against load (nodal, without and with the wiring) beside the simulated ones:
    buf_loop run through `signoff sim` on the schematic and on the extracted core at the four locked
    loads and at the load of lowest predicted PM, each corner (skipped with --no-sim, which says so),
    and how far the prediction sits from the extracted core.
 5. The Gmb the loop needs for Revision 3's design centre at each corner (sizing/gmb.py), with Rb as
    drawn and with GmbRb kept, and the current it takes (M3/M4 from VDD, IBIAS units).
 6. Switch lengths (Vthn + |Vthp| <= 0.9 V with body effect, DR-5) and the comparator's VCMT floor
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

from sizing import drawn, gmb, gmid, kit, loop, wiring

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
WIRING_NODES = wiring.LOOP_NODES + ("OUT", "nf1", "nf2")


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


def gm_excess(res: dict, corner: str) -> float:
    """The nodal model's 20 pF gain margin less buf_loop's on the extracted core at that corner, dB
    (0 without the simulation): what the Gmb search takes off the nodal figure."""
    ext = res.get("extracted")
    if not ext:
        return 0.0
    lab = drawn.load_label(20e-12)
    pred = loop.pm_at_load_nodal(res["drawn"][corner]["nodal"], 20e-12)["gm_db"]
    return pred - ext[corner][lab]["gm_db"]


def gmb_needed(res: dict, tables: dict) -> dict:
    """At each corner, the smallest Gmb for the design centre (sizing/gmb.py), Rb as drawn and with
    GmbRb kept, and the current account of each."""
    out = {}
    for c, f in res["drawn"].items():
        ex = gm_excess(res, c)
        row = {"gm_excess": ex, "drawn": gmb.judge(f["nodal"], gm_excess=ex)}
        for key, keep in (("rb_drawn", False), ("gmbrb_kept", True)):
            r = gmb.search(f["nodal"], f["mirror"], tables[c], keep, gm_excess=ex)
            r["account"] = gmb.account(f["mirror"], r["at"]["i8"], f["i_buf"])
            r.pop("scan")
            row[key] = r
        out[c] = row
    return out


def gmb_design(res: dict, tables: dict) -> dict:
    """The largest Gmb ratio over the corners for each case, and what it costs at tt."""
    g, out = res["gmb"], {}
    for key, keep in (("rb_drawn", False), ("gmbrb_kept", True)):
        found = {c: r[key]["at"]["k"] for c, r in g.items() if r[key]["found"]}
        if len(found) != len(g):
            out[key] = None
            continue
        corner = max(found, key=found.get)
        f = res["drawn"]["tt"]
        _, i8 = gmb.scaled(f["nodal"], f["mirror"], tables["tt"], found[corner], keep)
        out[key] = {"k": found[corner], "corner": corner, "i8": i8,
                    "account": gmb.account(f["mirror"], i8, f["i_buf"])}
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
    L += wiring_report(res)
    L.append("-- the drawn buffer at each corner, from an ngspice .op (build/sizing/op/<corner>/op.log), "
             "node capacitances with the drawn wiring above")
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
    L.append("-- phase margin against load: predicted by the drawn circuit's nodal equations "
             "(sizing/loop.py) with the schematic's .op figures alone and with the drawn wiring added, and by the reference "
             "document's (5)/(8) (with the wiring); simulated (buf_loop through signoff sim) on the "
             "schematic, which has no wiring, and on the extracted core, which the sign-off judges")
    sim = res.get("simulated")
    ext = res.get("extracted")
    gaps = {}
    for c in corners:
        cur = ev[c]["pm_curve"]
        pmin = predicted_min(cur)
        ppmin = predicted_min(ev[c]["pm_curve_paper"])
        L.append(f"  {c}: predicted lowest PM {pmin['pm_deg']:.1f} deg at "
                 f"{drawn.load_label(pmin['cl'])} (nodal with wiring; schematic alone "
                 f"{predicted_min(ev[c]['schematic']['pm_curve'])['pm_deg']:.1f} deg; (5)/(8): "
                 f"{ppmin['pm_deg']:.1f} deg at {drawn.load_label(ppmin['cl'])}; analytic (10)/(11): "
                 f"{ev[c]['pm_min_deg']:.1f} deg at {ev[c]['cl_pm_min'] * 1e12:.0f} pF)")
        loads = sorted(set(LOCKED_LOADS + [pmin["cl"]]))
        parts, gparts = [], []
        for cl in loads:
            lab = drawn.load_label(cl)
            n0 = loop.pm_at_load_nodal(ev[c]["schematic"]["nodal"], cl)
            nw = loop.pm_at_load_nodal(ev[c]["nodal"], cl)
            pp = loop.pm_at_load({k: ev[c][k] for k in ("gm1", "gmb", "gml", "rb", "cb", "cpb",
                                                          "cp1", "go1", "gol")}, cl)["pm_deg"]
            if sim is None:
                parts.append(f"{lab} {n0['pm_deg']:.1f}/{nw['pm_deg']:.1f}/{pp:.1f}/-/-")
                gparts.append(f"{lab} {n0['gm_db']:.1f}/{nw['gm_db']:.1f}/-/-")
            else:
                e = ext[c][lab]
                parts.append(f"{lab} {n0['pm_deg']:.1f}/{nw['pm_deg']:.1f}/{pp:.1f}/"
                             f"{sim[c][lab]['pm_deg']:.1f}/{e['pm_deg']:.1f}")
                gparts.append(f"{lab} {n0['gm_db']:.1f}/{nw['gm_db']:.1f}/"
                              f"{sim[c][lab]['gm_db']:.1f}/{e['gm_db']:.1f}")
                gaps.setdefault(c, []).append((lab, nw["pm_deg"] - e["pm_deg"],
                                               n0["pm_deg"] - e["pm_deg"], nw["gm_db"] - e["gm_db"]))
        L.append("     PM deg nodal schematic/nodal wired/(5)-(8)/sim schematic/sim extracted: "
                 + "; ".join(parts))
        L.append("     GM dB  nodal schematic/nodal wired/sim schematic/sim extracted: "
                 + "; ".join(gparts))
        if sim is not None:
            for what, figs in (("schematic", sim[c]), ("extracted", ext[c])):
                s_lo = min(figs.items(), key=lambda kv: kv[1]["pm_deg"])
                g_lo = min(figs.items(), key=lambda kv: kv[1]["gm_db"])
                L.append(f"     {what}: lowest PM of these {s_lo[1]['pm_deg']:.1f} deg at {s_lo[0]}, "
                         f"lowest GM {g_lo[1]['gm_db']:.1f} dB at {g_lo[0]}")
    if sim is None:
        L.append("  (--no-sim: buf_loop was not run; `make buf-sweep` sweeps 14 loads)")
    else:
        L.append("  prediction less buf_loop on the extracted core, at these loads (PM deg with the wiring; "
                 "without it; GM dB with it):")
        for c, g in gaps.items():
            L.append(f"    {c}: PM {min(x[1] for x in g):+.1f}..{max(x[1] for x in g):+.1f} "
                     f"(schematic alone {min(x[2] for x in g):+.1f}..{max(x[2] for x in g):+.1f}); "
                     "GM " + ", ".join(f"{x[0]} {x[3]:+.1f}" for x in g))
    L += gmb_report(res)
    sw = res["switches"]
    L.append("-- DR-5 at ss_cold: worst Vthn + |Vthp| with body effect over 0..0.8 V: " +
             ", ".join(f"L {r['l_um']:g} um {r['worst_sum_v']:.3f} V" for r in sw["rows"]))
    L.append(f"   switch length: {sw['chosen_l_um']} um")
    vc = res["vcmt"]
    L.append(f"-- comparator: input length {vc['l_in_um']} um, VCMT floor = {vc['vcmt_v']} V (min per "
             "length: " + ", ".join(f"{r['l_um']:g} um {r['vcmt_min_v']:.2f} V"
                                     for r in vc["rows"]) + ")")
    return "\n".join(L)


def drawn_wiring(tables: str, layout: str, config: str) -> dict:
    """Extract the drawn core into <tables>/extracted (emptied first) and read its wiring on the
    nodes of the nodal model: the four of Revision 3 (v1, vb, g, ng10) and OUT, nf1, nf2."""
    net = wiring.extract(layout, config, Path(tables) / "extracted")
    w = wiring.read(net, WIRING_NODES)
    w["_netlist"] = str(net)
    return w


def wiring_report(res) -> list:
    """The drawn core's wiring per loop node, and the node capacitance per corner with and without it."""
    w, ev = res["wiring"], res["drawn"]
    corners = list(ev)
    L = [f"-- the drawn core's wiring (signoff extract of build/layout/sar_refbuf.gds, "
         f"{w['_netlist']}; Magic's capacitance, the same at every corner), fF, summed as to AC "
         "ground = to VSS + to VDD + to other nets (largest listed)"]
    for node in WIRING_NODES:
        r = w[node]
        big = sorted(((v, n) for n, v in r["to"].items() if n not in ("VSS", "VDD", "0")),
                     reverse=True)[:3]
        tied = "".join(f"; with {n} ({v * 1e15:.1f} fF of it, tied on through the refresh's switch "
                       "while TRK is low)" for n, v in r["tied"].items())
        L.append(f"  {node:5s} {r['total'] * 1e15:6.1f} = VSS {r['vss'] * 1e15:.1f} + VDD "
                 f"{r['vdd'] * 1e15:.1f} + nets {r['nets'] * 1e15:.1f} ("
                 + ", ".join(f"{n} {v * 1e15:.1f}" for v, n in big) + ")" + tied)
    for c in corners:
        t = ev[c]["ties"]
        if t:
            L.append(f"  {c}: tied wiring behind its switch: " + ", ".join(
                f"{n} on {x['node']} {x['c'] * 1e15:.0f} fF through {1e-3 / x['g_sw']:.1f} kohm, pole "
                f"{x['w_pole'] / (2 * math.pi) / 1e6:.0f} MHz" for n, x in t.items()))
    L.append("  node capacitance to AC ground per corner, pF: schematic .op alone -> with the wiring")
    names = (("v1 (Cp1n, no Cbat)", "cp1n"), ("vb (Cpb)", "cpb"), ("g (Cg)", "cg"),
             ("ng10 (Cng)", "cng"), ("nf1", "c_nf1"), ("nf2", "c_nf2"))
    L.append(f"  {'':20s}" + "".join(f"{c:>18s}" for c in corners))
    for lab, key in names:
        L.append(f"  {lab:20s}" + "".join(
            f"{ev[c]['schematic']['nodal'][key] * 1e12:8.3f} -> {ev[c]['nodal'][key] * 1e12:.3f}"
            .rjust(18) for c in corners))
    return L


def gmb_report(res) -> list:
    g = res.get("gmb")
    if not g:
        return []
    L = [f"-- the Gmb the loop needs (sizing/gmb.py): design centre of Revision 3 at each locked "
         f"corner, PM >= {gmb.PM_MIN_DEG:.0f} deg at every load 20 pF..10 nF ({len(gmb.SEARCH_LOADS)} "
         f"loads) and GM >= {gmb.GM_MIN_DB:.0f} dB at 20 pF, by the nodal model with the wiring; M7/M8 "
         "at their drawn 4 x 5/2 um, gm/ID from the corner's table at the new current density"]
    if res.get("extracted"):
        L.append("   GM judged as the nodal figure less its excess over buf_loop on the extracted core at "
                 "20 pF in this run: " + ", ".join(f"{c} {r['gm_excess']:+.1f} dB"
                                                   for c, r in g.items()))
    else:
        L.append("   (--no-sim: GM judged on the nodal figure as it is, which reads high)")
    for c, r in g.items():
        d = r["drawn"]
        f = res["drawn"][c]
        L.append(f"  {c}: as drawn Gmb {f['gmb'] * 1e6:.0f} uS (M7/M8 {f['mirror']['i8'] * 1e6:.1f} uA "
                 f"each), Rb {f['rb'] / 1e3:.1f} kohm: lowest PM {d['pm_min']:.1f} deg at "
                 f"{drawn.load_label(d['cl_pm_min'])}, GM(20p) {d['gm20']:.1f} dB: "
                 + ("holds" if d["ok"] else "misses"))
        for key, what in (("rb_drawn", "Rb as drawn"), ("gmbrb_kept", "GmbRb kept")):
            x = r[key]
            at, acc = x["at"], x["account"]
            head = (f"    {what:11s}: " + ("smallest" if x["found"] else "NO Gmb on 0.5-4x holds; best")
                    + f" Gmb {x['gmb'] * 1e6:.0f} uS ({at['k']:.2f}x), Rb {x['rb'] / 1e3:.1f} kohm, "
                    f"GmbRb {x['gmbrb']:.2f}: PM {at['pm_min']:.1f} deg at "
                    f"{drawn.load_label(at['cl_pm_min'])}, GM(20p) {at['gm20']:.1f} dB")
            w = x["windows"]
            if x["found"] and len(w) <= 2:
                head += "; holds on " + ", ".join(f"{a:.2f}-{b:.2f}x" for a, b in w) + \
                    f" of the {gmb.K_GRID[0]:.2f}-{gmb.K_GRID[-1]:.2f}x grid"
            elif x["found"]:
                head += (f"; holds only in {len(w)} pieces of the grid between {w[0][0]:.2f} and "
                         f"{w[-1][1]:.2f}x: a margin sits at its floor there")
            if not x["found"]:
                head += (f"; best PM {x['best_pm']['pm_min']:.1f} deg at {x['best_pm']['k']:.2f}x, "
                         f"best GM {x['best_gm']['gm20']:.1f} dB at {x['best_gm']['k']:.2f}x")
            L.append(head)
            L.append(f"      current: M7/M8 {f['mirror']['i8'] * 1e6:.1f} -> {at['i8'] * 1e6:.1f} uA each, "
                     f"so M3/M4 {f['mirror']['i3'] * 1e6:.1f} -> {acc['i3_new'] * 1e6:.1f} uA each "
                     f"(x{acc['m3_ratio']:.2f}; tail unchanged): {acc['di_vdd'] * 1e6:+.1f} uA from VDD, "
                     f"{acc['units_total']:.1f} IBIAS units of {acc['i_unit'] * 1e6:.2f} uA; made by "
                     f"{acc['m3_fingers_side']:+.2f} fingers (6.4/4) a side, or Mb4 fed "
                     f"{acc['mb4_units_new']:.2f} units ({acc['mb4_extra_vdd'] * 1e6:+.1f} uA more); "
                     f"buffer {f['i_buf'] * 1e6:.1f} -> {acc['i_buf_new'] * 1e6:.1f} uA")
    d = res.get("gmb_design")
    if d:
        L.append("  the design's need, the largest ratio over the three corners (taken as one ratio for "
                 "every corner), and its account at tt against the "
                 f"{TARGETS['i_buf_max'] * 1e6:.0f} uA budget:")
        for key, what in (("rb_drawn", "Rb as drawn"), ("gmbrb_kept", "GmbRb kept")):
            x = d[key]
            if x is None:
                L.append(f"    {what}: no corner's Gmb was found, so none is stated")
                continue
            acc = x["account"]
            L.append(f"    {what}: Gmb x {x['k']:.2f} (set by {x['corner']}); at tt M7/M8 "
                     f"{x['i8'] * 1e6:.1f} uA each, {acc['di_vdd'] * 1e6:+.1f} uA from VDD "
                     f"({acc['units_total']:.1f} IBIAS units), buffer {acc['i_buf_new'] * 1e6:.1f} uA: "
                     + ("within" if acc["i_buf_new"] <= TARGETS["i_buf_max"] else "OVER") + " budget")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="reference buffer sizing (make size)")
    ap.add_argument("--tables", default="build/sizing")
    ap.add_argument("--circuits", default="circuits")
    ap.add_argument("--layout", default="build/layout/sar_refbuf.gds")
    ap.add_argument("--config", default="signoff/sar_refbuf.toml",
                    help="the configuration whose extraction of the drawn core is read")
    ap.add_argument("--no-sim", action="store_true", help="do not run buf_loop (says so)")
    a = ap.parse_args(argv)
    try:
        tables = load_tables(a.tables)
    except gmid.TableError as e:
        print(f"size: {e}", file=sys.stderr)
        return 2
    try:
        wires = drawn_wiring(a.tables, a.layout, a.config)
    except (wiring.WiringError, drawn.DrawnError) as e:
        print(f"size: {e}", file=sys.stderr)
        return 2
    try:
        ev = drawn.evaluate(a.tables, a.circuits,
                            wiring={k: v for k, v in wires.items() if not k.startswith("_")})
    except drawn.DrawnError as e:
        print(f"size: {e}", file=sys.stderr)
        return 2
    res = {"targets": TARGETS, "loop_choice": choose_g_and_r(), "drawn": ev["corners"],
           "wiring": wires, "switches": switches(tables), "vcmt": vcmt(tables), "simulated": None,
           "extracted": None}
    if not a.no_sim:
        res["simulated"], res["extracted"] = {}, {}
        for c, f in ev["corners"].items():
            loads = sorted(set(LOCKED_LOADS + [predicted_min(f["pm_curve"])["cl"]]))
            res["simulated"][c] = simulate_loop(c, loads)
            res["extracted"][c] = simulate_loop(c, loads, schematic=False)
    try:
        res["gmb"] = gmb_needed(res, tables)
        res["gmb_design"] = gmb_design(res, tables)
    except gmid.TableError as e:
        print(f"size: the Gmb search: {e}", file=sys.stderr)
        return 2
    print(report(res))
    out = Path(a.tables) / "size.json"
    out.write_text(json.dumps(res, indent=1, default=float))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
