"""The model's counterpart of the transistor sine record (benches/conv_sine.sp, make sine-tt): the
command bench `model_sine` (no row names it; signoff run does not run it).

The record: n = 64 conversions at 500 kS/s, m = 31 cycles, -0.5 dBFS differential at the 0.4 V common
mode, sampled at t_i = 385 ns + i x 2 us (conv_sine.sp's definition). The blocks are simulated at the
corner with 20 pF on the reference pin (model/params.py). Prints
  sndr_db, sfdr_db   the nominal part without noise: the transistor run's own conditions (nominal
                     devices, no device noise in a transient)
  sndr_parts_median_db, sndr_parts_min_db   16 parts with CDAC mismatch, kT/C and comparator noise
and writes model_codes.csv (index, nominal code) in $SIGNOFF_DIR.
"""

import numpy as np

from . import measure, params, spice
from .sar import Converter

N, M, FS = 64, 31, 500e3
AMPL = 0.8 * 10 ** (-0.5 / 20)
T0 = 385e-9
PARTS = 16


def record_inputs():
    fin = M * FS / N
    t = T0 + np.arange(N) / FS
    w = 2 * np.pi * fin
    return AMPL * np.sin(w * t), AMPL * w * np.cos(w * t)


def main():
    header, netlist, rundir = spice.corner_env()
    p = params.extract(rundir / "blocks", "20p", header=header, netlist=netlist, noise=True)
    vd, dvd = record_inputs()
    nominal = Converter(p).convert_record(0.4 + vd / 2, 0.4 - vd / 2, dvd / 2, -dvd / 2)[:, 0]
    parts = Converter(p, draws=PARTS, seed=31, mismatch=True, noise=True).convert_record(
        0.4 + vd / 2, 0.4 - vd / 2, dvd / 2, -dvd / 2)
    r = measure.sine_metrics(nominal, M)
    sp = [measure.sine_metrics(parts[:, d], M)["sndr_db"] for d in range(PARTS)]
    np.savetxt(rundir / "model_codes.csv", np.column_stack([np.arange(N), nominal]), fmt="%d",
               delimiter=",", header="index,code (nominal part, no noise)")
    print(f"sndr_db = {r['sndr_db']:.3f}")
    print(f"sfdr_db = {r['sfdr_db']:.3f}")
    print(f"sndr_parts_median_db = {float(np.median(sp)):.3f}")
    print(f"sndr_parts_min_db = {min(sp):.3f}")


if __name__ == "__main__":
    spice.run_main(main, "model_sine")
