"""make buf-sweep: the buffer's phase margin against load, simulated and predicted (outside CI).

Runs buf_loop (on the extracted core, which the sign-off judges, through `signoff sim
signoff/sar_adc.toml buf_loop`) at 14 loads from
20 pF to 15 nF (sizing/drawn.py SWEEP_LOADS) at tt, ss_cold and ff_hot, and the prediction of
make size ((5)/(8) of Yan et al., TCAS-II 2015, with the .op figures of the drawn buffer) at the
same loads, from the drawn circuit's nodal equations and from the paper's (5)/(8). Writes doc/buf_pm_vs_load.md (the table, naming the run) and doc/buf_pm_vs_load.png
(PM against load, simulated points and predicted lines; the reference document's Fig. 6 has the
same shape). Usage: python3 -m sizing.sweep [--tables build/sizing] [--doc doc]
"""
import argparse
import datetime
import subprocess
import sys
from pathlib import Path

from sizing import drawn, loop, size

COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def run(tables: str) -> dict:
    w = size.drawn_wiring(tables, "build/layout/sar_refbuf.gds", "signoff/sar_refbuf.toml")
    ev = drawn.evaluate(tables, wiring={k: v for k, v in w.items() if not k.startswith("_")})["corners"]
    out = {}
    for corner, f in ev.items():
        sim = size.simulate_loop(corner, drawn.SWEEP_LOADS, schematic=False)
        p = {k: f[k] for k in ("gm1", "gmb", "gml", "rb", "cb", "cpb", "cp1", "go1", "gol")}
        rows = []
        for cl in drawn.SWEEP_LOADS:
            lab = drawn.load_label(cl)
            pr = loop.pm_at_load_nodal(f["nodal"], cl)
            pp = loop.pm_at_load(p, cl)
            rows.append({"load": lab, "cl": cl, "pm_sim": sim[lab]["pm_deg"],
                         "gm_sim": sim[lab]["gm_db"], "ugf_sim_mhz": sim[lab]["ugf_mhz"],
                         "pm_pred": pr["pm_deg"], "ugf_pred_mhz": pr["ugf_hz"] / 1e6,
                         "gm_pred": pr["gm_db"],
                         "pm_pred_sch": loop.pm_at_load_nodal(f["schematic"]["nodal"], cl)["pm_deg"],
                         "pm_paper": pp["pm_deg"]})
        out[corner] = {"rows": rows, "pm_min_11": f["pm_min_deg"], "cl_pm_min_10": f["cl_pm_min"]}
    return out


def describe_run() -> str:
    try:
        rev = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                             text=True, timeout=20).stdout.strip()
    except OSError:
        rev = "unknown"
    return f"`make buf-sweep` on {datetime.date.today().isoformat()}, tree {rev or 'unknown'}"


def write_table(res: dict, path: Path, run_name: str) -> None:
    L = ["# Reference buffer: phase margin against load", "",
         f"Run: {run_name}. Simulated: buf_loop on the buffer's extracted core (Tian's double "
         "injection in the OUT-to-INN tie, sar_bias and the reference string on VREF as schematics, 1 nF "
         "pad route off). Predicted: make size's nodal equations of the circuit (sizing/loop.py), and "
         "the reference document's (5)/(8), both with the gm, gds and capacitances of an ngspice .op of "
         "the schematic at the same corner (sizing/drawn.py) and the drawn core's wiring on the loop "
         "nodes from make size's own extraction (sizing/wiring.py); the nodal figure without the wiring "
         "beside them. Written by sizing/sweep.py.", ""]
    for corner, r in res.items():
        L.append(f"## {corner}")
        L.append("")
        L.append(f"(10)/(11): lowest PM {r['pm_min_11']:.1f} deg at {r['cl_pm_min_10'] * 1e12:.0f} pF")
        L.append("")
        L.append("| load | PM simulated (deg) | PM predicted, nodal (deg) | PM nodal, no wiring (deg) | PM (5)/(8) (deg) | GM simulated (dB) | GM predicted (dB) | UGF simulated (MHz) | UGF predicted (MHz) |")
        L.append("|---|---|---|---|---|---|---|---|---|")
        for x in r["rows"]:
            L.append(f"| {x['load']} | {x['pm_sim']:.1f} | {x['pm_pred']:.1f} | {x['pm_pred_sch']:.1f} | "
                     f"{x['pm_paper']:.1f} | {x['gm_sim']:.1f} | {x['gm_pred']:.1f} | "
                     f"{x['ugf_sim_mhz']:.3g} | {x['ugf_pred_mhz']:.3g} |")
        lo_s = min(r["rows"], key=lambda x: x["pm_sim"])
        lo_p = min(r["rows"], key=lambda x: x["pm_pred"])
        L.append("")
        L.append(f"Lowest simulated PM {lo_s['pm_sim']:.1f} deg at {lo_s['load']}; lowest predicted "
                 f"{lo_p['pm_pred']:.1f} deg at {lo_p['load']}.")
        L.append("")
    path.write_text("\n".join(L))


def plot(res: dict, path: Path, run_name: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, r in res.items():
        cl = [x["cl"] * 1e12 for x in r["rows"]]
        ax.semilogx(cl, [x["pm_sim"] for x in r["rows"]], "o", color=COLORS[corner],
                    label=f"{corner} simulated")
        ax.semilogx(cl, [x["pm_pred"] for x in r["rows"]], "-", color=COLORS[corner],
                    label=f"{corner} make size")
        ax.semilogx(cl, [x["pm_paper"] for x in r["rows"]], ":", color=COLORS[corner], lw=0.8,
                    label=f"{corner} (5)/(8)")
    ax.axhline(40, color="k", lw=0.8, ls="--")
    ax.text(21, 41, "limit 40 deg", fontsize=7)
    ax.set_xlabel("load on VREF (pF)")
    ax.set_ylabel("phase margin (deg)")
    ax.set_title("Reference buffer PM against load (extracted core; predictions with its wiring)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower right")
    fig.text(0.01, 0.01, run_name.replace("`", ""), fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="buffer PM against load (make buf-sweep)")
    ap.add_argument("--tables", default="build/sizing")
    ap.add_argument("--doc", default="doc")
    a = ap.parse_args(argv)
    res = run(a.tables)
    name = describe_run()
    doc = Path(a.doc)
    write_table(res, doc / "buf_pm_vs_load.md", name)
    plot(res, doc / "buf_pm_vs_load.png", name)
    print(f"wrote {doc / 'buf_pm_vs_load.md'} and {doc / 'buf_pm_vs_load.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
