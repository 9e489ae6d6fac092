"""The comparator's decision at a strobe (sar_comp: a preamplifier with offset storage, a StrongARM
latch and an SR latch).

OUTP = 1 when V(XP) - V(XN) + n > V_os, n ~ N(0, sigma_n): V_os is the input offset found by bisection
after the storage phase (cmp_offset; with nominal devices its systematic part, and in a part drawn
with mismatch that plus a draw from the sigma of the cmp_offset_sigma row), sigma_n the input-referred
noise estimated from .noise at the decision and in the storage phase (cmp_noise; ngspice's devices
are silent in transient, so a transistor run has n = 0).
The output bit is OUTN & !OUTP = !OUTP: 1 when VINP > VINN at that step.
"""
import numpy as np


def decide(xp, xn, offset, sigma_n, rng):
    n = rng.standard_normal(np.shape(xp)) * sigma_n if (rng is not None and sigma_n > 0) else 0.0
    return (xp - xn + n) <= offset
