"""The noise bench: the trim on the circuit's own curves, then .noise on the trimmed output."""

from __future__ import annotations

import ctypes
import math
import os
import re
import sys

import numpy as np

from lietrim import measure, trimbench
from lietrim.curves import CurveError
from lietrim.sim import Ngspice, SimError, signoff_paths
from lietrim.trim import TrimError, trim

SUPPLY = 1.2
POINTS_PER_DECADE = 20
F_START = 0.1
F_STOP = 10e6
SPOTS = (("10hz", 10.0), ("1khz", 1e3), ("100khz", 100e3))
BANDS = (("0p1_10hz", 0.1, 10.0), ("10hz_1mhz", 10.0, 1e6))
# The white level is B of A/f + B through the densities at 10 Hz and 100 kHz. No band of
# the sweep is flat: above about 100 kHz the loops' capacitance rolls the density off.
F_FLICKER = 10.0
F_WHITE = 100e3
RANKED = (10.0, 100e3)
TOP = 6
CELLS = ("ltc_source", "htc_source", "clip_module", "weight_dac", "sum_mirror", "pd_inv")

_TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def netlist(header: str, cells: str) -> list[str]:
    """The trim bench's circuit, plus the output current as a voltage (1 V per A) for .noise."""
    lines = trimbench.netlist(header, cells)
    return ["* lietrim noise bench, written by lietrim/noisebench.py for one run"] + lines[1:] + [
        "HSENSE nsense 0 VOUT 1",
    ]


# ---- vectors of the noise plots

def _strings(array) -> list[str]:
    out = []
    while array and array[len(out)]:
        out.append(array[len(out)].decode())
    return out


def spectrum_plot(spice: Ngspice) -> tuple[str, list[str]]:
    """The plot that holds onoise_spectrum, and its vector names."""
    lib = spice.lib
    lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    found = []
    for plot in _strings(lib.ngSpice_AllPlots()):
        names = _strings(lib.ngSpice_AllVecs(plot.encode()))
        if "onoise_spectrum" in names:
            found.append((plot, names))
    if len(found) != 1:
        raise SimError(f"{len(found)} noise spectra in this process, one expected")
    return found[0]


def device_vectors(names: list[str]) -> list[str]:
    """Each noisy instance's own total, onoise_<instance>. Its generators are named
    onoise_<instance>_<generator>; a built-in resistor has none."""
    noisy = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = set(noisy)

    def generator(name: str) -> bool:
        parts = name.split("_")
        return any("_".join(parts[:k]) in known for k in range(2, len(parts)))

    return [n for n in noisy if not generator(n)]


# ---- device names

def _cell_lines(path: str) -> dict[tuple[str, str], str]:
    """(cell, instance) -> the instance's line, for every subcircuit in a netlist."""
    out: dict[tuple[str, str], str] = {}
    cell = None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt":
                cell = words[1].lower()
            elif key == ".ends":
                cell = None
            elif cell and key[0] in "xmr":
                out[(cell, key)] = line.strip()
    return out


class Names:
    """Short names for ngspice's instance paths: top instance, device, nets, model and W/L,
    read from the run's own netlists (ip/lietrim.spice for the top, the cells for the rest)."""

    def __init__(self, cells: str) -> None:
        top = _cell_lines(os.path.join(trimbench.ROOT, "ip", "lietrim.spice"))
        self.blocks = {inst: line.split()[-1].lower() for (cell, inst), line in top.items()
                       if cell == "lietrim"}
        self.lines = _cell_lines(cells)

    def block(self, path: str) -> str:
        parts = path.split(".")
        if len(parts) > 2 and parts[1] == "xdut":
            return parts[2]
        return "bench"

    def line(self, path: str) -> tuple[str, str | None]:
        """block.device and its netlist line, or the bare path for the bench's own elements."""
        parts = path.split(".")
        if len(parts) < 4 or parts[1] != "xdut":
            return path, None
        cell = self.blocks.get(parts[2])
        return f"{parts[2]}.{parts[3]}", self.lines.get((cell, parts[3])) if cell else None

    def model(self, path: str) -> str:
        _, line = self.line(path)
        if line is None:
            return "bench"
        return [w for w in line.split() if "=" not in w][-1]

    def describe(self, path: str) -> str:
        name, line = self.line(path)
        if line is None:
            return name
        words = [w for w in line.split() if "=" not in w]
        params = dict(w.split("=", 1) for w in line.split() if "=" in w)
        size = f" {params['w']}/{params['l']}" if "w" in params and "l" in params else ""
        if params.get("m", "1") != "1":
            size += f" x{params['m']}"
        return f"{name} ({' '.join(words[1:])}{size})"


def extraction(cells: str) -> str:
    """'extracted' with the blocks that the run's netlist holds from layout, or 'schematic'."""
    drawn, plain = [], []
    with open(cells) as f:
        for line in f:
            match = re.match(r"\*\s+(\w+)(, extracted by \w+)?\s*$", line)
            if match and match.group(1) in CELLS:
                (drawn if match.group(2) else plain).append(match.group(1))
    if not drawn:
        return "schematic"
    return f"extracted ({' '.join(drawn)}; schematic {' '.join(plain) or 'none'})"


# ---- the run

def output_current(spice: Ngspice) -> float:
    spice.command("op")
    return float(-spice.vector("vout#branch")[0])


class Spectrum:
    """The output current noise density (A/sqrt(Hz)) and each noisy instance's own."""

    def __init__(self, spice: Ngspice) -> None:
        self.spice = spice
        self.plot, self.names = spectrum_plot(spice)
        self.freq = spice.vector(f"{self.plot}.frequency")
        self.density = spice.vector(f"{self.plot}.onoise_spectrum")
        points = int(round(math.log10(F_STOP / F_START) * POINTS_PER_DECADE)) + 1
        if len(self.freq) != points or not math.isclose(self.freq[-1], F_STOP, rel_tol=1e-9):
            raise SimError(f"noise sweep has {len(self.freq)} points up to {self.freq[-1]:g} Hz,"
                           f" {points} up to {F_STOP:g} Hz expected")
        self.devices = {n[len("onoise_"):]: spice.vector(f"{self.plot}.{n}")
                        for n in device_vectors(self.names)}
        # the instances' powers must add up to the whole, or some were missed
        total = sum(d ** 2 for d in self.devices.values())
        if not np.allclose(total, self.density ** 2, rtol=1e-6, atol=0.0):
            raise SimError("the instances' noise does not add up to onoise_spectrum")

    def index(self, f: float) -> int:
        i = int(np.argmin(np.abs(np.log(self.freq / f))))
        if not math.isclose(self.freq[i], f, rel_tol=1e-6):
            raise ValueError(f"{f:g} Hz is not a point of the noise sweep")
        return i

    def largest_generator(self, device: str, i: int) -> tuple[str, float]:
        """The device's largest noise generator at point i and its share of the device's power."""
        prefix = f"onoise_{device}_"
        powers = {n[len(prefix):]: self.spice.vector(f"{self.plot}.{n}")[i] ** 2
                  for n in self.names if n.startswith(prefix)}
        if not powers:
            return "thermal", 100.0  # a built-in resistor
        name = max(powers, key=powers.get)
        return name, powers[name] / self.devices[device][i] ** 2 * 100


def noise(spice: Ngspice) -> Spectrum:
    """The noise analysis, after checking that ngspice runs it at 27 C."""
    spice.command("alter vsup ac=1")
    out = spice.command(f"noise v(nsense) vsup dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g} 1")
    temps = [float(m.group(1)) for m in map(_TEMP_LINE.search, out) if m]
    if not temps or any(abs(t - trimbench.T_ROOM) > 1e-9 for t in temps):
        raise SimError(f"noise analysis at {temps or 'an unreported temperature'},"
                       f" {trimbench.T_ROOM:g} C expected")
    return Spectrum(spice)


def largest(spectrum: Spectrum, names: Names, f: float) -> list[str]:
    """Comment lines: the largest instances and the blocks' shares of the power at f."""
    i = spectrum.index(f)
    power = spectrum.density[i] ** 2
    share = {n: d[i] ** 2 / power * 100 for n, d in spectrum.devices.items()}
    lines = [f"{f:g} Hz, {spectrum.density[i] * 1e12:.3g} pA/sqrt(Hz), largest shares of the power:"]
    for n in sorted(share, key=share.get, reverse=True)[:TOP]:
        generator, part = spectrum.largest_generator(n, i)
        lines.append(f"  {share[n]:5.1f} %  {names.describe(n)}, {part:.0f} % of it {generator}")
    for label, group in (("block", names.block), ("model", names.model)):
        sums: dict[str, float] = {}
        for n, value in share.items():
            sums[group(n)] = sums.get(group(n), 0.0) + value
        ranked = sorted(sums, key=sums.get, reverse=True)
        lines.append(f"  by {label}: " + ", ".join(f"{k} {sums[k]:.1f} %" for k in ranked if sums[k] >= 0.1))
    return lines


def figures(freq, density) -> dict[str, float]:
    figs = {}
    for name, f in SPOTS:
        figs[f"density_{name}_pa"] = measure.density_at(freq, density, f) * 1e12
    white = measure.white_density(freq, density, F_FLICKER, F_WHITE)
    figs["white_pa"] = white * 1e12
    figs["corner_hz"] = measure.flicker_corner(freq, density, white)
    for name, lo, hi in BANDS:
        figs[f"rms_{name}_na"] = measure.band_rms(freq, density, lo, hi) * 1e9
    return figs


def trimmed(spice: Ngspice, bench: trimbench.Bench, codes: list[int], cells: str,
            workdir: str) -> int:
    """The trimmed 27 C current from a sweep, the operating point on its own, then the noise."""
    # trimmed current at 27 C, from the sweep and from an operating point
    bench.set_codes(codes[0], codes[1:])
    spice.alter_dc("Vsup", SUPPLY)
    temp, iout = bench.sweep()
    room = np.flatnonzero(np.isclose(temp, trimbench.T_ROOM, atol=1e-6))
    if len(room) != 1:
        raise ValueError("the sweep has no 27 C point")
    i27 = float(iout[room[0]])
    iop = output_current(spice)
    match_pct = abs(iop - i27) / i27 * 100

    # noise, figures and the largest contributors
    spectrum = noise(spice)
    freq, density = spectrum.freq, spectrum.density
    figs = figures(freq, density)

    names = Names(cells)
    for f in RANKED:
        for line in largest(spectrum, names, f):
            print(f"# {line}")

    # density as noise.csv, then the figures
    code_text = "/".join(str(c) for c in codes)
    corner = os.environ.get("SIGNOFF_CORNER", "no named corner")
    with open(os.path.join(workdir, "noise.csv"), "w") as f:
        f.write(f"# output current noise of lietrim at {corner}, {trimbench.T_ROOM:g} C, {SUPPLY:g} V,"
                f" OUT at {trimbench.OUT_BIAS:g} V, codes {code_text} (main/w1/w2/w3/w4),"
                f" {extraction(cells)}, written by lietrim/noisebench.py\n")
        f.write("freq_hz,density_a_per_rthz\n")
        for x, d in zip(freq, density):
            f.write(f"{x:.9e},{d:.9e}\n")

    print(f"main_code = {codes[0]}")
    for n, code in enumerate(codes[1:], start=1):
        print(f"w{n}_code = {code}")
    print(f"iout27_ua = {i27 * 1e6:.6g}")
    print(f"iout_ua = {iop * 1e6:.6g}")
    print(f"iout_match_pct = {match_pct:.3g}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    # the same circuit solved twice: the trim bench's bar for its draw check
    if match_pct > trimbench.DRAW_CHECK_MAX_PCT:
        print(f"noisebench: the operating point gives {iop * 1e6:.6g} uA, the trimmed sweep"
              f" {i27 * 1e6:.6g} uA at 27 C", file=sys.stderr)
        return 1
    return 0


def run(header: str, cells: str, workdir: str) -> int:
    """Curves, trim and noise in one ngspice process, so in one mismatch draw."""
    spice = Ngspice(log_path=os.path.join(workdir, "ngspice.txt"))
    spice.load(netlist(header, cells))
    bench = trimbench.Bench(spice)

    curves = bench.curves()
    curves.save(os.path.join(workdir, "curves.csv"),
                comments=["block curves at 1.2 V, written by lietrim/noisebench.py"])
    result = trim(curves, target=trimbench.TARGET)
    for note in result.notes:
        print(f"# {note}")
    return trimmed(spice, bench, [result.main_code] + list(result.weight_codes), cells, workdir)


def main() -> int:
    paths = signoff_paths("noisebench")
    if paths is None:
        return 2
    try:
        return run(*paths)
    except (SimError, TrimError, CurveError, ValueError, OSError) as exc:
        print(f"noisebench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
