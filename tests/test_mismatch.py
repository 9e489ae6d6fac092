"""Tests of the code error's spread with mismatch drawn (model/mismatch.py) on ideal parts and on a
small report written here. No simulation runs here."""
import json
import math
import statistics
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from model import mismatch  # noqa: E402
from test_model import LSB, ideal_params  # noqa: E402


# ---- the spread's statistics ----

def test_spread_of_known_values():
    # 0..9 and 100 (eleven parts): median 5; 90th percentile at index 9.0: 9; 99th at index 9.9,
    # 9 + 0.9 x (100 - 9) = 90.9; six of eleven above 4 LSB (5, 6, 7, 8, 9, 100)
    s = mismatch.spread(list(range(10)) + [100])
    assert s["median"] == 5 and s["p90"] == 9 and s["p99"] == pytest.approx(90.9) and s["max"] == 100
    assert s["over"] == pytest.approx(6 / 11)


def test_a_worst_error_of_exactly_the_limit_is_not_over_it():
    assert mismatch.spread([4, 4, 5, 3])["over"] == 0.25


def test_ideal_codes_are_conv8s():
    # floor(Vdiff / LSB) + 512 for 5 % + k x 90 %/7 of the 1.6 V range
    ideal = mismatch.ideal_codes()
    assert ideal[0] == math.floor((0.08 - 0.8) / LSB) + 512 == 51
    assert ideal[7] == math.floor((1.52 - 0.8) / LSB) + 512 == 972
    assert len(ideal) == 8


# ---- the parts on an ideal part ----

def test_all_sigmas_zero_every_part_is_the_nominal():
    p = ideal_params()                         # sigma_unit 0, no offset
    nominal, worst, oc, ob = mismatch.run_parts(p, 0.0, 0.0, parts=12)
    assert max(nominal) == 0
    for k, _ in mismatch.CASES:
        assert np.array_equal(worst[k], np.full(12, max(nominal)))


def test_a_nominal_offset_alone_gives_every_part_the_nominal_error():
    p = ideal_params(offset=2.5 * LSB)         # a systematic comparator offset, no sigma
    nominal, worst, _, _ = mismatch.run_parts(p, 0.0, 0.0, parts=6)
    assert max(nominal) in (2, 3)
    for k, _ in mismatch.CASES:
        assert np.all(worst[k] == max(nominal))


def test_a_comparator_offset_moves_codes_by_its_lsbs():
    # ideal part: a comparator offset o moves the decision by o at the input, so each level's code is
    # floor((Vdiff + o)/LSB) + 512 and the worst error lies between floor(|o|/LSB) and ceil(|o|/LSB)
    S = 3 * LSB
    p = ideal_params()
    _, worst, oc, ob = mismatch.run_parts(p, S, 0.0, parts=50)
    assert np.all(ob == 0)
    a = np.abs(oc) / LSB
    assert np.all(worst["cmp"] >= np.floor(a)) and np.all(worst["cmp"] <= np.ceil(a))
    assert np.array_equal(worst["cmp"], worst["all"])      # no CDAC or buffer sigma in this part
    assert np.all(worst["buf"] == 0) and np.all(worst["cdac"] == 0)


def test_the_spread_grows_with_the_comparator_sigma():
    p = ideal_params()
    med = [mismatch.spread(mismatch.run_parts(p, s * LSB, 0.0, parts=100)[1]["cmp"])["median"]
           for s in (0.5, 2, 8)]
    assert med[0] < med[1] < med[2]
    # the same seed: the drawn offsets scale with the sigma, so the errors do too (to within a code)
    w2 = mismatch.run_parts(p, 2 * LSB, 0.0, parts=100)[1]["cmp"]
    w8 = mismatch.run_parts(p, 8 * LSB, 0.0, parts=100)[1]["cmp"]
    assert np.all(np.abs(w8 - 4 * w2) <= 5)
    # half-normal: the median of |e| is 0.674 sigma, so 8 LSB gives a median near 5.4 LSB (within a code)
    assert abs(med[2] - 0.674 * 8) <= 1.0


def test_a_buffer_offset_is_a_gain_error():
    # VREF + d: each code reads floor(Vdiff / (2 (0.8 + d) / 1024)) + 512
    p = ideal_params()
    d = np.array([-4e-3, 2e-3, 6e-3])
    err = mismatch.part_errors(p, 3, ref_offsets=d)
    for j, dj in enumerate(d):
        codes = np.floor(np.array(mismatch.LEVELS) * 1024 / (2 * (0.8 + dj))) + 512
        assert np.array_equal(err[:, j], np.abs(codes - mismatch.ideal_codes()))
    assert err[:, 2].max() > 0 and err[0, 2] == err[:, 2].max()   # largest at a range end


def test_cdac_draws_need_a_unit_sigma():
    p = ideal_params()
    p.sigma_unit = 0.05                        # 5 % a unit: large groups move codes
    _, worst, _, _ = mismatch.run_parts(p, 0.0, 0.0, parts=40)
    assert worst["cdac"].max() > 0 and np.array_equal(worst["cdac"], worst["all"])


# ---- the report ----

def write_report(tmp_path, rows, samples=None, text=None):
    """A report of the sign-off's form: figures spec.ROW, items of the spec check, and each row's
    sample runs in spec/BENCH/tt_sample_K/run.log."""
    figures, items = {}, []
    for name, (bench, qty, vals) in rows.items():
        sd = statistics.stdev(vals)
        figures[f"spec.{name}"] = sd
        items.append({"name": name, "status": "pass",
                      "text": text or f"{sd:.7g} mV (at most 9) at tt, sigma of {len(vals)} samples"})
        for k, v in enumerate((samples or {}).get(name, vals), start=1):
            d = tmp_path / "spec" / bench / f"tt_sample_{k}"
            d.mkdir(parents=True)
            (d / "run.log").write_text(f"some line\n{qty} = {v}\nother_mv = 1\n")
    rep = tmp_path / "report.json"
    rep.write_text(json.dumps({"version": "x", "verdict": "PARTIAL", "not_run": ["faults"],
                               "figures": figures, "checks": {"spec": {"items": items}}, "inputs": {}}))
    return rep


ROWS = {"cmp_offset_sigma": ("cmp_offset", "offset_mv", [1.0, -2.0, 0.5, 3.0]),
        "buf_offset_sigma": ("buf_offset", "offset_mv", [0.2, -0.4, 1.1])}


def test_sigmas_read_from_a_report(tmp_path):
    rep = write_report(tmp_path, ROWS)
    sig = mismatch.read_sigmas(rep)
    assert sig["cmp"]["sigma_v"] == pytest.approx(statistics.stdev([1.0, -2.0, 0.5, 3.0]) * 1e-3)
    assert sig["buf"]["n"] == 3 and sig["buf"]["samples"] == [0.2, -0.4, 1.1]
    run = mismatch.report_run(rep)
    assert run["verdict"] == "PARTIAL" and run["not_run"] == ["faults"] and run["inputs_differ"] == []


def test_no_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no sign-off report"):
        mismatch.read_sigmas(tmp_path / "report.json")


def test_a_missing_row_fails(tmp_path):
    rep = write_report(tmp_path, {"cmp_offset_sigma": ROWS["cmp_offset_sigma"]})
    with pytest.raises(ValueError, match="no row buf_offset_sigma"):
        mismatch.read_sigmas(rep)


def test_samples_of_another_run_fail(tmp_path):
    rep = write_report(tmp_path, ROWS, samples={"cmp_offset_sigma": [1.0, -2.0, 0.5, 3.5]})
    with pytest.raises(ValueError, match="not the report's"):
        mismatch.read_sigmas(rep)


def test_a_row_that_gave_no_sigma_fails(tmp_path):
    rep = write_report(tmp_path, ROWS, text="4 of 30 runs gave no value")
    with pytest.raises(ValueError, match="gave no sigma"):
        mismatch.read_sigmas(rep)


def test_the_documents_from_a_run(tmp_path):
    rep = write_report(tmp_path, ROWS)
    p = ideal_params()
    sig = mismatch.read_sigmas(rep)
    res = mismatch.run_parts(p, sig["cmp"]["sigma_v"], sig["buf"]["sigma_v"], parts=20)
    out = mismatch.record(p, sig, mismatch.report_run(rep), res, parts=20)
    out["tree"] = "abc1234"
    ds = tmp_path / "datasheet.md"
    ds.write_text("head\n<!-- mismatch:begin -->\nPLACEHOLDER\n<!-- mismatch:end -->\ntail\n")
    mismatch.write_doc(out, tmp_path / "mismatch.json", doc_dir=tmp_path, datasheet=ds)
    md = (tmp_path / "mismatch.md").read_text()
    assert md.startswith("# Code error with mismatch drawn (model)") and "Generated by `make mismatch`" in md
    assert "| all three drawn |" in md and "abc1234" in md
    assert (tmp_path / "ds_mismatch.png").stat().st_size > 1000
    text = ds.read_text()
    assert "PLACEHOLDER" not in text and "| comparator offset only |" in text and text.endswith("tail\n")
