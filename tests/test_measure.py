"""Tests of the converter's measurements (model/measure.py) on records with known answers.

Known answers:
  - an ideal 10-bit quantiser (code = clamp(floor(x) + 512, 0, 1023), x in LSB) of a coherent sine
    of amplitude A LSB: signal A^2/2, quantisation noise 1/12, SNDR = 10 log10(6 A^2); for A = 511.5
    (full scale less half an LSB, no clipping) 61.96 dB = 6.02 x 10 + 1.76, level -0.0085 dBFS.
    A factor of 2 in the signal's or the noise's power moves SNDR by 3 dB; a halved amplitude by 6 dB.
  - an added harmonic of -60 dBc (amplitude 1e-3 A) gives SFDR = 60 dB, at the bin where sampling
    folds it: h m mod n, mirrored above n/2.
  - a ramp whose codes are all 1 LSB wide: DNL = INL = 0; code k twice as wide with code k+1 missing:
    DNL[k] = +1, DNL[k+1] = -1, and the transition into k+1 one LSB late (INL[k+1] = +1).
"""
import math

import numpy as np
import pytest

from model.measure import (MIN_RAMP_HITS, MIN_SINE_RECORD, coherent_input, ramp_linearity,
                           sine_metrics)

FS = 500e3
NBITS = 10
TOP = 2 ** NBITS - 1


def quantise(x_lsb):
    """Ideal 10-bit offset-binary quantiser of x in LSB (x = Vdiff / LSB)."""
    return np.clip(np.floor(x_lsb) + 512, 0, TOP).astype(int)


def sine_record(n, m, amp_lsb, phase=0.3, harmonics=()):
    """n samples of amp sin(2 pi m i / n + phase) plus (order, dBc) harmonics, quantised."""
    i = np.arange(n)
    x = amp_lsb * np.sin(2 * np.pi * m * i / n + phase)
    for order, dbc in harmonics:
        x += amp_lsb * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * m * i / n + 1.1 * order)
    return quantise(x)


def folded_bin(k, n):
    k %= n
    return n - k if k > n // 2 else k


def ramp_from_widths(widths, hits_per_lsb=32, over_lsb=8):
    """Codes of a slow ramp through a converter whose inner codes 1..TOP-1 have these widths (LSB),
    overdriving both ends by over_lsb: hits_per_lsb evenly spaced samples per LSB."""
    edges = np.concatenate(([0.0], np.cumsum(widths)))      # transitions into codes 1..TOP
    span = edges[-1]
    x = -over_lsb + (np.arange(int((span + 2 * over_lsb) * hits_per_lsb)) + 0.5) / hits_per_lsb
    return np.searchsorted(edges, x, side="right")           # 0 below the first transition


# ---- coherent_input ----

def test_coherent_input_near_nyquist():
    m, fin = coherent_input(64, FS, 245e3)                   # 31.36 bins: nearest odd 31
    assert (m, fin) == (31, 31 * FS / 64)
    assert coherent_input(64, FS, FS / 2) == (31, 31 * FS / 64)   # 32 is even, 33 past n/2 - 1
    m, fin = coherent_input(4096, FS, 0.49 * FS)             # 2007.04 bins
    assert m == 2007 and fin == pytest.approx(2007 * FS / 4096)
    assert coherent_input(4096, FS, 0.4995 * FS)[0] == 2045  # 2045.95: 2046 is even, 2045 nearer than 2047


def test_coherent_input_tie_and_coprime():
    # 30 bins exactly: 29 and 31 are equally near, the lower is taken
    assert coherent_input(64, FS, 30 * FS / 64)[0] == 29
    # n = 96: odd and coprime (3 divides 96, so 27 and 33 are out): 25.5 bins -> 25
    assert coherent_input(96, FS, 26.6 * FS / 96)[0] == 25


def test_coherent_input_refuses_nonsense():
    for args in [(64, FS, 0.0), (64, FS, 0.6 * FS), (64, FS, math.nan), (2, FS, 1e3), (64.5, FS, 1e3),
                 (64, -FS, 1e3)]:
        with pytest.raises(ValueError):
            coherent_input(*args)


# ---- sine_metrics ----

def test_ideal_quantiser_full_scale_sndr():
    n = 4096
    m, _ = coherent_input(n, FS, 0.49 * FS)
    r = sine_metrics(sine_record(n, m, 511.5), m)
    assert r["sndr_db"] == pytest.approx(6.02 * NBITS + 1.76, abs=0.3)
    assert r["enob"] == pytest.approx(10.0, abs=0.05)
    assert r["signal_dbfs"] == pytest.approx(20 * math.log10(511.5 / 512), abs=0.01)
    assert r["signal_power"] == pytest.approx(511.5 ** 2 / 2, rel=1e-3)
    assert r["nd_power"] == pytest.approx(1 / 12, rel=0.05)


def test_halved_amplitude_reads_6_db_lower():
    n = 4096
    m, _ = coherent_input(n, FS, 0.49 * FS)
    r = sine_metrics(sine_record(n, m, 255.75), m)
    assert r["signal_dbfs"] == pytest.approx(-6.02 - 0.0085, abs=0.02)
    assert r["sndr_db"] == pytest.approx(61.96 - 6.02, abs=0.3)


def test_sfdr_of_a_known_harmonic_both_orders():
    n = 4096
    m, _ = coherent_input(n, FS, 0.49 * FS)
    # second harmonic larger than the third, then the other way round: the worst is picked each time
    r = sine_metrics(sine_record(n, m, 500.0, harmonics=[(2, -60.0), (3, -66.0)]), m)
    assert r["sfdr_db"] == pytest.approx(60.0, abs=0.3)
    assert r["spur_bin"] == folded_bin(2 * m, n)
    r = sine_metrics(sine_record(n, m, 500.0, harmonics=[(2, -66.0), (3, -60.0)]), m)
    assert r["sfdr_db"] == pytest.approx(60.0, abs=0.3)
    assert r["spur_bin"] == folded_bin(3 * m, n)
    # the harmonics are in the noise and distortion: -60 and -66 dBc together give SNDR near 59 dB
    expected = -10 * math.log10(10 ** -6 + 10 ** -6.6 + (1 / 12) / (500.0 ** 2 / 2))
    assert r["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_record_of_the_transistor_run():
    # 64 conversions, 31 cycles, -0.5 dBFS: the ideal quantiser's figure from so short a record
    m, _ = coherent_input(64, FS, 245e3)
    amp = 512 * 10 ** (-0.5 / 20)
    r = sine_metrics(sine_record(64, m, amp), m)
    assert r["n"] == 64 and r["m"] == 31
    assert r["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)
    assert 60.0 < r["sndr_db"] < 63.5


@pytest.mark.parametrize("case", ["nan", "inf", "short", "not_power_of_two", "m_even", "m_zero",
                                  "m_past_half", "m_fraction", "above_top", "negative", "fraction",
                                  "two_d", "flat"])
def test_garbled_sine_record_raises(case):
    n = 256
    m = 127
    c = sine_record(n, m, 400.0).astype(float)
    if case == "nan":
        c[17] = np.nan
    elif case == "inf":
        c[3] = np.inf
    elif case == "short":
        c, n = sine_record(32, 15, 400.0), 32
        m = 15
    elif case == "not_power_of_two":
        c, m = c[:-1], 101                     # 101 is coprime with 255 and below 255/2
    elif case == "m_even":
        m = 126
    elif case == "m_zero":
        m = 0
    elif case == "m_past_half":
        m = 129
    elif case == "m_fraction":
        m = 127.5
    elif case == "above_top":
        c[5] = 1024
    elif case == "negative":
        c[5] = -1
    elif case == "fraction":
        c[5] = 511.5
    elif case == "two_d":
        c = c.reshape(2, -1)
    elif case == "flat":
        c[:] = 512
    with pytest.raises(ValueError):
        sine_metrics(c, m)


def test_short_record_bound_is_the_transistor_run():
    assert MIN_SINE_RECORD == 64


# ---- ramp_linearity ----

def test_ideal_ramp():
    r = ramp_linearity(ramp_from_widths(np.ones(TOP - 1)))
    assert np.all(r["dnl"][1:TOP] == 0) and np.all(np.abs(r["inl"][1:]) < 1e-12)
    assert np.isnan(r["dnl"][0]) and np.isnan(r["dnl"][TOP]) and np.isnan(r["inl"][0])
    assert r["dnl_worst"] == 0 and r["inl_worst"] < 1e-12 and r["missing_codes"] == 0
    assert r["hits_per_code"] == 32


def test_ideal_quantiser_of_a_ramp():
    # the same through the quantiser of the sine tests: 0 from -inf, 1023 to +inf
    x = -520 + (np.arange(1040 * 20) + 0.5) / 20
    r = ramp_linearity(quantise(x))
    assert r["dnl_worst"] == 0 and r["inl_worst"] < 1e-12 and r["hits_per_code"] == 20


def widths_with(pairs):
    w = np.ones(TOP - 1)
    for code, width in pairs:
        w[code - 1] = width                      # widths[0] is code 1
    return w


def test_wide_then_missing():
    r = ramp_linearity(ramp_from_widths(widths_with([(500, 2.0), (501, 0.0)])))
    assert r["dnl"][500] == pytest.approx(1.0) and r["dnl"][501] == pytest.approx(-1.0)
    assert r["missing_codes"] == 1
    # the transition into 501 is one LSB late; the one into 502 is back in place
    assert r["inl"][501] == pytest.approx(1.0) and r["inl"][502] == pytest.approx(0.0, abs=1e-12)
    assert r["inl_worst_code"] == 501 and r["inl_worst"] == pytest.approx(1.0)
    others = np.delete(np.arange(1, TOP), [499, 500])
    assert np.all(np.abs(r["dnl"][others]) < 1e-12)


def test_missing_then_wide():
    r = ramp_linearity(ramp_from_widths(widths_with([(500, 0.0), (501, 2.0)])))
    assert r["dnl"][500] == pytest.approx(-1.0) and r["dnl"][501] == pytest.approx(1.0)
    assert r["missing_codes"] == 1
    # the transition into 501 is one LSB early
    assert r["inl"][501] == pytest.approx(-1.0) and r["inl"][502] == pytest.approx(0.0, abs=1e-12)
    assert r["inl_worst_code"] == 501 and r["inl_worst"] == pytest.approx(1.0)


def test_worst_is_picked_in_both_orders():
    # a +0.5/-0.5 pair and a +0.75/-0.75 pair, each in both places
    small, big = [(100, 1.5), (101, 0.5)], [(700, 1.75), (701, 0.25)]
    for pairs, where in [(small + big, 700), (big + small, 700),
                         ([(100, 1.75), (101, 0.25), (700, 1.5), (701, 0.5)], 100)]:
        r = ramp_linearity(ramp_from_widths(widths_with(pairs)))
        assert r["dnl_worst"] == pytest.approx(0.75)
        assert r["dnl_worst_code"] == where
        assert r["inl_worst"] == pytest.approx(0.75) and r["inl_worst_code"] == where + 1
        assert r["missing_codes"] == 0


def test_ramp_gain_error_is_end_point_inl_zero():
    # every inner code 1.25 LSB wide: the histogram normalises the gain out (end-point line)
    r = ramp_linearity(ramp_from_widths(np.full(TOP - 1, 1.25)))
    assert r["dnl_worst"] < 1e-12 and r["inl_worst"] < 1e-9


def test_bow_reads_end_point_inl():
    # widths 1 + 0.2 (k - mid) / mid: the transitions bow; the expected end-point INL is each
    # transition's distance from the line through the first and the last, in mean code widths
    k = np.arange(1, TOP)
    mid = TOP / 2
    w = 1 + 0.2 * (k - mid) / mid
    r = ramp_linearity(ramp_from_widths(w, hits_per_lsb=400))
    t = np.concatenate(([0.0], np.cumsum(w)))               # transitions into 1..TOP
    line = t[0] + (t[-1] - t[0]) * np.arange(TOP) / (TOP - 1)
    expected = (t - line) / ((t[-1] - t[0]) / (TOP - 1))
    assert r["inl"][1] == 0 and r["inl"][TOP] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(r["inl"][1:] - expected)) < 0.02
    assert r["inl_worst"] == pytest.approx(np.max(np.abs(expected)), abs=0.02)


@pytest.mark.parametrize("case", ["misses_low_end", "misses_high_end", "few_hits", "nan", "above_top",
                                  "empty"])
def test_garbled_ramp_raises(case):
    c = ramp_from_widths(np.ones(TOP - 1)).astype(float)
    if case == "misses_low_end":
        c = c[c > 0]
    elif case == "misses_high_end":
        c = c[c < TOP]
    elif case == "few_hits":
        c = ramp_from_widths(np.ones(TOP - 1), hits_per_lsb=MIN_RAMP_HITS - 1)
    elif case == "nan":
        c[1000] = np.nan
    elif case == "above_top":
        c[-1] = 1024
    elif case == "empty":
        c = np.array([])
    with pytest.raises(ValueError):
        ramp_linearity(c)
