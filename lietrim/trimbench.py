"""The trim bench: block curves, the trim, then the trimmed circuit swept, all in one draw."""

from __future__ import annotations

import os
import sys

import numpy as np

from lietrim import measure
from lietrim.curves import Curves, CurveError, N_MAIN_BITS, N_MODULES, N_WEIGHT_BITS
from lietrim.sim import Ngspice, SimError, signoff_paths
from lietrim.trim import TrimError, trim

TARGET = 20e-6
GRID = (-40.0, 85.0, 5.0)
T_ROOM = 27.0
FINE_STEP = 1.0  # K, the curves' sweep: whole degrees hold the grid and 27 C
SUPPLIES = (1.08, 1.2, 1.32)
OUT_BIAS = 0.6  # mid-compliance
# A new mismatch draw moves the output by about 1 %; solving the same circuit twice agrees
# to the solver's tolerance (reltol = 1e-4, 0.01 %). Between the two lies the bar.
DRAW_CHECK_MAX_PCT = 0.01

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main_sources() -> list[str]:
    return [f"VCM{k}" for k in range(N_MAIN_BITS)]


def weight_sources(n: int) -> list[str]:
    return [f"VCW{n}{j}" for j in range(N_WEIGHT_BITS)]


def netlist(header: str, cells: str) -> list[str]:
    """The bench circuit: the IP in its fixture, supply and output held by sources."""
    return [
        "* lietrim trim bench, written by lietrim/trimbench.py for one run",
        f".include {header}",
        f".include {cells}",
        f".include {os.path.join(ROOT, 'ip', 'lietrim.spice')}",
        ".param mcode=0 w1code=0 w2code=0 w3code=0 w4code=0",
        f".include {os.path.join(ROOT, 'benches', 'fixture.inc')}",
        "Vsup vsrc 0 1.2",
        f"VOUT out 0 {OUT_BIAS}",
        # noopiter: the first point goes straight to gmin stepping, where a plain Newton
        # start from nothing never converged here and cost 100 iterations a sweep.
        # rshunt: 1 TOhm from every node, 1 pA at 1 V, because with the drawn blocks
        # extracted one point near -20 C of every downward sweep fell back to gmin stepping
        # (17 s a sweep against 6 s).
        ".options method=gear reltol=1e-4 noopiter rshunt=1e12",
    ]


def temperature_sweep(spice: Ngspice, vectors: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The named vectors on the grid and at 27 C, in ascending temperature.

    Each sweep's first point is solved from nothing, which takes about 400 Newton iterations
    at 85 C and a thousand at -40 C, against three or four for each later 1 K step. So one
    sweep runs from 85 down to -40 C in 1 K steps, which passes through 27 C and every grid
    point, and the grid and 27 C are taken from it."""
    start, stop, step = GRID
    fine = dc_sweep(spice, stop, start, -FINE_STEP, vectors)
    temp = fine["temp"]
    want = np.append(np.arange(start, stop + step / 2, step), T_ROOM)
    pick = [int(np.argmin(np.abs(temp - t))) for t in want]
    if any(abs(temp[i] - t) > 1e-6 for i, t in zip(pick, want)):
        raise SimError("the 1 K sweep misses a grid point or 27 C")
    order = np.argsort(temp[pick], kind="stable")
    pick = [pick[i] for i in order]
    return temp[pick], {v: fine[v][pick] for v in vectors}


def dc_sweep(spice: Ngspice, start: float, stop: float, step: float,
        vectors: list[str]) -> dict[str, np.ndarray]:
    """One temperature sweep, in ascending temperature; if it does not start, the same
    points once more from the other end (printed), and a second failure stops the bench."""
    try:
        res = spice.dc_temp(start, stop, step, vectors=vectors)
    except SimError as exc:
        why = str(exc)[:80].replace("=", ":")  # a note must not read as a figure
        print(f"# sweep {start:g} to {stop:g} C did not start ({why}...); solved again"
              " from the other end")
        res = spice.dc_temp(stop, start, -step, vectors=vectors)
    if res["temp"][0] > res["temp"][-1]:
        res = {k: v[::-1] for k, v in res.items()}
    return res


# curves, the trimmed die at three supplies, the draw check
N_SWEEPS = 1 + N_MAIN_BITS + N_MODULES * N_WEIGHT_BITS + len(SUPPLIES) + 1


class Bench:
    def __init__(self, spice: Ngspice) -> None:
        self.spice = spice
        self.done = 0

    def set_bits(self, sources: list[str], code: int) -> None:
        for k, src in enumerate(sources):
            self.spice.alter_dc(src, (code >> k) & 1)

    def set_codes(self, main_code: int, weights: list[int]) -> None:
        self.set_bits(main_sources(), main_code)
        for n in range(1, N_MODULES + 1):
            self.set_bits(weight_sources(n), weights[n - 1])

    def sweep(self, label: str = "") -> tuple[np.ndarray, np.ndarray]:
        """The output on the grid and at 27 C; a label prints the trim run's progress."""
        if label:
            self.done += 1
            print(f"# sweep {self.done} of {N_SWEEPS}: {label}", flush=True)
        temp, vecs = temperature_sweep(self.spice, ["vout#branch"])
        return temp, -vecs["vout#branch"]  # a sink

    def curves(self) -> Curves:
        self.spice.alter_dc("Vsup", 1.2)
        self.set_codes(0, [0, 0, 0, 0])
        temp, i0 = self.sweep("all codes 0")
        m = np.zeros((N_MAIN_BITS, len(temp)))
        for k, src in enumerate(main_sources()):
            self.spice.alter_dc(src, 1)
            m[k] = self.sweep(f"main bit {k}")[1] - i0
            self.spice.alter_dc(src, 0)
        w = np.zeros((N_MODULES, N_WEIGHT_BITS, len(temp)))
        for n in range(1, N_MODULES + 1):
            for j, src in enumerate(weight_sources(n)):
                self.spice.alter_dc(src, 1)
                w[n - 1, j] = self.sweep(f"module {n} bit {j}")[1] - i0
                self.spice.alter_dc(src, 0)
        return Curves(temp_c=temp, i0=i0, m=m, w=w)


def figures(sweeps: dict[float, tuple[np.ndarray, np.ndarray]]) -> dict[str, float]:
    temp, i12 = sweeps[1.2]
    idx27 = np.flatnonzero(np.isclose(temp, T_ROOM, atol=1e-6))
    if len(idx27) != 1:
        raise ValueError("the sweep has no 27 C point")
    i27 = float(i12[idx27[0]])
    return {
        "err_1v2_pct": measure.worst_dev_pct(i12, TARGET),
        "iout27_err_pct": float(measure.err_pct(i27, TARGET)),
        "tc_1v2_pct": measure.worst_dev_pct(i12, i27),
        "tc_1v08_pct": measure.worst_dev_pct(sweeps[1.08][1], i27),
        "tc_1v32_pct": measure.worst_dev_pct(sweeps[1.32][1], i27),
        "line_trimmed_pct": line_change_pct(sweeps),
    }


def line_change_pct(sweeps: dict[float, tuple[np.ndarray, np.ndarray]]) -> float:
    """The trimmed line as the line row takes it: at each temperature the change over the
    supplies (max - min) as a share of the 1.2 V value; the worst temperature's."""
    missing = [v for v in SUPPLIES if v not in sweeps]
    if missing:
        raise ValueError(f"no trimmed sweep at {missing[0]:g} V")
    temp = sweeps[1.2][0]
    for v in SUPPLIES:
        if not np.array_equal(sweeps[v][0], temp):
            raise ValueError(f"the {v:g} V sweep is not on the 1.2 V sweep's temperatures")
    outputs = np.array([sweeps[v][1] for v in SUPPLIES])
    return max(measure.change_pct(outputs[:, k], sweeps[1.2][1][k]) for k in range(temp.size))


def run(header: str, cells: str, workdir: str) -> int:
    """signoff runs this once per corner and mismatch sample. The curves, the trim and the
    sweeps share one ngspice process, so they see one mismatch draw, and the all-zero curve
    is simulated once more at the end to show it (draw_check_pct)."""
    spice = Ngspice(log_path=os.path.join(workdir, "ngspice.txt"))
    spice.load(netlist(header, cells))
    bench = Bench(spice)

    curves = bench.curves()
    curves.save(os.path.join(workdir, "curves.csv"),
                comments=["block curves at 1.2 V, written by lietrim/trimbench.py"])
    result = trim(curves, target=TARGET)
    for note in result.notes:
        print(f"# {note}")
    first = "/".join(str(c) for c in (result.first_main,) + result.first_weights)
    print(f"# steps 1 to 3 gave {first}, predicted worst {result.first_worst_pct:.3f} %")

    bench.set_codes(result.main_code, list(result.weight_codes))
    sweeps = {}
    for vdd in SUPPLIES:
        spice.alter_dc("Vsup", vdd)
        sweeps[vdd] = bench.sweep(f"trimmed at {vdd:g} V")
    with open(os.path.join(workdir, "trimmed.csv"), "w") as f:
        f.write("# trimmed output (A), written by lietrim/trimbench.py\n")
        f.write("temp_c,iout_1v08,iout_1v2,iout_1v32\n")
        for i, t in enumerate(sweeps[1.2][0]):
            f.write(f"{t:g},{sweeps[1.08][1][i]:.9e},{sweeps[1.2][1][i]:.9e},"
                    f"{sweeps[1.32][1][i]:.9e}\n")

    figs = figures(sweeps)
    predicted = curves.predict(result.main_code, list(result.weight_codes))
    figs["predicted_worst_pct"] = result.worst_pct
    figs["superposition_pct"] = float(np.max(np.abs(predicted - sweeps[1.2][1])) / TARGET * 100)

    spice.alter_dc("Vsup", 1.2)
    bench.set_codes(0, [0, 0, 0, 0])
    _, i0_again = bench.sweep("all codes 0 again, the draw check")
    figs["draw_check_pct"] = float(np.max(np.abs(i0_again - curves.i0) / np.abs(curves.i0)) * 100)

    print(f"main_code = {result.main_code}")
    for n, code in enumerate(result.weight_codes, start=1):
        print(f"w{n}_code = {code}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    if figs["draw_check_pct"] > DRAW_CHECK_MAX_PCT:
        print(f"trimbench: the all-zero curve did not repeat ({figs['draw_check_pct']:.3g} %)",
              file=sys.stderr)
        return 1
    return 0


def main() -> int:
    paths = signoff_paths("trimbench")
    if paths is None:
        return 2
    try:
        return run(*paths)
    except (SimError, TrimError, CurveError, ValueError) as exc:
        print(f"trimbench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
