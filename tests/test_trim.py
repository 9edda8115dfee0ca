"""Tests of the trim procedure and the block curves, on dies of known answer."""

from __future__ import annotations

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lietrim.curves import COLUMNS, HEADER, CurveError, Curves
from lietrim.trim import (TrimError, check_bounds, checked_code, polish, round_code, trim)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from synthetic import CASES, GRID, TARGET, build, r27_for, t_of  # noqa: E402

# ---- steps 1 to 3 on dies with known codes


def test_nominal_die_gives_its_codes_with_module_1_on_at_85c():
    curves, _ = build()
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (32, (14, 12, 8, 0))
    assert (res.first_main, res.first_weights) == (32, (14, 12, 8, 0))
    assert res.t1_c is None and res.anchor_c == 85.0
    assert res.main_unrounded == pytest.approx(32.0, abs=1e-6)
    assert res.weights_unrounded[:2] == pytest.approx((14.0, 12.0), abs=1e-6)
    assert res.weights_unrounded[2:] == (None, None)
    # g_1(85 C) = 2 exp(-0.0085*58) - 1 = 0.2213, so module 1's centre is r = 1.6107
    assert res.solve_temps_c[0] == pytest.approx(t_of(1.6107, 2.0), abs=0.6)
    assert res.solve_temps_c[1] == pytest.approx(t_of(2.5, 2.0), abs=0.6)
    assert res.coldest == 3
    assert res.worst_pct == pytest.approx(0.0, abs=1e-9)
    assert any("solved together" in n for n in res.notes)
    assert any(n.startswith("module 4 off") for n in res.notes)


def test_module_1_turning_on_inside_the_range():
    curves, _ = build(**CASES["module1_turns_on"])
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (30, (10, 9, 0, 0))
    # T1 where r = 1.06 and the centre where r = 1.5, for r27 = 1.6
    assert res.t1_c == pytest.approx(t_of(1.06, 1.6), abs=0.3)
    assert res.t1_c == pytest.approx(75.45, abs=0.3)
    assert res.anchor_c == pytest.approx(res.t1_c + 5.0)
    assert res.solve_temps_c[0] == pytest.approx(t_of(1.5, 1.6), abs=0.3)
    assert res.coldest == 2
    assert res.weights_unrounded[0] == pytest.approx(10.0, abs=1e-6)


def test_cold_end_die_trims_to_the_generators_codes():
    curves, _ = build(**CASES["module3_just_on_cold"])
    assert curves.at(curves.g(3), -40.0) == pytest.approx(0.06, abs=1e-9)
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (28, (10, 12, 7, 0))
    assert res.coldest == 3
    assert any("module 3, the coldest" in n and "below -40 C" in n for n in res.notes)


def test_coldest_centre_between_minus_40_and_minus_35():
    curves, _ = build(**CASES["centre_just_inside"])
    assert -40.0 < t_of(3.5, CASES["centre_just_inside"]["r27"]) < -35.0
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (33, (13, 12, 9, 0))
    assert any("module 3, the coldest" in n and "centre at -37.5 C" in n for n in res.notes)


def test_unequal_weights_in_the_other_order():
    curves, _ = build(main=41, weights=(9, 16, 5, 0))
    assert trim(curves).weight_codes == (9, 16, 5, 0)
    curves, _ = build(main=23, weights=(16, 9, 12, 0))
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (23, (16, 9, 12, 0))


def test_steps_round_half_up_before_the_polish():
    # w2 at 8.7 LSB exactly: the first pass takes 9
    curves, _ = build(weights=(14, 8.7, 8, 0))
    res = trim(curves)
    assert res.weights_unrounded[1] == pytest.approx(8.7, abs=1e-6)
    assert res.first_weights[1] == 9


# ---- refusals at a solve point


def test_reversed_slope_stops_naming_the_module():
    curves, _ = build(**CASES["reversed_slope"])
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "module 2"
    assert "reversed sign" in str(err.value) and "-3.40" in str(err.value)


def test_weight_beyond_full_scale_stops_naming_the_module():
    curves, _ = build(**CASES["beyond_full_scale"])
    with pytest.raises(TrimError, match="beyond full scale") as err:
        trim(curves)
    assert err.value.segment == "module 2"


@pytest.mark.parametrize("w, code", [(-0.45, 0), (31.45, 31)])
def test_weight_within_half_lsb_of_the_ends_is_rounded(w, code):
    curves, _ = build(weights=(14, w, 8, 0))
    res = trim(curves)
    assert res.weights_unrounded[1] == pytest.approx(w, abs=1e-6)
    assert res.first_weights[1] == code


@pytest.mark.parametrize("w, words", [(-0.55, "reversed sign"), (31.55, "beyond full scale")])
def test_weight_just_past_half_lsb_stops(w, words):
    curves, _ = build(weights=(14, w, 8, 0))
    with pytest.raises(TrimError, match=words) as err:
        trim(curves)
    assert err.value.segment == "module 2"


@pytest.mark.parametrize("main", [-0.6, 63.6])
def test_main_code_out_of_range_stops(main):
    curves, _ = build(main=main)
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "main"


@pytest.mark.parametrize("value, full, code", [(-0.5, 31, 0), (31.5, 31, 31), (63.5, 63, 63),
                                               (2.5, 31, 3), (2.49, 31, 2)])
def test_rounding_half_up_then_clamped(value, full, code):
    assert checked_code("module 1", value, full, "weight") == code


@pytest.mark.parametrize("value, full", [(-0.5000001, 31), (31.5000001, 31), (63.5000001, 63),
                                         (math.nan, 31), (math.inf, 63)])
def test_rounding_refuses_past_half_an_lsb(value, full):
    with pytest.raises(TrimError):
        checked_code("module 1", value, full, "weight")


@pytest.mark.parametrize("x, code", [(2.5, 3), (2.49, 2), (-0.5, 0), (-0.51, -1), (31.5, 32)])
def test_round_code_is_half_up(x, code):
    assert round_code(x) == code


# ---- refusals after step 4 on the coldest module (bounded choices)


@pytest.mark.parametrize("case, bound, words", [
    ("reversed_slope_coldest", "bound 0", "reversed sign"),
    ("beyond_full_scale_coldest", "bound 31", "beyond full scale"),
])
def test_coldest_module_at_a_bound_that_costs_stops(case, bound, words):
    curves, _ = build(**CASES[case])
    with pytest.raises(TrimError, match=words) as err:
        trim(curves)
    assert err.value.segment == "module 3"
    assert bound in str(err.value)


def test_a_bound_that_costs_little_passes():
    # a coldest module that would want 33: 31 costs far less than 1.5 % after the polish
    curves, _ = build(weights=(14, 12, 33, 0))
    res = trim(curves)
    assert res.weight_codes[2] == 31
    assert res.worst_pct < 1.5


# ---- step 4 on separable dies
#
# 27 points on the trim grid. The main LSB U adds the same share everywhere, a weight
# LSB only where its profile is 1. The first pass (main 32, w1 10) leaves the deviation
# profile `err` (% of target) at the weights `first`; codes move the output by
# `main_step` and `w_steps` percent a code.


def separable(err_pct, main_step, w_steps, profiles, first=(10, 10, 10, 10)):
    grid = GRID
    target_share = TARGET / 100.0
    u_lsb = main_step * target_share  # A per main code
    i0 = TARGET * (1 + np.asarray(err_pct) / 100.0) - 32 * u_lsb
    m = [2**k * u_lsb * np.ones_like(grid) for k in range(6)]
    w = np.zeros((4, 5, grid.size))
    for n, (step, profile) in enumerate(zip(w_steps, profiles)):
        lsb = step * target_share * np.asarray(profile, dtype=float)
        i0 = i0 - first[n] * lsb
        for j in range(5):
            w[n, j] = 2**j * lsb
    return Curves(temp_c=grid, i0=i0, m=m, w=w)


HOT = GRID >= 30.0
COLD = GRID <= 0.0
ROOM = np.isclose(GRID, 27.0)
ZERO = np.zeros_like(GRID)


@pytest.mark.parametrize("hot, cold, profile, worst_at", [
    # hot +1.2 %, cold -2.0 %, module 1 acting cold: main -1 (hot 0.7, 27 C -0.5) and w1
    # +4, +5 or +6 (cold -0.5, 0.0, +0.5) all leave the hot 0.7 % as the worst; main -2
    # would put 27 C at -1.0 %. Tempco, second-worst and 27 C tie, so the smallest change
    # wins: w1 +4. With 3 codes the cold end kept the worst (w1 +3, 1.0 %).
    (1.2, -2.0, COLD, "hot"),
    # the mirror: hot -2.0 %, cold +1.2 %, module 1 acting hot; worst 0.7 % at the cold end
    (-2.0, 1.2, HOT, "cold"),
])
def test_polish_worked_by_hand_in_both_orders(hot, cold, profile, worst_at):
    err = np.where(HOT, hot, np.where(COLD, cold, 0.0))
    curves = separable(err, 0.5, (0.5, 0, 0, 0), (profile, ZERO, ZERO, ZERO))
    for descending in (False, True):
        res = polish(curves, 32, (10, 10, 10, 10), [1], descending=descending)
        assert (res.main_code, res.weight_codes) == (31, (14, 10, 10, 10))
        assert res.worst_pct == pytest.approx(0.7, abs=1e-9)
        assert res.room_err_pct == pytest.approx(-0.5, abs=1e-9)
        out = curves.predict(res.main_code, res.weight_codes)
        dev = (out - TARGET) / TARGET * 100
        where = HOT if worst_at == "hot" else COLD
        assert np.max(np.abs(dev[where])) == pytest.approx(0.7, abs=1e-9)


def test_polish_six_way_tie_goes_to_the_least_tempco_in_both_orders():
    # main 1 % a code and 27 C at +0.35 %: only main 32 holds 27 C within 0.8 % at its best.
    # hot +0.4 % is fixed; cold -0.45 % + 0.1 % a w2 code. w2 +1 to +6 leave the cold end
    # at -0.35 to +0.15 %: all six worsts are the hot 0.40 % (w2 +0 gives 0.45). Their
    # deviations from the 27 C value fall from 0.70 to 0.20 % (of 1.0035): +6 wins.
    err = np.where(HOT, 0.4, np.where(COLD, -0.45, 0.35))
    curves = separable(err, 1.0, (0, 0.1, 0, 0), (ZERO, COLD, ZERO, ZERO))
    for descending in (False, True):
        res = polish(curves, 32, (10, 10, 10, 10), [2], descending=descending)
        assert (res.main_code, res.weight_codes) == (32, (10, 16, 10, 10))
        assert res.worst_pct == pytest.approx(0.40, abs=1e-9)
        assert res.tempco_pct == pytest.approx(0.20 / 1.0035, abs=1e-6)


def test_polish_full_tie_goes_to_the_smallest_change_in_both_orders():
    # module 2 acts at -40 C alone, where w2 -6..+6 stays within 0.06 % while the hot end
    # sits at 0.6 %: worst, tempco, second-worst and 27 C all tie, and the code change
    # decides: w2 unchanged.
    coldest = np.isclose(GRID, -40.0)
    err = np.where(HOT, 0.6, 0.0)
    curves = separable(err, 1.0, (0, 0.01, 0, 0), (ZERO, coldest, ZERO, ZERO))
    for descending in (False, True):
        res = polish(curves, 32, (10, 10, 10, 10), [2], descending=descending)
        assert (res.main_code, res.weight_codes) == (32, (10, 10, 10, 10))


def test_polish_keeps_27c_inside_its_window():
    # the best worst would take main -2 (27 C at -1.0 %), which the window forbids
    err = np.where(HOT, 1.0, 0.0)
    curves = separable(err, 0.5, (0, 0, 0, 0), (ZERO, ZERO, ZERO, ZERO))
    res = polish(curves, 32, (10, 10, 10, 10), [])
    assert res.main_code == 31
    assert abs(res.room_err_pct) <= 0.8


def test_polish_reaches_six_main_codes_for_27c():
    # 27 C at +3.0 % and 0.5 % a main code: main -6 puts every point on target
    err = np.full(GRID.shape, 3.0)
    curves = separable(err, 0.5, (0, 0, 0, 0), (ZERO, ZERO, ZERO, ZERO))
    res = polish(curves, 32, (10, 10, 10, 10), [])
    assert res.main_code == 26
    assert res.worst_pct == pytest.approx(0.0, abs=1e-9)


def test_polish_without_a_combination_in_the_window_stops():
    # 27 C at +4.0 %: six main codes reach +1.0 %, outside the 0.8 % window
    err = np.full(GRID.shape, 4.0)
    curves = separable(err, 0.5, (0, 0, 0, 0), (ZERO, ZERO, ZERO, ZERO))
    with pytest.raises(TrimError) as err_info:
        polish(curves, 32, (10, 10, 10, 10), [])
    assert err_info.value.segment == "step 4"


def test_bound_check_needs_both_a_gain_and_a_large_worst():
    err = np.where(COLD, -1.2, 0.0)
    curves = separable(err, 1.0, (0.5, 0, 0, 0), (COLD, ZERO, ZERO, ZERO), first=(31, 0, 0, 0))
    res = polish(curves, 32, (31, 0, 0, 0), [1])
    assert res.weight_codes[0] == 31 and res.worst_pct == pytest.approx(1.2, abs=1e-9)
    check_bounds(curves, res, [1])  # 1.2 % is not above 1.5 %: passes
    err = np.where(COLD, -2.0, 0.0)
    curves = separable(err, 1.0, (0.5, 0, 0, 0), (COLD, ZERO, ZERO, ZERO), first=(31, 0, 0, 0))
    res = polish(curves, 32, (31, 0, 0, 0), [1])
    with pytest.raises(TrimError, match="bound 31") as err_info:
        check_bounds(curves, res, [1])
    assert err_info.value.segment == "module 1"


# ---- the first cut's sample 9 (tests/cases/first_cut_sample9.csv)


def test_first_cut_sample_9_polish_takes_the_worst_under_1_percent():
    # steps 1 to 3 leave w2 at 8 (13 at tt) and 1.35 % predicted; step 4 gives 0.68 %
    # (0.85 % with the first release's 3-code window)
    # the first cut's main trim had an 18-unit input diode
    curves = Curves.load(ROOT / "tests" / "cases" / "first_cut_sample9.csv")
    res = trim(dataclasses.replace(curves, divisor=18))
    assert (res.first_main, res.first_weights) == (20, (18, 8, 22, 0))
    assert res.first_worst_pct == pytest.approx(1.35, abs=0.01)
    assert (res.main_code, res.weight_codes) == (21, (15, 11, 16, 0))
    assert res.worst_pct == pytest.approx(0.68, abs=0.01)


# ---- curves in and out


def _rewrite(path, fn):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(fn(lines)) + "\n")


def _saved(tmp_path, **kw):
    curves, _ = build(**kw)
    path = tmp_path / "curves.csv"
    curves.save(path)
    return path


def test_save_load_round_trip(tmp_path):
    curves, _ = build()
    path = tmp_path / "c.csv"
    curves.save(path, comments=["generated by tests/test_trim.py"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by tests/test_trim.py"
    assert lines[1] == HEADER
    assert HEADER.startswith("temp_c,i0,m0,m1,m2,m3,m4,m5,w1_0,w1_1,")
    assert len(COLUMNS) == 2 + 6 + 20
    back = Curves.load(path)
    for name in ("temp_c", "i0", "m", "w"):
        np.testing.assert_array_equal(getattr(back, name), getattr(curves, name))
    assert trim(back).weight_codes == (14, 12, 8, 0)


def test_missing_column_fails_naming_it(tmp_path):
    path = _saved(tmp_path)

    def drop_w3_2(lines):
        out = []
        for line in lines:
            cells = line.split(",")
            del cells[COLUMNS.index("w3_2")]
            out.append(",".join(cells))
        return out

    _rewrite(path, drop_w3_2)
    with pytest.raises(CurveError, match="module 3: .*missing column w3_2"):
        Curves.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CurveError, match="cannot read"):
        Curves.load(tmp_path / "nonexistent.csv")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(CurveError):
        Curves.load(path)


@pytest.mark.parametrize("bad", ["abc", "", "nan", "inf", "-inf", "1e-6x"])
def test_garbled_or_non_finite_value_fails_naming_line_and_column(tmp_path, bad):
    path = _saved(tmp_path)

    def garble(lines):
        cells = lines[5].split(",")
        cells[COLUMNS.index("m3")] = bad
        lines[5] = ",".join(cells)
        return lines

    _rewrite(path, garble)
    with pytest.raises(CurveError, match=r"line 6, column m3"):
        Curves.load(path)


def test_short_row_fails(tmp_path):
    path = _saved(tmp_path)
    _rewrite(path, lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0]] + lines[8:])
    with pytest.raises(CurveError, match="line 8"):
        Curves.load(path)


def test_grid_not_ascending_fails(tmp_path):
    path = _saved(tmp_path)
    _rewrite(path, lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:])
    with pytest.raises(CurveError, match="temp_c.*ascending"):
        Curves.load(path)


def test_fewer_than_three_points_fails(tmp_path):
    path = _saved(tmp_path)
    _rewrite(path, lambda lines: lines[:3])
    with pytest.raises(CurveError, match="at least 3"):
        Curves.load(path)


def test_duplicated_column_fails(tmp_path):
    path = _saved(tmp_path)
    _rewrite(path, lambda lines: [line + "," + line.split(",")[2] for line in lines])
    with pytest.raises(CurveError, match="m0 appears twice"):
        Curves.load(path)


def test_extra_column_is_ignored(tmp_path):
    path = _saved(tmp_path)
    _rewrite(path, lambda lines: [lines[0] + ",u"] + [line + ",1e-6" for line in lines[1:]])
    assert trim(Curves.load(path)).weight_codes == (14, 12, 8, 0)


def test_non_finite_curves_built_in_memory_fail():
    curves, _ = build()
    w = curves.w.copy()
    w[1, 3, 10] = np.nan
    with pytest.raises(CurveError, match="w2_3"):
        Curves(temp_c=curves.temp_c, i0=curves.i0, m=curves.m, w=w)


def test_unequal_lengths_in_memory_fail():
    curves, _ = build()
    with pytest.raises(CurveError, match="i0"):
        Curves(temp_c=curves.temp_c, i0=curves.i0[:-1], m=curves.m, w=curves.w)


def test_non_positive_main_lsb_fails():
    curves, _ = build()
    curves.m[:, 3] = 0.0
    with pytest.raises(CurveError, match="not positive"):
        trim(curves)


@pytest.mark.parametrize("grid", [
    np.arange(-35.0, 85.0 + 1e-9, 5.0),  # misses -40 C
    np.arange(-40.0, 80.0 + 1e-9, 5.0),  # misses 85 C
    np.arange(-40.0, 85.0 + 1e-9, 5.0),  # 27 C only interpolated
])
def test_grid_without_a_needed_point_fails(grid):
    grid = np.append(grid, 27.0) if grid[0] > -40 or grid[-1] < 85 else grid
    curves, _ = build(grid=np.sort(grid))
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "curves"


def test_points_outside_the_range_are_not_used():
    # the same die on a grid running on to 125 C, with garbage beyond 85 C
    grid = np.sort(np.append(np.arange(-40.0, 125.0 + 1e-9, 5.0), 27.0))
    curves, _ = build(grid=grid)
    curves.w[0][:, grid > 85.0] *= 50.0
    assert trim(curves).weight_codes == (14, 12, 8, 0)


def test_module_1_off_in_the_whole_range_stops():
    curves, _ = build(r27=0.5, main=32, weights=(0, 0, 0, 0))
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "module 1"


def test_module_1_saturated_at_85c_stops():
    curves, _ = build(r27=r27_for(2.0, 85.0), main=20, weights=(5, 5, 5, 5))
    with pytest.raises(TrimError, match="saturated") as err:
        trim(curves)
    assert err.value.segment == "module 1"


# ---- CLI


def _run_cli(path):
    return subprocess.run([sys.executable, "-m", "lietrim.trim", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_codes_and_notes(tmp_path):
    proc = _run_cli(_saved(tmp_path))
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert lines[:6] == ["main_code = 32", "w1_code = 14", "w2_code = 12", "w3_code = 8",
                         "w4_code = 0", "predicted_worst_pct = 0.0000"]
    assert all(line.startswith("# ") for line in lines[6:])
    assert all("=" not in line for line in lines[6:])


def test_cli_fails_on_reversed_slope(tmp_path):
    proc = _run_cli(_saved(tmp_path, **CASES["reversed_slope"]))
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "module 2" in proc.stderr and "reversed sign" in proc.stderr


def test_cli_fails_on_missing_file(tmp_path):
    proc = _run_cli(tmp_path / "none.csv")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "cannot read" in proc.stderr
