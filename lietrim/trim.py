"""Lietrim's trim procedure: one die's block curves at 1.2 V in, its 26 code bits out."""

from __future__ import annotations

import dataclasses
import itertools
import math
import sys
from typing import Sequence

import numpy as np

from lietrim.curves import (MAIN_FULL, N_MAIN_BITS, N_MODULES, N_WEIGHT_BITS, WEIGHT_FULL, CurveError,
                            Curves)

TARGET_A = 20e-6
T_COLD_C = -40.0
T_HOT_C = 85.0
T_ROOM_C = 27.0

# A module's floor is its output with the input held off. The trim does not see that
# current on a tester, so it takes the leakage bound of the module budget, 1 % of u.
FLOOR = 0.01
TURN_ON_RISE = 0.05
ANCHOR_OFFSET_K = 5.0
CENTRE = 0.5
SATURATED = 0.95
ROUND_MARGIN = 0.5

POLISH_CODES = 6
ROOM_WINDOW_PCT = 0.8
TIE_PCT = 0.02
BOUND_GAIN_PCT = 0.1
BOUND_WORST_PCT = 1.5


class TrimError(ValueError):
    """The trim stopped; segment says where ("main", "module 2", "curves", "step 4")."""

    def __init__(self, segment: str, message: str) -> None:
        super().__init__(f"{segment}: {message}")
        self.segment = segment
        self.message = message


@dataclasses.dataclass(frozen=True)
class Polish:
    """The outcome of step 4: codes and their predicted figures (percent of target,
    tempco against the predicted 27 C value)."""

    main_code: int
    weight_codes: tuple[int, ...]
    worst_pct: float
    tempco_pct: float
    room_err_pct: float


@dataclasses.dataclass(frozen=True)
class TrimResult:
    """Codes, the first pass that step 4 started from, and where each code was solved.

    Unrounded values are None where a code was chosen from a set rather than solved at
    a point. Temperatures in C; t1_c is None when module 1 is on at 85 C."""

    main_code: int
    weight_codes: tuple[int, ...]
    first_main: int
    first_weights: tuple[int, ...]
    main_unrounded: float
    weights_unrounded: tuple[float | None, ...]
    t1_c: float | None
    anchor_c: float
    solve_temps_c: tuple[float | None, ...]
    coldest: int
    first_worst_pct: float
    worst_pct: float
    tempco_pct: float
    room_err_pct: float
    notes: tuple[str, ...]


def round_code(x: float) -> int:
    """Round half up: 2.5 -> 3, -0.5 -> 0 (Python's round goes to even)."""
    return int(math.floor(x + 0.5))


def checked_code(segment: str, value: float, full: int, what: str) -> int:
    """An unrounded code checked against -0.5..full + 0.5, rounded half up, then clamped
    (31.5 rounds to 32, which five bits would write as 0)."""
    if not math.isfinite(value):
        raise TrimError(segment, f"{what} is not finite ({value!r})")
    if value < -ROUND_MARGIN:
        raise TrimError(segment, f"{what} {value:.2f} LSB below -{ROUND_MARGIN} LSB"
                                 " (slope of reversed sign)")
    if value > full + ROUND_MARGIN:
        raise TrimError(segment, f"{what} {value:.2f} LSB above {full + ROUND_MARGIN} LSB"
                                 " (beyond full scale)")
    return min(max(round_code(value), 0), full)


def hottest_rise(temp_c: np.ndarray, y: np.ndarray, level: float) -> float | None:
    """The highest temperature where y reaches level, scanning down from the hot end and
    interpolating linearly; None if it never does. y at the hot end must lie below."""
    if not y[-1] < level:
        raise ValueError("the curve must start below the level at the hot end")
    for i in range(len(temp_c) - 2, -1, -1):
        if y[i] >= level:
            return float(temp_c[i] + (level - y[i]) * (temp_c[i + 1] - temp_c[i])
                         / (y[i + 1] - y[i]))
    return None


def deviation_pct(out: np.ndarray, target: float) -> np.ndarray:
    return np.abs(out - target) / target * 100.0


def polish(curves: Curves, main_code: int, weight_codes: Sequence[int], modules_on: Sequence[int],
           target: float = TARGET_A, descending: bool = False, hold_main: bool = False) -> Polish:
    """Step 4 on curves cut to the range. Candidates: the main code and the weights of
    modules_on, each within POLISH_CODES of the given codes; other modules keep theirs.
    Among those holding 27 C within ROOM_WINDOW_PCT, worsts within TIE_PCT of the least
    tie, and the tie goes in turn to the least deviation from the predicted 27 C value,
    the smaller second-worst point, the nearer 27 C value, the smaller code change and
    the lower codes. `descending` enumerates the candidates the other way round, so a
    test can show that the order decides nothing; `hold_main` keeps the main code.

    All candidates (13^5 at most) are predicted at once, a main code at a time. Each bit
    is added in the order of Curves.predict, so every figure is the same number that
    predict() would give, and exact ties stay exact."""
    room = curves.index_of(T_ROOM_C)
    start = (int(main_code),) + tuple(int(c) for c in weight_codes)
    ranges = [[start[0]] if hold_main else _near(start[0], MAIN_FULL)]
    for n in range(1, N_MODULES + 1):
        ranges.append(_near(start[n], WEIGHT_FULL) if n in modules_on else [start[n]])
    if descending:
        ranges = [r[::-1] for r in ranges]
    weights = np.array(list(itertools.product(*ranges[1:])), dtype=int).reshape(-1, N_MODULES)

    parts = []
    for main in ranges[0]:
        combos = np.column_stack([np.full(len(weights), main), weights])
        out = np.tile(curves.i0, (len(combos), 1))
        for k in range(N_MAIN_BITS):
            out += ((main >> k) & 1) * curves.m[k]
        for n in range(1, N_MODULES + 1):
            for j in range(N_WEIGHT_BITS):
                out += ((combos[:, n] >> j) & 1)[:, None] * curves.w[n - 1, j]
        room_err = (out[:, room] - target) / target * 100.0
        keep = np.abs(room_err) <= ROOM_WINDOW_PCT
        if not np.any(keep):
            continue
        out, combos, room_err = out[keep], combos[keep], room_err[keep]
        dev = np.sort(deviation_pct(out, target), axis=1)
        tempco = np.max(np.abs(out - out[:, room:room + 1]), axis=1) / out[:, room] * 100.0
        change = np.sum(np.abs(combos - np.array(start)), axis=1)
        parts.append((dev[:, -1], tempco, dev[:, -2], np.abs(room_err), change, combos, room_err))
    if not parts:
        raise TrimError("step 4", f"no main code and weights within {POLISH_CODES} codes of"
                                  f" steps 1 to 3 hold {T_ROOM_C:g} C within"
                                  f" {ROOM_WINDOW_PCT} % of target")
    worst, tempco, second, room_abs, change, combos, room_err = (
        np.concatenate([p[i] for p in parts]) for i in range(7))
    tie = np.flatnonzero(worst <= np.min(worst) + TIE_PCT)
    keys = tuple(combos[tie, c] for c in range(N_MODULES, -1, -1))
    order = np.lexsort(keys + (change[tie], room_abs[tie], second[tie], tempco[tie]))
    best = tie[order[0]]
    return Polish(main_code=int(combos[best, 0]),
                  weight_codes=tuple(int(c) for c in combos[best, 1:]),
                  worst_pct=float(worst[best]), tempco_pct=float(tempco[best]),
                  room_err_pct=float(room_err[best]))


def _near(code: int, full: int) -> list[int]:
    return list(range(max(code - POLISH_CODES, 0), min(code + POLISH_CODES, full) + 1))


def check_bounds(curves: Curves, result: Polish, modules_on: Sequence[int],
                 target: float = TARGET_A) -> None:
    """Stop where a code sits at a bound, one code past it would lower the predicted worst
    by more than BOUND_GAIN_PCT, and the worst exceeds BOUND_WORST_PCT: a reversed slope or
    a saturated weight that no bounded choice can show.

    One code past the bound is judged with the polish's freedom for the other codes: the
    code is held one LSB past its bound and the rest polished again about the result. Held
    alone, the 6-code polish had already bent the other weights round a reversed coldest
    module, so one code past gained under 0.1 % while the worst stood at 3.2 %."""
    if result.worst_pct <= BOUND_WORST_PCT:
        return
    codes = (result.main_code,) + tuple(result.weight_codes)
    steps = [("main", "main code", 0, MAIN_FULL, curves.U())]
    for n in modules_on:
        steps.append((f"module {n}", "weight", n, WEIGHT_FULL, curves.F(n)))
    for segment, what, slot, full, lsb in steps:
        for bound, sign in ((0, -1.0), (full, 1.0)):
            if codes[slot] != bound:
                continue
            shifted = dataclasses.replace(curves, i0=curves.i0 + sign * lsb)
            free = [n for n in modules_on if n != slot]
            try:
                past = polish(shifted, result.main_code, result.weight_codes, free, target,
                              hold_main=(slot == 0)).worst_pct
            except TrimError:
                continue  # no candidate one code past holds 27 C: the bound costs nothing
            if result.worst_pct - past > BOUND_GAIN_PCT:
                kind = "slope of reversed sign" if sign < 0 else "beyond full scale"
                raise TrimError(segment, f"{what} at its bound {bound} leaves a worst deviation"
                                         f" of {result.worst_pct:.2f} %; one code past it would"
                                         f" give {past:.2f} % ({kind})")


def trim(curves: Curves, target: float = TARGET_A) -> TrimResult:
    """Run the trim procedure on one die's block curves.

    We work only inside the range that a production tester reaches (-40 to 85 C), where
    27 C is a simulated point of the curves. Steps 1 to 3 follow the specification's
    procedure, hot to cold, and step 4 polishes their codes jointly:

    1. Main code and module 1. Module 1 off at 85 C: its turn-on T1 is the highest
       temperature where g_1 stands 0.05 above its floor, the main code puts the output on
       target at min(T1 + 5 K, 85 C) with every weight 0, and w1 is set where g_1 = 1/2.
       Module 1 already on at 85 C: the main code and w1 are solved together at 85 C and
       where g_1 = (g_1(85 C) + 1)/2, the centre of its gain region inside the range.
    2. Every further module that is on at -40 C, but not the coldest such module, gets the
       weight that puts the output on target where its g = 1/2, the weights above it held.
    3. The coldest module that is on at -40 C gets the code of least worst deviation over
       its own span, from its turn-on down to -40 C. Modules off at -40 C keep 0.
    4. The main code and the on modules' weights, each within 6 codes of steps 1 to 3: of
       the combinations that hold 27 C within 0.8 % of target, the one with the least worst
       deviation over the range (ties broken as in `polish`).

    Codes solved at a point are checked unrounded (a weight below -0.5 LSB is a slope of
    reversed sign), then rounded half up and clamped. After step 4 a code at a bound that
    still costs more than 0.1 % while the worst exceeds 1.5 % stops the trim as well.
    """
    if not isinstance(curves, Curves):
        raise TypeError(f"curves must be a Curves, got {type(curves).__name__}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} must be finite and positive")
    try:
        curves = curves.window(T_COLD_C, T_HOT_C)
        curves.index_of(T_ROOM_C)
    except CurveError as exc:
        raise TrimError("curves", str(exc)) from None
    temp = curves.temp_c
    notes: list[str] = []
    gains = [curves.g(n) for n in range(1, N_MODULES + 1)]
    on_level = FLOOR + TURN_ON_RISE

    modules_on = [n for n in range(1, N_MODULES + 1) if gains[n - 1][0] >= on_level]
    if not modules_on or modules_on != list(range(1, len(modules_on) + 1)):
        raise TrimError("module 1" if 1 not in modules_on else "curves",
                        f"modules on at {T_COLD_C:g} C are {modules_on or 'none'}; they must"
                        " start with module 1 and follow one another")
    coldest = modules_on[-1]
    for n in range(coldest + 1, N_MODULES + 1):
        notes.append(f"module {n} off at {T_COLD_C:g} C (g_{n} {gains[n - 1][0]:.3f}): code 0")

    codes = [0] * N_MODULES
    unrounded: list[float | None] = [None] * N_MODULES
    solved_at: list[float | None] = [None] * N_MODULES

    # 1. main code and module 1
    g1 = gains[0]
    g1_hot = float(g1[-1])
    if g1_hot >= SATURATED:
        raise TrimError("module 1", f"saturated at {T_HOT_C:g} C (g_1 {g1_hot:.3f})")
    if g1_hot < on_level:
        t1 = hottest_rise(temp, g1, on_level)
        anchor = min(t1 + ANCHOR_OFFSET_K, T_HOT_C)
        main_unrounded = (target - curves.at(curves.i0, anchor)) / curves.at(curves.U(), anchor)
        main = checked_code("main", main_unrounded, MAIN_FULL, "main code")
        if coldest > 1:
            t_centre = _centre(temp, g1, CENTRE, 1)
            unrounded[0] = _solve_weight(curves, main, codes, 1, t_centre, target)
            codes[0] = checked_code("module 1", unrounded[0], WEIGHT_FULL, "weight")
            solved_at[0] = t_centre
    else:
        t1 = None
        anchor = T_HOT_C
        if coldest > 1:
            level = (g1_hot + 1.0) / 2.0
            t_centre = _centre(temp, g1, level, 1)
            main_unrounded, unrounded[0] = _solve_pair(curves, anchor, t_centre, target)
            main = checked_code("main", main_unrounded, MAIN_FULL, "main code")
            codes[0] = checked_code("module 1", unrounded[0], WEIGHT_FULL, "weight")
            solved_at[0] = t_centre
            notes.append(f"module 1 on at {T_HOT_C:g} C (g_1 {g1_hot:.3f}): main code and w1"
                         f" solved together at {T_HOT_C:g} C and at {t_centre:.1f} C,"
                         f" where g_1 reaches {level:.3f}")
        else:
            main_unrounded = math.nan
            main = 0

    # 2. the modules between module 1 and the coldest
    for n in range(2, coldest):
        t_centre = _centre(temp, gains[n - 1], CENTRE, n)
        unrounded[n - 1] = _solve_weight(curves, main, codes, n, t_centre, target)
        codes[n - 1] = checked_code(f"module {n}", unrounded[n - 1], WEIGHT_FULL, "weight")
        solved_at[n - 1] = t_centre

    # 3. the coldest module on at -40 C, by least worst deviation over its span
    g = gains[coldest - 1]
    if g[-1] >= on_level:
        t_on = T_HOT_C
    else:
        t_on = hottest_rise(temp, g, on_level)
    span = temp <= t_on
    if coldest == 1 and g1_hot >= on_level:
        main, codes[0], main_unrounded = _coldest_with_main(curves, span, target)
    else:
        codes[coldest - 1] = _least_worst(curves, main, codes, coldest, span, target)
    t_centre = hottest_rise(temp, g, CENTRE) if g[-1] < CENTRE else None
    where = (f"its centre at {t_centre:.1f} C" if t_centre is not None
             else f"its centre below {T_COLD_C:g} C")
    notes.append(f"module {coldest}, the coldest on at {T_COLD_C:g} C, {where}: code"
                 f" {codes[coldest - 1]} of least worst deviation from {t_on:.1f} C down to"
                 f" {T_COLD_C:g} C")
    solved_at[coldest - 1] = None

    first_main, first_weights = main, tuple(codes)
    first_worst = float(np.max(deviation_pct(curves.predict(main, codes), target)))

    # 4. joint polish, then the bound check
    result = polish(curves, main, codes, modules_on, target)
    check_bounds(curves, result, modules_on, target)
    return TrimResult(
        main_code=result.main_code,
        weight_codes=result.weight_codes,
        first_main=first_main,
        first_weights=first_weights,
        main_unrounded=float(main_unrounded),
        weights_unrounded=tuple(unrounded),
        t1_c=t1,
        anchor_c=float(anchor),
        solve_temps_c=tuple(solved_at),
        coldest=coldest,
        first_worst_pct=first_worst,
        worst_pct=result.worst_pct,
        tempco_pct=result.tempco_pct,
        room_err_pct=result.room_err_pct,
        notes=tuple(notes),
    )


def _centre(temp: np.ndarray, g: np.ndarray, level: float, n: int) -> float:
    if g[-1] >= level:
        raise TrimError(f"module {n}", f"past g_{n} = {level:.3f} already at {T_HOT_C:g} C"
                                       f" (g_{n} {g[-1]:.3f}): its centre lies above the range")
    t = hottest_rise(temp, g, level)
    if t is None:
        raise TrimError(f"module {n}", f"g_{n} never reaches {level:.3f} inside the range"
                                       f" (largest {float(np.max(g)):.3f}), though a colder"
                                       " module is on")
    return t


def _solve_weight(curves: Curves, main: int, codes: Sequence[int], n: int, t: float,
                  target: float) -> float:
    base = curves.at(curves.predict(main, codes), t)
    lsb = curves.at(curves.F(n), t)
    if not lsb > 0:
        raise TrimError(f"module {n}", f"no weight gain at {t:.1f} C (F_{n} {lsb!r} A)")
    return (target - base) / lsb


def _solve_pair(curves: Curves, t_hot: float, t_centre: float, target: float) -> tuple[float, float]:
    """Main code and w1 that put the output on target at both temperatures."""
    rows, rhs = [], []
    for t in (t_hot, t_centre):
        rows.append([curves.at(curves.U(), t), curves.at(curves.F(1), t)])
        rhs.append(target - curves.at(curves.i0, t))
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(matrix[0, 0] * matrix[1, 1]):
        raise TrimError("module 1", f"main code and w1 cannot be told apart at {t_hot:g} and"
                                    f" {t_centre:.1f} C")
    main, w1 = np.linalg.solve(matrix, np.array(rhs))
    return float(main), float(w1)


def _least_worst(curves: Curves, main: int, codes: Sequence[int], n: int, span: np.ndarray,
                 target: float) -> int:
    trial = list(codes)
    worsts = []
    for code in range(WEIGHT_FULL + 1):
        trial[n - 1] = code
        worsts.append(float(np.max(deviation_pct(curves.predict(main, trial)[span], target))))
    return int(np.argmin(worsts))


def _coldest_with_main(curves: Curves, span: np.ndarray, target: float) -> tuple[int, int, float]:
    """Module 1 alone on, and on at 85 C: for each w1 the main code that holds 85 C, and
    the pair of least worst deviation over module 1's span."""
    best = None
    for w1 in range(WEIGHT_FULL + 1):
        codes = [w1, 0, 0, 0]
        held = curves.predict(0, codes)[-1]
        main_unrounded = (target - held) / curves.U()[-1]
        if not -ROUND_MARGIN <= main_unrounded <= MAIN_FULL + ROUND_MARGIN:
            continue
        main = checked_code("main", main_unrounded, MAIN_FULL, "main code")
        worst = float(np.max(deviation_pct(curves.predict(main, codes)[span], target)))
        if best is None or worst < best[0]:
            best = (worst, main, w1, main_unrounded)
    if best is None:
        raise TrimError("main", f"no w1 lets the main code hold {T_HOT_C:g} C inside 0..63")
    return best[1], best[2], best[3]


def format_result(result: TrimResult) -> str:
    """The CLI's text: 'main_code = N', 'wn_code = N', the predicted worst, then '# ' lines."""
    lines = [f"main_code = {result.main_code}"]
    lines += [f"w{n}_code = {code}" for n, code in enumerate(result.weight_codes, start=1)]
    lines.append(f"predicted_worst_pct = {result.worst_pct:.4f}")
    lines += [f"# {note}" for note in result.notes]
    t1 = "on at 85 C" if result.t1_c is None else f"T1 {result.t1_c:.1f} C"
    lines.append(f"# module 1 {t1}; main {result.main_unrounded:.3f} unrounded at"
                 f" {result.anchor_c:.1f} C")
    for n, (w, t) in enumerate(zip(result.weights_unrounded, result.solve_temps_c), start=1):
        if w is not None:
            lines.append(f"# module {n}: weight {w:.3f} unrounded at {t:.1f} C")
    first = "/".join(str(c) for c in (result.first_main,) + result.first_weights)
    lines.append(f"# steps 1 to 3: codes {first}, worst {result.first_worst_pct:.3f} %;"
                 f" step 4: worst {result.worst_pct:.3f} %, tempco {result.tempco_pct:.3f} %,"
                 f" 27 C {result.room_err_pct:+.3f} %")
    return "\n".join(lines)


def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 1 or args[0].startswith("-"):
        print("usage: python3 -m lietrim.trim CURVES.csv", file=sys.stderr)
        return 2
    try:
        result = trim(Curves.load(args[0]))
    except ValueError as exc:
        print(f"trim failed: {exc}", file=sys.stderr)
        return 1
    print(format_result(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
