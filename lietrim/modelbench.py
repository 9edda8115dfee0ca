"""The model bench: block benches, the fitted model, its trim, and the transistors with its codes."""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from lietrim import model
from lietrim.curves import CurveError, N_MAIN_BITS, N_MODULES, N_WEIGHT_BITS
from lietrim.model import I_BENCH, ModelError, Params
from lietrim.sim import Ngspice, SimError, signoff_paths
from lietrim.trim import TrimError, trim
from lietrim.trimbench import (Bench, GRID, ROOT, TARGET, T_ROOM, dc_sweep, netlist,
                               temperature_sweep)

SWEEP = np.round(np.arange(-0.5, 2.5001, 0.1), 6)  # ih - it in units of I_BENCH
TOP = 2.5  # the chain's working point for DAC and main steps: every module clipped at il


def bench_lines(header: str, cells: str, vdd: float, body: list[str]) -> list[str]:
    return [f"* lietrim model bench, written by lietrim/modelbench.py for one run",
            f".include {header}", f".include {cells}", f"Vsup vsrc 0 {vdd:g}"] + body + [
            ".options method=gear reltol=1e-4"]


def sources(spice: Ngspice, header: str, cells: str, vdd: float) -> dict[str, np.ndarray]:
    """Both sources with their next-stage loads: ilm, il_n, it_n, ih_n over temperature."""
    spice.load(bench_lines(header, cells, vdd, [
        "XLTC vsrc 0 ilm il1 il2 il3 il4 it1 it2 it3 it4 0 vsrc ltc_source",
        "XHTC vsrc 0 ih1 ih2 ih3 ih4 0 vsrc htc_source",
        f".include {os.path.join(ROOT, 'benches', 'ltc_loads.inc')}",
        f".include {os.path.join(ROOT, 'benches', 'htc_loads.inc')}"]))
    probes = {"ilm": "vprm", "il1": "vprl", "ih1": "vprh"}
    for n in range(2, N_MODULES + 1):
        probes[f"il{n}"] = f"vprl{n}"
        probes[f"ih{n}"] = f"vprh{n}"
    for n in range(1, N_MODULES + 1):
        probes[f"it{n}"] = f"vprt{n}"
    temp, vecs = temperature_sweep(spice, [f"{p}#branch" for p in probes.values()])
    out = {name: vecs[f"{p}#branch"] for name, p in probes.items()}
    out["temp"] = temp
    return out


class Chain:
    """Four clip modules into their DACs into the summing mirror (benches/model_chain.inc)."""

    VECTORS = ([f"vf{n}#branch" for n in range(1, 5)] + [f"vit{n}#branch" for n in range(1, 5)]
               + [f"viw{n}#branch" for n in range(1, 5)] + ["voutc#branch"])

    def __init__(self, spice: Ngspice, header: str, cells: str, vdd: float) -> None:
        self.spice = spice
        spice.load(bench_lines(header, cells, vdd, [
            f".include {os.path.join(ROOT, 'benches', 'model_chain.inc')}"]))

    def sweep(self, x: float) -> tuple[np.ndarray, dict[str, np.ndarray]]:
        """The chain on the grid, with 27 C interpolated between 25 and 30 C: the chain has
        no loop of its own, its currents move smoothly with temperature, and a second sweep
        for 27 C would double the bench's time."""
        self.spice.alter_dc("VX", x)
        start, stop, step = GRID
        grid = dc_sweep(self.spice, start, stop, step, self.VECTORS)
        temp = np.sort(np.append(grid["temp"], T_ROOM))
        v = {name: np.interp(temp, grid["temp"], grid[name]) for name in self.VECTORS}
        return temp, {
            "f": np.array([v[f"vf{n}#branch"] for n in range(1, 5)]),
            "it": np.array([v[f"vit{n}#branch"] for n in range(1, 5)]),
            "iw": np.array([v[f"viw{n}#branch"] for n in range(1, 5)]),
            "out": -v["voutc#branch"],  # a sink
        }

    def with_bit(self, source: str, x: float) -> dict[str, np.ndarray]:
        self.spice.alter_dc(source, 1)
        _, v = self.sweep(x)
        self.spice.alter_dc(source, 0)
        return v


def fit(src: dict[str, np.ndarray], chain: Chain) -> Params:
    temp = src["temp"]
    npts = temp.size
    runs = []
    for x in SWEEP:
        t, v = chain.sweep(float(x))
        if not np.allclose(t, temp):
            raise ModelError("the chain's temperature grid differs from the sources'")
        runs.append(v)
    top = runs[-1]
    if not np.isclose(SWEEP[-1], TOP):
        raise ModelError("the module sweep must end at the chain's working point")

    # modules: f against ih - it, it taken where the module conducts (its leg saturated)
    shape = (N_MODULES, npts)
    floor, gain, knee, ceiling, width_lo, width_hi = (np.zeros(shape) for _ in range(6))
    for i in range(N_MODULES):
        it_sat = top["it"][i]
        for p in range(npts):
            ih = (i + 1) * I_BENCH + SWEEP * I_BENCH
            f = np.array([r["f"][i, p] for r in runs])
            (floor[i, p], gain[i, p], knee[i, p], ceiling[i, p], width_lo[i, p],
             width_hi[i, p]) = model.fit_module(ih - it_sat[p], f)

    # weight DACs and the summing mirror, every module clipped
    dac_step = np.zeros((N_MODULES, N_WEIGHT_BITS, npts))
    dac_on = [chain.with_bit(f"VCB{j}", TOP) for j in range(N_WEIGHT_BITS)]
    msb = dac_on[-1]
    k = (msb["out"] - top["out"]) / (msb["iw"] - top["iw"]).sum(axis=0)
    for j, v in enumerate(dac_on):
        dac_step[:, j] = (v["iw"] - top["iw"]) / top["f"]
    main_on = [chain.with_bit(f"VCBM{b}", TOP) for b in range(N_MAIN_BITS)]
    main_step = np.array([(v["out"] - top["out"]) / (k * I_BENCH) for v in main_on])
    main_const = (top["out"] / k - top["iw"].sum(axis=0)) / I_BENCH

    return Params(temp_c=temp, u_main=src["ilm"],
                  il=np.array([src[f"il{n}"] for n in range(1, 5)]),
                  it=np.array([src[f"it{n}"] for n in range(1, 5)]),
                  ih=np.array([src[f"ih{n}"] for n in range(1, 5)]),
                  floor=floor, gain=gain, knee=knee, ceiling=ceiling, width_lo=width_lo,
                  width_hi=width_hi, dac_step=dac_step, k=k, main_const=main_const,
                  main_step=main_step)


CHECK_WEIGHTS = (1, 7, 8, 15, 16, 17, 24, 31)
CHECK_MAIN = (0, 15, 16, 31, 32, 33, 47, 48, 63)


def check_codes(chain: Chain, p: Params) -> dict[str, float]:
    """The chain at 27 C with whole codes set, against the model's bit sum: the worst
    difference in LSB of each DAC (f/32 for the weights, K*u/20 for the main trim)."""
    i27 = int(np.flatnonzero(np.isclose(p.temp_c, T_ROOM))[0])
    chain.spice.alter_dc("VX", TOP)

    def point() -> dict[str, np.ndarray]:
        res = chain.spice.dc_temp(T_ROOM, T_ROOM, 1, vectors=Chain.VECTORS)
        return {"f": np.array([res[f"vf{n}#branch"][0] for n in range(1, 5)]),
                "iw": np.array([res[f"viw{n}#branch"][0] for n in range(1, 5)]),
                "out": -res["voutc#branch"][0]}

    def set_bits(prefix: str, width: int, code: int) -> None:
        for j, b in enumerate(model.bits(code, width)):
            chain.spice.alter_dc(f"{prefix}{j}", b)

    base = point()
    worst_w = 0.0
    for code in CHECK_WEIGHTS:
        set_bits("VCB", N_WEIGHT_BITS, code)
        v = point()
        for n in range(1, N_MODULES + 1):
            want = model.weight(p, n, code)[i27] * v["f"][n - 1]
            worst_w = max(worst_w, abs(v["iw"][n - 1] - base["iw"][n - 1] - want)
                          / (v["f"][n - 1] / 32))
    set_bits("VCB", N_WEIGHT_BITS, 0)
    worst_m = 0.0
    for code in CHECK_MAIN:
        set_bits("VCBM", N_MAIN_BITS, code)
        v = point()
        want = p.k[i27] * (model.main_units(p, code)[i27] * I_BENCH + v["iw"].sum())
        worst_m = max(worst_m, abs(v["out"] - want) / (p.k[i27] * I_BENCH / 20))
    set_bits("VCBM", N_MAIN_BITS, 0)
    return {"dac_check_lsb": worst_w, "main_check_lsb": worst_m}


def linearity_figures(p: Params, workdir: str) -> dict[str, float]:
    """INL and DNL of every weight DAC and of the main trim at each grid temperature by the
    model's bit steps, the worst of each; the 27 C curves go to linearity.csv."""
    i27 = int(np.flatnonzero(np.isclose(p.temp_c, T_ROOM))[0])
    figs = {"dac_inl_lsb": 0.0, "dac_dnl_lsb": 0.0, "main_inl_lsb": 0.0, "main_dnl_lsb": 0.0}
    rows = {}
    for t in range(p.temp_c.size):
        for n in range(1, N_MODULES + 1):
            inl, dnl = model.linearity(p.dac_step[n - 1, :, t])
            figs["dac_inl_lsb"] = max(figs["dac_inl_lsb"], float(np.max(np.abs(inl))))
            figs["dac_dnl_lsb"] = max(figs["dac_dnl_lsb"], float(np.max(np.abs(dnl))))
            if t == i27:
                rows[f"w{n}"] = (inl, dnl)
        inl, dnl = model.linearity(p.main_step[:, t])
        figs["main_inl_lsb"] = max(figs["main_inl_lsb"], float(np.max(np.abs(inl))))
        figs["main_dnl_lsb"] = max(figs["main_dnl_lsb"], float(np.max(np.abs(dnl))))
        if t == i27:
            rows["main"] = (inl, dnl)
    with open(os.path.join(workdir, "linearity.csv"), "w") as f:
        f.write("# INL and DNL at 27 C by the model (LSB of the end-point line),"
                " written by lietrim/modelbench.py\n")
        f.write("dac,code,inl_lsb,dnl_lsb\n")
        for name, (inl, dnl) in rows.items():
            for code, value in enumerate(inl):
                step = f"{dnl[code - 1]:.6f}" if code > 0 else ""
                f.write(f"{name},{code},{value:.6f},{step}\n")
    return figs


def block_figures(p: Params) -> dict[str, float]:
    """Fitted figures at 27 C, and the worst over the grid of the unit ratios."""
    i27 = int(np.flatnonzero(np.isclose(p.temp_c, T_ROOM))[0])
    figs = {
        "u27_ua": p.il[0, i27] * 1e6,
        "ilm27_ua": p.u_main[i27] * 1e6,
        "ih27_ua": p.ih[0, i27] * 1e6,
        "k27": p.k[i27],
        "main_const27": p.main_const[i27],
        "main_lsb27": p.main_step[:, i27].sum() / 63,
        "threshold_err_pct": model.threshold_err_pct(p),
        "dac_step_err_pct": model.dac_step_err_pct(p),
    }
    for n in range(1, N_MODULES + 1):
        figs[f"knee{n}_na"] = p.knee[n - 1, i27] * 1e9
        figs[f"gain{n}"] = p.gain[n - 1, i27]
        figs[f"ceiling{n}"] = p.ceiling[n - 1, i27]
    return figs


def run(header: str, cells: str, workdir: str, supplies: list[float], blocks_only: bool,
        check: bool) -> int:
    spice = Ngspice(log_path=os.path.join(workdir, "ngspice.txt"))
    params = {}
    checked = {}
    for vdd in supplies:
        src = sources(spice, header, cells, vdd)
        chain = Chain(spice, header, cells, vdd)
        params[vdd] = fit(src, chain)
        params[vdd].save(os.path.join(workdir, f"params_{vdd:g}.csv"),
                         f"model parameters at {vdd:g} V, written by lietrim/modelbench.py")
        if check and vdd == 1.2:
            checked = check_codes(chain, params[vdd])
    nominal = params[1.2]
    figs = block_figures(nominal)
    figs.update(linearity_figures(nominal, workdir))
    figs.update(checked)

    # A die that the trim refuses still has its fitted figures printed, so the rows on them
    # judge it; the figures of the trimmed output are then missing, and their rows fail.
    try:
        result = trim(model.curves(nominal), target=TARGET)
    except TrimError as exc:
        print(f"# the trim refused the model's die: {str(exc).replace('=', ':')}")
        for name, value in figs.items():
            print(f"{name} = {value:.6g}")
        return 0
    codes = list(result.weight_codes)
    predicted = {vdd: model.output(p, result.main_code, codes) for vdd, p in params.items()}
    figs["model_worst_pct"] = float(np.max(np.abs(predicted[1.2] / TARGET - 1)) * 100)
    _, figs["ripple_pct"] = model.continuous_codes(model.curves(nominal), TARGET)

    if not blocks_only:
        spice.load(netlist(header, cells))
        ip = Bench(spice)
        ip.set_codes(result.main_code, codes)
        rows = []
        for vdd in supplies:
            spice.alter_dc("Vsup", vdd)
            temp, iout = ip.sweep()
            if not np.allclose(temp, nominal.temp_c):
                raise ModelError("the transistors' grid differs from the model's")
            tag = "" if vdd == 1.2 else f"_{vdd:g}".replace(".", "v")
            figs[f"agree{tag}_pct"] = model.agreement_pct(predicted[vdd], iout, TARGET)
            if vdd == 1.2:
                figs["tran_worst_pct"] = float(np.max(np.abs(iout / TARGET - 1)) * 100)
            rows.append((vdd, temp, predicted[vdd], iout))
        with open(os.path.join(workdir, "model.csv"), "w") as f:
            f.write("# trimmed output (A), model and transistors with the model's codes,"
                    " written by lietrim/modelbench.py\n")
            f.write("vdd,temp_c,model,transistors\n")
            for vdd, temp, pred, iout in rows:
                for t, a, b in zip(temp, pred, iout):
                    f.write(f"{vdd:g},{t:g},{a:.9e},{b:.9e}\n")

    print(f"main_code = {result.main_code}")
    for n, code in enumerate(codes, start=1):
        print(f"w{n}_code = {code}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lietrim.modelbench")
    ap.add_argument("--supplies", default="1.2",
                    help="comma-separated supplies; 1.2 must be among them (the trim's)")
    ap.add_argument("--blocks-only", action="store_true",
                    help="fit and trim the model, without the transistors' sweep")
    ap.add_argument("--check-codes", action="store_true",
                    help="also set whole DAC codes in the chain at 27 C against the model")
    args = ap.parse_args(argv)
    supplies = [float(s) for s in args.supplies.split(",")]
    if 1.2 not in supplies:
        print("modelbench: the trim runs at 1.2 V, so --supplies must hold 1.2", file=sys.stderr)
        return 2
    paths = signoff_paths("modelbench")
    if paths is None:
        return 2
    try:
        return run(*paths, supplies, args.blocks_only, args.check_codes)
    except (SimError, CurveError, ModelError, ValueError) as exc:
        print(f"modelbench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
