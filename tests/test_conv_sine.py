"""Tests of the sine record's runner (benches/conv_sine.py) on made-up segment outputs: no ngspice.

Known answers: segments that print the ideal quantiser's codes of the deck's record (-0.5 dBFS,
n = 64, m = 31) give the ideal quantiser's SNDR and zero lag; the same codes taken 8 ns late give
lag_ns = 8; a segment without one of its codes, with another segment's number, or a non-code fails.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import conv_sine  # noqa: E402

FS, N, M = 500e3, 64, 31
FIN = M * FS / N
AMP = 0.8 * 10 ** (-0.5 / 20)
LSB = 1.6 / 1024


def ideal_codes(delay=0.0):
    t = 385e-9 + np.arange(N) * 2e-6 + 1.3e-9 - delay
    v = AMP * np.sin(2 * math.pi * FIN * t)
    return np.clip(np.floor(v / LSB) + 512, 0, 1023).astype(int)


def segment_text(k, codes, ideals, drop=None, first=None):
    """A segment's log as run_segment writes it: signoff sim's summary (cut short, as it is), then the
    run's own run.log with one 'name = value' line a figure, then the exit code."""
    lines = [f"seg = {k}", f"conv_first = {N // 8 * k if first is None else first}"]
    for j in range(8):
        if j != drop:
            lines.append(f"code_{j} = {codes[8 * k + j]}")
        lines.append(f"ideal_{j} = {ideals[8 * k + j]}")
    summary = f"conv_sine tt seg={k}.0: tdone=1.6e-05, seg={k}, code_0={codes[8 * k]} and 13 more\n"
    return summary + "\n---- run.log ----\n" + "\n".join(lines) + "\nwall_s = 900\n\nexit code 0\n"


def test_ideal_record_reads_the_ideal_sndr():
    ideal = ideal_codes()
    texts = [segment_text(k, ideal, ideal) for k in range(8)]
    codes, ideals = conv_sine.record(texts)
    assert list(codes) == list(ideal)
    f = conv_sine.figures(codes, ideals)
    assert f["sndr_db"] == pytest.approx(f["sndr_ideal_db"]) and 60.0 < f["sndr_db"] < 63.5
    assert f["signal_dbfs"] == pytest.approx(-0.5, abs=0.05)
    assert f["lag_ns"] == pytest.approx(0.0, abs=0.5)


def test_lag_sign_and_size():
    late, ideal = ideal_codes(delay=8e-9), ideal_codes()
    codes, ideals = conv_sine.record([segment_text(k, late, ideal) for k in range(8)])
    f = conv_sine.figures(codes, ideals)
    assert f["lag_ns"] == pytest.approx(8.0, abs=0.5)
    # the lag moves the phase only: the record of late samples is as clean as the ideal one
    assert f["sndr_db"] > 59.0


def test_segments_out_of_order_or_incomplete_fail():
    ideal = ideal_codes()
    good = [segment_text(k, ideal, ideal) for k in range(8)]
    with pytest.raises(ValueError, match="code_5 missing"):
        conv_sine.record(good[:3] + [segment_text(3, ideal, ideal, drop=5)] + good[4:])
    with pytest.raises(ValueError, match="conv_first"):
        conv_sine.record(good[:2] + [good[3], good[2]] + good[4:])
    with pytest.raises(ValueError, match="segment outputs"):
        conv_sine.record(good[:7])
    with pytest.raises(ValueError, match="no figures"):
        conv_sine.record(good[:7] + ["ngspice failed at tt: Timestep too small\nexit code 1\n"])
    with pytest.raises(ValueError, match="not a code"):
        conv_sine.record(good[:7] + [good[7].replace("code_2 = ", "code_2 = nan")])
    # signoff sim's summary alone (no run.log) names only some codes: it must not be read as a segment
    summary_only = good[7].split("\n---- run.log ----")[0] + "\nexit code 0\n"
    with pytest.raises(ValueError, match="no figures"):
        conv_sine.record(good[:7] + [summary_only])


def test_collect_fails_on_a_missing_segment(tmp_path, capsys):
    ideal = ideal_codes()
    for k in range(8):
        if k != 6:
            (tmp_path / f"seg{k}.log").write_text(segment_text(k, ideal, ideal))
    assert conv_sine.main(["--collect", "--out", str(tmp_path)]) == 1
    assert "segment 6" in capsys.readouterr().err
    (tmp_path / "seg6.log").write_text(segment_text(6, ideal, ideal).replace("exit code 0", "exit code 1"))
    assert conv_sine.main(["--collect", "--out", str(tmp_path)]) == 1
    (tmp_path / "seg6.log").write_text(segment_text(6, ideal, ideal))
    # every segment there, but no model run beside it: the comparison is missing, so it fails
    assert conv_sine.main(["--collect", "--out", str(tmp_path)]) == 1
    assert "model" in capsys.readouterr().err
    (tmp_path / "model.log").write_text("model_sine tt: sndr_db=61.5, sfdr_db=66.7, sndr_parts_median_db=60.2\n")
    assert conv_sine.main(["--collect", "--out", str(tmp_path)]) == 1      # a figure missing
    (tmp_path / "model.log").write_text(
        "model_sine tt: sndr_db=61.5, sfdr_db=66.7, sndr_parts_median_db=60.2, sndr_parts_min_db=59.3\n")
    assert conv_sine.main(["--collect", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sndr_db = " in out and (tmp_path / "codes.csv").read_text().count("\n") == 65
    assert "model_sndr_db = 61.500" in out
