"""Block curves of one Lietrim die at 1.2 V: the output with one code bit on at a time."""

from __future__ import annotations

import dataclasses
import math
import operator
import os
from typing import Sequence

import numpy as np

N_MAIN_BITS = 6  # main0..main5, main5 = MSB
N_MODULES = 4
N_WEIGHT_BITS = 5  # wn_0..wn_4, wn_4 = MSB
MAIN_FULL = 2**N_MAIN_BITS - 1  # 63
WEIGHT_FULL = 2**N_WEIGHT_BITS - 1  # 31
MAIN_OFFSET = 59  # main(c) = (59 + c)/20 of u
MAIN_DIVISOR = 20
WEIGHT_DIVISOR = 32  # w_n = code/32
MIN_POINTS = 3
GRID_TOL = 1e-6  # C

MAIN_COLUMNS = tuple(f"m{k}" for k in range(N_MAIN_BITS))
WEIGHT_COLUMNS = tuple(
    f"w{n}_{j}" for n in range(1, N_MODULES + 1) for j in range(N_WEIGHT_BITS)
)
COLUMNS = ("temp_c", "i0") + MAIN_COLUMNS + WEIGHT_COLUMNS
HEADER = ",".join(COLUMNS)


def segment_of(column: str) -> str:
    """The trim's segment that a curve column feeds: 'module n' for w{n}_{j}, else 'main'
    (the temperature grid, the all-zero curve and the main bits set the main code)."""
    if column.startswith("w") and "_" in column:
        return f"module {column[1:column.index('_')]}"
    return "main"


class CurveError(ValueError):
    """Block curves that are missing, garbled or non-finite; the message names the column or row."""


def _weight_column(n: int, j: int) -> str:
    return f"w{n}_{j}"


# The trim relies on superposition, I_out(T) = i0 + sum_k c_k*m_k + sum_{n,j} b_nj*w_n_j.
# In the model's terms (main(c) = (59 + c)/20 of u, w_n = code/32) one main LSB is
# U = sum_k m_k/63 = K*u/20 and one weight LSB of module n is F_n = sum_j w_n_j/31 = K*f_n/32.
@dataclasses.dataclass
class Curves:
    """Block curves on one temperature grid (N points).

    temp_c: (N,) C, strictly ascending; i0: (N,) A; m: (6, N) A, m[k] for main bit k;
    w: (4, 5, N) A, w[n-1, j] for bit j of module n. Arrays are copied to float64 and
    checked on construction; a bad set raises CurveError.
    """

    temp_c: np.ndarray
    i0: np.ndarray
    m: np.ndarray
    w: np.ndarray
    divisor: float = MAIN_DIVISOR  # input diode units of the main trim that made the curves

    def __post_init__(self) -> None:
        try:
            self.temp_c = np.array(self.temp_c, dtype=float)
            self.i0 = np.array(self.i0, dtype=float)
            self.m = np.array(self.m, dtype=float)
            self.w = np.array(self.w, dtype=float)
        except (TypeError, ValueError) as exc:
            raise CurveError(f"curves hold a value that is not a number: {exc}") from exc
        if self.temp_c.ndim != 1:
            raise CurveError(f"temp_c must be one-dimensional, has shape {self.temp_c.shape}")
        npts = self.temp_c.size
        if npts < MIN_POINTS:
            raise CurveError(f"temp_c has {npts} points, at least {MIN_POINTS} are needed")
        expected = {
            "i0": (self.i0, (npts,)),
            "m": (self.m, (N_MAIN_BITS, npts)),
            "w": (self.w, (N_MODULES, N_WEIGHT_BITS, npts)),
        }
        for name, (arr, shape) in expected.items():
            if arr.shape != shape:
                raise CurveError(
                    f"{name} has shape {arr.shape}, expected {shape} for a grid of {npts} points"
                )
        for name, arr in self._named_columns():
            bad = np.flatnonzero(~np.isfinite(arr))
            if bad.size:
                i = int(bad[0])
                where = "" if name == "temp_c" else f" (temp_c = {self.temp_c[i]!r})"
                raise CurveError(
                    f"column {name}: non-finite value {arr[i]!r} at data row {i + 1}{where}"
                )
        steps = np.diff(self.temp_c)
        bad = np.flatnonzero(steps <= 0)
        if bad.size:
            i = int(bad[0])
            raise CurveError(
                f"column temp_c: grid not strictly ascending at data row {i + 2}"
                f" ({self.temp_c[i]!r} then {self.temp_c[i + 1]!r})"
            )

    # ---- access

    def _named_columns(self):
        yield "temp_c", self.temp_c
        yield "i0", self.i0
        for k in range(N_MAIN_BITS):
            yield MAIN_COLUMNS[k], self.m[k]
        for n in range(1, N_MODULES + 1):
            for j in range(N_WEIGHT_BITS):
                yield _weight_column(n, j), self.w[n - 1, j]

    @property
    def t_min(self) -> float:
        """The curves' cold end, C."""
        return float(self.temp_c[0])

    @property
    def t_max(self) -> float:
        """The curves' hot end (top), C."""
        return float(self.temp_c[-1])

    def at(self, values: np.ndarray, temp: float) -> float:
        """Linear interpolation of a curve on this grid at temp (C), inside the grid only."""
        values = np.asarray(values, dtype=float)
        if values.shape != self.temp_c.shape:
            raise ValueError(f"curve has shape {values.shape}, grid has {self.temp_c.shape}")
        if not (self.t_min <= temp <= self.t_max):
            raise CurveError(
                f"temperature {temp!r} C lies outside the curves ({self.t_min} to {self.t_max} C)"
            )
        return float(np.interp(temp, self.temp_c, values))

    def index_of(self, temp: float) -> int:
        """The index of the grid point at temp (C); CurveError if the grid has no such point."""
        hits = np.flatnonzero(np.abs(self.temp_c - temp) < GRID_TOL)
        if hits.size != 1:
            raise CurveError(f"the grid has no point at {temp:g} C")
        return int(hits[0])

    def window(self, t_lo: float, t_hi: float) -> "Curves":
        """The curves cut to t_lo..t_hi (C), both of which must be grid points."""
        lo, hi = self.index_of(t_lo), self.index_of(t_hi)
        keep = slice(lo, hi + 1)
        return Curves(temp_c=self.temp_c[keep], i0=self.i0[keep], m=self.m[:, keep],
                      w=self.w[:, :, keep], divisor=self.divisor)

    # ---- derived curves

    def U(self) -> np.ndarray:
        """One main LSB in output units: sum_k m_k / 63 (= K*u/20), A."""
        return self.m.sum(axis=0) / MAIN_FULL

    def F(self, n: int) -> np.ndarray:
        """One weight LSB of module n (1..4): sum_j w_n_j / 31 (= K*f_n/32), A."""
        n = _module_index(n)
        return self.w[n - 1].sum(axis=0) / WEIGHT_FULL

    def g(self, n: int) -> np.ndarray:
        """Module n's output relative to u: g_n = f_n/u = F_n*32/(U*20)."""
        n = _module_index(n)
        unit = self.U()
        bad = np.flatnonzero(unit <= 0)
        if bad.size:
            i = int(bad[0])
            raise CurveError(
                f"columns m0..m5: main LSB U = {unit[i]!r} A is not positive at data row {i + 1}"
                f" (temp_c = {self.temp_c[i]!r}); g_{n} is undefined"
            )
        return self.F(n) * WEIGHT_DIVISOR / (unit * self.divisor)

    def predict(self, main_code: int, weight_codes: Sequence[int]) -> np.ndarray:
        """Output current over the grid (A) for the given codes, by superposition of the
        actual bits: i0 + sum_k c_k*m_k + sum_{n,j} b_nj*w_n_j."""
        main_code = _code(main_code, MAIN_FULL, "main code")
        if len(weight_codes) != N_MODULES:
            raise ValueError(f"{N_MODULES} weight codes expected, got {len(weight_codes)}")
        out = self.i0.copy()
        for k in range(N_MAIN_BITS):
            if (main_code >> k) & 1:
                out += self.m[k]
        for n, code in enumerate(weight_codes, start=1):
            code = _code(code, WEIGHT_FULL, f"w{n} code")
            for j in range(N_WEIGHT_BITS):
                if (code >> j) & 1:
                    out += self.w[n - 1, j]
        return out

    # ---- CSV

    def save(self, path: str | os.PathLike, comments: Sequence[str] = ()) -> None:
        """Write the CSV form: optional '# ' comment lines, the header, one row a point.
        Values are written with repr(float), so load(save(c)) gives the same numbers."""
        cols = [arr for _, arr in self._named_columns()]
        with open(path, "w", encoding="ascii") as fh:
            for line in comments:
                fh.write(f"# {line}\n")
            fh.write(HEADER + "\n")
            for i in range(self.temp_c.size):
                fh.write(",".join(repr(float(c[i])) for c in cols) + "\n")

    @classmethod
    def load(cls, path: str | os.PathLike) -> "Curves":
        """Read the CSV form; raises CurveError naming the file, column or line on any fault.
        Columns may come in any order, unknown ones are ignored and a repeated one is an error."""
        try:
            with open(path, encoding="ascii") as fh:
                lines = fh.read().splitlines()
        except (OSError, UnicodeDecodeError) as exc:
            raise CurveError(f"{path}: cannot read the curves: {exc}") from exc
        header = None
        index: dict[str, int] = {}
        data: dict[str, list[float]] = {name: [] for name in COLUMNS}
        for lineno, raw in enumerate(lines, start=1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            cells = [c.strip() for c in line.split(",")]
            if header is None:
                header = cells
                for pos, name in enumerate(cells):
                    if not name:
                        raise CurveError(f"{path}: line {lineno}: empty column name in the header")
                    if name in index:
                        raise CurveError(f"{path}: line {lineno}: column {name} appears twice")
                    index[name] = pos
                missing = [name for name in COLUMNS if name not in index]
                if missing:
                    raise CurveError(
                        f"{segment_of(missing[0])}: {path}: missing column {missing[0]}"
                        + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else "")
                    )
                continue
            if len(cells) != len(header):
                raise CurveError(
                    f"{path}: line {lineno}: {len(cells)} fields, the header has {len(header)}"
                )
            for name in COLUMNS:
                text = cells[index[name]]
                try:
                    value = float(text)
                except ValueError:
                    raise CurveError(
                        f"{path}: line {lineno}, column {name}: cannot parse {text!r}"
                    ) from None
                if not math.isfinite(value):
                    raise CurveError(
                        f"{path}: line {lineno}, column {name}: non-finite value {text!r}"
                    )
                data[name].append(value)
        if header is None:
            raise CurveError(f"{path}: no header line and no data")
        try:
            return cls(
                temp_c=data["temp_c"],
                i0=data["i0"],
                m=[data[name] for name in MAIN_COLUMNS],
                w=[
                    [data[_weight_column(n, j)] for j in range(N_WEIGHT_BITS)]
                    for n in range(1, N_MODULES + 1)
                ],
            )
        except CurveError as exc:
            raise CurveError(f"{path}: {exc}") from exc


def _module_index(n: int) -> int:
    n = operator.index(n)
    if not 1 <= n <= N_MODULES:
        raise ValueError(f"module number {n} outside 1..{N_MODULES}")
    return n


def _code(code: int, full: int, what: str) -> int:
    try:
        code = operator.index(code)
    except TypeError:
        raise ValueError(f"{what} {code!r} is not an integer") from None
    if not 0 <= code <= full:
        raise ValueError(f"{what} {code} outside 0..{full}")
    return code
