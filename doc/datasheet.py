#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/ds_*.png) from the last sign-off run's folders
(build/signoff/sar_adc/spec: each bench's runs at each corner and load), naming that run in every
title. Nothing is simulated here: a missing run, file or figure stops it with an error.
  ds_steps.png     buf_step: VREF for the 200 mV steps at 20 pF and 10 nF, three corners (step.txt)
  ds_codes.png     conv8: code - ideal for the eight levels, three corners, 20 pF and 10 nF (run.log)
  ds_spectrum.png  model: the worst part's spectrum at the corner and load of the lowest SNDR
  ds_linearity.png model: DNL and INL of the part with the largest INL at that corner and load
  ds_power.png     conv8 at tt, 20 pF: the power split by supply (VDDR: buffer, bias, string and
                   common-mode followers; VDDA: comparator, sampler drivers, test route; VDDD: logic,
                   phases, CDAC drivers)
Run: python3 doc/datasheet.py [run folder] [--tree REV] (or `make datasheet`), after `signoff run
signoff/sar_adc.toml`."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import command_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
LSB = 1.6 / 1024
LEVELS = [1.6 * (0.05 + k * 0.9 / 7) - 0.8 for k in range(8)]


def fail(msg):
    sys.exit(f"datasheet: {msg}")


def run_name(spec_dir, tree=None):
    """'sign-off run of tree REV (SIGNOFF VERDICT)': REV is the tree the run was made on, given with
    --tree when the run's folders come from another checkout (a fresh-clone CI), else this HEAD."""
    rep = spec_dir.parent / "report.json"
    if not rep.is_file():
        fail(f"no report at {rep}")
    verdict = json.loads(rep.read_text()).get("verdict", "?")
    rev = tree or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                 text=True).stdout.strip() or "?"
    return f"sign-off run of tree {rev} (SIGNOFF {verdict})"


def figures(log):
    if not log.is_file():
        fail(f"no log {log}")
    return command_figures(log)


def need(figs, name, where):
    if name not in figs:
        fail(f"{where} has no '{name} = number'")
    return figs[name]


def plot_steps(plt, spec, run):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, cref, unit, scale in ((axes[0], "20p", "us", 1e6), (axes[1], "10n", "us", 1e6)):
        for corner in CORNERS:
            f = spec / "buf_step" / f"{corner}_cref_{cref}" / "step.txt"
            if not f.is_file():
                fail(f"no {f}")
            d = np.loadtxt(f)
            ax.plot(d[:, 0] * scale, d[:, 2], label=corner, lw=1)
        ax.plot(d[:, 0] * scale, d[:, 1], "k:", lw=0.8, label="VREF_IN")
        ax.set_title(f"VREF, {cref}F on the pin", fontsize=9)
        ax.set_xlabel(f"time ({unit})")
        ax.set_ylabel("V")
        ax.legend(fontsize=7)
    fig.suptitle(f"buf_step, extracted buffer\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "ds_steps.png", dpi=80)


def plot_codes(plt, spec, run):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ideal = [int(np.floor(v / LSB)) + 512 for v in LEVELS]
    for cref, mk in (("20p", "o"), ("10n", "s")):
        for corner in CORNERS:
            log = spec / "conv8" / f"{corner}_cref_{cref}" / "run.log"
            figs = figures(log)
            codes = [need(figs, f"code{k}", log) for k in range(8)]
            ax.plot(range(8), np.array(codes) - ideal, mk + "-", label=f"{corner} {cref}F", ms=4, lw=0.8)
    ax.set_xlabel("level k (5 % + k x 90 %/7 of range)")
    ax.set_ylabel("code - ideal (LSB)")
    ax.set_ylim(-4.5, 4.5)
    ax.axhline(4, color="r", lw=0.6)
    ax.axhline(-4, color="r", lw=0.6)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"conv8 on transistors (extracted buffer)\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "ds_codes.png", dpi=80)


def worst_model(spec):
    best = None
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        figs = figures(log)
        for cref in ("20p", "10n"):
            v = need(figs, f"sndr_{cref}_db", log)
            if best is None or v < best[0]:
                best = (v, corner, cref)
    return best


def plot_model(plt, spec, run):
    sndr, corner, cref = worst_model(spec)
    d = np.loadtxt(spec / "model" / corner / f"spectrum_{cref}.csv", delimiter=",")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(d[1:, 0] / 1e3, d[1:, 1], lw=0.6)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    ax.set_ylim(-130, 5)
    ax.set_title(f"model, {corner}, {cref}F: worst of 16 parts, SNDR {sndr:.2f} dB\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "ds_spectrum.png", dpi=80)
    d = np.loadtxt(spec / "model" / corner / f"linearity_{cref}.csv", delimiter=",")
    fig, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(d[:, 0], d[:, 1], lw=0.5)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(d[:, 0], d[:, 2], lw=0.6)
    axes[1].set_ylabel("INL (LSB, end-point)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model ramp, {corner}, {cref}F, part with the largest INL\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "ds_linearity.png", dpi=80)


def plot_power(plt, spec, run):
    log = spec / "conv8" / "tt_cref_20p" / "run.log"
    figs = figures(log)
    parts = [("VDDR", "p_ref_uw"), ("VDDA", "p_ana_uw"), ("VDDD", "p_dig_uw")]
    vals = [need(figs, k, log) for _, k in parts]
    fig, ax = plt.subplots(figsize=(5, 2.6))
    ax.barh([p for p, _ in parts], vals)
    for i, v in enumerate(vals):
        ax.text(v, i, f" {v:.1f} uW", va="center", fontsize=8)
    ax.set_xlabel("uW at 500 kS/s, tt, 20 pF")
    ax.set_xlim(0, max(vals) * 1.3)
    ax.set_title(f"conv8 power {sum(vals):.1f} uW (logic on kit-cell transistors)\n{run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "ds_power.png", dpi=80)


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import argparse
    ap = argparse.ArgumentParser(description="the datasheet's plots from a sign-off run's folders")
    ap.add_argument("spec", nargs="?", default=str(ROOT / "build/signoff/sar_adc/spec"))
    ap.add_argument("--tree", help="the tree the run was made on (default: this checkout's HEAD)")
    a = ap.parse_args(argv[1:])
    spec = Path(a.spec)
    if not spec.is_dir():
        fail(f"no run folder {spec}: run `signoff run signoff/sar_adc.toml` first")
    run = run_name(spec, a.tree)
    plot_steps(plt, spec, run)
    plot_codes(plt, spec, run)
    plot_model(plt, spec, run)
    plot_power(plt, spec, run)
    print(f"doc/ds_*.png written from {spec} ({run})")


if __name__ == "__main__":
    main(sys.argv)
