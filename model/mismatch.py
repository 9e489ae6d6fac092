"""The code error's spread over parts with mismatch drawn (make mismatch; outside CI).

Each of N_PARTS model parts converts conv8's eight DC levels (5 % + k 90 %/7 of range, differential, at
the 0.4 V common mode, back to back from a settled reference) with its own random offsets beside the
systematic ones of the block runs:
    CDAC        each group of n units C = C_u (n + sqrt(n) sigma_u e)       (model/cdac.py, the kit's
                MIM mismatch: sigma_u = 1 % / sqrt(W L / um2) a unit)
    comparator  V_os = V_os,sys + sigma_cmp e        V_os,sys: cmp_offset with nominal devices
    buffer      VREF = VREF_run + sigma_buf e        VREF_run: ref_kick's running reference (the
                buffer's systematic offset in it); VCM = VREF/2 and VCMT = 27/40 VREF follow, as taps of
                the string on VREF (circuits/sar_refstring.sp)
with e ~ N(0, 1), each source from its own fixed seed: a part draws the same offsets alone and with the
others, so the per-source cases are the combined case's parts with the other sources at nominal.
sigma_cmp and sigma_buf are the sign-off's: rows cmp_offset_sigma and buf_offset_sigma of its last
report (30 fixed-seed samples at tt each, statistic sigma = the samples' standard deviation), checked
against the samples in the report's own run folders. No noise is drawn (kT/C, comparator and reference
noise off): each part's figure is its DC code error, as conv8 judges it on transistors, whose transient
has no device noise:
    err_k = |code_k - ideal_k|, ideal_k = floor(Vdiff_k / LSB) + 512 (conv8.sp),  worst = max_k err_k
The spread over the parts: median, 90th and 99th percentile (linear between order statistics), maximum,
and the share of parts whose worst error exceeds the conv rows' 4 LSB.

The Makefile's `mismatch` runs three steps:
  python3 -m model.mismatch --sigmas REPORT        the two sigmas from the report; fails without them
  signoff sim signoff/sar_adc.toml mismatch --corner tt --out build/mismatch
                                                   the command bench `mismatch` (this module, no
                                                   argument): block runs at tt with 20 pF
                                                   (model/params.py), the parts; prints name = value
                                                   lines, writes mismatch.json in $SIGNOFF_DIR
  python3 -m model.mismatch --doc build/mismatch   doc/mismatch.md, doc/ds_mismatch.png and the
                                                   datasheet's mismatch block from that mismatch.json
The report is $MISMATCH_REPORT, else build/signoff/sar_adc/report.json.
"""
import datetime
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import agree, params, spice
from .sar import Converter

ROOT = spice.ROOT
REPORT = ROOT / "build" / "signoff" / "sar_adc" / "report.json"
CONFIG = ROOT / "signoff" / "sar_adc.toml"
LEVELS = agree.LEVELS                 # differential volts, conv8's
CM = agree.CM
LSB = 1.6 / 1024
CREF = "20p"
CORNER = "tt"                         # the corner of the two sigma rows
N_PARTS = 200
SEED = 4242                           # CDAC units; comparator SEED + 1, buffer SEED + 2
LIMIT_LSB = 4                         # rows conv_tt and conv_codes
ROWS = {"cmp": "cmp_offset_sigma", "buf": "buf_offset_sigma"}
UNITS = {"V": 1.0, "mV": 1e-3, "uV": 1e-6}
CASES = (("all", "all three drawn"), ("cmp", "comparator offset only"), ("buf", "buffer offset only"),
         ("cdac", "CDAC units only"))


# ---- the sign-off report: the two sigmas and the run ----

def spec_row(name, config=CONFIG):
    """A [[spec]] row of the sign-off configuration or of the locked file it includes."""
    cfg = tomllib.loads(Path(config).read_text())
    rows = list(cfg.get("spec", []))
    if "include" in cfg:
        rows += tomllib.loads((ROOT / cfg["include"]).read_text()).get("spec", [])
    for row in rows:
        if row["name"] == name:
            return row
    raise ValueError(f"{config} has no [[spec]] row {name}")


def printed(log, name):
    """The values printed as `name = number` in a run's log."""
    pat = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    out = []
    for line in Path(log).read_text(errors="replace").splitlines():
        m = pat.match(line.strip())
        if m:
            out.append(float(m.group(1)))
    return out


def read_sigma(report_path, row_name, config=CONFIG):
    """One sigma row of a sign-off report: the statistic (report['figures']['spec.ROW'], in the row's
    unit; the row's item in report['checks']['spec']['items'] says where and over how many samples) and
    its samples (the figure printed in each run folder spec/BENCH/CORNER_sample_K/run.log beside the
    report). Raises ValueError on a missing report, row, figure or sample, and when the samples' standard
    deviation is not the report's figure."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise ValueError(f"no sign-off report at {report_path}: run `signoff run signoff/sar_adc.toml` first")
    report = json.loads(report_path.read_text())
    row = spec_row(row_name, config)
    if row.get("statistic") != "sigma":
        raise ValueError(f"row {row_name} is not a sigma row (statistic {row.get('statistic')!r})")
    if row.get("unit") not in UNITS:
        raise ValueError(f"row {row_name}: unit {row.get('unit')!r} is not one of {', '.join(UNITS)}")
    spec = report.get("checks", {}).get("spec")
    if not spec:
        raise ValueError(f"{report_path} has no spec check")
    items = [i for i in spec.get("items", []) if i.get("name") == row_name]
    if not items:
        raise ValueError(f"{report_path} has no row {row_name}")
    item = items[0]
    m = re.search(r" at (\S+), sigma of (\d+) samples", item.get("text", ""))
    if item.get("status") == "error" or not m:
        raise ValueError(f"row {row_name} in {report_path} gave no sigma: {item.get('text', '')}")
    where, n = m.group(1), int(m.group(2))
    if where != CORNER:
        raise ValueError(f"row {row_name} was judged at {where}; the model's block runs are at {CORNER}")
    figs = report.get("figures", {})
    key = next((k for k in (f"spec.{row_name}", f"spec.{row_name}.schematic") if k in figs), None)
    if key is None or not math.isfinite(float(figs[key])):
        raise ValueError(f"{report_path} has no figure spec.{row_name}")
    sigma = float(figs[key])
    bench, quantity = row["figure"].split(".", 1)
    folder = report_path.parent / "spec" / bench
    logs = sorted(folder.glob(f"{where}_sample_*/run.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if len(logs) != n:
        raise ValueError(f"{folder}: {len(logs)} sample runs at {where}, the report's row has {n}")
    samples = []
    for log in logs:
        vals = set(printed(log, quantity))
        if len(vals) != 1:
            raise ValueError(f"{log}: {len(vals)} distinct values of {quantity}, one expected")
        samples.append(vals.pop())
    sd = statistics.stdev(samples)
    if not math.isclose(sd, sigma, rel_tol=1e-9, abs_tol=1e-12):
        raise ValueError(f"{folder}: the samples' sigma {sd:.6g} is not the report's {sigma:.6g} "
                         f"(run folders from another run)")
    scale = UNITS[row["unit"]]
    return {"row": row_name, "figure": row["figure"], "unit": row["unit"], "sigma": sigma,
            "sigma_v": sigma * scale, "samples": samples, "mean": statistics.fmean(samples),
            "status": item.get("status"), "text": item.get("text", ""), "n": n, "corner": where}


def read_sigmas(report_path, config=CONFIG):
    return {k: read_sigma(report_path, row, config) for k, row in ROWS.items()}


def report_run(report_path):
    """What names the sign-off run: the report holds no date and no tree, so its file time; its verdict,
    the signoff version, the checks not run, and which of its input files differ from this tree's."""
    report_path = Path(report_path)
    rep = json.loads(report_path.read_text())
    written = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    differ = []
    inputs = rep.get("inputs", {})
    for path, digest in inputs.items():
        f = Path(path) if Path(path).is_absolute() else ROOT / path
        if not f.is_file() or hashlib.sha256(f.read_bytes()).hexdigest() != digest:
            differ.append(path)
    try:
        shown = str(report_path.resolve().relative_to(ROOT))
    except ValueError:
        shown = str(report_path)
    conv_tt = next((i.get("text", "") for i in rep.get("checks", {}).get("spec", {}).get("items", [])
                    if i.get("name") == "conv_tt"), None)
    return {"path": shown, "written_utc": written.strftime("%Y-%m-%d %H:%M UTC"),
            "verdict": rep.get("verdict", "?"), "version": rep.get("version", "?"),
            "not_run": rep.get("not_run", []), "inputs": len(inputs), "inputs_differ": differ,
            "conv_tt": conv_tt}


def report_path():
    return Path(os.environ.get("MISMATCH_REPORT") or REPORT)


# ---- the parts (no simulation) ----

def ideal_codes(levels=LEVELS):
    return np.clip(np.floor(np.asarray(levels) / LSB) + 512, 0, 1023).astype(int)


def part_errors(p, parts, cdac_seed=None, cmp_offsets=0.0, ref_offsets=0.0, levels=LEVELS):
    """|code - ideal| of each level and part (levels x parts): CDAC units drawn from cdac_seed (None:
    nominal), per-part comparator and reference offsets in V."""
    conv = Converter(p, draws=parts, seed=cdac_seed, mismatch=cdac_seed is not None,
                     cmp_offset=cmp_offsets, ref_offset=ref_offsets)
    codes = np.array([conv.convert(CM + vd / 2, CM - vd / 2) for vd in levels])
    return np.abs(codes - ideal_codes(levels)[:, None])


def offsets(sigma, parts, seed):
    return np.random.default_rng(seed).standard_normal(parts) * sigma


def spread(worst, limit=LIMIT_LSB):
    """Median, 90th and 99th percentile, maximum of the parts' worst errors, and the share above limit."""
    w = np.asarray(worst, dtype=float)
    return {"median": float(np.median(w)), "p90": float(np.percentile(w, 90)),
            "p99": float(np.percentile(w, 99)), "max": float(w.max()), "over": float(np.mean(w > limit))}


def run_parts(p, sigma_cmp, sigma_buf, parts=N_PARTS, seed=SEED, levels=LEVELS):
    """The nominal part's errors and, for each case of CASES, each part's worst error, with the offsets
    drawn (V)."""
    oc = offsets(sigma_cmp, parts, seed + 1)
    ob = offsets(sigma_buf, parts, seed + 2)
    kw = {"all": {"cdac_seed": seed, "cmp_offsets": oc, "ref_offsets": ob},
          "cmp": {"cmp_offsets": oc}, "buf": {"ref_offsets": ob}, "cdac": {"cdac_seed": seed}}
    nominal = part_errors(p, 1, levels=levels)[:, 0]
    worst = {k: part_errors(p, parts, levels=levels, **kw[k]).max(axis=0) for k, _ in CASES}
    return nominal, worst, oc, ob


# ---- the command bench ----

def tree():
    """This checkout's HEAD, '+changes' when tracked files differ from it."""
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    rev = git("rev-parse", "--short", "HEAD") or "?"
    return rev + ("+changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def record(p, sig, run, parts_result, parts=N_PARTS, seed=SEED):
    """Everything a run found, as mismatch.json holds it (and the documents read)."""
    nominal, worst, oc, ob = parts_result
    share = p.c_unit * sum(p.units["p"]) / (p.c_unit * sum(p.units["p"]) + p.cp_top["p"])
    return {
        "generated_by": "model/mismatch.py (command bench `mismatch`)",
        "tree": tree(), "date_utc": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "corner": p.corner, "temp": p.temp, "vdd": p.vdd, "cref": p.cref, "parts": parts, "seed": seed,
        "report": run, "sigmas": sig, "sigma_unit": p.sigma_unit, "w_um": p.w_um, "l_um": p.l_um,
        "cmp_offset_sys_v": p.cmp_offset, "vref_run_v": p.ref.v_mean, "array_share": share,
        "levels_v": list(LEVELS), "ideal": ideal_codes().tolist(), "nominal_err": np.asarray(nominal).tolist(),
        "worst": {k: np.asarray(worst[k]).tolist() for k, _ in CASES},
        "stats": {k: spread(worst[k]) for k, _ in CASES},
        "cmp_offsets_v": np.asarray(oc).tolist(), "buf_offsets_v": np.asarray(ob).tolist(),
    }


def bench_main():
    t0 = time.time()
    header, netlist, rundir = spice.corner_env()
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner != CORNER:
        raise ValueError(f"the sigmas are the sign-off's at {CORNER}: run with --corner {CORNER} (got {corner})")
    rep = report_path()
    sig = read_sigmas(rep)                         # before any block run: no report, no run
    run = report_run(rep)
    p = params.extract(rundir / "blocks", CREF, header=header, netlist=netlist, noise=False)
    out = record(p, sig, run, run_parts(p, sig["cmp"]["sigma_v"], sig["buf"]["sigma_v"]))
    (rundir / "mismatch.json").write_text(json.dumps(out, indent=1) + "\n")
    for name, v in figures(out).items():
        print(f"{name} = {v:.6g}")
    print(f"wall_s = {time.time() - t0:.1f}")


def figures(out):
    """The `name = value` lines of a run."""
    f = {"nominal_max_err_lsb": max(out["nominal_err"]), "parts": out["parts"],
         "sigma_cmp_mv": out["sigmas"]["cmp"]["sigma_v"] * 1e3,
         "sigma_buf_mv": out["sigmas"]["buf"]["sigma_v"] * 1e3,
         "sigma_unit_pct": out["sigma_unit"] * 100, "cmp_offset_sys_mv": out["cmp_offset_sys_v"] * 1e3,
         "vref_run_v": out["vref_run_v"]}
    for k, _ in CASES:
        s = out["stats"][k]
        f.update({f"{k}_median_lsb": s["median"], f"{k}_p90_lsb": s["p90"], f"{k}_p99_lsb": s["p99"],
                  f"{k}_max_lsb": s["max"], f"{k}_over{LIMIT_LSB}_frac": s["over"]})
    return f


# ---- the documents ----

def find_run(folder):
    found = sorted(Path(folder).rglob("mismatch.json"))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} mismatch.json files, one expected (run `make mismatch`)")
    return found[0]


def results_table(out):
    lines = ["| parts with | median | 90th percentile | 99th percentile | maximum | parts over "
             f"{LIMIT_LSB} LSB |", "|---|---|---|---|---|---|",
             "| corner only (the nominal part) | " + f"{max(out['nominal_err']):g} | " * 4
             + f"{100 if max(out['nominal_err']) > LIMIT_LSB else 0:.1f} % |"]
    for k, what in CASES:
        s = out["stats"][k]
        lines.append(f"| {what} | {s['median']:g} | {s['p90']:g} | {s['p99']:g} | {s['max']:g} | "
                     f"{s['over'] * 100:.1f} % |")
    return "\n".join(lines)


def run_words(out, sep="; "):
    r = out["report"]
    return (f"model at {out['corner']} with {out['cref'][:-1]} pF: block runs on tree {out['tree']}, "
            f"{out['date_utc']}{sep}sigmas from the sign-off report written {r['written_utc']}")


def sigma_rows(out):
    lines = ["| source | sigma | drawn as | from |", "|---|---|---|---|"]
    for k in ("cmp", "buf"):
        s = out["sigmas"][k]
        if k == "cmp":
            what, how = "comparator input offset", "added to the comparator's systematic offset"
            size = (f"{s['sigma']:.4g} {s['unit']} at its inputs ({s['sigma_v'] / LSB:.2f} LSB); "
                    f"{s['sigma_v'] / out['array_share'] / LSB:.2f} LSB at the converter's input (divided by "
                    f"the array's share of the top plate, {out['array_share']:.3f})")
        else:
            what, how = "buffer input offset", "added to VREF; VCM and VCMT, its string's taps, follow"
            gain = s["sigma_v"] / out["vref_run_v"]
            size = (f"{s['sigma']:.4g} {s['unit']} ({gain * 100:.3f} % of VREF: "
                    f"{gain * max(abs(v) for v in out['levels_v']) / LSB:.2f} LSB at the 5 % and 95 % levels)")
        lines.append(f"| {what} | {size} | {how} | row {s['row']} ({s['figure']}): \"{s['text']}\", status "
                     f"{s['status']}; its {s['n']} samples {min(s['samples']):.3f} to {max(s['samples']):.3f} "
                     f"{s['unit']}, mean {s['mean']:.3f} {s['unit']} |")
    lines.append(f"| CDAC unit | {out['sigma_unit'] * 100:.3f} % a unit | each group of n units "
                 f"C_u (n + sqrt(n) sigma_u e), the P and N sides apart | the kit's MIM mismatch "
                 f"(model/cdac.py): 1 % / sqrt({out['w_um']:g} um x {out['l_um']:g} um) |")
    return "\n".join(lines)


def paragraphs(*parts):
    """Text paragraphs wrapped at 105 columns; tables, images and headings as they are."""
    import textwrap
    out = []
    for p in parts:
        keep = p.startswith(("|", "!", "#"))
        out.append(p if keep else textwrap.fill(" ".join(p.split()), 105, break_on_hyphens=False))
    return "\n\n".join(out) + "\n"


def write_doc(out, json_path, doc_dir=ROOT / "doc", datasheet=None):
    """doc/mismatch.md, doc/ds_mismatch.png and the datasheet's mismatch block from one run."""
    doc_dir = Path(doc_dir)
    datasheet = Path(datasheet) if datasheet else doc_dir / "datasheet.md"
    r = out["report"]
    try:
        src = str(Path(json_path).resolve().relative_to(ROOT))
    except ValueError:
        src = str(json_path)
    differ = r["inputs_differ"]
    inputs = (f"all {r['inputs']} of its input files are equal to those of tree {out['tree']}" if not differ
              else f"{len(differ)} of its {r['inputs']} input files differ from tree {out['tree']}'s: "
                   + ", ".join(differ[:8]) + (" and more" if len(differ) > 8 else ""))
    not_run = ", ".join(r["not_run"]) if r["not_run"] else "none"
    per = {k: out["stats"][k]["median"] for k in ("cmp", "buf", "cdac")}
    big = max(per, key=per.get)
    names = {"cmp": "the comparator's offset", "buf": "the buffer's offset", "cdac": "the CDAC's units"}
    conv_tt = f"\"{r['conv_tt']}\"" if r["conv_tt"] else "not in the report"
    text = paragraphs(
        "# Code error with mismatch drawn (model)",
        f"Generated by `make mismatch` (model/mismatch.py) from {src}; not edited by hand: `make mismatch` "
        "rewrites this file, doc/ds_mismatch.png and the mismatch block of doc/datasheet.md.",
        f"**What was run.** The conversion model (model/) with its block parameters from block runs at "
        f"{out['corner']} ({out['vdd']:g} V, {out['temp']:g} C) with {out['cref'][:-1]} pF on the reference "
        f"pin (model/params.py: the buffer extracted, the other blocks schematic), made by the command bench "
        f"`mismatch` (`signoff sim signoff/sar_adc.toml mismatch --corner tt`) on tree {out['tree']}, "
        f"{out['date_utc']}. {out['parts']} parts (seed {out['seed']}) each convert conv8's eight DC levels "
        f"(5 % + k x 90 %/7 of range, at the 0.4 V common mode, back to back) with no noise drawn (kT/C, "
        f"comparator and reference noise off: the DC code error, as conv8 judges it on transistors). A "
        f"part's figure is its worst |code - ideal| over the eight levels, ideal = floor(Vdiff/LSB) + 512, "
        f"LSB = 1.5625 mV. The systematic parts stay the block runs': the comparator's offset with nominal "
        f"devices ({out['cmp_offset_sys_v'] * 1e3:.4g} mV, cmp_offset) and the buffer's in the running "
        f"reference (VREF_run = {out['vref_run_v']:.5f} V, ref_kick).",
        f"**The sign-off run read.** {r['path']}, written {r['written_utc']} (the file's time: the report "
        f"holds no date or tree), SIGNOFF {r['verdict']} (signoff {r['version']}; checks not run: "
        f"{not_run}); {inputs}. The sigmas:",
        sigma_rows(out),
        "Each source is drawn from its own seed, so a part has the same offsets alone and with the others.",
        f"**The spread** of the parts' worst code error, in LSB (percentiles linear between order "
        f"statistics; over {LIMIT_LSB} LSB: above the limit of the rows conv_tt and conv_codes):",
        results_table(out),
        f"The conv8 row on transistors at tt with 20 pF in the same report (conv_tt, nominal devices): "
        f"{conv_tt}. Of the three sources alone, {names[big]} gives the largest median.",
        "![worst code error over the parts](ds_mismatch.png)",
        "How each source enters: the comparator's offset moves every code by the same input-referred amount "
        "(an offset error); the buffer's moves VREF and so scales every code's distance from mid-scale (a "
        "gain error, largest at the 5 % and 95 % levels); the CDAC's units move the transitions of the large "
        "groups (DNL and INL at codes 256, 512 and 768). Not drawn here: the common-mode followers' offsets "
        "(sar_cmbuf's VCM and VCMT), the reference string's resistor mismatch, the sampling switches' "
        "mismatch, and every noise.")
    (doc_dir / "mismatch.md").write_text(text)
    plot(out, doc_dir / "ds_mismatch.png")
    block = paragraphs(
        f"From `make mismatch` ({run_words(out)}; doc/mismatch.md holds the sigmas and the run): "
        f"{out['parts']} model parts convert conv8's eight levels with mismatch drawn and no noise; each "
        f"part's worst code error in LSB:",
        results_table(out),
        f"conv8 on transistors at tt with 20 pF, nominal devices (row conv_tt, the same report): {conv_tt}.")
    replace_block(datasheet, "mismatch", block.rstrip("\n"))


def replace_block(path, name, body):
    text = Path(path).read_text()
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    if begin not in text or end not in text:
        raise ValueError(f"{path} lacks the {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def plot(out, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = {k: np.asarray(out["worst"][k]) for k, _ in CASES}
    top = int(max(v.max() for v in w.values()))
    bins = np.arange(-0.5, top + 1.5, 1.0)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.hist(w["all"], bins=bins, color="0.75", edgecolor="0.4", label="all three drawn")
    for k, style in (("cmp", "-"), ("buf", "--"), ("cdac", ":")):
        ax.hist(w[k], bins=bins, histtype="step", lw=1.2, ls=style, label=dict(CASES)[k])
    ax.axvline(LIMIT_LSB + 0.5, color="r", lw=0.8, label=f"over {LIMIT_LSB} LSB to the right")
    ax.axvline(max(out["nominal_err"]), color="k", lw=0.8, ls="-.", label="nominal part")
    ax.set_xlabel("worst |code - ideal| over the eight levels (LSB)")
    ax.set_ylabel(f"parts of {out['parts']}")
    ax.legend(fontsize=6)
    ax.set_title(run_words(out, "\n"), fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def doc_main(folder):
    path = find_run(folder)
    out = json.loads(path.read_text())
    write_doc(out, path)
    for name, v in figures(out).items():
        print(f"{name} = {v:.6g}")
    print(f"doc/mismatch.md, doc/ds_mismatch.png and doc/datasheet.md's mismatch block written from {path}")


def sigmas_main(path):
    sig = read_sigmas(Path(path))
    for k, s in sig.items():
        print(f"{s['row']}: sigma {s['sigma']:.6g} {s['unit']} over {s['n']} samples at {s['corner']} "
              f"(status {s['status']}), from {path}")


def main(argv):
    if len(argv) == 3 and argv[1] == "--doc":
        doc_main(argv[2])
    elif len(argv) == 3 and argv[1] == "--sigmas":
        sigmas_main(argv[2])
    elif len(argv) == 1:
        bench_main()
    else:
        raise ValueError("usage: python3 -m model.mismatch [--sigmas REPORT | --doc RUN_FOLDER]")


if __name__ == "__main__":
    spice.run_main(lambda: main(sys.argv), "mismatch")
