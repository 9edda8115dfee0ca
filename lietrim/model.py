"""Lietrim error model, fitted from block benches of one corner or mismatch sample."""

from __future__ import annotations

import dataclasses
from typing import Sequence

import numpy as np

from lietrim.curves import (Curves, MAIN_DIVISOR, MAIN_FULL, N_MAIN_BITS, N_MODULES,
                            N_WEIGHT_BITS, WEIGHT_FULL)

I_BENCH = 1e-6  # unit input current of the model chain bench: il, one it unit, iref
MID_LOW, MID_HIGH = 0.25, 0.75  # share of the module's rise used for its gain
MIN_MID_POINTS = 3
WIDTHS = np.arange(0.0, 0.3, 0.0005)  # knee softness tried by the fit, units of I_BENCH


class ModelError(ValueError):
    """Block curves that cannot be fitted, or parameters that do not make a model."""


# ---- the model's parameters, each an array over the temperature grid
@dataclasses.dataclass
class Params:
    """Fitted parameters. Currents in A, ratios plain; arrays of N grid points.

    Per module n (index n - 1): il, it, ih are the source currents at its pins; floor, knee
    and the widths are the chain bench's, at il = I_BENCH, and scale with il."""

    temp_c: np.ndarray
    u_main: np.ndarray       # (N,) u at the summing mirror's iref (ilm)
    il: np.ndarray           # (4, N) clip level inputs
    it: np.ndarray           # (4, N) threshold inputs, n units of u
    ih: np.ndarray           # (4, N) high-TC inputs
    floor: np.ndarray        # (4, N) module output with its input off
    gain: np.ndarray         # (4, N) df/d(ih - it) between the knees
    knee: np.ndarray         # (4, N) ih - it at the lower knee
    ceiling: np.ndarray      # (4, N) clip level as a share of il
    width_lo: np.ndarray     # (4, N) softness of the lower knee
    width_hi: np.ndarray     # (4, N) softness of the upper knee
    dac_step: np.ndarray     # (4, 5, N) weight DAC output per bit, share of f
    k: np.ndarray            # (N,) summing node to OUT
    main_const: np.ndarray   # (N,) constant main leg, units of u
    main_step: np.ndarray    # (6, N) main bits, units of u

    SHAPES = {"u_main": (), "il": (N_MODULES,), "it": (N_MODULES,), "ih": (N_MODULES,),
              "floor": (N_MODULES,), "gain": (N_MODULES,), "knee": (N_MODULES,),
              "ceiling": (N_MODULES,), "width_lo": (N_MODULES,), "width_hi": (N_MODULES,),
              "dac_step": (N_MODULES, N_WEIGHT_BITS), "k": (), "main_const": (),
              "main_step": (N_MAIN_BITS,)}

    def __post_init__(self) -> None:
        self.temp_c = np.array(self.temp_c, dtype=float)
        npts = self.temp_c.size
        if self.temp_c.ndim != 1 or npts < 2 or np.any(np.diff(self.temp_c) <= 0):
            raise ModelError("temp_c must be a strictly ascending grid of two points or more")
        for name, lead in self.SHAPES.items():
            arr = np.array(getattr(self, name), dtype=float)
            if arr.shape != lead + (npts,):
                raise ModelError(f"{name} has shape {arr.shape}, expected {lead + (npts,)}")
            if not np.all(np.isfinite(arr)):
                raise ModelError(f"{name} holds a value that is not finite")
            setattr(self, name, arr)
        if np.any(self.u_main <= 0) or np.any(self.il <= 0) or np.any(self.k <= 0):
            raise ModelError("u, il and K must be positive at every temperature")

    # ---- CSV: one row per temperature, columns NAME or NAME_i_j
    def columns(self) -> dict[str, np.ndarray]:
        cols = {"temp_c": self.temp_c}
        for name, lead in self.SHAPES.items():
            arr = getattr(self, name)
            for index in np.ndindex(*lead):
                cols[_column(name, index)] = arr[index]
        return cols

    def save(self, path: str, comment: str) -> None:
        cols = self.columns()
        with open(path, "w") as f:
            f.write(f"# {comment}\n")
            f.write(",".join(cols) + "\n")
            for i in range(self.temp_c.size):
                f.write(",".join(f"{cols[c][i]:.9e}" for c in cols) + "\n")

    @classmethod
    def load(cls, path: str) -> "Params":
        with open(path) as f:
            lines = [l.strip() for l in f if l.strip() and not l.startswith("#")]
        if len(lines) < 3:
            raise ModelError(f"{path}: no parameter rows")
        names = lines[0].split(",")
        try:
            data = np.array([[float(x) for x in l.split(",")] for l in lines[1:]])
        except ValueError as exc:
            raise ModelError(f"{path}: {exc}") from exc
        if data.shape[1] != len(names):
            raise ModelError(f"{path}: rows do not match the header")
        table = dict(zip(names, data.T))
        npts = data.shape[0]
        fields = {"temp_c": table.get("temp_c")}
        if fields["temp_c"] is None:
            raise ModelError(f"{path}: no temp_c column")
        for name, lead in cls.SHAPES.items():
            arr = np.zeros(lead + (npts,))
            for index in np.ndindex(*lead):
                col = _column(name, index)
                if col not in table:
                    raise ModelError(f"{path}: missing column {col}")
                arr[index] = table[col]
            fields[name] = arr
        return cls(**fields)


def _column(name: str, index: tuple[int, ...]) -> str:
    """CSV name of one array row: modules count from 1 (il_1, dac_step_1_4), bits from 0."""
    parts = [str(i + 1) if axis == 0 and name != "main_step" else str(i)
             for axis, i in enumerate(index)]
    return "_".join([name] + parts)


# ---- the equations
def bits(code: int, width: int) -> list[int]:
    return [(code >> k) & 1 for k in range(width)]


def softplus(x: np.ndarray, width: np.ndarray) -> np.ndarray:
    """max(x, 0) with its corner rounded over `width` (width 0 gives the sharp corner)."""
    x, width = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(width, dtype=float))
    sharp = np.maximum(x, 0.0)
    safe = np.where(width > 0, width, 1.0)
    soft = safe * np.logaddexp(0.0, x / safe)
    return np.where(width > 0, soft, sharp)


def module_output(p: Params, n: int) -> np.ndarray:
    """f_n = clip(ih - it, 0, il) as the module passes it: gain, knee, floor and soft corners.
    The chain bench fits the module at il = I_BENCH; its knees scale with il."""
    i = n - 1
    scale = p.il[i] / I_BENCH
    x = p.gain[i] * (p.ih[i] - p.it[i] - p.knee[i] * scale)
    rise = p.ceiling[i] * p.il[i] - p.floor[i] * scale
    return (p.floor[i] * scale + softplus(x, p.width_lo[i] * scale)
            - softplus(x - rise, p.width_hi[i] * scale))


def main_units(p: Params, code: int) -> np.ndarray:
    """main(c) in units of u: the constant leg and the bits that are on."""
    return p.main_const + sum(b * p.main_step[k] for k, b in enumerate(bits(code, N_MAIN_BITS)))


def weight(p: Params, n: int, code: int) -> np.ndarray:
    """w_n: the weight DAC's output as a share of f_n."""
    return sum(b * p.dac_step[n - 1, j] for j, b in enumerate(bits(code, N_WEIGHT_BITS)))


def output(p: Params, main_code: int, weights: Sequence[int]) -> np.ndarray:
    """I_out = K*[main(c)*u + sum_n w_n*f_n]."""
    node = main_units(p, main_code) * p.u_main
    for n in range(1, N_MODULES + 1):
        node = node + weight(p, n, weights[n - 1]) * module_output(p, n)
    return p.k * node


def curves(p: Params) -> Curves:
    """The block curves that the trim reads, from the model: each bit's own increment."""
    m = np.array([p.k * p.main_step[k] * p.u_main for k in range(N_MAIN_BITS)])
    w = np.array([[p.k * p.dac_step[n - 1, j] * module_output(p, n)
                   for j in range(N_WEIGHT_BITS)] for n in range(1, N_MODULES + 1)])
    return Curves(temp_c=p.temp_c, i0=p.k * p.main_const * p.u_main, m=m, w=w,
                  divisor=MAIN_DIVISOR)


# ---- figures
def agreement_pct(modelled: np.ndarray, simulated: np.ndarray, target: float) -> float:
    """Worst |model - transistors| over the grid, as a share of target."""
    modelled, simulated = np.asarray(modelled, dtype=float), np.asarray(simulated, dtype=float)
    if modelled.shape != simulated.shape or modelled.size == 0:
        raise ModelError("model and transistors must be compared on one grid")
    return float(np.max(np.abs(modelled - simulated)) / target * 100)


def threshold_err_pct(p: Params) -> float:
    """Worst |it_n / (n*il_n) - 1| over modules and temperatures: the lower knees' unit ratios."""
    units = np.arange(1, N_MODULES + 1)[:, None]
    return float(np.max(np.abs(p.it / (units * p.il) - 1)) * 100)


def dac_step_err_pct(p: Params) -> float:
    """Worst |step / (2^j/32) - 1| over every weight DAC bit and temperature."""
    unit = (2.0 ** np.arange(N_WEIGHT_BITS))[None, :, None] / 32
    return float(np.max(np.abs(p.dac_step / unit - 1)) * 100)


# ---- fits from the chain bench, one temperature at a time
def fit_module(d: np.ndarray, f: np.ndarray) -> tuple[float, float, float, float, float, float]:
    """(floor, gain, knee, ceiling, width_lo, width_hi) of one module from f against
    d = ih - it, swept from below the lower knee to above the upper one at il = I_BENCH."""
    d = np.asarray(d, dtype=float)
    f = np.asarray(f, dtype=float)
    if d.shape != f.shape or d.ndim != 1 or d.size < 2 * MIN_MID_POINTS:
        raise ModelError("a module curve needs matching sweeps of six points or more")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(f))):
        raise ModelError("a module curve holds a value that is not finite")
    if np.any(np.diff(d) <= 0):
        raise ModelError("a module curve's sweep must ascend")
    floor, top = float(f[0]), float(f[-1])
    rise = top - floor
    if rise <= 0.5 * I_BENCH:
        raise ModelError(f"the module does not turn on: it rises {rise * 1e9:.1f} nA")
    share = (f - floor) / rise
    mid = (share >= MID_LOW) & (share <= MID_HIGH)
    if np.count_nonzero(mid) < MIN_MID_POINTS:
        raise ModelError("too few points between the module's knees to fit its gain")
    gain, offset = np.polyfit(d[mid], f[mid], 1)
    if gain <= 0:
        raise ModelError("the module's output falls as its input rises")
    knee = (floor - offset) / gain
    x = gain * (d - knee)
    lower = x < rise / 2
    # each corner's softness: the width that fits its half of the curve best
    widths = WIDTHS * I_BENCH
    lo_fit = floor + softplus(x[None, lower], widths[:, None])
    width_lo = widths[np.argmin(((lo_fit - f[None, lower]) ** 2).sum(axis=1))]
    hi_fit = top - softplus(rise - x[None, ~lower], widths[:, None])
    width_hi = widths[np.argmin(((hi_fit - f[None, ~lower]) ** 2).sum(axis=1))]
    return floor, float(gain), float(knee), top / I_BENCH, float(width_lo), float(width_hi)


# ---- residual: the best that continuous codes could do
def continuous_codes(c: Curves, target: float) -> tuple[np.ndarray, float]:
    """Main code and four weights as real numbers, minimising the worst deviation from
    target over the grid (a linear programme), and that worst deviation in percent.
    One code step is the mean step of the bits (sum of the bit curves over full scale)."""
    from scipy.optimize import linprog

    main_lsb = c.m.sum(axis=0) / MAIN_FULL
    weight_lsb = c.w.sum(axis=1) / WEIGHT_FULL
    basis = np.vstack([main_lsb, weight_lsb]).T / target      # (N, 5)
    rest = c.i0 / target - 1.0
    npts, nvar = basis.shape
    # variables: five codes, then t; |basis @ x + rest| <= t
    a_ub = np.block([[basis, -np.ones((npts, 1))], [-basis, -np.ones((npts, 1))]])
    b_ub = np.concatenate([-rest, rest])
    cost = np.zeros(nvar + 1)
    cost[-1] = 1.0
    bounds = [(0, MAIN_FULL)] + [(0, WEIGHT_FULL)] * N_MODULES + [(0, None)]
    res = linprog(cost, A_ub=a_ub, b_ub=b_ub, bounds=bounds, method="highs")
    if res.status != 0:
        raise ModelError(f"the continuous trim did not solve: {res.message}")
    return res.x[:nvar], float(res.x[-1] * 100)


# ---- DAC linearity from the bit steps
def linearity(steps: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """INL (against the end-point line) and DNL of a binary DAC with the given bit steps,
    both in LSB of that line, over every code."""
    steps = np.asarray(steps, dtype=float)
    codes = np.arange(2 ** steps.size)
    level = np.array([sum(b * s for b, s in zip(bits(int(c), steps.size), steps)) for c in codes])
    lsb = (level[-1] - level[0]) / (codes[-1])
    if lsb <= 0:
        raise ModelError("the DAC's full scale is not above its zero")
    inl = (level - level[0] - codes * lsb) / lsb
    dnl = np.diff(level) / lsb - 1.0
    return inl, dnl
