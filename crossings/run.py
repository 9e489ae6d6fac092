"""make crossings: each block's shortest bench once at the crossings of the specification's ranges.

Outside CI. The crossings (corners of crossings/crossings.toml, beside the three locked ones):
  ss_cold_hv   slow devices, -40 C, 1.32 V        (slow and cold at the other supply)
  ff_hot_lv    fast devices, 105 C, 1.08 V        (fast and hot at low supply)
  ss_cold_bcs  slow devices, -40 C, 1.08 V, best-case rppd and MIM   (passives against transistors)
  ff_hot_wcs   fast devices, 105 C, 1.32 V, worst-case rppd and MIM  (passives against transistors)
  ff_cold_hv   fast devices, -40 C, 1.32 V, best-case rppd and MIM   (the buffer's clockless state
               was worst here before the hold state: design review R3-1)
Each bench runs through `signoff sim crossings/crossings.toml BENCH --corner C` (the buffer's extracted
core, through the layout key that crossings.toml takes from signoff/sar_adc.toml; every other block its
schematic); the
rows that signoff prints for that run give the verdict (signoff sim exits 1 on a missed row; a run
that printed no figure, or exited non-zero with no row, is a failed run). Writes doc/crossings.md (bench, crossing,
figures, verdict), naming the run. One process a bench (a bench's run folder is shared by its
corners), at most --jobs benches at once.
Usage: python3 crossings/run.py [--jobs 4] [--bench NAME ...] [--doc doc/crossings.md]
"""
import argparse
import concurrent.futures as cf
import datetime
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "ss_cold_bcs", "ff_hot_wcs", "ff_cold_hv"]
# block: its shortest bench(es) and the bench parameters of the run
BENCHES = [
    ("sar_refbuf", "buf_loop", None),
    ("sar_refbuf", "buf_sysoff", None),
    ("sar_refbuf", "buf_step", None),  # the rows' own cref values (an --at would apply to every row)
    ("sar_bias", "bias_start", None),
    ("sar_clkdet", "clkdet", None),
    ("sar_comp", "cmp_noise", None),
    ("sar_phases", "phases", None),
    ("sar_sampler", "sampler_ron", None),
    ("sar_cmbuf", "cmbuf_kick", None),
    ("whole converter", "tconv", None),
]


def run_bench(bench: str, at: str, corners: list) -> list:
    out = []
    for corner in corners:
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner] + (["--at", at] if at else [])
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True, timeout=3600)
            text = proc.stdout + proc.stderr
            rc = proc.returncode
        except subprocess.TimeoutExpired:
            text, rc = "time-out after 3600 s", -1
        out.append((corner, rc, text))
    return out


def digest(bench: str, corner: str, rc: int, text: str) -> dict:
    figs = [ln.split(": ", 1)[1] for ln in text.splitlines()
            if ln.startswith(f"{bench} {corner}") and ": " in ln]
    rows = []
    for ln in text.splitlines():
        m = re.match(r"^row (\S+), (met|missed)[^:]*: (.*)$", ln)
        if m:
            rows.append((m.group(1), m.group(2), m.group(3)))
    if not figs or (rc != 0 and not rows):
        tail = " / ".join(text.strip().splitlines()[-3:])
        return {"figures": "-", "verdict": f"run failed (exit {rc}): {tail}"}
    if not rows:
        verdict = "no row judges this bench"
    elif all(r[1] == "met" for r in rows):
        verdict = "met: " + ", ".join(r[0] for r in rows)
    else:
        verdict = "MISSED: " + "; ".join(f"{r[0]} {r[2]}" for r in rows if r[1] == "missed")
    return {"figures": "<br>".join(figs), "verdict": verdict}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="benches at the crossings (make crossings)")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--bench", action="append")
    ap.add_argument("--doc", default="doc/crossings.md")
    a = ap.parse_args(argv)
    todo = [b for b in BENCHES if not a.bench or b[1] in a.bench]
    if not todo:
        print("crossings: no such bench", file=sys.stderr)
        return 2
    results = {}
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {ex.submit(run_bench, b, at, CROSSINGS): (blk, b) for blk, b, at in todo}
        for f in cf.as_completed(futs):
            blk, b = futs[f]
            results[b] = (blk, f.result())
            print(f"crossings: {b} done")
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                         text=True).stdout.strip()
    L = ["# Crossings of the specification's ranges", "",
         f"Run: `make crossings` on {datetime.date.today().isoformat()}, tree {rev or 'unknown'}; "
         "the reference buffer's extracted core in every bench that holds it, every other block its "
         "schematic; every figure and verdict below is that run's `signoff sim "
         "crossings/crossings.toml BENCH --corner C` (written by crossings/run.py).", "",
         "| crossing | devices | supply | temperature | rppd, MIM |", "|---|---|---|---|---|",
         "| ss_cold_hv | slow | 1.32 V | -40 C | worst case |",
         "| ff_hot_lv | fast | 1.08 V | 105 C | best case |",
         "| ss_cold_bcs | slow | 1.08 V | -40 C | best case |",
         "| ff_hot_wcs | fast | 1.32 V | 105 C | worst case |",
         "| ff_cold_hv | fast | 1.32 V | -40 C | best case |", "",
         "| block | bench | crossing | figures | verdict |", "|---|---|---|---|---|"]
    missed = 0
    for _blk, b, _at in todo:
        blk, runs = results[b]
        for corner, rc, text in runs:
            d = digest(b, corner, rc, text)
            if not d["verdict"].startswith("met") and not d["verdict"].startswith("no row"):
                missed += 1
            L.append(f"| {blk} | {b} | {corner} | {d['figures']} | {d['verdict']} |")
    Path(a.doc).write_text("\n".join(L) + "\n")
    print(f"wrote {a.doc}: {missed} runs missed a row or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
