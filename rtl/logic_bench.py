#!/usr/bin/env python3
"""Logic bench of sar_ctrl: the self-checking bench (tests/rtl/tb_sar_ctrl.sv) and the reset test
(tests/rtl/tb_sar_ctrl_reset.sv), each compiled with Icarus and run on two views of the control:
the RTL (rtl/sar_ctrl.sv) and the synthesised kit-cell netlist (build/rtl/sar_ctrl_syn.v from
`make rtl`, with the kit's cell models sg13g2_udp.v and sg13g2_stdcell.v, timing checks off).

Works in $SIGNOFF_DIR if set, else build/logic: one .vvp and one log a view and bench. Prints each
view's counts (failures_rtl, failures_gates, reset_unknown_rtl, ...) and the figures, their sums
over both views:
    failures = N         failed checks of the self-checking bench
    reset_unknown = N    outputs unknown at a sample after RST_N first fell
A figure only stands when every compile and run finished: a missing tool or file, a netlist older
than the RTL, a compile error, a run that exits non-zero (the benches stop themselves past their
cycle count with $fatal) or outlives TIMEOUT_S, and a figure line that is missing, garbled or
printed twice each make the script exit 1 without printing the figures.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_ctrl.sv"
SYN = ROOT / "build" / "rtl" / "sar_ctrl_syn.v"
BENCHES = {   # name: (source, figures it must print)
    "bench": (ROOT / "tests" / "rtl" / "tb_sar_ctrl.sv", ("conversions", "resets", "failures")),
    "reset": (ROOT / "tests" / "rtl" / "tb_sar_ctrl_reset.sv",
              ("powerup_unknown", "samples", "reset_unknown")),
}
VIEWS = ("rtl", "gates")
# Each run takes seconds; this only catches a hung simulator (the benches end by cycle count).
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def figures(text, names):
    """The `name = N` lines (N a count, 0 or more) that a bench printed, one each; a missing,
    garbled or repeated line is an error."""
    out = {}
    for name in names:
        lines = [ln.strip() for ln in text.splitlines() if re.match(rf"\s*{name}\s*=", ln)]
        if not lines:
            raise BenchError(f"no line '{name} = N'")
        if len(lines) > 1:
            raise BenchError(f"'{name} =' printed {len(lines)} times")
        m = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not m:
            raise BenchError(f"garbled figure line: {lines[0]!r}")
        out[name] = int(m.group(1))
    return out


def cell_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]


def view_sources(view):
    if view == "rtl":
        return [RTL]
    if not SYN.exists():
        raise BenchError(f"{SYN} is missing: run `make rtl`")
    if SYN.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{SYN} is older than {RTL}: run `make rtl`")
    return cell_models() + [SYN]


def run(cmd, log, work):
    """Run a tool; its output goes to log. Exit status non-zero or a time-out is an error."""
    try:
        res = subprocess.run([str(c) for c in cmd], cwd=work, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(cmd[0]).name} ran past {TIMEOUT_S} s (log {log})")
    log.write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        tail = "\n    ".join((res.stdout + res.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{Path(cmd[0]).name} exited {res.returncode} (log {log}):\n    {tail}")
    return res.stdout


def run_one(view, bench, work, tools):
    src, names = BENCHES[bench]
    sources = view_sources(view) + [src]
    for s in sources:
        if not Path(s).exists():
            raise BenchError(f"{s} is missing")
    vvp = work / f"{view}_{bench}.vvp"
    run([tools["iverilog"], "-g2012", "-gno-specify", "-o", vvp] + sources,
        work / f"{view}_{bench}.compile.log", work)
    out = run([tools["vvp"], "-n", vvp], work / f"{view}_{bench}.log", work)
    return figures(out, names)


def main():
    t0 = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    tools = {t: shutil.which(t) for t in ("iverilog", "vvp")}
    errors, got = [], {}
    for t, path in tools.items():
        if not path:
            errors.append(f"{t} is not on PATH")
    if not errors:
        for view in VIEWS:
            for bench in BENCHES:
                try:
                    got[view, bench] = f = run_one(view, bench, work, tools)
                    print(f"logic_bench: {view} {bench}: "
                          + ", ".join(f"{k} {v}" for k, v in f.items())
                          + f" ({work / f'{view}_{bench}.log'})")
                except BenchError as e:
                    errors.append(f"{view} {bench}: {e}")
    for view in VIEWS:
        f = got.get((view, "reset"))
        if f is not None and f["powerup_unknown"] == 0:
            errors.append(f"{view} reset: no output unknown at power-up, so the test proves nothing")
        f = got.get((view, "bench"))
        if f is not None and f["conversions"] == 0:
            errors.append(f"{view} bench: no conversion checked")
    if errors:
        for e in errors:
            print(f"logic_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
    for name, bench in (("conversions", "bench"), ("failures", "bench"), ("reset_unknown", "reset")):
        for view in VIEWS:
            print(f"{name}_{view} = {got[view, bench][name]}")
    for name, bench in (("conversions", "bench"), ("failures", "bench"), ("reset_unknown", "reset")):
        print(f"{name} = {sum(got[view, bench][name] for view in VIEWS)}")
    print(f"wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    main()
