"""Tests of the trim bench's trimmed line figure on sweeps of known answer."""

from __future__ import annotations

import numpy as np
import pytest

from lietrim.trimbench import line_change_pct

TEMPS = np.array([-40.0, 27.0, 85.0])


def sweeps(i108, i12, i132, temps=TEMPS):
    return {1.08: (temps, np.array(i108)), 1.2: (temps, np.array(i12)),
            1.32: (temps, np.array(i132))}


def test_change_is_max_minus_min_over_the_1v2_value():
    # 19.820 / 19.946 / 20.020 uA: 0.200 / 19.946 = 1.0027 %, where the larger side against
    # 1.2 V alone reads 0.632 %
    s = sweeps([20e-6, 20e-6, 19.820e-6], [20e-6, 20e-6, 19.946e-6], [20e-6, 20e-6, 20.020e-6])
    assert line_change_pct(s) == pytest.approx(0.200 / 19.946 * 100, abs=1e-6)


def test_middle_supply_at_an_end_of_the_change():
    # 1.2 V lowest: the change runs from it to the highest, 0.1 / 19.9
    s = sweeps([20.0e-6] * 3, [19.9e-6] * 3, [19.95e-6] * 3)
    assert line_change_pct(s) == pytest.approx(0.1 / 19.9 * 100, abs=1e-6)


def test_worst_temperature_in_both_orders():
    # 0.25 % at -40 C and 0.8 % at 85 C, then the same changes the other way round
    i12 = [20e-6, 20e-6, 20e-6]
    i108 = [19.95e-6, 20e-6, 20e-6]
    i132 = [20e-6, 20e-6, 20.16e-6]
    assert line_change_pct(sweeps(i108, i12, i132)) == pytest.approx(0.8, abs=1e-6)
    assert line_change_pct(sweeps(i108[::-1], i12, i132[::-1])) == pytest.approx(0.8, abs=1e-6)


def test_missing_supply_fails():
    s = sweeps([20e-6] * 3, [20e-6] * 3, [20e-6] * 3)
    del s[1.32]
    with pytest.raises(ValueError, match="1.32 V"):
        line_change_pct(s)


def test_sweeps_on_other_temperatures_fail():
    s = sweeps([20e-6] * 3, [20e-6] * 3, [20e-6] * 3)
    s[1.08] = (np.array([-40.0, 25.0, 85.0]), s[1.08][1])
    with pytest.raises(ValueError, match="1.08 V"):
        line_change_pct(s)
