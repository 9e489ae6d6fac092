"""The sign-off command bench `model`: the model with this corner's block parameters.

For each load on the reference pin (20 pF and 10 nF) the blocks are simulated at the corner
(model/params.py); then, over PARTS parts whose CDAC units are drawn from the kit's mismatch and whose
kT/C and comparator noise are drawn too (fixed seeds):
  - a coherent sine near Nyquist: N_SINE conversions, M cycles (m odd and coprime with N, the bin
    nearest 0.49 fs), -0.5 dBFS differential at the 0.4 V common mode through the bench's source:
    SNDR, SFDR, ENOB (model/measure.py, no window: the record holds whole cycles);
  - a slow ramp over both ends of the range, HITS conversions a code: DNL, INL.
Prints sndr_db (the worst part of the worst load: the locked row), sndr_20p_db, sndr_10n_db,
sndr_median_db, sfdr_db, enob, dnl_lsb, inl_lsb (worst magnitudes), missing_codes, the block
parameters (model_*), wall_s. Writes spectrum_<load>.csv and linearity_<load>.csv (the worst part)
in $SIGNOFF_DIR for the datasheet's plots.
"""
import time

import numpy as np

from . import measure, params, spice, timing
from .sar import Converter

LOADS = ("20p", "10n")
N_SINE = 4096
PARTS = 16
HITS = 16
FS = 1 / timing.T_CONV
CM = 0.4
FULL = 0.8                    # V: differential full scale is +-VREF, against the 0.8 V bench reference
AMPL = FULL * 10 ** (-0.5 / 20)
SEED = 20261
PER_LOAD = ("vref_run_v", "q_kick_pc", "ref_noise_uv")   # block figures that depend on the load


def sine_record(p, seed):
    m, fin = measure.coherent_input(N_SINE, FS, 0.49 * FS)
    k = np.arange(N_SINE)
    ts = k / FS + timing.T_SAMPLE
    w = 2 * np.pi * fin
    vd = AMPL * np.sin(w * ts)
    dvd = AMPL * w * np.cos(w * ts)
    conv = Converter(p, draws=PARTS, seed=seed, mismatch=True, noise=True)
    codes = conv.convert_record(CM + vd / 2, CM - vd / 2, dvd / 2, -dvd / 2)
    return m, fin, codes


def ramp_record(p, seed):
    lsb = 2 * FULL / 1024
    n = 1024 * HITS + 2 * 8 * HITS
    vd = np.linspace(-FULL - 8 * lsb, FULL + 8 * lsb, n)
    conv = Converter(p, draws=PARTS, seed=seed, mismatch=True, noise=True)
    return conv.convert_record(CM + vd / 2, CM - vd / 2)


def run_load(p, rundir):
    m, fin, codes = sine_record(p, SEED)
    sine = [measure.sine_metrics(codes[:, d], m) for d in range(PARTS)]
    worst = int(np.argmin([s["sndr_db"] for s in sine]))
    rcodes = ramp_record(p, SEED + 1)
    lin = [measure.ramp_linearity(rcodes[:, d]) for d in range(PARTS)]
    worst_lin = int(np.argmax([abs(l["inl_worst"]) for l in lin]))
    pw = sine[worst]["power"]
    spec_db = 10 * np.log10(np.maximum(pw / pw[m], 1e-30))
    np.savetxt(rundir / f"spectrum_{p.cref}.csv", np.column_stack([np.arange(len(pw)) * FS / N_SINE, spec_db]),
               delimiter=",", header=f"freq_hz,dbc (part {worst} of {PARTS}, fin {fin:.1f} Hz, corner {p.corner})")
    lw = lin[worst_lin]
    np.savetxt(rundir / f"linearity_{p.cref}.csv",
               np.column_stack([np.arange(len(lw["dnl"])), lw["dnl"], lw["inl"]]), delimiter=",",
               header=f"code,dnl_lsb,inl_lsb (part {worst_lin} of {PARTS}, the largest INL; corner {p.corner})")
    return {
        "fin_hz": fin,
        "sndr_db": min(s["sndr_db"] for s in sine),
        "sndr_median_db": float(np.median([s["sndr_db"] for s in sine])),
        "sfdr_db": min(s["sfdr_db"] for s in sine),
        "dnl_lsb": max(abs(l["dnl_worst"]) for l in lin),
        "inl_lsb": max(abs(l["inl_worst"]) for l in lin),
        "missing_codes": max(l["missing_codes"] for l in lin),
    }


def main():
    t0 = time.time()
    header, netlist, rundir = spice.corner_env()
    for cref in LOADS[1:]:
        params.prefetch(rundir / "blocks", cref, header, netlist)   # the other load's runs start first
    p20 = params.extract(rundir / "blocks", LOADS[0], header=header, netlist=netlist, noise=True)
    res = {}
    for cref in LOADS:
        p = p20 if cref == LOADS[0] else params.with_load(p20, rundir / "blocks", cref, header, netlist)
        res[cref] = run_load(p, rundir)
        for k, v in p.summary().items():
            if k in PER_LOAD:
                print(f"model_{k}_{cref} = {v:.6g}")
    for k, v in p20.summary().items():
        if k not in PER_LOAD:
            print(f"model_{k} = {v:.6g}")
    for cref in LOADS:
        print(f"sndr_{cref}_db = {res[cref]['sndr_db']:.3f}")
    worst = min(LOADS, key=lambda c: res[c]["sndr_db"])
    sndr = res[worst]["sndr_db"]
    print(f"fin_khz = {res[worst]['fin_hz'] / 1e3:.4f}")
    print(f"parts = {PARTS}")
    print(f"sndr_median_db = {min(r['sndr_median_db'] for r in res.values()):.3f}")
    print(f"sfdr_db = {min(r['sfdr_db'] for r in res.values()):.3f}")
    print(f"enob = {(sndr - 1.76) / 6.02:.3f}")
    print(f"dnl_lsb = {max(r['dnl_lsb'] for r in res.values()):.4f}")
    print(f"inl_lsb = {max(r['inl_lsb'] for r in res.values()):.4f}")
    print(f"missing_codes = {max(r['missing_codes'] for r in res.values())}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    spice.run_main(main, "model bench")
