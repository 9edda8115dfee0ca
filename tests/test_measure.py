"""Tests of the benches' measurement code (lietrim/measure.py): signals with known answers,
unequal values in both orders wherever a function picks a worst, and missing or garbled
input, which must fail. Inputs are generated here (tmp_path for files)."""

from __future__ import annotations

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lietrim.measure import (
    band_rms,
    change_pct,
    dac_figures,
    density_at,
    err_pct,
    flicker_corner,
    mean_tail,
    merge_pairs,
    read_wrdata,
    settle_time,
    white_density,
    worst_dev_pct,
)

ROOT = Path(__file__).resolve().parents[1]
NAN, INF = float("nan"), float("inf")


# ---- worst_dev_pct


def test_worst_dev_known_answer_above():
    assert worst_dev_pct([19.0, 20.0, 21.5], 20.0) == pytest.approx(7.5)


def test_worst_dev_known_answer_below():
    # the worst point is below the reference: the figure is still positive
    assert worst_dev_pct([18.0, 20.0, 21.0], 20.0) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[19.0, 22.4, 20.0], [20.0, 22.4, 19.0], [22.4, 19.0],
                                    [19.0, 22.4]])
def test_worst_dev_picks_the_worst_in_any_order(values):
    assert worst_dev_pct(values, 20.0) == pytest.approx(12.0)


def test_worst_dev_divides_by_ref():
    assert worst_dev_pct([21.0], 40.0) == pytest.approx(47.5)
    assert worst_dev_pct([42.0], 40.0) == pytest.approx(5.0)


# ---- change_pct


@pytest.mark.parametrize("values", [[19.0, 21.0, 20.0], [21.0, 19.0, 20.0], [20.0, 19.0, 21.0]])
def test_change_known_answer_any_order(values):
    assert change_pct(values, 20.0) == pytest.approx(10.0)
    assert change_pct(values, 40.0) == pytest.approx(5.0)


def test_change_of_a_flat_record_is_zero():
    assert change_pct([20.0, 20.0, 20.0], 20.0) == 0.0


# ---- err_pct


def test_err_signed():
    assert err_pct(20.2, 20.0) == pytest.approx(1.0)
    assert err_pct(19.8, 20.0) == pytest.approx(-1.0)
    assert err_pct(20e-6 * 1.005, 20e-6) == pytest.approx(0.5)


def test_err_of_an_array():
    np.testing.assert_allclose(err_pct([19.0, 22.0], 20.0), [-5.0, 10.0])


# ---- reference and array checks


@pytest.mark.parametrize("ref", [0.0, -20.0, NAN, INF, "x"])
def test_bad_reference_fails(ref):
    for fn in (worst_dev_pct, change_pct):
        with pytest.raises(ValueError):
            fn([19.0, 21.0], ref)
    with pytest.raises(ValueError):
        err_pct(19.0, ref)


@pytest.mark.parametrize("values", [[], [20.0, NAN], [INF, 20.0], [20.0, -INF], ["a", 1.0],
                                    [[20.0, 21.0]]])
def test_bad_values_fail(values):
    for fn in (worst_dev_pct, change_pct):
        with pytest.raises(ValueError):
            fn(values, 20.0)


@pytest.mark.parametrize("value", [NAN, INF, [], "a"])
def test_err_bad_value_fails(value):
    with pytest.raises(ValueError):
        err_pct(value, 20.0)


# ---- settle_time


def ramp_then_flat():
    # 0 at t = 0 rising linearly to 1 at t = 10, flat to t = 20
    t = np.linspace(0.0, 20.0, 201)
    return t, np.minimum(t / 10.0, 1.0)


def test_settle_rising_edge():
    t, y = ramp_then_flat()
    # enters 1 % of the final 1.0 at y = 0.99, t = 9.9
    assert settle_time(t, y, 0.0) == pytest.approx(9.9)
    assert settle_time(t, y, 2.0) == pytest.approx(7.9)
    assert settle_time(t, y, 0.0, tol=0.05) == pytest.approx(9.5)


def test_settle_falling_edge_from_overshoot():
    # up to 1.5 at t = 5, down to 1.0 at t = 10, flat: enters the band at 1.01, t = 9.9
    t = np.linspace(0.0, 20.0, 401)
    y = np.where(t < 5.0, 0.3 * t, np.maximum(1.5 - 0.1 * (t - 5.0), 1.0))
    assert settle_time(t, y, 0.0) == pytest.approx(9.9)


def test_settle_falling_from_above_with_a_dip_below():
    # from 2 down to 0.5 at t = 3, back up to 1 at t = 8: the last excursion is the dip,
    # left at y = 0.99, t = 3 + 0.49/0.1 = 7.9
    t = np.linspace(0.0, 20.0, 401)
    y = np.where(t < 3.0, 2.0 - 0.5 * t, np.minimum(0.5 + 0.1 * (t - 3.0), 1.0))
    assert settle_time(t, y, 0.0) == pytest.approx(7.9)


def test_settle_counts_the_last_excursion_not_the_first_entry():
    # settled by t = 5, then a glitch to 1.2 from t = 12 to 13, back in by 13
    t = np.linspace(0.0, 20.0, 2001)
    y = np.minimum(t / 5.0, 1.0)
    y = np.where((t > 12.0) & (t < 13.0), 1.2, y)
    got = settle_time(t, y, 0.0)
    assert 13.0 - 0.011 <= got <= 13.0  # the glitch ends between 12.99 and 13.0


def test_settle_is_zero_when_already_settled():
    t, y = ramp_then_flat()
    assert settle_time(t, y, 12.0) == 0.0
    assert settle_time(t, y, 20.0) == 0.0


def test_settle_scales_with_the_units_of_t():
    t, y = ramp_then_flat()
    assert settle_time(t * 1e-6, y * 20e-6, 0.0) == pytest.approx(9.9e-6)


def test_settle_from_between_samples():
    t = np.array([0.0, 10.0, 20.0])
    y = np.array([0.0, 1.0, 1.0])
    assert settle_time(t, y, 4.0) == pytest.approx(5.9)


@pytest.mark.parametrize("t_from", [-1.0, 20.5, NAN])
def test_settle_t_from_outside_fails(t_from):
    t, y = ramp_then_flat()
    with pytest.raises(ValueError):
        settle_time(t, y, t_from)


def test_settle_bad_inputs_fail():
    t, y = ramp_then_flat()
    with pytest.raises(ValueError, match="ascending"):
        settle_time(t[::-1], y, 1.0)
    t2 = t.copy()
    t2[5] = t2[4]
    with pytest.raises(ValueError, match="ascending"):
        settle_time(t2, y, 1.0)
    with pytest.raises(ValueError, match="unequal"):
        settle_time(t, y[:-1], 1.0)
    with pytest.raises(ValueError):
        settle_time([], [], 0.0)
    y2 = y.copy()
    y2[3] = NAN
    with pytest.raises(ValueError):
        settle_time(t, y2, 0.0)
    with pytest.raises(ValueError, match="final"):
        settle_time(t, np.zeros_like(y), 0.0)
    with pytest.raises(ValueError, match="final"):
        settle_time(t, -y, 0.0)
    with pytest.raises(ValueError, match="tol"):
        settle_time(t, y, 0.0, tol=0.0)


# ---- dac_figures


def ideal_dac():
    code = np.arange(64)
    return 20e-6 * (0.66 + 0.70 * code / 63.0)


def test_dac_ideal_known_answer():
    # relative to code 32 = 0.66 + 0.70*32/63 = 1.015556 of 20 uA:
    #   down 0.70*32/63 / 1.015556 = 35.011 %, up 0.70*31/63 / 1.015556 = 33.917 %,
    #   every step 0.70/63 / 1.015556 = 1.0941 %
    f = dac_figures(ideal_dac())
    assert f["span_down_pct"] == pytest.approx(35.011, abs=0.001)
    assert f["span_up_pct"] == pytest.approx(33.917, abs=0.001)
    assert f["step_min_pct"] == pytest.approx(1.0941, abs=0.0001)
    assert f["step_max_pct"] == pytest.approx(1.0941, abs=0.0001)


@pytest.mark.parametrize("low, high", [(10, 40), (40, 10)])
def test_dac_worst_steps_in_either_order(low, high):
    i = ideal_dac()
    lsb = 20e-6 * 0.70 / 63.0
    i[low + 1:] -= 1.5 * lsb  # step low -> low+1 is -0.5 LSB: non-monotonic
    i[high + 1:] += 1.0 * lsb  # step high -> high+1 is 2 LSB
    f = dac_figures(i)
    i32 = i[32]
    assert f["step_min_pct"] == pytest.approx(-0.5 * lsb / i32 * 100)
    assert f["step_min_pct"] < 0
    assert f["step_max_pct"] == pytest.approx(2.0 * lsb / i32 * 100)
    assert f["span_down_pct"] == pytest.approx((i32 - i[0]) / i32 * 100)
    assert f["span_up_pct"] == pytest.approx((i[63] - i32) / i32 * 100)


def test_dac_spans_are_about_code_32_not_another():
    i = ideal_dac()
    i[31] += 5e-6  # code 31 moved: no span may change
    i[33] += 5e-6
    ref = dac_figures(ideal_dac())
    f = dac_figures(i)
    assert f["span_down_pct"] == pytest.approx(ref["span_down_pct"])
    assert f["span_up_pct"] == pytest.approx(ref["span_up_pct"])


def test_dac_decreasing_gives_negative_spans():
    f = dac_figures(ideal_dac()[::-1])
    assert f["span_down_pct"] < 0 and f["span_up_pct"] < 0
    assert f["step_max_pct"] < 0


@pytest.mark.parametrize("bad", ["63", "65", "nan", "zero32", "neg32"])
def test_dac_bad_inputs_fail(bad):
    i = ideal_dac()
    if bad == "63":
        i = i[:63]
    elif bad == "65":
        i = np.append(i, 1e-6)
    elif bad == "nan":
        i[7] = NAN
    elif bad == "zero32":
        i[32] = 0.0
    else:
        i[32] = -1e-6
    with pytest.raises(ValueError):
        dac_figures(i)


# ---- mean_tail


def test_mean_tail_linear_known_answer():
    t = np.linspace(0.0, 10.0, 11)
    assert mean_tail(t, t, 0.5) == pytest.approx(7.5)
    assert mean_tail(t, t, 1.0) == pytest.approx(5.0)
    assert mean_tail(t, t, 0.25) == pytest.approx(8.75)  # from 7.5, between samples


def test_mean_tail_is_a_time_mean_not_a_sample_mean():
    # samples crowded early in the tail: the mean of the samples from 5 on is 6.625
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 5.5, 6.0, 10.0])
    assert mean_tail(t, t, 0.5) == pytest.approx(7.5)


def test_mean_tail_of_a_settled_supply_current():
    t = np.linspace(0.0, 50e-6, 501)
    y = 60e-6 + 40e-6 * np.exp(-t / 2e-6)  # settles to 60 uA
    assert mean_tail(t, y, 0.2) == pytest.approx(60e-6, rel=1e-6)


@pytest.mark.parametrize("frac", [0.0, -0.1, 1.5, NAN])
def test_mean_tail_bad_frac_fails(frac):
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        mean_tail(t, t, frac)


def test_mean_tail_bad_arrays_fail():
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError, match="unequal"):
        mean_tail(t, t[:-1], 0.5)
    with pytest.raises(ValueError):
        mean_tail([], [], 0.5)
    with pytest.raises(ValueError, match="ascending"):
        mean_tail(t[::-1], t, 0.5)
    y = t.copy()
    y[-1] = INF
    with pytest.raises(ValueError):
        mean_tail(t, y, 0.5)


# ---- noise spectra


def log_grid(start=0.1, stop=1e7, per_decade=20):
    n = int(round(np.log10(stop / start) * per_decade))
    return start * 10.0 ** (np.arange(n + 1) / per_decade)


def flicker_and_white(a, b, f=None):
    # power A/f + B, returned as a density
    f = log_grid() if f is None else f
    return f, np.sqrt(a / f + b)


def test_density_at_grid_points_and_between():
    f, d = flicker_and_white(1e-18, 1e-22)
    assert density_at(f, d, f[40]) == pytest.approx(d[40], rel=1e-12)
    # 1/f alone is a straight line on the log-log grid, so between points it is exact too
    f, d = flicker_and_white(1e-18, 0.0)
    for x in (0.1, 0.137, 10.0, 3.3e3, 1e7 * 0.9999):
        assert density_at(f, d, x) == pytest.approx(math.sqrt(1e-18 / x), rel=1e-12)


def test_band_rms_of_white_noise():
    f = log_grid()
    d = np.full(f.shape, 20e-12)
    # edges between grid points
    assert band_rms(f, d, 3.3, 4700.0) == pytest.approx(20e-12 * math.sqrt(4700.0 - 3.3), rel=1e-12)
    assert band_rms(f, d, 10.0, 1e6) == pytest.approx(20e-12 * math.sqrt(1e6 - 10.0), rel=1e-12)


def test_band_rms_of_flicker_noise():
    f, d = flicker_and_white(4e-18, 0.0)
    assert band_rms(f, d, 0.1, 10.0) == pytest.approx(math.sqrt(4e-18 * math.log(100.0)), rel=1e-12)
    assert band_rms(f, d, 0.25, 7.0) == pytest.approx(math.sqrt(4e-18 * math.log(28.0)), rel=1e-12)


def test_band_rms_of_flicker_and_white():
    a, b = 1e-18, 1e-22
    f, d = flicker_and_white(a, b)
    for lo, hi in ((0.1, 10.0), (10.0, 1e6)):
        exact = math.sqrt(a * math.log(hi / lo) + b * (hi - lo))
        assert band_rms(f, d, lo, hi) == pytest.approx(exact, rel=2e-3)


def test_band_rms_adds_up_over_split_bands():
    f, d = flicker_and_white(1e-18, 1e-22)
    whole = band_rms(f, d, 1.0, 1e5)
    parts = math.hypot(band_rms(f, d, 1.0, 777.0), band_rms(f, d, 777.0, 1e5))
    assert parts == pytest.approx(whole, rel=1e-12)


@pytest.mark.parametrize("a, b, corner", [(1e-19, 1e-22, 1e3), (1e-20, 1e-22, 100.0)])
def test_white_density_and_corner_known_answer(a, b, corner):
    f, d = flicker_and_white(a, b)
    white = white_density(f, d, 10.0, 1e5)
    assert white == pytest.approx(math.sqrt(b), rel=1e-9)
    assert flicker_corner(f, d, white) == pytest.approx(corner, rel=1e-6)


def test_corner_between_grid_points():
    # A/B = 1.5 kHz lies between grid points; the straight log-log line misses it slightly
    f, d = flicker_and_white(1.5e-19, 1e-22)
    assert flicker_corner(f, d, 1e-11) == pytest.approx(1.5e3, rel=2e-3)


def test_corner_from_a_white_level_read_off_the_spectrum():
    # the density itself at 100 kHz still holds A/1e5: A/f + B = 2*(A/1e5 + B) at A/(B + 2A/1e5)
    a, b = 1e-19, 1e-22
    f, d = flicker_and_white(a, b)
    assert flicker_corner(f, d, density_at(f, d, 1e5)) == pytest.approx(a / (b + 2 * a / 1e5), rel=1e-3)


@pytest.mark.parametrize("peak_hz", [3e4, 3e6])
def test_corner_ignores_a_later_peak(peak_hz):
    a, b = 1e-19, 1e-22
    f, d = flicker_and_white(a, b)
    d = d * (1 + 2 * np.exp(-np.log(f / peak_hz) ** 2 * 4))
    assert flicker_corner(f, d, 1e-11) == pytest.approx(1e3, rel=1e-3)


def test_corner_in_the_first_and_the_last_interval():
    f = np.array([1.0, 10.0, 100.0, 1000.0])
    # power 8, 1, 1, 1 (white 1): 2 is crossed in the first interval, at 10**(2/3) Hz
    assert flicker_corner(f, np.sqrt([8.0, 1.0, 1.0, 1.0]), 1.0) == pytest.approx(10 ** (2 / 3))
    # power 8, 8, 8, 1: crossed in the last interval, at 100 * 10**(2/3) Hz
    assert flicker_corner(f, np.sqrt([8.0, 8.0, 8.0, 1.0]), 1.0) == pytest.approx(100 * 10 ** (2 / 3))


def test_corner_outside_the_data_fails():
    f, d = flicker_and_white(1e-19, 1e-22)
    with pytest.raises(ValueError, match="below the data"):
        flicker_corner(f, d, d[0])
    with pytest.raises(ValueError, match="above the data"):
        flicker_corner(f, d, 1e-13)


def test_white_density_needs_a_falling_spectrum():
    f, d = flicker_and_white(1e-19, 1e-22)
    with pytest.raises(ValueError, match="below"):
        white_density(f, d, 1e5, 10.0)
    with pytest.raises(ValueError, match="does not fall"):
        white_density(f, d[::-1].copy(), 10.0, 1e5)
    # the 1/f part read at 10 Hz is larger than all of the density at 100 kHz
    d2 = d.copy()
    d2[f > 1e4] = 1e-13
    with pytest.raises(ValueError, match="exceeds"):
        white_density(f, d2, 10.0, 1e5)


@pytest.mark.parametrize("case", ["empty", "nan_freq", "nan_density", "descending", "repeated",
                                  "zero_density", "negative_freq", "unequal", "one_point"])
def test_spectrum_garbled_fails(case):
    f, d = flicker_and_white(1e-19, 1e-22, log_grid(1.0, 1e6))
    if case == "empty":
        f, d = [], []
    elif case == "nan_freq":
        f[3] = NAN
    elif case == "nan_density":
        d[3] = NAN
    elif case == "descending":
        f, d = f[::-1], d[::-1]
    elif case == "repeated":
        f[4] = f[3]
    elif case == "zero_density":
        d[5] = 0.0
    elif case == "negative_freq":
        f = np.concatenate(([-1.0], f[1:]))
    elif case == "unequal":
        d = d[:-1]
    else:
        f, d = f[:1], d[:1]
    with pytest.raises(ValueError):
        density_at(f, d, 10.0)
    with pytest.raises(ValueError):
        band_rms(f, d, 10.0, 100.0)
    with pytest.raises(ValueError):
        white_density(f, d, 10.0, 1e5)
    with pytest.raises(ValueError):
        flicker_corner(f, d, 1e-11)


@pytest.mark.parametrize("lo, hi", [(0.5, 100.0), (10.0, 2e6), (0.1, 2e6), (100.0, 10.0),
                                    (10.0, 10.0), (NAN, 100.0)])
def test_band_outside_or_reversed_fails(lo, hi):
    f, d = flicker_and_white(1e-19, 1e-22, log_grid(1.0, 1e6))
    with pytest.raises(ValueError):
        band_rms(f, d, lo, hi)


@pytest.mark.parametrize("x", [0.5, 2e6, NAN])
def test_density_outside_fails(x):
    f, d = flicker_and_white(1e-19, 1e-22, log_grid(1.0, 1e6))
    with pytest.raises(ValueError, match="outside|non-finite"):
        density_at(f, d, x)


@pytest.mark.parametrize("white", [0.0, -1e-11, NAN])
def test_corner_bad_white_fails(white):
    f, d = flicker_and_white(1e-19, 1e-22)
    with pytest.raises(ValueError):
        flicker_corner(f, d, white)


# ---- read_wrdata, merge_pairs


def write(tmp_path, text, name="w.data"):
    path = tmp_path / name
    path.write_text(text)
    return path


WRDATA_2 = (
    " 0.00000000e+00  1.00000000e-05 \n"
    " 1.00000000e-06  1.50000000e-05 \n"
    " 2.00000000e-06  2.00000000e-05 \n"
)


def test_read_wrdata_two_columns(tmp_path):
    x, y = read_wrdata(write(tmp_path, WRDATA_2), 2)
    np.testing.assert_array_equal(x, [0.0, 1e-6, 2e-6])
    np.testing.assert_array_equal(y, [1e-5, 1.5e-5, 2e-5])


def test_read_wrdata_trailing_blank_lines_accepted(tmp_path):
    x, _ = read_wrdata(write(tmp_path, WRDATA_2 + "\n\n"), 2)
    assert x.size == 3


def test_read_wrdata_pairs_merge(tmp_path):
    text = "0 1 0 10\n1 2 1 20\n2 3 2 30\n"
    cols = read_wrdata(write(tmp_path, text), 4)
    x, a, b = merge_pairs(cols)
    np.testing.assert_array_equal(x, [0, 1, 2])
    np.testing.assert_array_equal(a, [1, 2, 3])
    np.testing.assert_array_equal(b, [10, 20, 30])


def test_merge_pairs_with_other_scales_fails(tmp_path):
    cols = read_wrdata(write(tmp_path, "0 1 0 10\n1 2 1.5 20\n"), 4)
    with pytest.raises(ValueError, match="differs"):
        merge_pairs(cols)
    with pytest.raises(ValueError, match="pairs"):
        merge_pairs(cols[:3])


@pytest.mark.parametrize("text, words", [
    ("", "no data"),
    ("\n\n", "no data"),
    ("0 1\n1 2 3\n", "line 2: 3 columns"),
    ("0 1\n1\n", "line 2: 1 columns"),
    ("0 1\n1 abc\n", "line 2: cannot parse"),
    ("time v(out)\n0 1\n", "line 1: cannot parse"),
    ("0 1\n1 nan\n", "line 2: non-finite"),
    ("0 1\n1 inf\n", "line 2: non-finite"),
    ("0 1\n\n0 2\n", "one block"),
])
def test_read_wrdata_garbled_fails(tmp_path, text, words):
    with pytest.raises(ValueError, match=words):
        read_wrdata(write(tmp_path, text), 2)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "none.data", 2)


@pytest.mark.parametrize("ncols", [0, -1, 2.0, "2"])
def test_read_wrdata_bad_ncols_fails(tmp_path, ncols):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, WRDATA_2), ncols)


# ---- CLI


def run(*args):
    return subprocess.run([sys.executable, "-m", "lietrim.measure", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def dac_file(tmp_path, currents, codes=None, name="dac.data"):
    codes = range(len(currents)) if codes is None else codes
    text = "".join(f" {c:.8e}  {i:.8e}\n" for c, i in zip(codes, currents))
    return write(tmp_path, text, name)


def test_cli_dac(tmp_path):
    proc = run("dac", dac_file(tmp_path, ideal_dac()))
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert len(lines) == 4 and all(" = " in line for line in lines)
    f = figures(proc.stdout)
    assert f["span_down_pct"] == pytest.approx(35.011, abs=0.001)
    assert f["span_up_pct"] == pytest.approx(33.917, abs=0.001)
    assert f["step_min_pct"] == pytest.approx(1.0941, abs=0.0001)
    assert f["step_max_pct"] == pytest.approx(1.0941, abs=0.0001)


def test_cli_dac_negated_shuffled_and_split(tmp_path):
    rng = np.random.default_rng(1)
    order = rng.permutation(64)
    i = -ideal_dac()  # as ngspice gives a source's current
    a = dac_file(tmp_path, i[order[:30]], order[:30], "a.data")
    b = dac_file(tmp_path, i[order[30:]], order[30:], "b.data")
    proc = run("dac", "--negate", a, b)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["span_down_pct"] == pytest.approx(35.011, abs=0.001)


def test_cli_dac_without_negate_fails_on_negative_currents(tmp_path):
    proc = run("dac", dac_file(tmp_path, -ideal_dac()))
    assert proc.returncode == 1
    assert proc.stdout == ""


@pytest.mark.parametrize("codes", ["missing", "twice", "fraction"])
def test_cli_dac_bad_codes_fail(tmp_path, codes):
    c = np.arange(64, dtype=float)
    if codes == "missing":
        c[10] = 64
    elif codes == "twice":
        c[10] = 11
    else:
        c[10] = 10.5
    proc = run("dac", dac_file(tmp_path, ideal_dac(), c))
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "codes" in proc.stderr or "code" in proc.stderr


def test_cli_dev(tmp_path):
    # OUT swept 0.4..0.9 V, current 19.9..20.3 uA, reference at 0.6 V = 20.0 uA:
    # change (20.3 - 19.9)/20.0 = 2.0 %
    v = np.linspace(0.4, 0.9, 11)
    i = np.interp(v, [0.4, 0.6, 0.9], [19.9e-6, 20.0e-6, 20.3e-6])
    path = dac_file(tmp_path, i, v, "dev.data")
    proc = run("dev", "--ref-x", 0.6, path)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines() == [proc.stdout.strip()]
    assert figures(proc.stdout)["change_pct"] == pytest.approx(2.0, abs=1e-6)
    # the reference read between samples: at 0.65 V, 20.05 uA
    proc = run("dev", "--ref-x", 0.65, path)
    assert figures(proc.stdout)["change_pct"] == pytest.approx(0.4 / 20.05 * 100, abs=1e-6)


def test_cli_dev_descending_sweep(tmp_path):
    v = np.linspace(1.32, 1.08, 7)
    i = 20e-6 * (1 + 0.01 * (v - 1.2))
    proc = run("dev", "--ref-x", 1.2, dac_file(tmp_path, i, v, "line.data"))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["change_pct"] == pytest.approx(0.24, abs=1e-6)


@pytest.mark.parametrize("case", ["outside", "garbled", "missing", "no-ref"])
def test_cli_dev_fails(tmp_path, case):
    v = np.linspace(0.4, 0.9, 11)
    path = dac_file(tmp_path, np.full(11, 20e-6), v, "dev.data")
    if case == "outside":
        proc = run("dev", "--ref-x", 1.0, path)
    elif case == "garbled":
        path.write_text(path.read_text() + "0.95 2.0e-5 extra\n")
        proc = run("dev", "--ref-x", 0.6, path)
    elif case == "missing":
        proc = run("dev", "--ref-x", 0.6, tmp_path / "none.data")
    else:
        proc = run("dev", path)
    assert proc.returncode != 0
    assert proc.stdout == ""


def test_cli_settle_and_idd(tmp_path):
    t = np.linspace(0.0, 40e-6, 4001)
    i = 20e-6 * np.minimum(t / 20e-6, 1.0)  # in 1 % at 19.8 us
    path = dac_file(tmp_path, i, t, "tran.data")
    proc = run("settle", "--t-from", 10e-6, "--end-name", "iout_end_ua", path)
    assert proc.returncode == 0, proc.stderr
    f = figures(proc.stdout)
    assert f == pytest.approx({"settle_us": 9.8, "iout_end_ua": 20.0})
    proc = run("idd", "--frac", 0.25, path)
    assert figures(proc.stdout) == pytest.approx({"idd_ua": 20.0})


@pytest.mark.parametrize("end", [0.0, -3.4e-13])
def test_cli_settle_of_a_loop_that_never_starts_gives_its_end_only(tmp_path, end):
    t = np.linspace(0.0, 40e-6, 401)
    i = np.full(t.shape, 1e-12)
    i[-1] = end
    proc = run("settle", "--t-from", 0, dac_file(tmp_path, i, t, "dead.data"))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout) == pytest.approx({"i_end_ua": end * 1e6})
    assert "no settling time" in proc.stderr


def test_cli_unknown_bench_fails(tmp_path):
    proc = run("nobench", write(tmp_path, WRDATA_2))
    assert proc.returncode != 0
    assert proc.stdout == ""
