"""make crossings: each block's shortest bench once at the crossings of the specification's ranges.

Outside CI. The crossings (corners of crossings/crossings.toml, beside the three locked ones):
  ss_cold_hv   slow devices, -40 C, 1.32 V        (slow and cold at the other supply)
  ff_hot_lv    fast devices, 105 C, 1.08 V        (fast and hot at low supply)
  ss_cold_bcs  slow devices, -40 C, 1.08 V, best-case rppd and MIM   (passives against transistors)
  ff_hot_wcs   fast devices, 105 C, 1.32 V, worst-case rppd and MIM  (passives against transistors)
  ff_cold_hv   fast devices, -40 C, 1.32 V, best-case rppd and MIM   (the buffer's clockless state
               was worst here before the hold state: design review R3-1)
Each bench runs through `signoff sim crossings/crossings.toml BENCH --corner C -j 1 --out
build/crossings/BENCH.C` (the buffer's extracted core, through the layout key that crossings.toml
takes from signoff/sar_adc.toml; every other block its schematic), one ngspice run at a time in each
such process and at most --jobs processes at once.

What is kept of a run is every row that signoff judged there, from its lines
  row NAME, STATUS: VALUE UNIT (LIMIT) at WHERE[; N values from A to B[, M outside]]
(VALUE is the worst value over the run's conditions, the one the verdict is on), checked against the
run folder's spec/table.md (same rows, limits, worst values and places; it alone says which rows are
stretch rows). A run fails, and is written as failed, when signoff times out or exits other than 0 or
1, prints no row, prints a line starting "row " that does not read as above, leaves a row not
measured, reports a failed simulation, exits 1 with no non-stretch row missed, or disagrees with its
table.md. Nothing is skipped without a trace. Which cells a run simulated extracted and which from
their schematic is read from its folder's netlists/.

Writes doc/crossings.csv (the data: one line a row, bench and crossing, each bench naming its run) and
doc/crossings.md (one table: a line a row, a column a crossing), both generated. With --bench, only
those benches run; the others are read back from the stored doc/crossings.csv and keep their own run's
name. Exit 1 when a run failed (the files are still written), 0 otherwise: a missed row is a finding,
not an error.
Usage: python3 crossings/run.py [--jobs 4] [--bench NAME ...] [--doc doc/crossings.md]
                                [--data doc/crossings.csv]
"""
import argparse
import concurrent.futures as cf
import csv
import datetime
import io
import math
import re
import subprocess
import sys
import tomllib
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
LONG = ("tconv", "bias_start", "phases")  # about 30-150 s a run; the others take seconds
TIMEOUT_S = 3600
FIELDS = ["block", "bench", "crossing", "row", "verdict", "value", "unit", "limit", "where", "stretch",
          "status", "detail"]
HEADER = ("# written by crossings/run.py (make crossings): each row that `signoff sim crossings/crossings.toml "
          "BENCH --corner C` judged, at its worst value; generated, do not edit")

NUM = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|inf|nan)"
LIMIT = rf"at least {NUM}(?:, at most {NUM})?|at most {NUM}|no limit"
ROW_LINE = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<status>not measured|(?:measured|met|missed)"
                      r"(?: on the schematic)?): (?P<rest>.*)$")
ROW_FIGURE = re.compile(rf"^(?P<value>{NUM})(?: (?P<unit>.+?))? \((?P<limit>{LIMIT})\) at (?P<where>.+?)"
                        rf"(?:; \d+ values from {NUM} to {NUM}(?:, \d+ outside)?)?$")


class RunFailed(Exception):
    pass


def tree() -> str:
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return rev.stdout.strip() or "unknown"


def table_md(path: Path) -> list:
    """signoff's spec/table.md as lists of cells (Row, Limit, Worst, Unit, Where, Least, Greatest, Status)."""
    if not path.is_file():
        raise RunFailed(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise RunFailed(f"{path} does not start with its header")
    out = []
    for ln in lines[2:]:
        cells = [c.strip().replace(r"\|", "|") for c in re.split(r"(?<!\\)\|", ln.strip())[1:-1]]
        if len(cells) != 8:
            raise RunFailed(f"{path}: cannot read the line {ln!r}")
        out.append(cells)
    return out


def parse(bench: str, corner: str, rc: int, text: str, folder: Path) -> tuple:
    """(rows, netlists) of one run; raises RunFailed with the reason."""
    rows = []
    for ln in text.splitlines():
        if not ln.startswith("row "):
            continue
        m = ROW_LINE.match(ln)
        if not m:
            raise RunFailed(f"cannot read the row line {ln!r}")
        if m["status"] == "not measured":
            raise RunFailed(f"row {m['name']} not measured: {m['rest']}")
        f = ROW_FIGURE.match(m["rest"])
        if not f:
            raise RunFailed(f"cannot read the figure of the row line {ln!r}")
        if f["where"].split(" ", 1)[0] != corner:
            raise RunFailed(f"row {m['name']} judged at {f['where']}, not at {corner}")
        rows.append({"row": m["name"], "status": m["status"], "value": f["value"], "unit": f["unit"] or "",
                     "limit": f["limit"], "where": f["where"]})
    broken = [ln for ln in text.splitlines() if ln.startswith(f"{bench} {corner}") and " runs failed: " in ln]
    if broken:
        raise RunFailed(broken[0])
    if not rows:
        raise RunFailed("no row was printed")
    table = table_md(folder / "spec" / "table.md")
    if len(table) != len(rows):
        raise RunFailed(f"{len(rows)} row lines against {len(table)} lines in spec/table.md")
    for r, t in zip(rows, table):
        status = t[7].removesuffix(" (stretch)")
        same = (t[1], t[3], t[4], status) == (r["limit"], r["unit"], r["where"], r["status"])
        if not (same and re.fullmatch(NUM, t[2]) and math.isclose(float(t[2]), float(r["value"]), rel_tol=1e-4)):
            raise RunFailed(f"row {r['row']} disagrees with spec/table.md: {t[1:5] + [t[7]]}")
        r["stretch"] = "yes" if t[7].endswith(" (stretch)") else ""
        r["verdict"] = r["status"].split(" ")[0].replace("missed", "MISSED")
    gating_miss = any(r["verdict"] == "MISSED" and not r["stretch"] for r in rows)
    if rc != int(gating_miss):
        raise RunFailed(f"signoff exited {rc} with {'a' if gating_miss else 'no'} non-stretch row missed")
    return rows, netlists(folder, text)


def netlists(folder: Path, text: str) -> str:
    """Which cells the run simulated extracted and which from their schematic: the run folder's
    netlists/ (CELL.spice extracted, CELL.schematic.spice schematic), else signoff's own line."""
    files = sorted(p.name for p in (folder / "netlists").glob("*.spice"))
    if files:
        plain = [f.removesuffix(".schematic.spice") for f in files if f.endswith(".schematic.spice")]
        drawn = [f.removesuffix(".spice") for f in files if not f.endswith(".schematic.spice")]
        plain.sort(key=lambda c: (c.startswith("sg13g2_"), c))
        return "; ".join(part for part in ("extracted: " + ", ".join(drawn) if drawn else "",
                                           "schematic: " + ", ".join(plain) if plain else "") if part)
    said = [ln for ln in text.splitlines() if ln.startswith("Not a sign-off. ")]
    return said[0].removeprefix("Not a sign-off. ").split(";")[0] if said else "netlists not stated"


def run_one(bench: str, at: str, corner: str) -> dict:
    folder = Path("build/crossings") / f"{bench}.{corner}"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    cmd += ["--at", at] if at else []
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
        text, rc = proc.stdout + proc.stderr, proc.returncode
    except subprocess.TimeoutExpired:
        return {"failed": f"time-out after {TIMEOUT_S} s", "rows": [], "netlists": ""}
    try:
        if rc not in (0, 1):
            raise RunFailed(f"signoff exited {rc}")
        rows, nets = parse(bench, corner, rc, text, folder)
        return {"failed": "", "rows": rows, "netlists": nets}
    except RunFailed as e:
        tail = " / ".join(text.strip().splitlines()[-3:])
        return {"failed": f"{e} (exit {rc}; last lines: {tail})", "rows": [], "netlists": ""}


# ---- the stored data ----

def write_data(path: Path, runs: dict, lines: list) -> None:
    buf = io.StringIO()
    buf.write(HEADER + "\n")
    for b, (date, rev, nets) in runs.items():
        buf.write(f"# run {b}: {date}, tree {rev}; {nets}\n")
    w = csv.DictWriter(buf, fieldnames=FIELDS, lineterminator="\n")
    w.writeheader()
    w.writerows(lines)
    path.write_text(buf.getvalue())


def read_data(path: Path) -> tuple:
    runs, body = {}, []
    for ln in path.read_text().splitlines():
        m = re.match(r"^# run (\S+): (\S+), tree (\S+); (.*)$", ln)
        if m:
            runs[m[1]] = (m[2], m[3], m[4])
        elif not ln.startswith("#"):
            body.append(ln)
    lines = list(csv.DictReader(body))
    if lines and list(lines[0].keys()) != FIELDS:
        raise SystemExit(f"crossings: {path} has the columns {list(lines[0].keys())}, not {FIELDS}")
    return runs, lines


# ---- the document ----

def crossing_table() -> list:
    cfg = tomllib.loads(Path(CONFIG).read_text())
    corners = {c["name"]: c for c in cfg.get("corner", [])}
    words = {"ss": "slow", "ff": "fast", "tt": "typical", "sf": "slow n, fast p", "fs": "fast n, slow p",
             "wcs": "worst case", "bcs": "best case"}
    L = ["| crossing | devices | supply | temperature | rppd, MIM, HBT |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        c = corners[name]
        pas = sorted({c["res"], c["cap"], c["hbt"]})
        L.append(f"| {name} | {words[c['process']]} | {c['vdd']:g} V | {c['temp']:g} C | "
                 f"{', '.join(words[p] for p in pas)} |")
    return L


def cell(ln: dict) -> str:
    if ln["verdict"] == "run failed":
        return "**run failed**"
    text = f"{float(ln['value']):.4g} {ln['unit']}".strip()
    if ln["verdict"] == "MISSED":
        place = ln["where"].partition(" ")[2]
        return f"**{text} MISSED**" + (f" at {place}" if place else "")
    return text


def render(path: Path, runs: dict, lines: list) -> tuple:
    """Writes the document; returns (missed cells, failed runs)."""
    L = ["# Crossings of the specification's ranges", "",
         "Written by crossings/run.py (`make crossings`; generated, do not edit) from its data, "
         "doc/crossings.csv. Every figure below is the worst value over a row's conditions that "
         "`signoff sim crossings/crossings.toml BENCH --corner C` judged for that row at that "
         "crossing: the reference buffer's extracted core in every bench that holds it, every other "
         "block its schematic (the netlists column names each). Outside CI.", "",
         "Runs (date, tree) of each bench:", "", "| bench | run | netlists |", "|---|---|---|"]
    for _blk, b, _at in BENCHES:
        if b in runs:
            date, rev, nets = runs[b]
            L.append(f"| {b} | {date}, tree {rev} | {nets} |")
    L += ["", "The crossings (crossings/crossings.toml):", ""] + crossing_table()
    L += ["", "Each cell is the row's judged figure at that crossing; a miss is marked **MISSED** with "
          "the conditions of its worst value; a stretch row gates nothing.", "",
          "| block | bench | row | limit | " + " | ".join(CROSSINGS) + " |",
          "|---|---|---|---|" + "---|" * len(CROSSINGS)]
    missed, failed = [], []
    for blk, b, _at in BENCHES:
        mine = [ln for ln in lines if ln["bench"] == b]
        names = list(dict.fromkeys(ln["row"] for ln in mine if ln["verdict"] != "run failed"))
        fails = {ln["crossing"]: ln["detail"] for ln in mine if ln["verdict"] == "run failed"}
        for c, why in fails.items():
            failed.append(f"{b} at {c}: {why}")
        first = True
        for name in names or ["(no row read)"]:
            got = {ln["crossing"]: ln for ln in mine if ln["row"] == name}
            limits = list(dict.fromkeys(f"{ln['limit']} {ln['unit']}".strip() + " (stretch)" * bool(ln["stretch"])
                                        for ln in got.values()))
            cells = []
            for c in CROSSINGS:
                if c in fails:
                    cells.append("**run failed**")
                elif c in got:
                    cells.append(cell(got[c]))
                    if got[c]["verdict"] == "MISSED":
                        missed.append((b, name, c, cells[-1], bool(got[c]["stretch"])))
                else:
                    cells.append("**no figure**")
                    failed.append(f"{b} at {c}: the row {name} was not printed")
            L.append(f"| {blk if first else ''} | {b if first else ''} | {name} | {' / '.join(limits) or '-'} | "
                     + " | ".join(cells) + " |")
            first = False
    L += ["", f"Missed: {len(missed)} cells"
          + (f", {sum(m[4] for m in missed)} of them on stretch rows" if any(m[4] for m in missed) else "")
          + f". Failed runs: {len(failed)}" + ("." if not failed else ":")]
    L += [f"- {f}" for f in failed]
    path.write_text("\n".join(L) + "\n")
    return missed, failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="benches at the crossings (make crossings)")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--bench", action="append", help="run only this bench; the others come from --data")
    ap.add_argument("--doc", default="doc/crossings.md")
    ap.add_argument("--data", default="doc/crossings.csv")
    a = ap.parse_args(argv)
    known = [b for _blk, b, _at in BENCHES]
    if a.bench and (unknown := [b for b in a.bench if b not in known]):
        print(f"crossings: no bench {', '.join(unknown)} here; there are {', '.join(known)}", file=sys.stderr)
        return 2
    todo = [entry for entry in BENCHES if not a.bench or entry[1] in a.bench]
    runs, lines = {}, []
    if a.bench:
        if not Path(a.data).is_file():
            print(f"crossings: --bench reads the other benches from {a.data}, which is missing", file=sys.stderr)
            return 2
        runs, lines = read_data(Path(a.data))
        rerun = {entry[1] for entry in todo}
        if missing := [b for b in known if b not in rerun and b not in runs]:
            print(f"crossings: {a.data} holds no run of {', '.join(missing)}; run them too", file=sys.stderr)
            return 2
        runs = {b: r for b, r in runs.items() if b not in rerun and b in known}
        lines = [ln for ln in lines if ln["bench"] not in rerun and ln["bench"] in known]
    date, rev = datetime.date.today().isoformat(), tree()
    results = {}
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        # the longest benches first, so that no long run is left alone at the end
        ordered = sorted(todo, key=lambda entry: entry[1] not in LONG)
        futs = {ex.submit(run_one, b, at, c): (b, c) for _blk, b, at in ordered for c in CROSSINGS}
        for f in cf.as_completed(futs):
            b, c = futs[f]
            results[b, c] = f.result()
            print(f"crossings: {b} at {c} " + ("failed" if results[b, c]["failed"] else "done"), flush=True)
    for blk, b, _at in todo:
        nets = sorted({results[b, c]["netlists"] for c in CROSSINGS if not results[b, c]["failed"]})
        runs[b] = (date, rev, " / ".join(nets) or "no run read")
        for c in CROSSINGS:
            r = results[b, c]
            if r["failed"]:
                lines.append({**dict.fromkeys(FIELDS, ""), "block": blk, "bench": b, "crossing": c,
                              "verdict": "run failed", "detail": r["failed"]})
            for row in r["rows"]:
                lines.append({"block": blk, "bench": b, "crossing": c, "detail": "",
                              **{k: row[k] for k in FIELDS if k in row}})
    order = {b: i for i, b in enumerate(known)}
    lines.sort(key=lambda ln: (order[ln["bench"]], CROSSINGS.index(ln["crossing"])))
    runs = {b: runs[b] for b in known if b in runs}
    write_data(Path(a.data), runs, lines)
    missed, failed = render(Path(a.doc), runs, lines)
    print(f"wrote {a.data} and {a.doc}: {len(missed)} missed cells, {len(failed)} failed runs or rows")
    for b, name, c, text, stretch in missed:
        print(f"  missed: {b} {name} at {c}: {text}" + " (stretch)" * stretch)
    for f in failed:
        print(f"  failed: {f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
