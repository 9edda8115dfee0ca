"""The trim on a tester: the shipped trim on stored block curves, with reading noise added."""

from __future__ import annotations

import argparse
import dataclasses
import math
import multiprocessing
import os
import sys

import numpy as np

from lietrim import measure
from lietrim.curves import N_MAIN_BITS, N_MODULES, N_WEIGHT_BITS, CurveError, Curves
from lietrim.trim import T_ROOM_C, TARGET_A, TrimError, trim

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
LEVELS_NA = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 15, 20)
DRAWS = 200
SEED = 1
IOUT27_LIMIT_PCT = 1.0  # the 27 C row
READINGS = 1 + N_MAIN_BITS + N_MODULES * N_WEIGHT_BITS  # a temperature's readings


class StudyError(RuntimeError):
    """A study in which the trim holds at no noise level."""


def read_noisy(curves: Curves, sigma: float, rng: np.random.Generator) -> Curves:
    """The curves as a tester reads them. Each reading (all bits off, then each bit alone on,
    at each temperature) carries its own noise of sigma A rms. A bit's curve is its reading
    less the all-off reading, so the all-off reading's noise enters every bit's curve."""
    if not sigma >= 0:
        raise ValueError(f"sigma = {sigma!r} A: the reading noise must be zero or positive")
    n = curves.temp_c.size
    off = rng.normal(0.0, sigma, n)
    main = rng.normal(0.0, sigma, (N_MAIN_BITS, n))
    weights = rng.normal(0.0, sigma, (N_MODULES, N_WEIGHT_BITS, n))
    return Curves(temp_c=curves.temp_c, i0=curves.i0 + off, m=curves.m + main - off,
                  w=curves.w + weights - off, divisor=curves.divisor)


@dataclasses.dataclass(frozen=True)
class Outcome:
    """One trim of noisy readings, judged on the noise-free curves by superposition; the
    errors are NaN where the trim stopped."""

    stopped: bool
    iout27_pct: float
    worst_pct: float


def judge(curves: Curves, readings: Curves) -> Outcome:
    """Trims the readings, then predicts the die's output with those codes from its own
    (noise-free) curves."""
    try:
        result = trim(readings)
    except TrimError:
        return Outcome(True, math.nan, math.nan)
    out = curves.predict(result.main_code, list(result.weight_codes))
    i27 = out[curves.index_of(T_ROOM_C)]
    return Outcome(False, float(measure.err_pct(i27, TARGET_A)),
                   measure.worst_dev_pct(out, TARGET_A))


def level_row(curves: Curves, corner: str, level_na: float, draws: int, seed: int) -> dict:
    """One corner at one noise level: stops, and the worst figures of the trims that went
    through."""
    rng = np.random.default_rng(seed)
    outcomes = [judge(curves, read_noisy(curves, level_na * 1e-9, rng)) for _ in range(draws)]
    done = [o for o in outcomes if not o.stopped]
    return {
        "corner": corner,
        "noise_na": float(level_na),
        "draws": draws,
        "stopped": draws - len(done),
        "iout27_worst_pct": max((abs(o.iout27_pct) for o in done), default=math.nan),
        "iout27_outside": sum(abs(o.iout27_pct) > IOUT27_LIMIT_PCT for o in done),
        "worst_pct_max": max((o.worst_pct for o in done), default=math.nan),
        "worst_pct_mean": float(np.mean([o.worst_pct for o in done])) if done else math.nan,
    }


def holds(row: dict) -> bool:
    """No trim stopped and every trimmed die holds the 27 C row."""
    return row["stopped"] == 0 and row["iout27_outside"] == 0


def repeatability_na(rows: list[dict]) -> float:
    """The largest level at or below which every corner holds at every draw."""
    levels = sorted({r["noise_na"] for r in rows})
    best = None
    for level in levels:
        at_level = [r for r in rows if r["noise_na"] == level]
        if not at_level or not all(holds(r) for r in at_level):
            break
        best = level
    if best is None:
        raise StudyError(f"the trim does not hold even at {levels[0]:g} nA rms")
    return best


def _corner(job: tuple[str, str, int]) -> list[dict]:
    corner, path, index = job
    curves = Curves.load(path)
    rows = []
    for k, level in enumerate(LEVELS_NA):
        rows.append(level_row(curves, corner, level, DRAWS, seed=SEED + 1000 * index + k))
        r = rows[-1]
        print(f"# {corner} at {level:g} nA rms: {r['stopped']} of {DRAWS} stopped, 27 C worst"
              f" {r['iout27_worst_pct']:.3f} %", flush=True)
    return rows


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lietrim.tester")
    ap.add_argument("run", help="a signoff run folder whose trim bench ran at the five corners")
    ap.add_argument("--label", required=True, help="that run's name, for the record's comments")
    ap.add_argument("--out", default="doc/records")
    args = ap.parse_args(argv)
    jobs = []
    for index, corner in enumerate(CORNERS):
        path = os.path.join(args.run, "spec", "trim", corner, "curves.csv")
        if not os.path.isfile(path):
            print(f"tester failed: no {path}", file=sys.stderr)
            return 1
        jobs.append((corner, path, index))
    try:
        temps = Curves.load(jobs[0][1]).temp_c.size
        with multiprocessing.Pool(len(jobs)) as pool:
            rows = [r for part in pool.map(_corner, jobs) for r in part]
        level = repeatability_na(rows)
    except (CurveError, StudyError) as exc:
        print(f"tester failed: {exc}", file=sys.stderr)
        return 1

    columns = ["corner", "noise_na", "draws", "stopped", "iout27_worst_pct", "iout27_outside",
               "worst_pct_max", "worst_pct_mean"]
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "tester_noise.csv"), "w") as f:
        f.write(f"# the trim (lietrim/trim.py) on each corner's block curves, every one of the"
                f" {READINGS * temps} readings with its own Gaussian noise, {DRAWS} draws a level,"
                f" seed {SEED}; judged by superposition of the noise-free curves; written by"
                f" lietrim/tester.py (make tester) from {args.label}\n")
        f.write(f"# repeatability_na = {level:g}: the largest level at which no trim stopped and"
                f" every 27 C output lay within {IOUT27_LIMIT_PCT:g} % at all five corners\n")
        f.write(",".join(columns) + "\n")
        for r in rows:
            f.write(",".join(f"{r[c]:.6g}" if isinstance(r[c], float) else str(r[c])
                             for c in columns) + "\n")
    print(f"repeatability_na = {level:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
