"""The benches' figures from their output files: python3 -m lietrim.measure BENCH FILE..."""

from __future__ import annotations

import argparse
import math
import os
import sys
from typing import Callable, Sequence

import numpy as np

# ---- argument checks
# Currents come in as positive sink currents (--negate flips ngspice's sign), and every
# function refuses empty, unequal, non-finite input and a zero or negative reference, so a
# sign slip in a bench stops here rather than passing as a figure.


def _array(x, name: str) -> np.ndarray:
    try:
        arr = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numbers ({exc})") from None
    if arr.ndim != 1:
        raise ValueError(f"{name}: one-dimensional array expected, got shape {arr.shape}")
    if arr.size == 0:
        raise ValueError(f"{name}: empty")
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        raise ValueError(f"{name}: non-finite value {arr[bad[0]]!r} at index {int(bad[0])}")
    return arr


def _scalar(x, name: str) -> float:
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a number ({exc})") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: non-finite value {value!r}")
    return value


def _reference(ref, name: str = "ref") -> float:
    value = _scalar(ref, name)
    if value <= 0:
        raise ValueError(f"{name} = {value!r}: a reference must be positive to divide by")
    return value


def _same_length(a: np.ndarray, b: np.ndarray, names: str) -> None:
    if a.size != b.size:
        raise ValueError(f"{names}: unequal lengths {a.size} and {b.size}")


def _ascending(x: np.ndarray, name: str, what: str = "samples") -> None:
    if x.size < 2:
        raise ValueError(f"{name}: at least two {what} needed")
    bad = np.flatnonzero(np.diff(x) <= 0)
    if bad.size:
        i = int(bad[0])
        raise ValueError(f"{name}: not strictly ascending at index {i + 1} ({x[i]!r} then {x[i + 1]!r})")


def _ascending_time(t: np.ndarray) -> None:
    _ascending(t, "t")


# ---- figures


def worst_dev_pct(values, ref) -> float:
    """Worst deviation from ref: max |v - ref| / |ref| * 100 over the points (positive)."""
    v = _array(values, "values")
    r = _reference(ref)
    return float(np.max(np.abs(v - r)) / abs(r) * 100.0)


def change_pct(values, ref) -> float:
    """Total change over the points: (max - min) / |ref| * 100."""
    v = _array(values, "values")
    r = _reference(ref)
    return float((np.max(v) - np.min(v)) / abs(r) * 100.0)


def err_pct(value, ref):
    """Signed error: (value - ref) / ref * 100. A scalar gives a float, an array an array."""
    r = _reference(ref)
    if np.ndim(value) == 0:
        return (_scalar(value, "value") - r) / r * 100.0
    return (_array(value, "value") - r) / r * 100.0


def settle_time(t, y, t_from: float, tol: float = 0.01, final: float | None = None) -> float:
    """Time after t_from from which y stays within tol (relative) of its final value (the
    last sample, or final where given), in the units of t; 0 if already settled at t_from.

    The record from t_from on (with the value at t_from interpolated) is searched for the
    last sample outside the band final*(1 +- tol); the settling instant is where the
    straight line to the next sample crosses the band's edge. t must be strictly
    ascending, t_from inside t, the final value positive and tol positive. With a given
    final value the last sample must lie inside the band, or ValueError.
    """
    tt = _array(t, "t")
    yy = _array(y, "y")
    _same_length(tt, yy, "t and y")
    _ascending_time(tt)
    t0 = _scalar(t_from, "t_from")
    if not tt[0] <= t0 <= tt[-1]:
        raise ValueError(f"t_from = {t0!r} lies outside t ({tt[0]!r} to {tt[-1]!r})")
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise ValueError(f"tol = {tol!r} must be positive")
    final = _reference(yy[-1] if final is None else final, "final value")
    band = tol * final
    keep = tt > t0
    ts = np.concatenate(([t0], tt[keep]))
    ys = np.concatenate(([np.interp(t0, tt, yy)], yy[keep]))
    outside = np.flatnonzero(np.abs(ys - final) > band)
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    if i == ys.size - 1:
        raise ValueError(f"y ends outside the band {final!r} +- {band!r}: it never settles")
    edge = final + band if ys[i] > final else final - band
    t_cross = ts[i] + (edge - ys[i]) * (ts[i + 1] - ts[i]) / (ys[i + 1] - ys[i])
    return float(t_cross - t0)


def dac_figures(currents_by_code) -> dict[str, float]:
    """Main DAC figures from 64 output currents, code 0..63, relative to code 32:
    span_down_pct = (I32 - I0)/I32*100, span_up_pct = (I63 - I32)/I32*100,
    step_min_pct, step_max_pct = min, max over c of (I[c+1] - I[c])/I32*100 (signed)."""
    i = _array(currents_by_code, "currents_by_code")
    if i.size != 64:
        raise ValueError(f"currents_by_code: 64 codes expected, got {i.size}")
    i32 = _reference(i[32], "I32 (code 32)")
    steps = np.diff(i) / i32 * 100.0
    return {
        "span_down_pct": float((i32 - i[0]) / i32 * 100.0),
        "span_up_pct": float((i[63] - i32) / i32 * 100.0),
        "step_min_pct": float(np.min(steps)),
        "step_max_pct": float(np.max(steps)),
    }


def mean_tail(t, y, frac: float) -> float:
    """Time-weighted mean of y (trapezoids) over the last frac of the time span
    [t_end - frac*(t_end - t_0), t_end]; 0 < frac <= 1, t strictly ascending."""
    tt = _array(t, "t")
    yy = _array(y, "y")
    _same_length(tt, yy, "t and y")
    _ascending_time(tt)
    frac = _scalar(frac, "frac")
    if not 0 < frac <= 1:
        raise ValueError(f"frac = {frac!r} must lie in (0, 1]")
    t_start = tt[-1] - frac * (tt[-1] - tt[0])
    keep = tt > t_start
    ts = np.concatenate(([t_start], tt[keep]))
    ys = np.concatenate(([np.interp(t_start, tt, yy)], yy[keep]))
    area = float(np.sum((ys[1:] + ys[:-1]) * 0.5 * np.diff(ts)))
    return area / (tt[-1] - t_start)


# ---- noise spectra: a density (unit/sqrt(Hz)) on a strictly ascending, positive frequency
# grid, taken as a straight line in log(f), log(density) between its points


def _spectrum(freq, density) -> tuple[np.ndarray, np.ndarray]:
    f = _array(freq, "freq")
    d = _array(density, "density")
    _same_length(f, d, "freq and density")
    _ascending(f, "freq", "points")
    if f[0] <= 0:
        raise ValueError(f"freq: {f[0]!r} Hz is not positive")
    low = np.flatnonzero(d <= 0)
    if low.size:
        raise ValueError(f"density: {d[low[0]]!r} at index {int(low[0])} is not positive")
    return f, d


def _inside(f: np.ndarray, x, name: str) -> float:
    value = _scalar(x, name)
    if not f[0] <= value <= f[-1]:
        raise ValueError(f"{name} = {value!r} Hz lies outside the data ({f[0]!r} to {f[-1]!r} Hz)")
    return value


def density_at(freq, density, f) -> float:
    """The density at f, interpolated on the log-log grid."""
    ff, dd = _spectrum(freq, density)
    x = _inside(ff, f, "f")
    return float(np.exp(np.interp(np.log(x), np.log(ff), np.log(dd))))


def band_rms(freq, density, f_lo, f_hi) -> float:
    """rms over f_lo..f_hi: the square root of the integral of density**2 df.

    Each interval is integrated as the power law that joins its ends, so white noise and
    1/f noise come out exact. The band's edges are interpolated the same way."""
    ff, dd = _spectrum(freq, density)
    lo = _inside(ff, f_lo, "f_lo")
    hi = _inside(ff, f_hi, "f_hi")
    if not lo < hi:
        raise ValueError(f"band {lo!r} to {hi!r} Hz: f_lo must lie below f_hi")
    keep = (ff > lo) & (ff < hi)
    fs = np.concatenate(([lo], ff[keep], [hi]))
    ps = np.concatenate(([density_at(ff, dd, lo)], dd[keep], [density_at(ff, dd, hi)])) ** 2
    span = np.log(fs[1:] / fs[:-1])
    # integral of p_a*(f/f_a)**k from f_a to f_b = p_a*f_a*span*expm1(x)/x, x = (k + 1)*span
    x = np.log(ps[1:] / ps[:-1]) + span
    small = np.abs(x) < 1e-9
    shape = np.where(small, 1.0 + x / 2, np.expm1(x) / np.where(small, 1.0, x))
    return float(math.sqrt(np.sum(ps[:-1] * fs[:-1] * span * shape)))


def white_density(freq, density, f_flicker, f_white) -> float:
    """The white level sqrt(B) of a spectrum taken as A/f + B (power) through its two points
    at f_flicker and f_white (f_flicker < f_white)."""
    ff, dd = _spectrum(freq, density)
    f1 = _inside(ff, f_flicker, "f_flicker")
    f2 = _inside(ff, f_white, "f_white")
    if not f1 < f2:
        raise ValueError(f"f_flicker = {f1!r} Hz must lie below f_white = {f2!r} Hz")
    p1 = density_at(ff, dd, f1) ** 2
    p2 = density_at(ff, dd, f2) ** 2
    if not p1 > p2:
        raise ValueError(f"the density does not fall from {f1!r} to {f2!r} Hz: no 1/f part")
    white = (p2 * f2 - p1 * f1) / (f2 - f1)
    if not white > 0:
        raise ValueError(f"the 1/f part read at {f1!r} Hz exceeds the whole density at {f2!r} Hz")
    return math.sqrt(white)


def flicker_corner(freq, density, white) -> float:
    """The 1/f corner: the lowest frequency at which the density falls to sqrt(2)*white, so
    the power above the white level equals the white power. A later rise (a peak) is not
    looked at."""
    ff, dd = _spectrum(freq, density)
    w = _reference(white, "white")
    level = math.log(2.0) + 2.0 * math.log(w)
    lp = 2.0 * np.log(dd)
    if lp[0] <= level:
        raise ValueError(f"the density is within sqrt(2) of the white level already at {ff[0]!r} Hz:"
                         " the corner lies below the data")
    below = np.flatnonzero(lp <= level)
    if below.size == 0:
        raise ValueError(f"the density stays above sqrt(2) of the white level up to {ff[-1]!r} Hz:"
                         " the corner lies above the data")
    i = int(below[0])
    lf0, lf1 = math.log(ff[i - 1]), math.log(ff[i])
    return float(math.exp(lf0 + (level - lp[i - 1]) * (lf1 - lf0) / (lp[i] - lp[i - 1])))


# ---- ngspice wrdata


def read_wrdata(path: str | os.PathLike, ncols: int) -> tuple[np.ndarray, ...]:
    """Read an ngspice wrdata file into ncols column arrays.

    The file is one header-less block of real numbers (no 'set wr_vecnames'). Plain
    `wrdata FILE a b` writes a scale/value pair per vector (x a x b); with 'set
    wr_singlescale' the scale comes once (x a b); merge_pairs() turns the first into the
    second after checking that the scale columns agree.

    Raises ValueError on a missing or unreadable file, a line that does not parse, a line
    with another number of columns, a non-finite value, a second block, or no rows."""
    if not (isinstance(ncols, int) and ncols >= 1):
        raise ValueError(f"ncols = {ncols!r} must be a positive integer")
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from exc
    rows: list[list[float]] = []
    gap_at = None
    for lineno, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            if rows and gap_at is None:
                gap_at = lineno
            continue
        if gap_at is not None:
            raise ValueError(
                f"{path}: line {lineno}: data after the blank line {gap_at}; one block expected"
            )
        if len(fields) != ncols:
            raise ValueError(f"{path}: line {lineno}: {len(fields)} columns, {ncols} expected")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}: line {lineno}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}: line {lineno}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    return tuple(data[:, k].copy() for k in range(ncols))


def merge_pairs(columns: Sequence[np.ndarray], rtol: float = 1e-9) -> tuple[np.ndarray, ...]:
    """(x, a, x, b, ...) as wrdata writes several vectors -> (x, a, b, ...), after checking
    that every scale column equals the first."""
    if len(columns) < 2 or len(columns) % 2:
        raise ValueError(f"scale/value pairs expected, got {len(columns)} columns")
    x = _array(columns[0], "scale")
    out = [x]
    for k in range(0, len(columns), 2):
        xk = _array(columns[k], f"scale of pair {k // 2 + 1}")
        yk = _array(columns[k + 1], f"values of pair {k // 2 + 1}")
        _same_length(x, xk, "scales")
        _same_length(xk, yk, "scale and values")
        if not np.allclose(xk, x, rtol=rtol, atol=0.0):
            raise ValueError(f"scale of pair {k // 2 + 1} differs from the first")
        out.append(yk)
    return tuple(out)


# ---- CLI

# name -> (function(files, options) -> {figure: value}, help, option adder, files: "1" or "+")
_BENCHES: dict[str, tuple[Callable, str, Callable | None, str]] = {}


def bench(name: str, help: str, options: Callable | None = None, files: str = "1"):
    """Register a bench: fn(files, opts) returns {figure name: value}."""

    def register(fn):
        _BENCHES[name] = (fn, help, options, files)
        return fn

    return register


def _negate_option(p: argparse.ArgumentParser) -> None:
    p.add_argument(
        "--negate",
        action="store_true",
        help="multiply the current column by -1 (ngspice gives a voltage source's current"
        " as flowing into its + node)",
    )


def _sign(opts) -> float:
    return -1.0 if opts.negate else 1.0


@bench("dac", "main DAC: FILEs hold code and current columns; codes 0..63 once each",
       _negate_option, files="+")
def _bench_dac(files: Sequence[str], opts) -> dict[str, float]:
    codes, currents = [], []
    for path in files:
        c, i = read_wrdata(path, 2)
        codes.append(c)
        currents.append(i * _sign(opts))
    code = np.concatenate(codes)
    current = np.concatenate(currents)
    as_int = np.round(code)
    if np.any(np.abs(code - as_int) > 1e-6):
        raise ValueError("dac: a code column value is not an integer")
    order = np.argsort(as_int, kind="stable")
    if not np.array_equal(as_int[order], np.arange(64)):
        raise ValueError("dac: codes 0..63 must each appear exactly once")
    return dac_figures(current[order])


def _dev_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--ref-x", type=float, required=True,
                   help="x at which the reference current is read (interpolated)")
    _negate_option(p)


@bench("dev", "sweep: FILE holds x and current columns; change_pct relative to the"
       " current at --ref-x", _dev_options)
def _bench_dev(files: Sequence[str], opts) -> dict[str, float]:
    x, i = read_wrdata(files[0], 2)
    i = i * _sign(opts)
    order = np.argsort(x, kind="stable")
    xs, ys = x[order], i[order]
    if np.any(np.diff(xs) <= 0):
        raise ValueError("dev: x values must be distinct")
    ref_x = _scalar(opts.ref_x, "--ref-x")
    if not xs[0] <= ref_x <= xs[-1]:
        raise ValueError(f"dev: --ref-x {ref_x!r} lies outside the sweep ({xs[0]!r} to {xs[-1]!r})")
    ref = float(np.interp(ref_x, xs, ys))
    return {"change_pct": change_pct(ys, ref)}


def _settle_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--t-from", type=float, required=True, help="start of settling, s")
    p.add_argument("--tol", type=float, default=0.01, help="relative band (default 0.01)")
    p.add_argument("--end-name", default="i_end_ua",
                   help="name printed for the last sample in uA (default i_end_ua)")
    _negate_option(p)


@bench("settle", "transient: FILE holds time (s) and current (A); settle_us after --t-from"
       " and the last sample in uA", _settle_options)
def _bench_settle(files: Sequence[str], opts) -> dict[str, float]:
    t, i = read_wrdata(files[0], 2)
    i = i * _sign(opts)
    if "=" in opts.end_name or not opts.end_name.strip():
        raise ValueError("settle: --end-name must be a plain name")
    end = float(_array(i, "current")[-1])
    if not end > 0:
        # A loop that never started has no settling time: the end current is still
        # reported (its row fails), and settle_us is left out, so its row has no value.
        print(f"measure settle: the current ends at {end!r} A, not above zero, so it has no"
              " settling time", file=sys.stderr)
        return {opts.end_name: end * 1e6}
    return {
        "settle_us": settle_time(t, i, opts.t_from, opts.tol) * 1e6,
        opts.end_name: end * 1e6,
    }


def _wake_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--t-ramp", type=float, required=True,
                   help="time of the reference reading, after the supply ramp, s")
    p.add_argument("--t-wake", type=float, required=True, help="pd released, s")
    p.add_argument("--t-drop", type=float, required=True,
                   help="supply dropout begins (the wake-up window ends), s")
    p.add_argument("--t-back", type=float, required=True, help="supply back up, s")
    p.add_argument("--tol", type=float, default=0.01, help="wake-up band (default 0.01)")
    _negate_option(p)


@bench("wake", "transient: FILE holds time (s), output current (A) and the start-up devices'"
       " currents (A); each end against the reference after the ramp", _wake_options)
def _bench_wake(files: Sequence[str], opts) -> dict[str, float]:
    t, i, *kicks = read_wrdata(files[0], 4)
    i = i * _sign(opts)
    _ascending_time(t)
    if not t[0] < opts.t_ramp < opts.t_wake < opts.t_drop < opts.t_back < t[-1]:
        raise ValueError("wake: the times must rise: start, ramp, wake, drop, back, end")
    ref = float(np.interp(opts.t_ramp, t, i))
    wake = t <= opts.t_drop
    before_drop = float(np.interp(opts.t_drop, t, i))
    ends = (opts.t_ramp, opts.t_drop, t[-1])
    kick = max(abs(float(np.interp(te, t, k))) for te in ends for k in kicks)
    return {
        "i_ramp_ua": ref * 1e6,
        "wake_us": settle_time(t[wake], i[wake], opts.t_wake, opts.tol, final=ref) * 1e6,
        "wake_end_pct": abs(before_drop / ref - 1) * 100,
        "drop_us": settle_time(t, i, opts.t_back, opts.tol, final=ref) * 1e6,
        "drop_end_pct": abs(float(i[-1]) / ref - 1) * 100,
        "kick_na": kick * 1e9,
    }


def _tail_options(p: argparse.ArgumentParser) -> None:
    p.add_argument("--frac", type=float, default=0.2,
                   help="share of the time span at the end to average (default 0.2)")
    _negate_option(p)


@bench("idd", "transient: FILE holds time (s) and supply current (A); idd_ua, the mean"
       " over the last --frac of the span", _tail_options)
def _bench_idd(files: Sequence[str], opts) -> dict[str, float]:
    t, i = read_wrdata(files[0], 2)
    return {"idd_ua": mean_tail(t, i * _sign(opts), opts.frac) * 1e6}


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python3 -m lietrim.measure",
                                description="Lietrim bench figures, printed as 'name = number'.")
    sub = p.add_subparsers(dest="bench", required=True, metavar="BENCH")
    for name, (_, help_text, add_options, files) in _BENCHES.items():
        sp = sub.add_parser(name, help=help_text, description=help_text)
        if add_options is not None:
            add_options(sp)
        sp.add_argument("files", nargs=files if files == "+" else 1, metavar="FILE")
    return p


def main(argv: Sequence[str] | None = None) -> int:
    opts = _parser().parse_args(argv)
    fn = _BENCHES[opts.bench][0]
    try:
        figures = fn(opts.files, opts)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name}: non-finite figure {value!r}")
    except ValueError as exc:
        print(f"measure {opts.bench} failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
