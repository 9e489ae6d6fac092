"""The logic bench of the SAR control (rtl/logic_bench.py: tests/rtl/tb_sar_ctrl.sv and
tests/rtl/tb_sar_ctrl_reset.sv on the RTL and on the synthesised kit-cell netlist), the planted logic
fault, the runner's reading of the benches' output, and rtl/gates2spice.py (the SPICE view writer)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "rtl" / "tb_sar_ctrl.sv"
TB_RESET = ROOT / "tests" / "rtl" / "tb_sar_ctrl_reset.sv"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
SYN = ROOT / "build" / "rtl" / "sar_ctrl_syn.v"
RUNNER = ROOT / "rtl" / "logic_bench.py"
FAULT = ROOT / "tests" / "faults" / "ctrl_strobe_early.patch"
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "rtl"))
import gates2spice  # noqa: E402
import logic_bench  # noqa: E402

BENCH_NAMES = ("conversions", "resets", "failures")
RESET_NAMES = ("powerup_unknown", "samples", "reset_unknown")
RUNNER_NAMES = ("conversions_rtl", "conversions_gates", "failures_rtl", "failures_gates",
                "reset_unknown_rtl", "reset_unknown_gates", "conversions", "failures", "reset_unknown")


def test_icarus_present():
    """The benches below need Icarus; a missing tool fails here instead of being skipped."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"


def run_runner(root, work, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(root / "rtl" / "logic_bench.py")], cwd=root, env=env,
                          capture_output=True, text=True, timeout=900)


def run_bench(tmp_path, rtl_text, bench, names):
    """One bench on an edited copy of the RTL."""
    src = tmp_path / "sar_ctrl.sv"
    src.write_text(rtl_text)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(src), str(bench)], check=True,
                   capture_output=True, text=True)
    res = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True,
                         timeout=300)
    return logic_bench.figures(res.stdout, names)


@pytest.fixture(scope="module")
def project_run(tmp_path_factory):
    if not SYN.exists():
        pytest.fail(f"{SYN} is missing: run `make rtl` first")
    work = tmp_path_factory.mktemp("logic")
    return run_runner(ROOT, work), work


def test_logic_bench_both_views(project_run):
    res, work = project_run
    assert res.returncode == 0, res.stdout + res.stderr
    fig = logic_bench.figures(res.stdout, RUNNER_NAMES)
    assert fig["conversions_rtl"] == fig["conversions_gates"] == 224, res.stdout
    assert fig["conversions"] == 448
    assert fig["failures_rtl"] == fig["failures_gates"] == fig["failures"] == 0, res.stdout
    assert fig["reset_unknown_rtl"] == fig["reset_unknown_gates"] == fig["reset_unknown"] == 0, res.stdout
    for view in ("rtl", "gates"):
        bench = logic_bench.figures((work / f"{view}_bench.log").read_text(), BENCH_NAMES)
        assert bench["resets"] == 12
        # the reset test's premise: power-up leaves all six outputs of its twelve cases unknown
        reset = logic_bench.figures((work / f"{view}_reset.log").read_text(), RESET_NAMES)
        assert reset["powerup_unknown"] == 72 and reset["samples"] > 300000


def test_bench_catches_swapped_decision(tmp_path):
    # decision polarity swapped: every conversion but the saturated ones goes wrong at its first strobe
    text = RTL.read_text()
    bad = text.replace("assign dec = OUTN && !OUTP;", "assign dec = OUTP && !OUTN;")
    assert bad != text
    fig = run_bench(tmp_path, bad, TB, BENCH_NAMES)
    assert fig["failures"] >= fig["conversions"] == 224


def test_reset_test_catches_an_unreset_output(tmp_path):
    # DOUT left out of the reset: unknown from RST_N's fall until the first conversion latches it
    text = RTL.read_text()
    bad = text.replace("            DOUT  <= 10'd0;\n", "")
    assert bad != text
    fig = run_bench(tmp_path, bad, TB_RESET, RESET_NAMES)
    assert fig["reset_unknown"] > 12 * 100, fig     # each case: DOUT unknown for over 1,000 samples
    fig_ok = run_bench(tmp_path, text, TB_RESET, RESET_NAMES)
    assert fig_ok["reset_unknown"] == 0


def test_planted_fault_is_caught(tmp_path):
    head = FAULT.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug"), head
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                               ".pytest_cache"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True, capture_output=True)
    assert (tree / "rtl" / "sar_ctrl.sv").read_text() != RTL.read_text()
    subprocess.run(["make", "rtl"], cwd=tree, check=True, capture_output=True, text=True)
    res = run_runner(tree, tmp_path / "work")
    assert res.returncode == 0, res.stdout + res.stderr
    fig = logic_bench.figures(res.stdout, RUNNER_NAMES)
    assert fig["failures_rtl"] > 0 and fig["failures_gates"] > 0, res.stdout
    assert fig["failures"] == fig["failures_rtl"] + fig["failures_gates"]


# ---- the runner's reading of the benches, with a stand-in vvp that prints canned output ----
def fake_tools(tmp_path, edit=None, vvp_exit=0, iverilog_exit=0):
    """A folder with stand-ins for iverilog and vvp; vvp prints tests/cases/logic/<run>.log,
    after edit(name, text) where given."""
    logs = tmp_path / "logs"
    logs.mkdir()
    for f in CASES.glob("*.log"):
        text = f.read_text()
        (logs / f.name).write_text(edit(f.stem, text) if edit else text)
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "iverilog").write_text(f"#!/bin/sh\nexit {iverilog_exit}\n")
    (bin_ / "vvp").write_text(f'#!/bin/sh\ncat "{logs}/$(basename "$2" .vvp).log"\nexit {vvp_exit}\n')
    for t in ("iverilog", "vvp"):
        (bin_ / t).chmod(0o755)
    return f"{bin_}:{os.environ['PATH']}"


def test_runner_sums_both_views(tmp_path):
    res = run_runner(ROOT, tmp_path / "work", fake_tools(tmp_path))
    assert res.returncode == 0, res.stderr
    fig = logic_bench.figures(res.stdout, RUNNER_NAMES)
    assert fig == {"conversions_rtl": 224, "conversions_gates": 220, "failures_rtl": 3,
                   "failures_gates": 5, "reset_unknown_rtl": 2, "reset_unknown_gates": 7,
                   "conversions": 444, "failures": 8, "reset_unknown": 9}


@pytest.mark.parametrize("run, old, new", [
    ("gates_bench", "failures = 5", "failures = 5O"),          # garbled
    ("gates_bench", "failures = 5", "failures = -5"),          # not a count
    ("rtl_bench", "failures = 3", ""),                         # missing
    ("rtl_bench", "failures = 3", "failures = 3\nfailures = 0"),  # printed twice
    ("rtl_reset", "reset_unknown = 2", "reset_unknown ="),     # garbled
    ("gates_reset", "reset_unknown = 7", ""),                  # missing
    ("gates_reset", "powerup_unknown = 12", "powerup_unknown = 0"),  # the premise unmet
])
def test_runner_fails_on_a_bad_figure_line(tmp_path, run, old, new):
    def edit(name, text):
        if name != run:
            return text
        assert old in text
        return text.replace(old, new)
    res = run_runner(ROOT, tmp_path / "work", fake_tools(tmp_path, edit))
    assert res.returncode != 0
    assert not re.search(r"^(failures|reset_unknown) =", res.stdout, flags=re.M), res.stdout
    assert "logic_bench: error:" in res.stderr


@pytest.mark.parametrize("kw", [{"vvp_exit": 1}, {"iverilog_exit": 1}])
def test_runner_fails_when_a_tool_fails(tmp_path, kw):
    res = run_runner(ROOT, tmp_path / "work", fake_tools(tmp_path, **kw))
    assert res.returncode != 0 and "exited 1" in res.stderr
    assert not re.search(r"^failures =", res.stdout, flags=re.M)


def test_runner_fails_without_icarus(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    res = run_runner(ROOT, tmp_path / "work", str(empty))
    assert res.returncode != 0 and "iverilog is not on PATH" in res.stderr


@pytest.mark.parametrize("state", ["missing", "stale"])
def test_runner_fails_without_a_fresh_netlist(tmp_path, state):
    tree = tmp_path / "tree"
    for d in ("rtl", "tests/rtl"):
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    if state == "stale":
        syn = tree / "build" / "rtl" / "sar_ctrl_syn.v"
        syn.parent.mkdir(parents=True)
        shutil.copy(SYN, syn)
        t = (tree / "rtl" / "sar_ctrl.sv").stat().st_mtime
        os.utime(syn, (t - 10, t - 10))
    res = run_runner(tree, tmp_path / "work")
    assert res.returncode != 0 and "make rtl" in res.stderr, res.stderr
    assert not re.search(r"^failures =", res.stdout, flags=re.M)


# ---- gates2spice ----
ORDERS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
          "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def test_net_names():
    assert gates2spice.net_name("EN[3]") == "EN3"
    assert gates2spice.net_name("DOUT[9]") == "DOUT9"
    assert gates2spice.net_name("cnt[4]") == "i_cnt_4"
    assert gates2spice.net_name("\\cnt_next[1] ") == "i_cnt_next_1"
    assert gates2spice.net_name("CLK") == "CLK"
    # SPICE is case-blind: an inner net named like a port must stay apart from it
    assert gates2spice.net_name("rst_n").lower() != "rst_n"
    with pytest.raises(ValueError, match="constant"):
        gates2spice.net_name("1'b0")


def test_parse_keeps_kit_pin_order(tmp_path):
    text = """module sar_ctrl(A, Y);
      input A; wire A; output Y; wire Y; wire n1;
      sg13g2_dfrbpq_1 _7_ (.RESET_B(A), .D(n1), .CLK(A), .Q(Y));
      sg13g2_inv_1 _8_ (.A(Y), .Y(n1));
    endmodule"""
    out = tmp_path / "x.sp"
    gates2spice.PORTS, saved = ["VDD", "VSS", "A", "Y"], gates2spice.PORTS
    try:
        name, cells = gates2spice.parse(text, ORDERS)
        assert cells[0] == ("_7_", "sg13g2_dfrbpq_1", {"RESET_B": "A", "D": "i_n1", "CLK": "A", "Q": "Y"})
        gates2spice.write(cells, ORDERS, "x.v", out)
    finally:
        gates2spice.PORTS = saved
    lines = out.read_text().splitlines()
    assert "X7 Y A i_n1 A VDD VSS sg13g2_dfrbpq_1" in lines   # Q CLK D RESET_B, not the Verilog order
    assert "X8 i_n1 Y VDD VSS sg13g2_inv_1" in lines


@pytest.mark.parametrize("body, msg", [
    ("assign Y = A;", "assign"),
    ("sg13g2_nand9_1 _1_ (.A(A), .Y(Y));", "not in the kit"),
    ("sg13g2_inv_1 _1_ (.A(1'b1), .Y(Y));", "constant"),
    ("sg13g2_inv_1 _1_ (.A(A), .Y(Y), .Z(A));", None),
])
def test_garbled_netlist_fails(tmp_path, body, msg):
    text = f"module sar_ctrl(A, Y); input A; output Y; {body} endmodule"
    with pytest.raises(ValueError, match=msg):
        name, cells = gates2spice.parse(text, ORDERS)
        gates2spice.write(cells, ORDERS, "x.v", tmp_path / "x.sp")


def test_missing_input_file_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "rtl" / "gates2spice.py"),
                          str(tmp_path / "none.v"), str(tmp_path / "none.sp"), str(tmp_path / "o.sp")],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "gates2spice:" in res.stderr
