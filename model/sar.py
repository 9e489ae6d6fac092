"""The conversion loop: sample, then ten decisions with a DAC step after each of the first nine
(rtl/sar_ctrl.sv: decision i sets EN[8-i] and DP[8-i]; DP = 1 puts the P group on VREF and the N group
on ground). Vectorised over `draws` independent parts (mismatch draws), sequential over samples, since
each conversion's charge still moves VREF in the next ones.

    code = sum_i bit_i 2^(9-i),   bit_i = decide(X_P - X_N at strobe i)
With noise, VREF at each strobe also carries the reference pin's noise, drawn independently at each
strobe (model/decks/ref_noise.sp: the strobes are 94 ns or more apart, beyond the loop's correlation).
Top-plate leakage moves X between events by dX/dt = f(X - VCMT) (hold: the off top-plate switch and the
comparator's gate), integrated step by step from the sampling instant.
A part may carry its own random offsets beside the systematic ones of the block runs (model/mismatch.py):
the comparator's, added to V_os, and the buffer's, which moves VREF and with it the string's taps
(circuits/sar_refstring.sp: VCM = VREF/2, VCMT = 27/40 VREF).
"""
import numpy as np

from . import cdac, comparator, sampler, timing


class Converter:
    def __init__(self, p, draws=1, seed=None, mismatch=False, noise=False, cmp_offset=0.0, ref_offset=0.0):
        """p: model.params.Params. mismatch: CDAC units drawn from the kit's sigma (fixed seed);
        noise: kT/C, comparator and reference noise drawn (fixed seed). A part that has neither is the
        transistor converter's counterpart (its transient has no device noise and no mismatch).
        cmp_offset, ref_offset: each part's random comparator offset (V at its inputs, added to
        p.cmp_offset) and buffer offset (V, added to VREF; VCM and VCMT follow as the string's taps),
        scalars or one per draw."""
        self.p = p
        self.draws = draws
        self.cmp_offset = p.cmp_offset + np.broadcast_to(np.asarray(cmp_offset, dtype=float), (draws,))
        self.ref_offset = np.broadcast_to(np.asarray(ref_offset, dtype=float), (draws,))
        self.vcm = p.vcm + self.ref_offset / 2
        self.vcmt = p.vcmt + self.ref_offset * 27 / 40
        self.rng = np.random.default_rng(seed) if (mismatch or noise) else None
        rm = self.rng if mismatch else None
        self.c = {s: cdac.draw_groups(p.units[s], p.c_unit, p.sigma_unit, rm, draws) for s in "pn"}
        self.strap = {s: np.asarray(p.strap[s]) for s in "pn"}
        self.cx = {s: self.c[s].sum(axis=0) + p.cp_top[s] for s in "pn"}
        self.noise = noise
        self.dq = np.zeros((p.ref.depth, 9, draws))      # charge history for the reference
        self.vref0 = p.ref.v_mean + self.ref_offset

    def _leak(self, x, dt):
        return np.interp(x - self.vcmt, self.p.leak_dx, self.p.leak_dxdt) * dt

    def convert(self, vp, vn, dvp=0.0, dvn=0.0):
        """One conversion of the inputs vp, vn (V, scalars or per draw) with slopes dvp, dvn (V/s) at
        the sampling instant. Returns the codes (draws,)."""
        p, D = self.p, self.draws
        self.dq = np.roll(self.dq, 1, axis=0)
        self.dq[0] = 0.0
        vs = {s: sampler.sampled(v, dv, p.ron_v, p.ron_ohm, p.rsrc, p.cpin, p.cpl, p.rtop, self.cx[s])
              for s, v, dv in (("p", vp, dvp), ("n", vn, dvn))}
        xcm = {s: cdac.top_after_cm(self.vcmt, self.vcm, vs[s], self.c[s], self.cx[s]) for s in "pn"}
        if self.noise:
            for s in "pn":
                xcm[s] = xcm[s] + self.rng.standard_normal(D) * sampler.ktc_sigma(p.temp, self.cx[s])
        state = {s: np.zeros((cdac.GROUPS, D), dtype=int) for s in "pn"}
        leak = {s: np.zeros(D) for s in "pn"}
        code = np.zeros(D, dtype=int)
        t_prev = timing.T_SAMPLE
        x_prev = {s: xcm[s] for s in "pn"}
        rng_n = self.rng if self.noise else None
        for i in range(timing.NBITS):
            t = timing.T_STROBE[i]
            vref = p.ref.at_strobe(i, self.dq) + self.ref_offset
            if self.noise and p.ref_sigma > 0:
                vref = vref + self.rng.standard_normal(D) * p.ref_sigma
            x = {}
            for s in "pn":
                leak[s] = leak[s] + self._leak(x_prev[s], t - t_prev)
                x[s] = cdac.top_at(xcm[s], self.c[s], state[s], vref, self.vcm, self.cx[s]) + leak[s]
            bit = comparator.decide(x["p"], x["n"], self.cmp_offset, p.cmp_sigma, rng_n)
            code += bit.astype(int) << (timing.NBITS - 1 - i)
            x_prev, t_prev = x, t
            if i == timing.NBITS - 1:
                break
            # DAC step: group g = 8 - i; P to VREF and N to ground when bit = 1, else the reverse
            # The charge VREF delivers: the change of the bottom-plate charge of every group on VREF
            # after the step, C (B - X), the moving group's from C (VCM - X) before it; and its strap.
            g = 8 - i
            new = {"p": np.where(bit, cdac.REF, cdac.GND), "n": np.where(bit, cdac.GND, cdac.REF)}
            dq = 0.0
            for s in "pn":
                x0 = cdac.top_at(xcm[s], self.c[s], state[s], self.vref0, self.vcm, self.cx[s]) + leak[s]
                joins = (new[s] == cdac.REF)
                q0 = cdac.ref_charge(self.c[s], state[s], self.vref0, x0) + joins * self.c[s][g] * (self.vcm - x0)
                state[s][g] = new[s]
                x1 = cdac.top_at(xcm[s], self.c[s], state[s], self.vref0, self.vcm, self.cx[s]) + leak[s]
                dq = dq + cdac.ref_charge(self.c[s], state[s], self.vref0, x1) - q0
                dq = dq + joins * self.strap[s][g] * (self.vref0 - self.vcm)
            self.dq[0, i] = dq
        return code

    def convert_record(self, vp, vn, dvp=None, dvn=None):
        """A record of conversions back to back (arrays of samples, each scalar or per draw):
        codes (samples x draws)."""
        n = len(vp)
        out = np.zeros((n, self.draws), dtype=int)
        for k in range(n):
            out[k] = self.convert(vp[k], vn[k], 0.0 if dvp is None else dvp[k],
                                  0.0 if dvn is None else dvn[k])
        return out
