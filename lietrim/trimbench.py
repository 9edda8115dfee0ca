"""The trim bench: block curves, the trim, then the trimmed circuit swept, all in one draw.

signoff runs it once per corner and mismatch sample, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR set. The curves, the trim and the sweeps share one ngspice process, so
they see one mismatch draw, and the all-zero curve is simulated once more at the end to
show it (draw_check_pct). Exit status 1 when a simulation, the trim or a check fails.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys

import numpy as np

from lietrim import measure
from lietrim.curves import Curves, CurveError, N_MAIN_BITS, N_MODULES, N_WEIGHT_BITS
from lietrim.sim import Ngspice, SimError
from lietrim.trim import TrimError, trim

TARGET = 20e-6
GRID = (-40.0, 85.0, 5.0)
T_ROOM = 27.0
ROOM_STEPS = 8  # -40 to 27 C in steps of 8.375 K, exact in binary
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


def netlist(header: str, cells: str, nodeset: str | None = None) -> list[str]:
    """The bench circuit: the IP in its fixture, supply and output held by sources."""
    lines = [
        "* lietrim trim bench, written by lietrim/trimbench.py for one run",
        f".include {header}",
        f".include {cells}",
        f".include {os.path.join(ROOT, 'ip', 'lietrim.spice')}",
        ".param mcode=0 w1code=0 w2code=0 w3code=0 w4code=0",
        f".include {os.path.join(ROOT, 'benches', 'fixture.inc')}",
        "Vsup vsrc 0 1.2",
        f"VOUT out 0 {OUT_BIAS}",
        ".options method=gear reltol=1e-4",
    ]
    if nodeset:
        lines.append(f".include {nodeset}")
    return lines


_NODE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# nets whose voltage follows a code bit (the pins, and each main or weight leg between its
# PMOS and its switch): a start held there fights the bit and costs more than it saves
_CODE_NETS = re.compile(r"^(c[mw]\d+|d[mw]\d+|m[0-5]|w[1-4]_[0-4])$|"
                        r"\.xsum\.[xy][0-5]$|\.xwd[1-4]\.(d|ma)[0-4]$")


def write_nodeset(header: str, cells: str, path: str) -> int:
    """The operating point at the grid's cold end, all codes 0, as .nodeset lines.

    From nothing, every sweep's first point at -40 C takes about a thousand Newton
    iterations and a sweep that ends there walking down is as slow; from this start the
    whole sweep up takes about a hundred. The values only guide the solver; the circuit
    that is trimmed solves its own points. This runs in a process of its own, so the
    trimmed circuit is loaded once, with its own draw."""
    spice = Ngspice(log_path=path + ".log")
    spice.load(netlist(header, cells))
    spice.dc_temp(GRID[0], GRID[0], 1.0, vectors=["vout#branch"])
    out = spice.command("print all")
    lines = []
    for line in out:
        found = _NODE.match(line)
        if not found:
            continue
        name, value = found.groups()
        if "#" in name or name in ("temp-sweep", "vsrc", "out") or _CODE_NETS.search(name):
            continue
        lines.append(f".nodeset v({name})={float(value):.6g}")
    if not lines:
        raise SimError("the operating point gave no node voltages for the nodeset")
    with open(path, "w") as f:
        f.write("* cold-end operating point as a start, written by lietrim/trimbench.py\n")
        f.write("\n".join(lines) + "\n")
    return len(lines)


class Bench:
    def __init__(self, spice: Ngspice) -> None:
        self.spice = spice

    def set_bits(self, sources: list[str], code: int) -> None:
        for k, src in enumerate(sources):
            self.spice.alter_dc(src, (code >> k) & 1)

    def set_codes(self, main_code: int, weights: list[int]) -> None:
        self.set_bits(main_sources(), main_code)
        for n in range(1, N_MODULES + 1):
            self.set_bits(weight_sources(n), weights[n - 1])

    def sweep(self) -> tuple[np.ndarray, np.ndarray]:
        """The output on the grid and at 27 C, both sweeps walking up from the cold end."""
        start, stop, step = GRID
        grid = self._dc(start, stop, step)
        room = self._dc(start, T_ROOM, (T_ROOM - start) / ROOM_STEPS)
        temp = np.append(grid["temp"], room["temp"][-1])
        iout = -np.append(grid["vout#branch"], room["vout#branch"][-1])  # a sink
        order = np.argsort(temp, kind="stable")
        return temp[order], iout[order]

    def _dc(self, start: float, stop: float, step: float) -> dict[str, np.ndarray]:
        """One temperature sweep; if it does not start, the same points once more from the
        other end (printed), and a second failure stops the bench."""
        try:
            return self.spice.dc_temp(start, stop, step, vectors=["vout#branch"])
        except SimError as exc:
            why = str(exc)[:80].replace("=", ":")  # a note must not read as a figure
            print(f"# sweep {start:g} to {stop:g} C did not start ({why}...); solved again"
                  " from the other end")
        res = self.spice.dc_temp(stop, start, -step, vectors=["vout#branch"])
        return {k: v[::-1] for k, v in res.items()}

    def curves(self) -> Curves:
        self.spice.alter_dc("Vsup", 1.2)
        self.set_codes(0, [0, 0, 0, 0])
        temp, i0 = self.sweep()
        m = np.zeros((N_MAIN_BITS, len(temp)))
        for k, src in enumerate(main_sources()):
            self.spice.alter_dc(src, 1)
            m[k] = self.sweep()[1] - i0
            self.spice.alter_dc(src, 0)
        w = np.zeros((N_MODULES, N_WEIGHT_BITS, len(temp)))
        for n in range(1, N_MODULES + 1):
            for j, src in enumerate(weight_sources(n)):
                self.spice.alter_dc(src, 1)
                w[n - 1, j] = self.sweep()[1] - i0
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
    }


def run(header: str, cells: str, workdir: str) -> int:
    nodeset = os.path.join(workdir, "nodeset.inc")
    warm = subprocess.run([sys.executable, "-m", "lietrim.trimbench", "--nodeset", nodeset],
                          cwd=ROOT, capture_output=True, text=True)
    if warm.returncode != 0:
        raise SimError(f"the cold-end start did not solve: {warm.stderr.strip()[-300:]}")

    spice = Ngspice(log_path=os.path.join(workdir, "ngspice.txt"))
    spice.load(netlist(header, cells, nodeset))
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
        sweeps[vdd] = bench.sweep()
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
    _, i0_again = bench.sweep()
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


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"trimbench: {exc.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    try:
        if args[:1] == ["--nodeset"] and len(args) == 2:
            write_nodeset(header, cells, args[1])
            return 0
        if args:
            print("usage: python3 -m lietrim.trimbench [--nodeset FILE]", file=sys.stderr)
            return 2
        return run(header, cells, workdir)
    except (SimError, TrimError, CurveError, ValueError) as exc:
        print(f"trimbench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
