"""Tests of the trim procedure (lietrim/trim.py) and the block curves (lietrim/curves.py).

The curve sets come from tests/cases/synthetic.py, which builds them from the model's
equations with known codes (its docstring gives the equations); the trim works from the
grid by linear interpolation and must recover those codes.
"""

from __future__ import annotations

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lietrim.curves import COLUMNS, HEADER, CurveError, Curves
from lietrim.trim import TrimError, round_code, trim

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from synthetic import (GRID, K, R27_NOMINAL, R_SLOPE, TARGET, build, g_of,  # noqa: E402
                       half_up, r_of, t_of)

# ---- (1) the synthetic curve set with known codes


def test_nominal_curves_have_a_small_positive_tc():
    _, _, u = build()
    tc = np.diff(u) / u[:-1] / 5.0 * 100.0  # %/K
    assert np.all(tc > 0) and np.all(tc < 0.25)


def test_recovers_designed_codes_exactly():
    curves, knots, _ = build()
    res = trim(curves)
    assert res.main_code == 30
    assert res.main_code_anchor == 30
    assert res.weight_codes == (9, 11, 6, 0)
    # the unrounded values lie on the designed ones up to the grid's interpolation
    assert res.main_unrounded == pytest.approx(30.0, abs=0.05)
    assert res.main27_unrounded == pytest.approx(30.0, abs=0.05)
    for w_got, w_want in zip(res.weights_unrounded[:3], (9, 11, 6)):
        assert w_got == pytest.approx(w_want, abs=0.05)
    assert res.weights_unrounded[3] is None
    assert res.t1_c == pytest.approx(knots["T1"], abs=0.1)
    assert res.anchor_c == pytest.approx(knots["anchor"], abs=0.1)
    for n in (1, 2, 3):
        assert res.solve_temps_c[n - 1] == pytest.approx(knots[f"module {n}"], abs=0.2)
    # closed-form anchors of the nominal die, typed in: T1 102.8 C, centres 60.9, 0.7, -38.8 C
    assert res.t1_c == pytest.approx(102.80, abs=0.1)
    assert res.solve_temps_c[:3] == pytest.approx((60.85, 0.75, -38.84), abs=0.2)


def test_trimmed_output_meets_target_at_the_solve_points():
    curves, knots, _ = build()
    res = trim(curves)
    out = curves.predict(res.main_code, res.weight_codes)
    for t in (knots["module 1"], knots["module 2"], knots["module 3"], 27.0):
        assert np.interp(t, curves.temp_c, out) == pytest.approx(TARGET, rel=2e-3)


def test_other_codes_and_unequal_weights_in_other_order():
    # weights falling then rising instead of rising then falling
    curves, _, _ = build(main=41, weights=(14, 5, 12, None))
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (41, (14, 5, 12, 0))


def test_rounding_is_half_up_side_by_side():
    curves, _, _ = build(main=30.3, weights=(8.7, 11.2, 5.8, None), main27=29.8)
    res = trim(curves)
    assert res.main_code_anchor == 30
    assert res.weight_codes == (9, 11, 6, 0)
    assert res.main_code == 30


# ---- (2), (3) weights outside their range stop the trim, naming the module


def test_reversed_slope_stops_naming_the_module():
    curves, _, _ = build(weights=(9, -3.4, 6, None))
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "module 2"
    assert str(err.value).startswith("module 2:")
    assert "reversed sign" in str(err.value)
    assert "-3.4" in str(err.value)


def test_weight_beyond_full_scale_stops_naming_the_module():
    curves, _, _ = build(weights=(9, 11, 40, None))
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "module 3"
    assert "beyond full scale" in str(err.value)


# A 1 K grid for the edges: a weight of 31.4 bends u by 19 % near -40 C, and the 5 K
# grid's linear interpolation alone moves the solution by about 0.1 LSB there.
FINE_GRID = np.arange(-55.0, 125.0 + 1e-9, 1.0)


@pytest.mark.parametrize("w, code", [(-0.4, 0), (31.4, 31)])
def test_weight_within_half_lsb_of_the_ends_is_rounded(w, code):
    curves, _, _ = build(weights=(9, 11, w, None), grid=FINE_GRID)
    res = trim(curves)
    assert res.weights_unrounded[2] == pytest.approx(w, abs=0.02)
    assert res.weight_codes[2] == code


@pytest.mark.parametrize("w, words", [(-0.6, "reversed sign"), (31.6, "beyond full scale")])
def test_weight_just_past_half_lsb_stops(w, words):
    curves, _, _ = build(weights=(9, 11, w, None), grid=FINE_GRID)
    with pytest.raises(TrimError, match=words) as err:
        trim(curves)
    assert err.value.segment == "module 3"


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)
    assert issubclass(CurveError, ValueError)


# ---- main code range and the 27 C step


@pytest.mark.parametrize("main", [-0.6, 63.6, 70.0])
def test_main_code_out_of_range_stops(main):
    curves, _, _ = build(main=main, weights=(9, 11, 6, None), u_flat=True)
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "main"


@pytest.mark.parametrize("main, code", [(-0.4, 0), (63.4, 63)])
def test_main_code_within_half_lsb_of_the_ends_is_rounded(main, code):
    curves, _, _ = build(main=main, weights=(9, 11, 6, None))
    res = trim(curves)
    assert res.main_code_anchor == code


@pytest.mark.parametrize("main27, code", [(33.0, 33), (27.0, 27)])
def test_main_at_27c_may_move_three_codes(main27, code):
    curves, _, _ = build(main27=main27)
    res = trim(curves)
    assert res.main_code_anchor == 30
    assert res.main_code == code


@pytest.mark.parametrize("main27", [34.0, 26.0])
def test_main_at_27c_moving_four_codes_stops(main27):
    curves, _, _ = build(main27=main27)
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "main at 27 C"


def test_main_at_27c_is_nearest_by_the_actual_bits():
    # A weak MSB (main5 2 % low): code 32 gives 31.36 ideal LSB, 33 gives 32.36, and the
    # average LSB U is 0.9898 of the ideal one. For 31.9 ideal LSB at 27 C the continuous
    # solution is 31.9/0.9898 = 32.2 and rounds to 32 (0.54 LSB off), while 33 is 0.46 off.
    # The result must be the code nearest 20 uA at 27 C, found here by brute force over all
    # 64 codes from the bit curves.
    curves, _, _ = build(main=31, main27=31.9)
    curves.m[5] *= 0.98
    res = trim(curves)
    i27 = []
    for c in range(64):
        out = curves.i0 + sum(curves.m[k] for k in range(6) if (c >> k) & 1)
        for n, code in enumerate(res.weight_codes):
            out = out + sum(curves.w[n, j] for j in range(5) if (code >> j) & 1)
        i27.append(abs(np.interp(27.0, curves.temp_c, out) - TARGET))
    best = int(np.argmin(i27))
    assert res.main_code == best
    assert best == 33
    assert round(res.main27_unrounded) == 32
    assert any("actual bits" in note for note in res.notes)


# ---- (4) missing curves fail


def _rewrite(path, fn):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(fn(lines)) + "\n")


def _saved(tmp_path, **kw):
    curves, _, _ = build(**kw)
    path = tmp_path / "curves.csv"
    curves.save(path)
    return path


def test_save_load_round_trip(tmp_path):
    curves, _, _ = build()
    path = tmp_path / "c.csv"
    curves.save(path, comments=["generated by tests/test_trim.py"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by tests/test_trim.py"
    assert lines[1] == HEADER
    assert HEADER.startswith("temp_c,i0,m0,m1,m2,m3,m4,m5,w1_0,w1_1,")
    assert HEADER.endswith(",w4_3,w4_4")
    assert len(COLUMNS) == 2 + 6 + 20
    back = Curves.load(path)
    for name in ("temp_c", "i0", "m", "w"):
        np.testing.assert_array_equal(getattr(back, name), getattr(curves, name))
    assert trim(back).weight_codes == (9, 11, 6, 0)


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
    with pytest.raises(CurveError, match="missing column w3_2"):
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
    assert trim(Curves.load(path)).weight_codes == (9, 11, 6, 0)


def test_non_finite_curves_built_in_memory_fail():
    curves, _, _ = build()
    w = curves.w.copy()
    w[1, 3, 10] = np.nan
    with pytest.raises(CurveError, match="w2_3"):
        Curves(temp_c=curves.temp_c, i0=curves.i0, m=curves.m, w=w)


def test_unequal_lengths_in_memory_fail():
    curves, _, _ = build()
    with pytest.raises(CurveError, match="i0"):
        Curves(temp_c=curves.temp_c, i0=curves.i0[:-1], m=curves.m, w=curves.w)


def test_non_positive_main_lsb_fails():
    curves, _, _ = build()
    curves.m[:, 3] = 0.0
    with pytest.raises(CurveError, match="not positive"):
        trim(curves)


def test_grid_not_reaching_the_range_fails():
    curves, _, _ = build(grid=np.arange(-30.0, 125.0 + 1e-9, 5.0))
    with pytest.raises(TrimError) as err:
        trim(curves)
    assert err.value.segment == "curves"


# ---- (5) a module that only just turns on near -40 C

R27_JUST_ON = 3.06 / math.exp(R_SLOPE * 67.0)  # r(-40 C) = 3.06


def test_module_just_on_at_minus_40_is_solved_at_the_cold_end():
    assert r_of(-40.0, R27_JUST_ON) == pytest.approx(3.06)
    assert t_of(3.5, R27_JUST_ON) < -55.0  # centre beyond the curves' cold end
    curves, knots, _ = build(r27=R27_JUST_ON, main=28, weights=(10, 12, 7, None))
    assert float(curves.g(3)[0]) == pytest.approx(float(g_of(3, -55.0, R27_JUST_ON)))
    assert curves.at(curves.g(3), -40.0) == pytest.approx(0.06, abs=0.002)
    res = trim(curves)
    assert (res.main_code, res.weight_codes) == (28, (10, 12, 7, 0))
    assert res.solve_temps_c[2] == -55.0
    assert any("module 3" in n and "cold end" in n for n in res.notes)
    assert any("module 4 off" in n for n in res.notes)


# ---- (6) a module off at -40 C gets code 0 and a note


def test_module_off_at_minus_40_gets_code_zero_and_a_note():
    res = trim(build()[0])
    assert res.weight_codes[3] == 0
    assert [n for n in res.notes if n.startswith("module 4 off at -40 C")]


def test_two_modules_off_at_minus_40():
    r27 = 2.9 / math.exp(R_SLOPE * 67.0)  # r(-40 C) = 2.9: module 3 off as well
    curves, _, _ = build(r27=r27, main=33, weights=(12, 10, None, None))
    res = trim(curves)
    assert res.weight_codes == (12, 10, 0, 0)
    assert res.weights_unrounded[2:] == (None, None)
    assert any(n.startswith("module 3 off") for n in res.notes)
    assert any(n.startswith("module 4 off") for n in res.notes)


# ---- the other stops of the procedure


def test_anchor_beyond_the_top_is_set_at_the_top_with_a_note():
    # With r's slope of -0.85 %/K, g_1 takes 5.7 K to rise 0.05, so T1 + 5 K stays below
    # the top; a steeper r (-1.7 %/K) turning on at 122 C puts T1 + 5 K at 127 C.
    slope = 2 * R_SLOPE
    r27 = 1.05 / math.exp(-slope * (122.0 - 27.0))
    # u flat: the output at 30 is the target everywhere with the weights at 0
    curves, knots, _ = build(r27=r27, main=30, weights=(0, 0, 0, 0), slope=slope, u_flat=True)
    assert knots["T1"] == pytest.approx(122.0)
    assert knots["anchor"] == 125.0
    res = trim(curves)
    # linear interpolation across the knee of the clip (g_1 = 0 at 125 C, 0.086 at 120 C)
    # gives 122.10 C
    assert res.t1_c == pytest.approx(122.0, abs=0.15)
    assert res.anchor_c == 125.0
    assert (res.main_code_anchor, res.main_code, res.weight_codes) == (30, 30, (0, 0, 0, 0))
    assert any("top" in n and "beyond" in n for n in res.notes)


def test_module_1_off_everywhere_stops():
    curves, _, _ = build(r27=0.5, weights=(None, None, None, None), u_flat=True)
    with pytest.raises(TrimError, match="off everywhere") as err:
        trim(curves)
    assert err.value.segment == "module 1"


def test_module_past_half_on_at_the_top_stops():
    r27 = 1.6 / math.exp(-R_SLOPE * (125.0 - 27.0))  # g_1(125 C) = 0.6
    curves, _, _ = build(r27=r27, weights=(0, 0, 0, 0), u_flat=True)
    with pytest.raises(TrimError, match="hot end") as err:
        trim(curves)
    assert err.value.segment == "module 1"


def test_hot_end_floor_is_not_taken_for_turn_on():
    # A leaking module 1 (a floor of 4 % of u everywhere, R7) must give the same T1 as
    # without the leak: the rise is measured from the floor, not from zero.
    curves, knots, _ = build()
    leak = 0.04 * curves.U() * 18.0 / 32.0 * (2**np.arange(5)[:, None])
    curves.w[0] += leak
    res_t1 = trim(curves).t1_c
    assert res_t1 == pytest.approx(knots["T1"], abs=0.1)


def test_leaking_module_off_at_minus_40_still_gets_code_zero():
    # module 4 with a floor of 6 % of u at every temperature: its rise above the floor at
    # -40 C is 0, so it is off, although g_4 itself is above 0.05
    curves, _, _ = build()
    curves.w[3] += 0.06 * curves.U() * 18.0 / 32.0 * (2**np.arange(5)[:, None])
    assert curves.at(curves.g(4), -40.0) == pytest.approx(0.06)
    res = trim(curves)
    assert res.weight_codes == (9, 11, 6, 0)
    assert any(n.startswith("module 4 off") for n in res.notes)


@pytest.mark.parametrize("x, code", [(2.5, 3), (2.49, 2), (-0.5, 0), (-0.51, -1), (31.5, 32)])
def test_round_code_is_half_up(x, code):
    assert round_code(x) == code


# ---- CLI


def _run_cli(path):
    return subprocess.run([sys.executable, "-m", "lietrim.trim", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_codes_and_notes(tmp_path):
    proc = _run_cli(_saved(tmp_path))
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert lines[:5] == ["main_code = 30", "w1_code = 9", "w2_code = 11", "w3_code = 6",
                         "w4_code = 0"]
    assert all(line.startswith("# ") for line in lines[5:])
    assert any("module 4 off" in line for line in lines[5:])
    assert all("=" not in line for line in lines[5:])


def test_cli_fails_on_reversed_slope(tmp_path):
    proc = _run_cli(_saved(tmp_path, weights=(9, -3.4, 6, None)))
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "module 2" in proc.stderr and "reversed sign" in proc.stderr


def test_cli_fails_on_missing_file(tmp_path):
    proc = _run_cli(tmp_path / "none.csv")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "cannot read" in proc.stderr
