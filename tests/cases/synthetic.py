"""Synthetic block curves for the trim procedure's tests, and the generator of tests/cases/*.csv
(python3 tests/cases/synthetic.py rewrites them; test_cases.py checks that they match).

The curves are generated here from the model's equations (Lietrim architecture, "Model"):
    I_out = K*[main(c)*u + sum_n w_n*f_n],  main(c) = (59 + c)/18,  w_n = code_n/32,
    f_n = clip(I_HTC - n*u, 0, u) = u*clip(r - n, 0, 1),  r = I_HTC/u = r27*exp(-0.0085*(T - 27)),
K = 4, on the grid -55..125 C in 5 K steps. Since g_n = clip(r - n, 0, 1) does not depend
on u, the temperatures where the trim solves each code follow from r alone, in closed form:
    T1: r = 1.05 (g_1 rises 0.05 above a floor of 0), anchor T1 + 5 K (or the top),
    centre of module n: r = n + 0.5 (or the cold end -55 C when that lies below it).
u(T) is then placed so that, at each of those temperatures, the output with the designed
codes is exactly the 20 uA target: u = target / (K*s), s = main(c) + sum_n w_n/32*g_n,
and u between them is the smooth polynomial through those knots (a small positive TC in
the nominal cases). The designed codes are therefore the procedure's exact answers,
found here without any of trim.py's code; the trim works from the grid by linear
interpolation and must recover them.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from lietrim.curves import COLUMNS, Curves  # noqa: E402

K = 4.0
TARGET = 20e-6
R_SLOPE = 0.0085  # relative slope of r, 1/K
GRID = np.arange(-55.0, 125.0 + 1e-9, 5.0)
R27_NOMINAL = 2.0


def r_of(t, r27, slope=R_SLOPE):
    return r27 * np.exp(-slope * (np.asarray(t, dtype=float) - 27.0))


def t_of(r, r27, slope=R_SLOPE):
    """Temperature where r(T) equals r."""
    return 27.0 - math.log(r / r27) / slope


def g_of(n, t, r27, slope=R_SLOPE):
    return np.clip(r_of(t, r27, slope) - n, 0.0, 1.0)


def half_up(x):
    return int(math.floor(x + 0.5))


def build(r27=R27_NOMINAL, main=30.0, weights=(9, 11, 6, None), main27=None,
          grid=GRID, u_flat=False, slope=R_SLOPE):
    """Curves whose trim answers are `main` at the anchor, `weights` (None: module off at
    -40 C, code 0), and `main27` at 27 C (default: main). Returns (curves, knots, u) where
    knots maps each solve point's name to its temperature. u_flat: u constant, for cases
    that stop before any weight; slope: r's relative slope, 1/K."""
    main27 = main if main27 is None else main27

    def g_of(n, t, r27):
        return np.clip(r_of(t, r27, slope) - n, 0.0, 1.0)

    def t_of_r(r):
        return t_of(r, r27, slope)

    top, cold = float(grid[-1]), float(grid[0])
    main_units = (59.0 + main) / 18.0
    knots = {}
    s_points = []
    floor1 = float(g_of(1, top, r27))
    t1 = t_of_r(1.0 + floor1 + 0.05)
    knots["T1"] = t1
    anchor = min(t1 + 5.0, top)
    knots["anchor"] = anchor
    s_points.append((anchor, main_units))
    held = []  # rounded weight codes of the modules above, as the trim holds them
    main_held = (59.0 + half_up(main)) / 18.0
    for n, w in enumerate(weights, start=1):
        if w is None:
            assert g_of(n, -40.0, r27) - g_of(n, top, r27) < 0.05, "module meant off is on"
            held.append(0)
            continue
        assert g_of(n, -40.0, r27) - g_of(n, top, r27) >= 0.05, "module meant on is off"
        tc = max(t_of_r(n + 0.5), cold)
        if tc > top:  # past half-on at the top: the trim must stop here, no knot
            continue
        knots[f"module {n}"] = tc
        s = main_held + sum(h / 32.0 * g_of(m, tc, r27) for m, h in enumerate(held, start=1))
        s += w / 32.0 * g_of(n, tc, r27)
        s_points.append((tc, s))
        held.append(half_up(w))
    s27 = (59.0 + main27) / 18.0
    s27 += sum(h / 32.0 * g_of(m, 27.0, r27) for m, h in enumerate(held, start=1))
    s_points.append((27.0, s27))
    temps = np.array([p[0] for p in s_points])
    u_knots = TARGET / (K * np.array([p[1] for p in s_points]))
    if u_flat:
        u = np.full(grid.shape, float(u_knots[0]))
    else:
        assert np.all(np.diff(np.sort(temps)) > 1.0), "two knots coincide"
        poly = np.polynomial.Polynomial.fit(temps, u_knots, deg=len(temps) - 1)
        u = poly(grid)
    assert np.all(u > 0)
    r = r_of(grid, r27, slope)
    f = [u * np.clip(r - n, 0.0, 1.0) for n in range(1, 5)]
    curves = Curves(
        temp_c=grid,
        i0=K * 59.0 / 18.0 * u,
        m=[K * 2**k / 18.0 * u for k in range(6)],
        w=[[K * 2**j / 32.0 * f[n] for j in range(5)] for n in range(4)],
    )
    return curves, knots, u




# ---- the case files: name -> (build arguments, what the trim must do), written by main()
R27_JUST_ON = 3.06 / math.exp(R_SLOPE * 67.0)  # r(-40 C) = 3.06: module 3 only just on

CASES = {
    # known codes: main 30, weights 9, 11, 6, module 4 off at -40 C
    "nominal": dict(),
    # module 2's weight would have to be negative: a slope of reversed sign
    "reversed_slope": dict(weights=(9, -3.4, 6, None)),
    # module 3's weight would have to be 40 of at most 31
    "beyond_full_scale": dict(weights=(9, 11, 40, None)),
    # the nominal set with module 3's weight bit 2 left out (see DROPPED)
    "missing_curve": dict(),
    # module 3 on at -40 C with its centre (r = 3.5) beyond the curves' cold end
    "module3_just_on_cold": dict(r27=R27_JUST_ON, main=28, weights=(10, 12, 7, None)),
}
DROPPED = {"missing_curve": "w3_2"}


def case_text(name: str) -> str:
    """The text of tests/cases/NAME.csv."""
    curves, _, _ = build(**CASES[name])
    lines = [f"# generated by tests/cases/synthetic.py (case {name}); do not edit",
             ",".join(c for c in COLUMNS if c != DROPPED.get(name))]
    cols = [(c, arr) for c, arr in curves._named_columns() if c != DROPPED.get(name)]
    for i in range(curves.temp_c.size):
        lines.append(",".join(repr(float(arr[i])) for _, arr in cols))
    return "\n".join(lines) + "\n"


def main() -> int:
    for name in CASES:
        (HERE / f"{name}.csv").write_text(case_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
