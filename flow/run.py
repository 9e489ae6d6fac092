#!/usr/bin/env python3
"""sar_ctrl through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), then its own timing and counts.

  python3 flow/run.py            (from the project's root; the sign-off's command bench "flow")

1. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish: synthesis (Yosys, slang front
   end) to the final database, through detailed route, fill cells, OpenRCX extraction and the merged
   GDS, with WORK_HOME in $SIGNOFF_DIR when the sign-off runs it and in build/flow otherwise (emptied
   of this design's earlier results first). Two threads (NUM_CORES = 2).
2. flow/sta.tcl in two openroad sessions on 6_final.odb: setup with only the slow Liberty (1.08 V,
   125 C) loaded, hold with only the fast one (1.32 V, -40 C); both read flow/sar_ctrl.sdc (5 %
   derate, late 1.05 and early 0.95) and the flow's own extracted parasitics (6_final.spef).
3. violations = the detailed router's DRC report after route (5_route_drc.rpt; it must agree with
   the route log's last count) + the signal nets left without wires.

Prints "violations = N", "setup_slack_ns = X", "hold_slack_ns = Y" (ns), the block's cells and areas,
and wall_s. Exits non-zero when a tool fails, a report is missing or cannot be read, or a constraint
is missing (check_setup warns); figures that miss their limits are the sign-off's to judge.
"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow import reports  # noqa: E402

DESIGN = "sar_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = "2"
KIT_LIB = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = {"setup": "slow_1p08V_125C", "hold": "fast_1p32V_m40C"}


class FlowError(RuntimeError):
    pass


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} missing: {path}")
    return path


def run_logged(cmd, log, cwd, env):
    with open(log, "w") as out:
        rc = subprocess.call(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if rc != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {rc} (see {log}):\n" + "\n".join(tail))


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set (the ORFS flow folder, e.g. /opt/orfs/flow)")
    makefile = need_file(Path(flow_home) / "Makefile", "the ORFS Makefile")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    libs = {c: need_file(KIT_LIB.format(pdk=pdk, corner=k), f"kit Liberty ({k})")
            for c, k in CORNERS.items()}

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base.resolve()
    if work == Path(flow_home).resolve() or Path(flow_home).resolve() in work.parents:
        raise FlowError(f"WORK_HOME {work} lies inside FLOW_HOME")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub / PLATFORM / DESIGN, ignore_errors=True)
    shutil.rmtree(work / "sta", ignore_errors=True)
    (work / "sta").mkdir(parents=True)

    env = dict(os.environ, FLOW_HOME=flow_home, PDK_ROOT=pdk, WORK_HOME=str(work), NUM_CORES=THREADS)
    config = ROOT / "flow" / "config.mk"
    run_logged(["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                f"NUM_CORES={THREADS}", "finish"], work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    rpts = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = need_file(results / "6_final.odb", "final database")
    spef = need_file(results / "6_final.spef", "extracted parasitics")
    drc_rpt = need_file(rpts / "5_route_drc.rpt", "detailed route DRC report")
    route_log = need_file(logs / "5_2_route.log", "detailed route log")

    slack = {}
    block = None
    for check, lib in libs.items():
        rpt = work / "sta" / f"{check}.rpt"
        sta_env = dict(env, STA_LIB=str(lib), STA_ODB=str(odb), STA_SPEF=str(spef),
                       STA_SDC=str(ROOT / "flow" / "sar_ctrl.sdc"), STA_CHECK=check, STA_REPORT=str(rpt))
        run_logged(["openroad", "-exit", "-no_init", "-threads", THREADS, str(ROOT / "flow" / "sta.tcl")],
                   work / "sta" / f"{check}.log", work, sta_env)
        text = need_file(rpt, f"{check} timing report").read_text()
        warnings = reports.setup_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at the {check} corner:\n" + "\n".join(warnings))
        slack[check] = reports.worst_slack_ns(text, check)
        if check == "setup":
            block = reports.block_figures(text)

    drc = reports.drc_violations(drc_rpt.read_text())
    logged = reports.route_log_violations(route_log.read_text(errors="replace"))
    if drc != logged:
        raise FlowError(f"{drc_rpt} lists {drc} violations, the route log {logged}")

    print(f"flow: {DESIGN} on {PLATFORM}, ORFS in {flow_home}, outputs in {work}")
    print("flow: setup at sg13g2_stdcell_slow_1p08V_125C only, hold at sg13g2_stdcell_fast_1p32V_m40C "
          "only; 5 % derate; parasitics from the flow's OpenRCX extraction (6_final.spef)")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {block['unrouted_nets']}")
    print(f"violations = {drc + block['unrouted_nets']}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"cells = {block['cells']}")
    print(f"cell_area_um2 = {block['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {block['die_area_um2']:.1f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, reports.ReportError) as err:
        print(f"flow: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
