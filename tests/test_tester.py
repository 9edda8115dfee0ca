"""Tests of the tester study: reading noise on block curves, the judgement of one trim and
the level at which the trim holds."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lietrim import tester
from lietrim.tester import StudyError, holds, judge, read_noisy, repeatability_na

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from synthetic import build  # noqa: E402


def test_no_noise_reads_the_curves_exactly():
    curves, _ = build()
    noisy = read_noisy(curves, 0.0, np.random.default_rng(0))
    assert np.array_equal(noisy.i0, curves.i0)
    assert np.array_equal(noisy.m, curves.m)
    assert np.array_equal(noisy.w, curves.w)


def test_bit_curves_carry_their_own_and_the_all_off_reading_noise():
    # i0 has sigma, a bit's curve sqrt(2) sigma, and two bits share the all-off reading
    # (correlation 1/2); a factor of 2 in sigma or a missing subtraction shows here
    curves, _ = build()
    rng = np.random.default_rng(3)
    sigma = 10e-9
    draws = [read_noisy(curves, sigma, rng) for _ in range(4000)]
    off = np.array([d.i0[0] - curves.i0[0] for d in draws])
    bit0 = np.array([d.m[0, 0] - curves.m[0, 0] for d in draws])
    bit1 = np.array([d.w[3, 4, 0] - curves.w[3, 4, 0] for d in draws])
    assert np.std(off) == pytest.approx(sigma, rel=0.05)
    assert np.std(bit0) == pytest.approx(math.sqrt(2) * sigma, rel=0.05)
    assert np.corrcoef(bit0, bit1)[0, 1] == pytest.approx(0.5, abs=0.05)


def test_negative_noise_fails():
    curves, _ = build()
    with pytest.raises(ValueError):
        read_noisy(curves, -1e-9, np.random.default_rng(0))


def test_judge_on_the_noise_free_die():
    # the nominal synthetic die trims to exactly 20 uA everywhere
    curves, _ = build()
    out = judge(curves, curves)
    assert not out.stopped
    assert out.iout27_pct == pytest.approx(0.0, abs=1e-9)
    assert out.worst_pct == pytest.approx(0.0, abs=1e-9)


def test_judge_reads_the_die_not_the_readings():
    # readings 1 % high everywhere: the trim lowers the codes, so the real die reads low
    curves, _ = build()
    readings, _ = build()
    readings.i0 = readings.i0 * 1.01
    readings.m = readings.m * 1.01
    readings.w = readings.w * 1.01
    out = judge(curves, readings)
    assert not out.stopped
    assert out.iout27_pct < -0.5


def test_a_stopped_trim_is_counted_as_stopped():
    curves, _ = build()
    flat, _ = build()
    flat.w = flat.w * 0.0  # no module ever turns on: the trim stops
    out = judge(curves, flat)
    assert out.stopped and math.isnan(out.iout27_pct)


def row(corner, level, stopped=0, outside=0):
    return {"corner": corner, "noise_na": float(level), "stopped": stopped,
            "iout27_outside": outside}


def test_repeatability_is_the_last_level_that_holds_at_every_corner_in_both_orders():
    rows = [row("tt", 2), row("ss", 2), row("tt", 5), row("ss", 5),
            row("tt", 10), row("ss", 10, stopped=1), row("tt", 20, outside=3), row("ss", 20)]
    assert repeatability_na(rows) == 5.0
    assert repeatability_na(rows[::-1]) == 5.0


def test_a_level_past_a_failing_one_does_not_count():
    rows = [row("tt", 2), row("tt", 5, outside=1), row("tt", 10)]
    assert repeatability_na(rows) == 2.0


def test_no_holding_level_fails():
    with pytest.raises(StudyError):
        repeatability_na([row("tt", 2, stopped=2)])
    assert not holds(row("tt", 2, outside=1))


def test_missing_curves_fail(tmp_path):
    assert tester.main([str(tmp_path), "--label", "nothing", "--out", str(tmp_path)]) == 1
