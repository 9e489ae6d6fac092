"""VREF at the strobes: the running reference plus the buffer's response to every DAC step's charge.

The reference side is linear for the small kicks of a conversion (tens of mV at 20 pF), so with h(t) the
extracted buffer's response per coulomb drawn at t = 0 (ref_kick: an MSB move, A - B over its charge Q0)
    VREF(t) = V_run(t mod T_conv) + sum_steps dQ_k h(t - t_k)
V_run is the reference of a running converter with no DAC charge (ref_kick's quiet copy, over one
conversion period: the buffer's offset and the Cbat refresh's own disturbance at TRK's edges). The sum
runs over this conversion's earlier steps and the previous conversions' steps for as long as h lasts.
The pin's noise (ref_noise.sp, an estimate from .noise) is added by model/sar.py at each strobe, and
so is a part's own random buffer offset (model/mismatch.py), on top of V_run's systematic one.
"""
import numpy as np

from . import timing


class Reference:
    def __init__(self, base_t, base_v, kern_t, kern_h):
        self.base_t = np.asarray(base_t)
        self.base_v = np.asarray(base_v)
        self.kern_t = np.asarray(kern_t)
        self.kern_h = np.asarray(kern_h)
        # conversions back that h still reaches
        self.depth = int(np.ceil(self.kern_t[-1] / timing.T_CONV)) + 1
        ts = np.array(timing.T_STROBE)
        tk = np.array(timing.T_STEP)
        # lag[m, j, k]: strobe j of this conversion against step k of the conversion m back
        lag = ts[None, :, None] + timing.T_CONV * np.arange(self.depth)[:, None, None] - tk[None, None, :]
        self.h = np.where(lag > 0, np.interp(lag, self.kern_t, self.kern_h, right=0.0), 0.0)
        self.v_run = np.interp(ts, self.base_t, self.base_v)

    def at_strobe(self, j, dq_hist):
        """VREF at strobe j of the present conversion. dq_hist: (depth, 9, draws), index 0 = this
        conversion (steps not yet taken are zero)."""
        return self.v_run[j] + np.einsum("mk,mkd->d", self.h[:, j, :], dq_hist)

    @property
    def v_mean(self):
        return float(np.mean(self.base_v))
