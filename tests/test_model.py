"""Tests of the error model: hand-set parameters of known answer, the fits, the refusals."""

from __future__ import annotations

import math

import numpy as np
import pytest

from lietrim import model
from lietrim.model import I_BENCH, ModelError, Params

TEMPS = np.array([-40.0, 27.0, 85.0])
UA = 1e-6


def ideal(ih_ua=(1.5, 2.5, 3.5, 4.5), **over) -> Params:
    """Sharp modules, exact unit ratios: u = il = 1 uA, it_n = n uA, K = 4."""
    n = TEMPS.size
    rows = np.ones((4, n))
    fields = dict(
        temp_c=TEMPS, u_main=np.full(n, UA), il=rows * UA,
        it=np.arange(1, 5)[:, None] * rows * UA,
        ih=np.array(ih_ua, dtype=float)[:, None] * rows * UA if np.ndim(ih_ua) == 1
        else np.array(ih_ua) * UA,
        floor=rows * 0, gain=rows, knee=rows * 0, ceiling=rows, width_lo=rows * 0,
        width_hi=rows * 0,
        dac_step=(2.0 ** np.arange(5))[None, :, None] / 32 * np.ones((4, 5, n)),
        k=np.full(n, 4.0), main_const=np.full(n, 59 / 20),
        main_step=(2.0 ** np.arange(6))[:, None] / 20 * np.ones((6, n)))
    fields.update(over)
    return Params(**fields)


# ---- the equations on hand-set parameters


def test_output_of_hand_set_parameters():
    p = ideal()
    # main (59 + 32)/20 u = 4.55 uA; module 1: ih - it = 0.5 uA, weight 16/32: 0.25 uA; x K = 4
    assert model.output(p, 32, [16, 0, 0, 0]) == pytest.approx(np.full(3, 19.2 * UA))
    # module 2 too: 2.5 - 2 = 0.5 uA at weight 8/32 adds 0.125 uA at the node, 0.5 uA out
    assert model.output(p, 32, [16, 8, 0, 0]) == pytest.approx(np.full(3, 19.7 * UA))
    assert model.output(p, 0, [0, 0, 0, 0]) == pytest.approx(np.full(3, 11.8 * UA))


def test_module_clips_at_zero_and_at_il():
    p = ideal(ih_ua=[[0.2, 1.4, 3.0], [2, 2, 2], [3, 3, 3], [4, 4, 4]])
    # below the threshold nothing (a swapped sign would give 0.8 uA), above it il
    assert model.module_output(p, 1) == pytest.approx([0.0, 0.4 * UA, 1.0 * UA])


def test_knee_scales_with_il():
    half = ideal(il=np.ones((4, 3)) * 0.5 * UA, knee=np.full((4, 3), 0.1 * UA))
    # knee 0.1 uA at il = I_BENCH is 0.05 uA at il = 0.5 uA; the clip level is 0.5 uA
    assert model.module_output(half, 1) == pytest.approx(np.full(3, 0.45 * UA))
    assert model.module_output(half, 4) == pytest.approx(np.full(3, 0.45 * UA))


def test_soft_corner_value_at_the_knee():
    width = 0.04 * UA
    assert model.softplus(np.array([0.0]), width)[0] == pytest.approx(width * math.log(2))
    assert model.softplus(np.array([-1e-6, 1e-6]), 0.0) == pytest.approx([0.0, 1e-6])


def test_model_curves_reproduce_the_output_by_superposition():
    p = ideal(ih_ua=[[1.2, 1.6, 2.4], [2.1, 2.6, 3.3], [3.0, 3.4, 3.9], [4.0, 4.2, 4.6]])
    c = model.curves(p)
    for codes in ((32, [16, 8, 4, 0]), (5, [31, 1, 30, 7])):
        assert c.predict(codes[0], codes[1]) == pytest.approx(model.output(p, *codes))


def test_params_round_trip(tmp_path):
    p = ideal()
    path = tmp_path / "params.csv"
    p.save(str(path), "test")
    q = Params.load(str(path))
    for name in Params.SHAPES:
        assert getattr(q, name) == pytest.approx(getattr(p, name))


# ---- worst values, picked in either order


@pytest.mark.parametrize("a, b, worst", [
    ([20.0, 20.1, 19.7], [20.0, 20.0, 20.0], 1.5),
    ([19.7, 20.1, 20.0], [20.0, 20.0, 20.0], 1.5),
    ([20.0, 20.0, 20.0], [20.3, 19.95, 20.0], 1.5),
    ([20.0, 20.0, 20.0], [20.0, 19.95, 20.3], 1.5),
])
def test_agreement_takes_the_largest_difference_in_either_order(a, b, worst):
    got = model.agreement_pct(np.array(a) * UA, np.array(b) * UA, 20 * UA)
    assert got == pytest.approx(worst)


@pytest.mark.parametrize("it_ua, worst", [
    ([1.0, 2.0, 3.06, 3.96], 2.0),
    ([1.02, 1.96, 3.0, 4.0], 2.0),
])
def test_threshold_error_takes_the_worst_module(it_ua, worst):
    p = ideal(it=np.array(it_ua)[:, None] * np.ones((4, 3)) * UA)
    assert model.threshold_err_pct(p) == pytest.approx(worst)


# ---- fits


def synthetic_module(d, floor=5e-9, gain=0.98, knee=20e-9, ceiling=1.01, lo=30e-9, hi=40e-9):
    x = gain * (d - knee)
    rise = ceiling * I_BENCH - floor
    return floor + model.softplus(x, lo) - model.softplus(x - rise, hi)


def test_module_fit_recovers_its_parameters():
    d = np.arange(-0.5, 2.5001, 0.1) * I_BENCH
    floor, gain, knee, ceiling, lo, hi = model.fit_module(d, synthetic_module(d))
    assert floor == pytest.approx(5e-9, abs=1e-10)
    assert gain == pytest.approx(0.98, rel=0.005)
    assert knee == pytest.approx(20e-9, abs=5e-9)
    assert ceiling == pytest.approx(1.01, rel=1e-3)
    assert lo == pytest.approx(30e-9, rel=0.25)
    assert hi == pytest.approx(40e-9, rel=0.25)
    # and the refit model stays within 1 % of il of the curve it came from
    p = ideal(floor=np.full((4, 3), floor), gain=np.full((4, 3), gain),
              knee=np.full((4, 3), knee), ceiling=np.full((4, 3), ceiling),
              width_lo=np.full((4, 3), lo), width_hi=np.full((4, 3), hi),
              ih=np.array([[0.9, 1.3, 2.2]] * 4) * UA + np.arange(4)[:, None] * UA)
    want = synthetic_module(p.ih[0] - p.it[0])
    assert model.module_output(p, 1) == pytest.approx(want, abs=0.01 * UA)


def test_module_fit_refuses_garbled_curves():
    d = np.arange(-0.5, 2.5001, 0.1) * I_BENCH
    f = synthetic_module(d)
    bad = f.copy()
    bad[7] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        model.fit_module(d, bad)
    with pytest.raises(ModelError, match="six points"):
        model.fit_module(d[:4], f[:4])
    with pytest.raises(ModelError, match="ascend"):
        model.fit_module(d[::-1], f[::-1])
    with pytest.raises(ModelError, match="does not turn on"):
        model.fit_module(d, np.full(d.size, 5e-9))
    with pytest.raises(ModelError, match="matching"):
        model.fit_module(d, f[:-1])


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    p = ideal()
    path = tmp_path / "params.csv"
    p.save(str(path), "test")
    text = path.read_text().splitlines()
    header = text[1].split(",")
    drop = header.index("gain_3")
    missing = [text[0], ",".join(h for i, h in enumerate(header) if i != drop)]
    missing += [",".join(v for i, v in enumerate(row.split(",")) if i != drop) for row in text[2:]]
    (tmp_path / "missing.csv").write_text("\n".join(missing) + "\n")
    with pytest.raises(ModelError, match="missing column gain_3"):
        Params.load(str(tmp_path / "missing.csv"))
    garbled = text[:3] + [text[3].replace(text[3].split(",")[4], "0.5e-6x")] + text[4:]
    (tmp_path / "garbled.csv").write_text("\n".join(garbled) + "\n")
    with pytest.raises(ModelError):
        Params.load(str(tmp_path / "garbled.csv"))
    with pytest.raises(ModelError, match="not finite"):
        ideal(k=np.array([4.0, np.nan, 4.0]))
    with pytest.raises(ModelError, match="shape"):
        ideal(gain=np.ones((3, 3)))


# ---- linearity and the continuous trim


def test_linearity_of_an_ideal_and_a_short_msb():
    inl, dnl = model.linearity([1, 2, 4, 8, 16])
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    inl, dnl = model.linearity([1, 2, 4, 8, 15])
    lsb = 30 / 31
    # 15 to 16: the level stays at 15, a DNL of -1 LSB; code 15 sits 15 - 15*lsb above the line
    assert dnl[15] == pytest.approx(-1.0)
    assert inl[15] == pytest.approx((15 - 15 * lsb) / lsb)
    assert np.argmin(dnl) == 15


def test_continuous_codes_of_a_die_that_trims_exactly():
    p = ideal(ih_ua=[[1.0, 1.5, 2.0], [2, 2, 2], [3, 3, 3], [4, 4, 4]],
              u_main=np.array([1.1, 1.0, 0.9]) * UA)
    # main 59 + c units of u/20 at K = 4; module 1 fills the fall of u with w1
    c = model.curves(p)
    codes, worst = model.continuous_codes(c, 20 * UA)
    out = c.i0 + codes[0] * c.m.sum(axis=0) / 63 + sum(
        codes[n + 1] * c.w[n].sum(axis=0) / 31 for n in range(4))
    assert worst == pytest.approx(np.max(np.abs(out / (20 * UA) - 1)) * 100, abs=1e-6)
    # by hand: -40 C needs 59 + c = 100/1.1, then 27 C needs w1 = 64*(5 - 90.909/20)
    assert codes[0] == pytest.approx(100 / 1.1 - 59, abs=1e-4)
    assert codes[1] == pytest.approx(64 * (5 - 100 / 1.1 / 20), abs=1e-3)
    assert worst == pytest.approx(0.0, abs=1e-6)
