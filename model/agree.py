"""conv8's post script: the model's codes for conv8's eight inputs at this run's corner and load,
against the transistor codes that the run printed (code0 .. code7 in run.log).

The model part here has nominal devices and no noise, as the transistor run has (its transient has no
device noise; the sign-off draws no mismatch for conv8), and its parameters come from block runs made
now, at this run's corner, with this run's cref (model/params.py). The inputs are conv8's: DC levels
5 % + k 90 %/7 of range at the 0.4 V common mode, converted back to back from a settled reference.
Prints mcode0 .. mcode7 and model_err_lsb = max_k |model code - transistor code|. Exits non-zero when a
code is missing or a block run fails."""
import os
import re
from pathlib import Path

from . import params, spice
from .sar import Converter

LEVELS = [1.6 * (0.05 + k * 0.9 / 7) - 0.8 for k in range(8)]   # differential volts (conv8.sp)
CM = 0.4


def transistor_codes(log_text, n=8):
    codes = []
    for k in range(n):
        m = re.findall(rf"^code{k} = ([-+0-9.eE]+)\s*$", log_text, flags=re.M)
        if not m:
            raise ValueError(f"run.log has no 'code{k} = N' line")
        v = float(m[-1])
        if not (0 <= v <= 1023 and v == int(v)):
            raise ValueError(f"code{k} = {m[-1]} is not a 10-bit code")
        codes.append(int(v))
    return codes


def run_cref(rundir):
    """The run's reference load: SIGNOFF_CREF, else the last '.param cref=' of its deck."""
    if os.environ.get("SIGNOFF_CREF"):
        return os.environ["SIGNOFF_CREF"]
    found = re.findall(r"^\.param\b.*\bcref=(\S+)", (Path(rundir) / "run.sp").read_text(), flags=re.M | re.I)
    if not found:
        raise ValueError("no cref: neither SIGNOFF_CREF nor a '.param cref=' in run.sp")
    return found[-1]


def model_codes(p):
    conv = Converter(p)
    return [int(conv.convert(CM + vd / 2, CM - vd / 2)[0]) for vd in LEVELS]


def main():
    header, netlist, rundir = spice.corner_env()
    header = spice.header_of(rundir, header)
    tcodes = transistor_codes((rundir / "run.log").read_text(errors="replace"))
    cref = run_cref(rundir)
    p = params.extract(rundir / "model", cref, header=header, netlist=netlist, noise=False)
    mcodes = model_codes(p)
    for k, (m, t) in enumerate(zip(mcodes, tcodes)):
        print(f"mcode{k} = {m}")
    for name, v in p.summary().items():
        print(f"model_{name} = {v:.6g}")
    err = max(abs(m - t) for m, t in zip(mcodes, tcodes))
    print(f"model_err_lsb = {err}")


if __name__ == "__main__":
    spice.run_main(main, "model agreement")
