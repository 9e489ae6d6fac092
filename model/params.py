"""Every model parameter from block simulations at one corner (model/spice.py runs them against the
sign-off's header and netlist: the corner's kit models, the buffer's extracted core).

    block run                         parameters
    model/decks/hold.sp               CDAC unit C_u (kit model at this corner), top-plate Cx and its
                                      parasitic Cp = Cx - sum C_i, top-plate leakage dX/dt(X - VCMT),
                                      the top-plate switch's resistance while tracking
    benches/sampler_ron.sp            Ron(v) of the sampling path over 0-0.8 V, the plates' Cpl
    benches/cmp_offset.sp             comparator offset (nominal devices: its systematic part)
    benches/cmp_noise.sp              comparator input-referred noise (estimate from .noise)
    model/decks/ref_kick.sp (cref)    running VREF over a conversion period (buffer offset included),
                                      the buffer's response per coulomb of a DAC step's charge
    model/decks/ref_noise.sp (cref)   the reference pin's noise (estimate from .noise)
    the netlist's sar_cdac            units per group and side, unit W and L, bottom-plate straps
Nothing is read from another bench's output: each call simulates what it uses.
The block runs go to a pool of three workers (each one ngspice process on one thread, in its own run
folder) in the order they are asked for; a run asked for again (same deck, folder and parameters) is not
repeated. prefetch() asks for a load's reference runs early, so that they overlap the others.
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cdac, spice
from .reference import Reference

DECKS = Path(__file__).resolve().parent / "decks"
BENCHES = spice.ROOT / "benches"
RSRC = 1e3          # ohm: the bench's input source resistance (benches/inc/adc_rig.sp)
CPIN = 1e-12        # F: pin, bond wire and probe at each input (adc_rig.sp)
T_KICK = 9.40625e-6  # s: the kick's move in ref_kick.sp (fifth period's cycle 6 falling edge)
T_PERIOD0 = T_KICK - 2.40625e-6   # s: start (cycle 0) of the period before the kick
WORKERS = 3         # block runs side by side: the 10 nF kick run (the longest) beside the rest

_pool = ThreadPoolExecutor(max_workers=WORKERS)
_runs = {}


def _submit(deck, workdir, header, netlist, params=None):
    """Starts a block run (or finds the one already started) and returns its future."""
    key = (str(deck), str(workdir), str(header), str(netlist), tuple(sorted((params or {}).items())))
    if key not in _runs:
        _runs[key] = _pool.submit(spice.run_deck, deck, workdir, header, netlist, params=params)
    return _runs[key]


def _run(deck, workdir, header, netlist, params=None):
    """A block run's figures (raises its SpiceError)."""
    return _submit(deck, workdir, header, netlist, params).result()


def prefetch(workdir, cref, header, netlist, noise=True):
    """Starts the reference runs of one load (ref_kick, and ref_noise when noise is on) without waiting."""
    workdir = Path(workdir)
    _submit(DECKS / "ref_kick.sp", workdir / f"ref_kick_{cref}", header, netlist, {"cref": cref})
    if noise:
        _submit(DECKS / "ref_noise.sp", workdir / f"ref_noise_{cref}", header, netlist, {"cref": cref})


@dataclass
class Params:
    corner: str
    temp: float
    vdd: float
    cref: str
    units: dict
    strap: dict
    w_um: float
    l_um: float
    c_unit: float
    sigma_unit: float
    cp_top: dict
    vcm: float
    vcmt: float
    ron_v: np.ndarray
    ron_ohm: np.ndarray
    cpl: float
    leak_dx: np.ndarray
    leak_dxdt: np.ndarray
    cmp_offset: float
    cmp_sigma: float
    ref: Reference
    q_kick: float
    ref_sigma: float = 0.0
    rtop: float = 0.0
    rsrc: float = RSRC
    cpin: float = CPIN
    figures: dict = field(default_factory=dict)

    def summary(self):
        """The parameters as `name = number` lines (units in the names)."""
        cx = self.c_unit * sum(self.units["p"]) + self.cp_top["p"]
        return {
            "c_unit_ff": self.c_unit * 1e15,
            "sigma_unit_pct": self.sigma_unit * 100,
            "cx_ff": cx * 1e15,
            "cp_top_ff": self.cp_top["p"] * 1e15,
            "cpl_pf": self.cpl * 1e12,
            "rtop_ohm": self.rtop,
            "ron_min_ohm": float(self.ron_ohm.min()),
            "ron_max_ohm": float(self.ron_ohm.max()),
            "cmp_offset_mv": self.cmp_offset * 1e3,
            "cmp_noise_mv": self.cmp_sigma * 1e3,
            "vref_run_v": self.ref.v_mean,
            "q_kick_pc": self.q_kick * 1e12,
            "ref_noise_uv": self.ref_sigma * 1e6,
            "leak_m45_mv_us": float(np.interp(-0.45, self.leak_dx, self.leak_dxdt)) * 1e-3,
            "leak_p45_mv_us": float(np.interp(0.45, self.leak_dx, self.leak_dxdt)) * 1e-3,
        }


def kick_response(wave_txt, t_kick=T_KICK, t0=T_PERIOD0, t_conv=2e-6):
    """From ref_kick's wave.txt (time, VREF_A, VREF_B, charge): the running reference over the period
    before the kick (t from its cycle 0), and h(t) = (VREF_A - VREF_B)/Q0 from the move on, Q0 the charge
    through the REF switch within the kick's first 156 ns (the longest bit window)."""
    d = np.asarray(spice.read_columns(wave_txt, 4))
    t, va, vb, q = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    base = (t >= t0) & (t < t0 + t_conv)
    after = t >= t_kick
    if base.sum() < 10 or after.sum() < 10:
        raise spice.SpiceError(f"{wave_txt}: too few points around the kick")
    q0 = abs(float(np.interp(t_kick + 156.25e-9, t, q)))
    if not q0 > 0:
        raise spice.SpiceError(f"{wave_txt}: no charge through the REF switch")
    kern_t = np.concatenate([[0.0], t[after] - t_kick])
    kern_h = np.concatenate([[0.0], (va[after] - vb[after]) / q0])
    return (t[base] - t0, vb[base]), (kern_t, kern_h), q0


def reference_at(workdir, cref, header, netlist):
    """The running reference and the kick response with cref on the pin (ref_kick.sp)."""
    kick = _run(DECKS / "ref_kick.sp", Path(workdir) / f"ref_kick_{cref}", header, netlist,
                {"cref": cref})
    spice.need(kick, ["vref_run_v", "q_kick_pc"], "ref_kick")
    (bt, bv), (kt, kh), q0 = kick_response(Path(workdir) / f"ref_kick_{cref}" / "wave.txt")
    return kick, Reference(bt, bv, kt, kh), q0


def ref_noise_at(workdir, cref, header, netlist):
    """The reference pin's rms noise with cref on it (ref_noise.sp), in V."""
    f = _run(DECKS / "ref_noise.sp", Path(workdir) / f"ref_noise_{cref}", header, netlist,
             {"cref": cref})
    return spice.need(f, ["vn_ref_uv"], "ref_noise")["vn_ref_uv"] * 1e-6


def with_load(p, workdir, cref, header, netlist):
    """The same blocks with another load on the reference pin: only the reference side is run again."""
    import dataclasses
    kick, ref, q0 = reference_at(workdir, cref, header, netlist)
    sig = ref_noise_at(workdir, cref, header, netlist) if p.cmp_sigma > 0 else 0.0
    vrun = ref.v_mean
    figs = dict(p.figures)
    figs.update({f"ref_kick_{cref}.{k}": v for k, v in kick.items()})
    return dataclasses.replace(p, cref=cref, ref=ref, q_kick=q0, ref_sigma=sig, vcm=vrun / 2,
                               vcmt=vrun * 27 / 40, figures=figs)


def extract(workdir, cref, header=None, netlist=None, noise=True, corner_info=None):
    """Runs the block simulations in workdir and returns Params. cref: the reference pin's load as the
    sign-off writes it ('20p', '10n'). noise=False skips cmp_noise and ref_noise (the agreement with a transistor run,
    whose devices are silent, uses none)."""
    import os
    if header is None or netlist is None:
        header, netlist, _ = spice.corner_env()
    workdir = Path(workdir)
    info = corner_info or {"corner": os.environ.get("SIGNOFF_CORNER", "?"),
                           "temp": float(os.environ["SIGNOFF_TEMP"]),
                           "vdd": float(os.environ["SIGNOFF_VDD"])}
    arr = cdac.parse_array(Path(netlist).read_text())
    figs = {}

    hold_p = {"wu": f"{arr['w_um']}u", "lu": f"{arr['l_um']}u"}
    # every run of this load started at once (the kick run first: the longest), then read in turn
    prefetch(workdir, cref, header, netlist, noise)
    _submit(BENCHES / "cmp_offset.sp", workdir / "cmp_offset", header, netlist)
    if noise:
        _submit(BENCHES / "cmp_noise.sp", workdir / "cmp_noise", header, netlist)
    _submit(DECKS / "hold.sp", workdir / "hold", header, netlist, hold_p)
    _submit(BENCHES / "sampler_ron.sp", workdir / "sampler_ron", header, netlist)

    hold = _run(DECKS / "hold.sp", workdir / "hold", header, netlist, hold_p)
    h = spice.need(hold, ["cx_ff", "cu_ff", "rtop_ohm"], "hold")
    c_unit = h["cu_ff"] * 1e-15
    cx = h["cx_ff"] * 1e-15
    leak = np.asarray(spice.read_columns(workdir / "hold" / "leak.txt", 2))
    cp = {s: cx - c_unit * sum(arr["units"][s]) for s in "pn"}
    if cp["p"] < 0:
        raise spice.SpiceError(f"hold: Cx {cx:.3e} F below the array's own {c_unit * sum(arr['units']['p']):.3e} F")

    ron = _run(BENCHES / "sampler_ron.sp", workdir / "sampler_ron", header, netlist)
    cpl = spice.need(ron, ["ctot_pf"], "sampler_ron")["ctot_pf"] * 1e-12
    rt = np.asarray(spice.read_columns(workdir / "sampler_ron" / "ron.txt", 4))

    off = _run(BENCHES / "cmp_offset.sp", workdir / "cmp_offset", header, netlist)
    cmp_offset = spice.need(off, ["offset_mv"], "cmp_offset")["offset_mv"] * 1e-3
    cmp_sigma = ref_sigma = 0.0
    if noise:
        nz = _run(BENCHES / "cmp_noise.sp", workdir / "cmp_noise", header, netlist)
        cmp_sigma = spice.need(nz, ["vn_mv_rms"], "cmp_noise")["vn_mv_rms"] * 1e-3
        ref_sigma = ref_noise_at(workdir, cref, header, netlist)

    kick, ref, q0 = reference_at(workdir, cref, header, netlist)
    vrun = ref.v_mean
    for name, f in (("hold", hold), ("sampler_ron", ron), ("cmp_offset", off), ("ref_kick", kick)):
        figs.update({f"{name}.{k}": v for k, v in f.items()})
    return Params(corner=info["corner"], temp=info["temp"], vdd=info["vdd"], cref=cref,
                  units=arr["units"], strap=arr["strap"], w_um=arr["w_um"], l_um=arr["l_um"],
                  c_unit=c_unit, sigma_unit=cdac.unit_sigma(arr["w_um"], arr["l_um"]), cp_top=cp,
                  vcm=vrun / 2, vcmt=vrun * 27 / 40, ron_v=rt[:, 0], ron_ohm=rt[:, 1], cpl=cpl,
                  leak_dx=leak[:, 0], leak_dxdt=leak[:, 1], cmp_offset=cmp_offset,
                  cmp_sigma=cmp_sigma, ref=ref, q_kick=q0, ref_sigma=ref_sigma, rtop=h["rtop_ohm"],
                  figures=figs)
