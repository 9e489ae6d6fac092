"""The converter's measurements from its output codes: coherent sine (SNDR, SFDR, ENOB) and ramp
histogram (DNL, INL).

Codes are offset binary, 0 .. 2^N - 1; an ideal N-bit converter gives
code = clamp(floor(Vdiff / LSB) + 2^(N-1), 0, 2^N - 1). Every figure is in codes (LSB), so the
reference voltage does not enter.

Coherent sine (IEEE Std 1241, coherent sampling without a window)
  The record holds n samples at fs and exactly m cycles of the input: fin = m fs / n, with m odd and
  coprime with n, so that the n samples fall on n distinct phases of the sine and every bin of the
  n-point DFT X[k] is exact (no leakage). One-sided power of bin k, in code^2:
      P[k] = 2 |X[k]|^2 / n^2     0 < k < n/2
      P[k] =   |X[k]|^2 / n^2     k = n/2 (the Nyquist bin is its own mirror)
  so a sine of amplitude A codes at bin m has P[m] = A^2 / 2.
      signal   Ps  = P[m]
      noise    Pnd = sum of P[k] over 0 < k <= n/2, k != m   (noise and distortion; DC left out)
      SNDR  = 10 log10(Ps / Pnd)
      SFDR  = 10 log10(Ps / max_{k != 0, m} P[k])   (harmonics fall where the sampling aliases them)
      ENOB  = (SNDR - 1.76) / 6.02
      signal level = 10 log10(Ps / Pfs) dBFS, Pfs = (2^(N-1))^2 / 2 (a sine from code 0 to 2^N)
  An ideal N-bit quantiser of a full-scale sine gives SNDR = 6.02 N + 1.76 dB (noise LSB^2 / 12).

Ramp histogram (IEEE Std 1241, the linear-ramp histogram)
  A slow ramp that overdrives both ends hits each code k in proportion to its width. The end codes
  0 and 2^N - 1 collect the overdrive and are dropped; the mean hit count h_avg of the inner codes
  1 .. 2^N - 2 is one LSB:
      DNL[k] = h[k] / h_avg - 1                       k = 1 .. 2^N - 2
      INL[k] = sum_{i=1}^{k-1} DNL[i]                 k = 1 .. 2^N - 1
  INL[k] is the deviation, in LSB, of the transition into code k (between k - 1 and k) from the
  straight line through the first and the last transition: END-POINT INL. The line is end-point
  because h_avg is the inner codes' own mean, so INL[1] = INL[2^N - 1] = 0 exactly.
  Codes the formula does not define (DNL of 0 and 2^N - 1, INL of 0) are NaN in the arrays.
"""
import math

import numpy as np

# Shortest coherent record: 64 samples (32 bins), the transistor-level run's record. From so few
# samples the quantisation error is not white: an ideal 10-bit quantiser of a -0.5 dBFS sine at
# m = 31 gives 60.5 to 62.9 dB over the sine's phase (6.02 N + 1.76 - 0.5 = 61.46 dB), against
# 61.45 to 61.49 dB with 4096 samples.
MIN_SINE_RECORD = 64
# Fewest mean hits per inner code of a ramp: DNL is then resolved to 1/10 LSB.
MIN_RAMP_HITS = 10


def coherent_input(n, fs, f_near):
    """The coherent input near f_near for an n-point record at fs.

    m = the bin count nearest n f_near / fs that is odd, coprime with n and in 1 .. n/2 - 1 (a tie goes
    to the lower m). Returns (m, fin) with fin = m fs / n.
    """
    if int(n) != n or n < 4:
        raise ValueError(f"record length n = {n}: need an integer of at least 4")
    n = int(n)
    if not (fs > 0 and math.isfinite(fs)):
        raise ValueError(f"fs = {fs}: need a positive sampling rate")
    if not (0 < f_near <= fs / 2):
        raise ValueError(f"f_near = {f_near}: need 0 < f_near <= fs/2 = {fs / 2}")
    target = f_near * n / fs
    ok = [m for m in range(1, n // 2) if m % 2 == 1 and math.gcd(m, n) == 1]
    if not ok:
        raise ValueError(f"no odd bin count coprime with n = {n} below n/2")
    m = min(ok, key=lambda k: (abs(k - target), k))
    return m, m * fs / n


def _codes(codes, nbits):
    """The codes as an integer array, checked: 1-D, finite, whole numbers in 0 .. 2^nbits - 1."""
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1:
        raise ValueError(f"codes: need a 1-D record, got shape {c.shape}")
    if not np.all(np.isfinite(c)):
        bad = np.flatnonzero(~np.isfinite(c))
        raise ValueError(f"codes: {bad.size} non-finite value(s), first at index {bad[0]}")
    if np.any(c != np.round(c)):
        bad = np.flatnonzero(c != np.round(c))
        raise ValueError(f"codes: non-integer value {c[bad[0]]} at index {bad[0]}")
    top = 2 ** nbits - 1
    out = (c < 0) | (c > top)
    if np.any(out):
        bad = np.flatnonzero(out)
        raise ValueError(f"codes: {bad.size} value(s) outside 0..{top}, first {c[bad[0]]:g} at index {bad[0]}")
    return c.astype(np.int64)


def sine_metrics(codes, m, nbits=10):
    """SNDR, SFDR, ENOB and signal level of a coherent sine record (equations in the module header).

    codes: n output codes, n a power of two (at least MIN_SINE_RECORD); m: the cycles in the record,
    odd (so coprime with n) and in 1 .. n/2 - 1. Returns a dict:
      n, m, sndr_db, sfdr_db, enob, signal_dbfs, spur_bin (the bin of the largest spur, 1 .. n/2),
      signal_power, nd_power (code^2), power (one-sided P[k], k = 0 .. n/2).
    """
    c = _codes(codes, nbits)
    n = c.size
    if n < MIN_SINE_RECORD:
        raise ValueError(f"record of {n} codes: need at least {MIN_SINE_RECORD}")
    if n & (n - 1):
        raise ValueError(f"record of {n} codes: need a power of two")
    if int(m) != m or not 1 <= m <= n // 2 - 1:
        raise ValueError(f"m = {m}: need an integer in 1..{n // 2 - 1} for n = {n}")
    m = int(m)
    if math.gcd(m, n) != 1:
        raise ValueError(f"m = {m} is not coprime with n = {n}: the record repeats every "
                         f"{n // math.gcd(m, n)} samples")
    x = np.fft.rfft(c.astype(float))                 # X[k], k = 0 .. n/2
    p = 2.0 * np.abs(x) ** 2 / n ** 2                # one-sided power, code^2
    p[0] /= 2.0
    p[n // 2] /= 2.0
    ps = p[m]
    others = np.ones(p.size, dtype=bool)
    others[[0, m]] = False
    pnd = p[others].sum()
    if ps <= 0.0:
        raise ValueError(f"no signal at bin {m}")
    if pnd <= 0.0:
        raise ValueError("no noise at all beside the signal: not a quantised record")
    spur_bin = int(np.flatnonzero(others)[np.argmax(p[others])])
    sndr = 10.0 * math.log10(ps / pnd)
    pfs = (2 ** (nbits - 1)) ** 2 / 2.0
    return {
        "n": n,
        "m": m,
        "sndr_db": sndr,
        "sfdr_db": 10.0 * math.log10(ps / p[spur_bin]),
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10.0 * math.log10(ps / pfs),
        "spur_bin": spur_bin,
        "signal_power": float(ps),
        "nd_power": float(pnd),
        "power": p,
    }


def ramp_linearity(codes, nbits=10):
    """DNL and END-POINT INL in LSB from a slow ramp over both ends (equations in the module header).

    codes: the converter's codes in time order. Returns a dict:
      dnl, inl      arrays indexed by code (length 2^nbits), NaN where undefined
      dnl_worst     max |DNL| over the inner codes, and dnl_worst_code where it lies
      inl_worst     max |INL| over the transitions, and inl_worst_code (the code the transition enters)
      missing_codes the inner codes with no hit (DNL = -1)
      hits_per_code h_avg, the inner codes' mean hit count (one LSB)
    """
    c = _codes(codes, nbits)
    top = 2 ** nbits - 1
    h = np.bincount(c, minlength=top + 1).astype(float)
    if h[0] == 0 or h[top] == 0:
        ends = [str(k) for k in (0, top) if h[k] == 0]
        raise ValueError(f"ramp never reaches end code {' and '.join(ends)}: it must overdrive both ends")
    inner = h[1:top]
    h_avg = inner.mean()
    if h_avg < MIN_RAMP_HITS:
        raise ValueError(f"{h_avg:.2f} hits per inner code on average: need at least {MIN_RAMP_HITS}")
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = inner / h_avg - 1.0
    inl = np.full(top + 1, np.nan)
    inl[1] = 0.0
    inl[2:] = np.cumsum(dnl[1:top])
    k_dnl = 1 + int(np.argmax(np.abs(dnl[1:top])))
    k_inl = 1 + int(np.argmax(np.abs(inl[1:])))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_worst": float(abs(dnl[k_dnl])),
        "dnl_worst_code": k_dnl,
        "inl_worst": float(abs(inl[k_inl])),
        "inl_worst_code": k_inl,
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "hits_per_code": float(h_avg),
    }
