"""make sine-tt: the transistor-level coherent sine record, eight segments, and its SNDR.

Outside CI. Runs benches/conv_sine.sp once for each segment K = 0..7,
    signoff sim CONFIG conv_sine --corner CORNER --at seg=K --out build/sine/segK
at most --jobs at once (one ngspice process, one core, each), reads the eight codes that each run
prints (code_0..code_7, the record's conversions 8K..8K+7; conv_first must be 8K), and fails if any
run failed or any code is missing. Writes build/sine/codes.csv (index, seg, code, ideal) and prints,
from model/measure.py (sine_metrics, n = 64, m = 31):
  sndr_db, sfdr_db, enob, signal_dbfs, spur_bin   of the converter's 64 codes
  sndr_ideal_db   the same figure for the ideal quantiser of the generator's value at the same
                  sampling instants (the deck's ideal_j): what a 64-point record of a perfect
                  10-bit converter reads at this phase (60.5 to 62.9 dB over phases)
  lag_ns          how far the converter's samples trail the PHI_TOP falls, from the phase of bin m
                  against the ideal record's: the tracking path's linear lag (a phase, not an error)
Usage: python3 benches/conv_sine.py [--jobs 8] [--corner tt] [--config signoff/sar_adc.toml]
       [--out build/sine] [--collect]   (--collect reads the segments' logs of an earlier run)
       [--rerun K [--at tmax=0.5n]]    (runs segment K again, e.g. after 'timestep too small', then
                                        collects; the settings used are written in its log)
"""
import argparse
import concurrent.futures as cf
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import sine_metrics  # noqa: E402

N_RECORD = 64          # conversions in the record (the deck's nrec)
M_CYCLES = 31          # cycles in the record (the deck's mrec)
N_SEG = 8              # conversions a segment (the deck's nseg)
SEGMENTS = N_RECORD // N_SEG
FS = 500e3


def segment_codes(text, k):
    """The (codes, ideals) of segment k from its run's own log, in conversion order.

    The segment's text holds its run.log (run_segment appends it): lines 'code_j = N', 'ideal_j = N'
    and 'conv_first = N'. signoff sim's one-line summary is not read: it cuts a long list of figures
    short ('... and 5 more'). Raises ValueError if the figures are missing, name another segment, or
    lack any of code_0..code_7 / ideal_0..ideal_7.
    """
    figs = dict(re.findall(r"(?m)^(code_\d+|ideal_\d+|conv_first) = (\S+)\s*$", text))
    if not figs:
        raise ValueError(f"segment {k}: no figures ('code_j = N' lines of its run.log) in the output")
    first = figs.get("conv_first")
    try:
        first_ok = first is not None and float(first) == N_SEG * k
    except ValueError:
        first_ok = False
    if not first_ok:
        raise ValueError(f"segment {k}: conv_first = {first}, expected {N_SEG * k}")
    codes, ideals = [], []
    for j in range(N_SEG):
        for name, out in ((f"code_{j}", codes), (f"ideal_{j}", ideals)):
            if name not in figs:
                raise ValueError(f"segment {k}: {name} missing (the run converted fewer than {N_SEG} times)")
            try:
                value = float(figs[name])
            except ValueError:
                raise ValueError(f"segment {k}: {name} = {figs[name]} is not a code")
            if not math.isfinite(value) or value != round(value):
                raise ValueError(f"segment {k}: {name} = {figs[name]} is not a code")
            out.append(int(value))
    return codes, ideals


def record(texts):
    """The whole record's (codes, ideals), 64 each, from the eight segments' outputs in order."""
    if len(texts) != SEGMENTS:
        raise ValueError(f"{len(texts)} segment outputs, expected {SEGMENTS}")
    codes, ideals = [], []
    for k, text in enumerate(texts):
        c, i = segment_codes(text, k)
        codes += c
        ideals += i
    return np.array(codes), np.array(ideals)


def figures(codes, ideals):
    """sine_metrics of the converter's record, the ideal quantiser's SNDR at the same instants, and
    the lag of the converter's samples behind the ideal ones from bin m's phase."""
    r = sine_metrics(codes, M_CYCLES)
    ri = sine_metrics(ideals, M_CYCLES)
    dphi = np.angle(np.fft.rfft(ideals)[M_CYCLES] / np.fft.rfft(codes)[M_CYCLES])
    # a sample taken tau late: x(t_i - tau) <=> X[m] turned by -2 pi fin tau (fin = m fs / n)
    lag = dphi / (2 * math.pi * M_CYCLES * FS / N_RECORD)
    return {"sndr_db": r["sndr_db"], "sfdr_db": r["sfdr_db"], "enob": r["enob"],
            "signal_dbfs": r["signal_dbfs"], "spur_bin": r["spur_bin"],
            "sndr_ideal_db": ri["sndr_db"], "lag_ns": lag * 1e9}


def run_segment(config, corner, out, k, extra=()):
    """One segment: signoff sim's output, then the run's own run.log, then its exit code, in segK.log.
    extra: more --at settings (e.g. tmax=0.5n for a segment rerun with a shorter time step)."""
    log = out / f"seg{k}.log"
    cmd = ["signoff", "sim", "-j", "1", config, "conv_sine", "--corner", corner,
           "--at", f"seg={k}", "--out", str(out / f"seg{k}")]
    for e in extra:
        cmd += ["--at", e]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    runs = sorted((out / f"seg{k}").glob("spec/conv_sine/*/run.log"))
    body = "".join(f"\n---- {r} ----\n" + r.read_text(errors="replace") for r in runs)
    rc = proc.returncode if len(runs) == 1 else (proc.returncode or 1)
    log.write_text(proc.stdout + proc.stderr + body + f"\nexit code {rc}\n")
    return rc


def run_model(config, corner, out):
    """The model's codes for the same record at the same corner (model/record.py, bench model_sine)."""
    log = out / "model.log"
    cmd = ["signoff", "sim", "-j", "1", config, "model_sine", "--corner", corner, "--out", str(out / "model")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log.write_text(proc.stdout + proc.stderr + f"\nexit code {proc.returncode}\n")
    return proc.returncode


def model_figures(text):
    """model_sine's figures from its signoff sim log (one 'model_sine CORNER: a=1, b=2' line)."""
    m = re.search(r"(?m)^model_sine \S+: (.*)$", text)
    if not m:
        raise ValueError("model_sine printed no figures")
    figs = {}
    for item in m.group(1).split(","):
        k, _, v = item.strip().partition("=")
        try:
            figs[k] = float(v)
        except ValueError:
            continue
    for k in ("sndr_db", "sndr_parts_median_db", "sndr_parts_min_db"):
        if k not in figs:
            raise ValueError(f"model_sine printed no {k}")
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description="coherent sine record on transistors (make sine-tt)")
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--config", default="signoff/sar_adc.toml")
    ap.add_argument("--out", default="build/sine")
    ap.add_argument("--collect", action="store_true", help="read the logs of an earlier run, simulate nothing")
    ap.add_argument("--rerun", type=int, action="append", default=[],
                    help="run only this segment again (repeatable), then collect all eight")
    ap.add_argument("--at", dest="extra", action="append", default=[],
                    help="another --at setting for the segments run now (e.g. tmax=0.5n)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    if a.rerun:
        for k in a.rerun:
            if not 0 <= k < SEGMENTS:
                ap.error(f"--rerun {k}: segments are 0..{SEGMENTS - 1}")
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            for k, rc in zip(a.rerun, pool.map(lambda k: run_segment(a.config, a.corner, out, k, a.extra), a.rerun)):
                print(f"conv_sine: segment {k} run again ({' '.join(a.extra) or 'same settings'}): exit code {rc}")
    elif not a.collect:
        if a.jobs < 1:
            ap.error("--jobs must be at least 1")
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
            mfut = pool.submit(run_model, a.config, a.corner, out)
            rcs = dict(zip(range(SEGMENTS),
                           pool.map(lambda k: run_segment(a.config, a.corner, out, k, a.extra), range(SEGMENTS))))
            print(f"model_sine: exit code {mfut.result()} ({out / 'model.log'})")
        for k, rc in rcs.items():
            print(f"conv_sine: segment {k} exit code {rc} ({out / f'seg{k}.log'})")
    failed = []
    texts = []
    for k in range(SEGMENTS):
        log = out / f"seg{k}.log"
        text = log.read_text() if log.exists() else ""
        if not text or re.search(r"(?m)^exit code (?!0$)", text):
            failed.append(f"segment {k}: run failed or absent, see {log}")
        texts.append(text)
    try:
        codes, ideals = record(texts)
    except ValueError as err:
        for line in failed:
            print(line, file=sys.stderr)
        print(f"conv_sine: {err}", file=sys.stderr)
        return 1
    if failed:
        for line in failed:
            print(line, file=sys.stderr)
        return 1
    with open(out / "codes.csv", "w") as f:
        f.write("index,seg,code,ideal\n")
        for i, (c, d) in enumerate(zip(codes, ideals)):
            f.write(f"{i},{i // N_SEG},{c},{d}\n")
    fig = figures(codes, ideals)
    print(f"corner {a.corner}: n = {N_RECORD}, m = {M_CYCLES}, fin = {M_CYCLES * FS / N_RECORD / 1e3:.4f} kHz, "
          f"codes in {out / 'codes.csv'}")
    for name in ("sndr_db", "sfdr_db", "enob", "signal_dbfs", "spur_bin", "sndr_ideal_db", "lag_ns"):
        v = fig[name]
        print(f"{name} = {v}" if isinstance(v, int) else f"{name} = {v:.3f}")
    # the model for the same record at the same corner, beside the transistors (recorded either way)
    mlog = out / "model.log"
    try:
        mf = model_figures(mlog.read_text() if mlog.exists() else "")
    except ValueError as err:
        print(f"conv_sine: the model's figure is missing: {err} ({mlog})", file=sys.stderr)
        return 1
    print(f"model_sndr_db = {mf['sndr_db']:.3f}")
    print(f"model_sndr_parts_median_db = {mf['sndr_parts_median_db']:.3f}")
    print(f"model_sndr_parts_min_db = {mf['sndr_parts_min_db']:.3f}")
    print(f"transistor_minus_model_db = {fig['sndr_db'] - mf['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
