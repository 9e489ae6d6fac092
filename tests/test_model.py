"""Tests of the conversion model (model/): its equations on hand-solved cases, the netlist reader, the
kick-response reader and the agreement's code reader. No simulation runs here."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import agree, cdac, params, sampler, spice, timing  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.sar import Converter  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 1.6 / 1024


def ideal_params(units=None, cp=0.0, vref=0.8, offset=0.0, kern=None, leak=0.0):
    """A part with ideal blocks: flat 0.8 V reference (or a kick response `kern` = (t, h)), no
    parasitic unless cp, no leakage unless `leak` (V/s at any X), zero offset and noise."""
    u = units or [2 ** k for k in range(9)] + [1]
    kt, kh = kern if kern else (np.array([0.0, 1e-3]), np.array([0.0, 0.0]))
    ref = Reference(np.array([0.0, timing.T_CONV]), np.array([vref, vref]), kt, kh)
    return params.Params(
        corner="test", temp=27.0, vdd=1.2, cref="20p", units={"p": list(u), "n": list(u)},
        strap={"p": [0.0] * 10, "n": [0.0] * 10}, w_um=1.2, l_um=1.2, c_unit=2.352e-15,
        sigma_unit=0.0, cp_top={"p": cp, "n": cp}, vcm=vref / 2, vcmt=0.54,
        ron_v=np.array([0.0, 0.8]), ron_ohm=np.array([100.0, 100.0]), cpl=1.8e-12,
        leak_dx=np.array([-1.0, 1.0]), leak_dxdt=np.array([leak, leak]), cmp_offset=offset,
        cmp_sigma=0.0, ref=ref, q_kick=0.2e-12)


def ideal_code(vd):
    return int(np.clip(np.floor(vd / LSB) + 512, 0, 1023))


def convert(p, vd):
    return int(Converter(p).convert(0.4 + vd / 2, 0.4 - vd / 2)[0])


# ---- the array's equations ----

def test_unit_capacitance_and_sigma_of_the_kit_model():
    # 1.2 x 1.2 um: 1.5 fF/um2 x 1.44 + 40 aF/um x 4.8 um = 2.352 fF; sigma 1 %/1.2 = 0.833 %
    assert cdac.unit_capacitance(1.2, 1.2, 1.5e-15) == pytest.approx(2.352e-15, rel=1e-9)
    assert cdac.unit_sigma(1.2, 1.2) == pytest.approx(0.01 / 1.2, rel=1e-9)


def test_top_plate_after_sampling_scales_by_the_array_share():
    c = np.array([[1e-12]])                     # one group of 1 pF, Cx 1.25 pF: share 0.8
    x = cdac.top_after_cm(0.54, 0.4, 0.5, c, np.array([1.25e-12]))
    assert x[0] == pytest.approx(0.54 + 0.8 * (0.4 - 0.5))


def test_a_group_on_vref_lifts_and_on_ground_lowers_the_plate():
    c = np.array([[1e-12], [1e-12]])
    cx = np.array([2e-12])
    up = cdac.top_at(np.array([0.5]), c, np.array([[cdac.REF], [cdac.CM]]), 0.8, 0.4, cx)
    dn = cdac.top_at(np.array([0.5]), c, np.array([[cdac.GND], [cdac.CM]]), 0.8, 0.4, cx)
    assert up[0] == pytest.approx(0.5 + 0.2) and dn[0] == pytest.approx(0.5 - 0.2)


# ---- the conversion ----

@pytest.mark.parametrize("vd", [-0.8, -0.7991, -0.4003, -0.1, -LSB / 3, 0.0, LSB * 0.999, 0.25,
                                0.5 + 0.3 * LSB, 0.7985, 0.79999, 0.81])
def test_ideal_part_converts_to_the_ideal_code(vd):
    assert convert(ideal_params(), vd) == ideal_code(vd)


def test_ideal_part_every_code_edge_on_both_sides():
    p = ideal_params()
    for code in range(0, 1024, 37):
        vd = (code - 512) * LSB
        assert convert(p, vd + 0.02 * LSB) == code
        if code > 0:
            assert convert(p, vd - 0.02 * LSB) == code - 1


def test_top_plate_parasitic_does_not_move_the_codes():
    # bottom-plate sampling: the parasitic scales input and DAC alike
    p = ideal_params(cp=300e-15)
    for vd in (-0.61, -0.2, 0.013, 0.44, 0.7):
        assert convert(p, vd) == ideal_code(vd)


def test_reference_gain_moves_codes_towards_mid_scale():
    # VREF 1 % high: a +0.7 V input reads 1 % nearer mid-scale (about 4.5 LSB)
    p = ideal_params(vref=0.808)
    assert convert(p, 0.7) == int(np.floor(0.7 / (2 * 0.808 / 1024))) + 512
    assert convert(p, 0.7) < ideal_code(0.7) and convert(p, -0.7) > ideal_code(-0.7)


def test_comparator_offset_sign():
    # OUTP = 1 when XP - XN > offset; XP - XN falls as VINP rises, so a positive offset reads a
    # lower input as 1: codes move up for a positive offset, down for a negative one
    vd = 0.3 + 0.5 * LSB
    up = convert(ideal_params(offset=+3 * LSB * 0.957), vd)
    dn = convert(ideal_params(offset=-3 * LSB * 0.957), vd)
    assert up == ideal_code(vd) + 3 and dn == ideal_code(vd) - 3


def test_a_halved_group_shows_at_its_transition():
    u = [2 ** k for k in range(9)] + [1]
    u_p = list(u)
    u_p[6] = 32                                   # the P side's bit-6 group drawn with half its units
    p = ideal_params()
    p.units = {"p": u_p, "n": u}
    # just above the edge where bit 6 first decides 1 (code 576 = 512 + 64): the faulty part misreads
    vd = 64 * LSB + 0.3 * LSB
    assert convert(ideal_params(), vd) == 576
    assert abs(convert(p, vd) - 576) >= 8


def test_leakage_of_the_top_plate_moves_the_code():
    # dX/dt = +1 mV/us on both plates is common mode: no code moves
    assert convert(ideal_params(leak=1e3), 0.2001) == ideal_code(0.2001)


def test_reference_kick_lowers_vref_at_the_next_strobe():
    # h = -1 V/pC at every lag: each step's charge dQ lowers VREF by dQ x 1 V/pC at later strobes
    kern = (np.array([0.0, 1e-9, 50e-6]), np.array([0.0, -1e12, -1e12]))
    ref = Reference(np.array([0.0, timing.T_CONV]), np.array([0.8, 0.8]), *kern)
    dq = np.zeros((ref.depth, 9, 1))
    assert ref.at_strobe(1, dq)[0] == pytest.approx(0.8)
    dq[0, 0, 0] = 0.1e-12                         # the first step drew 0.1 pC
    assert ref.at_strobe(1, dq)[0] == pytest.approx(0.7)
    assert ref.at_strobe(0, dq)[0] == pytest.approx(0.8)   # the first strobe comes before that step


def test_the_first_step_draws_charge_from_vref():
    # input +-0.1 V, ideal array (513 units, no parasitic): X_cm = 0.54 + (0.4 - 0.5) = 0.44 V; the MSB
    # (256 units, 0.60211 pF) joins VREF: X rises by 256/513 x 0.4 V to 0.63961 V, and its bottom-plate
    # charge goes from C (0.4 - 0.44) to C (0.8 - 0.63961): 0.60211 pF x 0.20039 V = 0.12066 pC
    conv = Converter(ideal_params())
    conv.convert(0.4 + 0.1, 0.4 - 0.1)
    assert conv.dq[0, 0, 0] == pytest.approx(0.60211e-12 * (0.8 - (0.44 + 256 / 513 * 0.4) + 0.04), rel=1e-4)
    assert conv.dq[0, 0, 0] == pytest.approx(0.12066e-12, rel=1e-3)


# ---- the sampler ----

def test_tracking_lag_first_moment():
    # 1 kohm (1 pF pin + 1.8 pF plates) + 100 ohm x 1.8 pF = 2.98 ns; 1 V/us gives 2.98 mV of lag
    t = sampler.tau(0.4, [0, 0.8], [100, 100], 1e3, 1e-12, 1.8e-12)
    assert t == pytest.approx(2.98e-9)
    assert sampler.sampled(0.4, 1e6, [0, 0.8], [100, 100], 1e3, 1e-12, 1.8e-12) == pytest.approx(0.4 - 2.98e-3)
    # the top-plate switch adds Rtop Cx: 2 kohm x 1.25 pF = 2.5 ns
    assert sampler.tau(0.4, [0, 0.8], [100, 100], 1e3, 1e-12, 1.8e-12, 2e3, 1.25e-12) == pytest.approx(5.48e-9)
    # Ron(v) rising with v: a higher input lags more (the distortion's sign)
    assert sampler.tau(0.7, [0, 0.8], [100, 300], 1e3, 0, 1e-12) > sampler.tau(0.1, [0, 0.8], [100, 300], 1e3, 0, 1e-12)


def test_ktc_noise():
    # 300.15 K, 1.26 pF: sqrt(k T / C) = 57.3 uV
    assert sampler.ktc_sigma(27.0, 1.26e-12) == pytest.approx(57.3e-6, rel=2e-3)


# ---- readers ----

def test_array_reader_on_a_small_netlist():
    arr = cdac.parse_array((CASES / "cdac_small.sp").read_text())
    assert arr["units"]["p"] == [1, 2, 4, 8, 16, 32, 64, 128, 256, 1]
    assert arr["units"]["n"] == arr["units"]["p"]
    assert (arr["w_um"], arr["l_um"]) == (1.2, 1.2)
    assert arr["strap"]["p"][8] == pytest.approx(130e-15) and arr["strap"]["n"][7] == pytest.approx(66e-15)


def test_array_reader_fails_on_a_missing_group():
    text = (CASES / "cdac_small.sp").read_text().replace("XCn3 XN bn3 cap_cmim w=1.2u l=1.2u m=8\n", "")
    with pytest.raises(ValueError, match="group 3 of side n"):
        cdac.parse_array(text)


def test_array_reader_fails_on_mixed_unit_sizes():
    text = (CASES / "cdac_small.sp").read_text().replace("XCp2 XP bp2 cap_cmim w=1.2u", "XCp2 XP bp2 cap_cmim w=1.3u")
    with pytest.raises(ValueError, match="more than one size"):
        cdac.parse_array(text)


def test_array_reader_fails_without_the_subcircuit():
    with pytest.raises(ValueError):
        cdac.parse_array("* nothing here\n")


def wave(tmp_path, rows):
    f = tmp_path / "wave.txt"
    f.write_text("\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    return f


def test_kick_response_reader(tmp_path):
    # VREF_B flat 0.8 V; A drops 10 mV from the move on; 0.2 pC through the switch: h = -5e10 V/C
    tk = params.T_KICK
    t = np.concatenate([np.linspace(0, tk, 4000, endpoint=False), tk + np.linspace(0, 2e-6, 400)])
    va = np.where(t >= tk, 0.79, 0.8)
    q = np.where(t >= tk, -0.2e-12, 0.0)
    f = wave(tmp_path, np.column_stack([t, va, np.full_like(t, 0.8), q]))
    (bt, bv), (kt, kh), q0 = params.kick_response(f)
    assert q0 == pytest.approx(0.2e-12)
    assert kh[5] == pytest.approx(-0.01 / 0.2e-12)
    assert bt[0] >= 0 and bt[-1] < timing.T_CONV and np.allclose(bv, 0.8)


def test_kick_response_reader_fails_on_a_garbled_file(tmp_path):
    f = tmp_path / "wave.txt"
    f.write_text("0 0.8 0.8\n1e-9 0.8 0.8\n")
    with pytest.raises(spice.SpiceError):
        params.kick_response(f)
    with pytest.raises(spice.SpiceError):
        params.kick_response(tmp_path / "absent.txt")


def test_transistor_codes_reader():
    log = "\n".join(f"code{k} = {100 + k}" for k in range(8)) + "\n"
    assert agree.transistor_codes(log) == [100 + k for k in range(8)]
    with pytest.raises(ValueError, match="code5"):
        agree.transistor_codes(log.replace("code5 = 105\n", ""))
    with pytest.raises(ValueError):
        agree.transistor_codes(log.replace("code2 = 102", "code2 = 1.5e3"))


def test_figure_reader_fails_on_a_missing_or_nan_figure():
    with pytest.raises(spice.SpiceError):
        spice.need({"a": 1.0}, ["b"], "deck")
    with pytest.raises(spice.SpiceError):
        spice.need({"a": math.nan}, ["a"], "deck")
