"""Lietrim's trim procedure (Lietrim architecture, "Trim procedure"; Design review of the
Lietrim plan, R3, R7, R8).

From the block curves of one corner or mismatch sample at 1.2 V (lietrim.curves):

1. T1, module 1's turn-on: the highest temperature where g_1 = f_1/u rises 0.05 above its
   own hot-end floor (g_1 at the curves' top), interpolated linearly between grid points.
2. Main code: c unrounded from i0 + c*U = target at Ta = T1 + 5 K, all weights 0
   (Ta = the curves' top where T1 + 5 K lies beyond it, with a note).
3. For n = 1..4, hot to cold: the weight that brings the output to the target at module
   n's centre Tc_n (g_n = 0.5), with the main code and the weights above it set (their
   actual bits). A module still off at the cold end of the range gets code 0 (note); one
   on there whose centre lies below the curves' cold end is solved at the cold end (note);
   one already past half-on at the curves' top stops the trim.
4. The main code again for 27 C nearest the target, weights held; it may move 3 codes.

Every code is solved unrounded, checked (main in -0.5..63.5, weights in -0.5..31.5) and
only then rounded; a failed check raises TrimError naming the segment. Bad curves raise
CurveError. Both are ValueError subclasses.

CLI: python3 -m lietrim.trim CURVES.csv
"""

from __future__ import annotations

import dataclasses
import math
import sys
from typing import Sequence

import numpy as np

from lietrim.curves import (
    MAIN_FULL,
    N_MODULES,
    WEIGHT_FULL,
    CurveError,
    Curves,
)

TARGET_A = 20e-6
T_RANGE_C = (-40.0, 85.0)
T_ROOM_C = 27.0  # step 4 re-picks the main code here
TURN_ON_RISE = 0.05  # g_1 above its hot-end floor marks T1 (Design review, R7)
ANCHOR_OFFSET_K = 5.0  # the main code is set at T1 + 5 K
CENTRE = 0.5  # g_n at the centre of module n's gain region
OFF_RISE = 0.05  # below this rise above the floor at the range's cold end: module off
ROUND_MARGIN = 0.5  # a code may lie half an LSB outside its range before rounding
MAX_MAIN_MOVE = 3  # step 4 may move the main code this many codes


class TrimError(ValueError):
    """The trim stopped; segment names where ("main", "module 2", "main at 27 C", ...)."""

    def __init__(self, segment: str, message: str) -> None:
        super().__init__(f"{segment}: {message}")
        self.segment = segment
        self.message = message


@dataclasses.dataclass(frozen=True)
class TrimResult:
    """Codes and how they were found. Temperatures in C; unrounded values in LSB.

    main_code is the final code (step 4); main_code_anchor is step 2's. For a module that
    is off at the cold end of the range, weights_unrounded and solve_temps_c hold None.
    solve_temps_c[n-1] is where module n's weight was solved: its centre, or the curves'
    cold end (case c, with a note).
    """

    main_code: int
    weight_codes: tuple[int, int, int, int]
    main_code_anchor: int
    main_unrounded: float
    main27_unrounded: float
    weights_unrounded: tuple[float | None, ...]
    t1_c: float
    anchor_c: float
    solve_temps_c: tuple[float | None, ...]
    notes: tuple[str, ...]


def round_code(x: float) -> int:
    """Round half up (not Python's half to even): 2.5 -> 3, -0.5 -> 0."""
    return int(math.floor(x + 0.5))


def hottest_rise(temp_c: np.ndarray, y: np.ndarray, level: float) -> float | None:
    """The highest temperature where y rises to `level`, scanning from the hot end down,
    interpolated linearly between grid points. y at the top must lie below level.
    None if y never reaches level."""
    if not y[-1] < level:
        raise ValueError("the curve must start below the level at the hot end")
    for i in range(len(temp_c) - 2, -1, -1):
        if y[i] >= level:
            # y[i] >= level > y[i + 1]: the crossing lies in [temp_c[i], temp_c[i + 1])
            return float(
                temp_c[i] + (level - y[i]) * (temp_c[i + 1] - temp_c[i]) / (y[i + 1] - y[i])
            )
    return None


def _check_code(segment: str, value: float, full: int, what: str) -> int:
    if not math.isfinite(value):
        raise TrimError(segment, f"{what} is not finite ({value!r})")
    if value < -ROUND_MARGIN:
        raise TrimError(
            segment,
            f"{what} {value:.2f} LSB below -{ROUND_MARGIN} LSB (slope of reversed sign)",
        )
    if value > full + ROUND_MARGIN:
        raise TrimError(
            segment,
            f"{what} {value:.2f} LSB above {full + ROUND_MARGIN} LSB (beyond full scale)",
        )
    return round_code(value)


def trim(
    curves: Curves,
    target: float = TARGET_A,
    t_range: Sequence[float] = T_RANGE_C,
) -> TrimResult:
    """Run the trim procedure on one sample's block curves; see the module's docstring."""
    if not isinstance(curves, Curves):
        raise TypeError(f"curves must be a Curves, got {type(curves).__name__}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} must be finite and positive")
    t_lo, t_hi = (float(t) for t in t_range)
    if not (math.isfinite(t_lo) and math.isfinite(t_hi) and t_lo < t_hi):
        raise ValueError(f"t_range {tuple(t_range)!r} must be two finite, ascending temperatures")
    temp = curves.temp_c
    top, cold = curves.t_max, curves.t_min
    for t_need in (t_lo, t_hi, T_ROOM_C):
        if not cold <= t_need <= top:
            raise TrimError(
                "curves",
                f"grid {cold:g} to {top:g} C does not reach {t_need:g} C"
                f" (range {t_lo:g} to {t_hi:g} C and {T_ROOM_C:g} C needed)",
            )
    notes: list[str] = []
    unit = curves.U()  # raises CurveError through g() below if not positive
    gains = [curves.g(n) for n in range(1, N_MODULES + 1)]

    # 1. T1: module 1's turn-on, above its own hot-end floor.
    g1 = gains[0]
    floor1 = float(g1[-1])
    t1 = hottest_rise(temp, g1, floor1 + TURN_ON_RISE)
    if t1 is None:
        raise TrimError(
            "module 1",
            f"off everywhere: g_1 never rises {TURN_ON_RISE} above its hot-end floor"
            f" {floor1:.3f} (largest {float(np.max(g1)):.3f}), so T1 is undefined",
        )

    # 2. Main code at Ta = T1 + 5 K, all weights 0.
    anchor = t1 + ANCHOR_OFFSET_K
    if anchor > top:
        notes.append(
            f"main code set at the curves' top {top:g} C: T1 + {ANCHOR_OFFSET_K:g} K ="
            f" {anchor:.2f} C lies beyond it"
        )
        anchor = top
    main_unrounded = (target - curves.at(curves.i0, anchor)) / curves.at(unit, anchor)
    main_code = _check_code("main", main_unrounded, MAIN_FULL, "main code")

    # 3. Weights, module 1 to 4, hot to cold.
    codes = [0] * N_MODULES
    weights_unrounded: list[float | None] = [None] * N_MODULES
    solve_temps: list[float | None] = [None] * N_MODULES
    for n in range(1, N_MODULES + 1):
        seg = f"module {n}"
        g = gains[n - 1]
        floor = float(g[-1])
        if floor >= CENTRE:
            raise TrimError(
                seg,
                f"centre beyond the curves' hot end: g_{n} = {floor:.3f} at {top:g} C,"
                f" already past half-on",
            )
        rise_cold = curves.at(g, t_lo) - floor
        if rise_cold < OFF_RISE:
            notes.append(
                f"module {n} off at {t_lo:g} C (g_{n} rises {rise_cold:.3f} above its"
                f" hot-end floor, below {OFF_RISE}): code 0"
            )
            continue
        centre = hottest_rise(temp, g, CENTRE)
        if centre is None:
            t_solve = cold
            notes.append(
                f"module {n} on at {t_lo:g} C but its centre (g_{n} of {CENTRE}) lies below"
                f" the curves' cold end: weight solved at the cold end {cold:g} C,"
                f" where g_{n} is {float(g[0]):.3f}"
            )
        else:
            t_solve = centre
        base = curves.at(curves.predict(main_code, codes), t_solve)
        lsb = curves.at(curves.F(n), t_solve)
        if not lsb > 0:
            raise TrimError(seg, f"no weight gain at {t_solve:.2f} C (F_{n} = {lsb!r} A)")
        w = (target - base) / lsb
        codes[n - 1] = _check_code(seg, w, WEIGHT_FULL, "weight")
        weights_unrounded[n - 1] = w
        solve_temps[n - 1] = t_solve

    # 4. Main code again for 27 C, weights held (actual bits).
    seg = f"main at {T_ROOM_C:g} C"
    held = curves.at(curves.predict(0, codes), T_ROOM_C)
    main27_unrounded = (target - held) / curves.at(unit, T_ROOM_C)
    rounded27 = _check_code(seg, main27_unrounded, MAIN_FULL, "main code")
    # Nearest the target by the actual bits: the rounded code or a neighbour (the main
    # DAC's steps are not all equal, so the rounded continuous solution can miss by one).
    best, best_err = None, math.inf
    for c in (rounded27, rounded27 - 1, rounded27 + 1):
        if 0 <= c <= MAIN_FULL:
            err = abs(curves.at(curves.predict(c, codes), T_ROOM_C) - target)
            if err < best_err:
                best, best_err = c, err
    if best != rounded27:
        notes.append(
            f"main code at {T_ROOM_C:g} C: {best} by the actual bits, nearer the target"
            f" than the rounded {rounded27}"
        )
    if abs(best - main_code) > MAX_MAIN_MOVE:
        raise TrimError(
            seg,
            f"code {best} moves {best - main_code:+d} codes from {main_code} set at"
            f" {anchor:.2f} C, more than {MAX_MAIN_MOVE}",
        )
    return TrimResult(
        main_code=best,
        weight_codes=tuple(codes),
        main_code_anchor=main_code,
        main_unrounded=float(main_unrounded),
        main27_unrounded=float(main27_unrounded),
        weights_unrounded=tuple(weights_unrounded),
        t1_c=float(t1),
        anchor_c=float(anchor),
        solve_temps_c=tuple(solve_temps),
        notes=tuple(notes),
    )


def format_result(result: TrimResult) -> str:
    """The CLI's text: 'main_code = N', 'wn_code = N', then '# ' lines (notes, anchors)."""
    lines = [f"main_code = {result.main_code}"]
    lines += [f"w{n}_code = {code}" for n, code in enumerate(result.weight_codes, start=1)]
    lines += [f"# {note}" for note in result.notes]
    lines.append(
        f"# T1 {result.t1_c:.2f} C; main {result.main_unrounded:.3f} unrounded at"
        f" {result.anchor_c:.2f} C, code {result.main_code_anchor}; main"
        f" {result.main27_unrounded:.3f} unrounded at {T_ROOM_C:g} C, code {result.main_code}"
    )
    for n, (w, t) in enumerate(zip(result.weights_unrounded, result.solve_temps_c), start=1):
        if w is not None:
            lines.append(f"# module {n}: weight {w:.3f} unrounded at {t:.2f} C")
    return "\n".join(lines)


def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 1 or args[0].startswith("-"):
        print("usage: python3 -m lietrim.trim CURVES.csv", file=sys.stderr)
        return 2
    try:
        result = trim(Curves.load(args[0]))
    except ValueError as exc:  # CurveError, TrimError, bad arguments
        print(f"trim failed: {exc}", file=sys.stderr)
        return 1
    print(format_result(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
