"""Long records by the model: mismatch, residual split, linearity, supply (make records)."""

from __future__ import annotations

import argparse
import dataclasses
import glob
import json
import os
import re
import sys

import numpy as np

from lietrim import model
from lietrim.curves import N_MODULES
from lietrim.model import ModelError, Params
from lietrim.trim import TrimError, trim

TARGET = 20e-6
DIES = 1000
SEED = 1
YIELD_LIMITS_PCT = (3.0, 1.5, 1.0)
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
RES_CROSSINGS = ("ss_resbcs", "ff_reswcs")
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    """A run folder, figure or file that a record needs and does not find."""


def figures(log_path: str) -> dict[str, float]:
    """The 'name = value' lines of a bench's output."""
    if not os.path.isfile(log_path):
        raise RecordError(f"no bench output {log_path}")
    out = {}
    with open(log_path) as f:
        for line in f:
            m = _FIGURE.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError as exc:
                    raise RecordError(f"{log_path}: {line.strip()!r} is not a figure") from exc
    if not out:
        raise RecordError(f"{log_path} holds no figures")
    return out


def need(figs: dict[str, float], name: str, where: str) -> float:
    if name not in figs:
        raise RecordError(f"{where}: no figure {name}")
    return figs[name]


# ---- mismatch by the model: each block's draws from the sampled block benches
BLOCKS = {
    "ltc_source": [("u_main", None), ("il", None), ("it", None)],
    "htc_source": [("ih", None)],
    "sum_mirror": [("k", None), ("main_const", None), ("main_step", None)],
}
for _n in range(N_MODULES):
    BLOCKS[f"clip_module_{_n + 1}"] = [(name, _n) for name in
                                       ("floor", "gain", "knee", "ceiling", "width_lo", "width_hi")]
    BLOCKS[f"weight_dac_{_n + 1}"] = [("dac_step", _n)]


def _part(p: Params, name: str, index: int | None) -> np.ndarray:
    arr = getattr(p, name)
    return arr if index is None else arr[index]


def deviations(nominal: Params, samples: list[Params]) -> dict[str, list[list[np.ndarray]]]:
    """Per block, the samples' departures from the nominal die, field by field."""
    for s in samples:
        if not np.allclose(s.temp_c, nominal.temp_c):
            raise RecordError("a sample's temperature grid differs from the nominal die's")
    return {block: [[_part(s, name, i) - _part(nominal, name, i) for name, i in fields]
                    for s in samples] for block, fields in BLOCKS.items()}


def draw(nominal: Params, pools: dict[str, list[list[np.ndarray]]],
         rng: np.random.Generator) -> Params:
    """One die: each block's departure is Gaussian with its samples' mean and covariance
    (a random combination of the samples' departures about their mean)."""
    fields = {f.name: np.array(getattr(nominal, f.name)) for f in dataclasses.fields(Params)}
    for block, spec in BLOCKS.items():
        pool = pools[block]
        count = len(pool)
        if count < 2:
            raise RecordError(f"{block}: a covariance needs two samples or more")
        z = rng.standard_normal(count) / np.sqrt(count - 1)
        for k, (name, index) in enumerate(spec):
            stack = np.array([sample[k] for sample in pool])
            mean = stack.mean(axis=0)
            delta = mean + np.tensordot(z, stack - mean, axes=1)
            if index is None:
                fields[name] = fields[name] + delta
            else:
                fields[name][index] = fields[name][index] + delta
    return Params(**fields)


def worst_after_trim(p: Params) -> tuple[float, tuple[int, ...]]:
    """The model's trimmed worst deviation from 20 uA, and the codes; inf where the trim
    refuses the die (it counts as a miss)."""
    try:
        res = trim(model.curves(p), target=TARGET)
    except TrimError:
        return float("inf"), ()
    out = model.output(p, res.main_code, list(res.weight_codes))
    return float(np.max(np.abs(out / TARGET - 1)) * 100), (res.main_code,) + tuple(res.weight_codes)


def statistics(worst: np.ndarray) -> dict[str, float]:
    """Mean, sigma and mean + 3 sigma of the trimmed dies' worst error; yields at the limits
    (a refused die is a miss)."""
    worst = np.asarray(worst, dtype=float)
    if worst.size < 2:
        raise RecordError("statistics need two dies or more")
    trimmed = worst[np.isfinite(worst)]
    if trimmed.size < 2:
        raise RecordError("fewer than two dies trimmed")
    out = {"dies": float(worst.size), "refused": float(worst.size - trimmed.size),
           "mean_pct": float(trimmed.mean()), "sigma_pct": float(trimmed.std(ddof=1)),
           "max_pct": float(trimmed.max())}
    out["mean_3sigma_pct"] = out["mean_pct"] + 3 * out["sigma_pct"]
    for limit in YIELD_LIMITS_PCT:
        out[f"yield_{limit:g}_pct"] = float(np.mean(worst <= limit) * 100)
    return out


# ---- reading the runs
def run_folder(root: str, bench: str, corner: str) -> str:
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path):
        raise RecordError(f"no run folder {path}")
    return path


def sample_folders(root: str, bench: str) -> list[str]:
    found = glob.glob(os.path.join(root, "spec", bench, "tt_sample_*"))
    found.sort(key=lambda p: int(p.rsplit("_", 1)[1]))
    if not found:
        raise RecordError(f"no mismatch samples under {os.path.join(root, 'spec', bench)}")
    return found


def write_csv(path: str, comment: list[str], header: list[str], rows: list[list]) -> None:
    with open(path, "w") as f:
        for line in comment:
            f.write(f"# {line}\n")
        f.write(",".join(header) + "\n")
        for row in rows:
            f.write(",".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in row) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lietrim.records")
    sub = ap.add_subparsers(dest="what", required=True)
    rec = sub.add_parser("model", help="the model's records from build/records (make records)")
    rec.add_argument("runs", help="build/records, as make records leaves it")
    rec.add_argument("--transistors", required=True,
                     help="a signoff run folder of signoff/lietrim.toml with the trim's 20 samples")
    rec.add_argument("--transistors-label", required=True, help="that run's name")
    col = sub.add_parser("collect", help="a CI run's rows, trimmed curves and block areas")
    col.add_argument("build", help="the build/ folder of a run of make test")
    sch = sub.add_parser("schematic", help="the trim bench on the schematic at the corners")
    sch.add_argument("run", help="the --out folder of signoff sim ... trim --schematic")
    for p in (rec, col, sch):
        p.add_argument("--out", default="doc/records")
        p.add_argument("--label", required=True, help="the run's name, for the files' comments")
    args = ap.parse_args(argv)
    try:
        if args.what == "model":
            return write_records(args.runs, args.transistors, args.out, args.label,
                                 transistors_label=args.transistors_label)
        if args.what == "collect":
            return collect(args.build, args.out, args.label)
        return schematic(args.run, args.out, args.label)
    except (RecordError, ModelError) as exc:
        print(f"records failed: {exc}", file=sys.stderr)
        return 1


TRIM_FIGURES = ("err_1v2_pct", "iout27_err_pct", "tc_1v2_pct", "tc_1v08_pct", "tc_1v32_pct",
                "line_trimmed_pct")
BLOCK_CONFIGS = ("ltc_source", "htc_source", "clip_module", "weight_dac")
# the pd bench runs where its rows are given: tt, 27 C, 1.2 V and ff, 85 C, 1.32 V
PD_CORNERS = ("tt", "ff_hot")
PD_FIGURES = ("pd_idd_na", "pd_pin_na", "code_pins_na")


def _trim_row(folder: str, corner: str) -> list:
    figs = figures(os.path.join(folder, "command.log"))
    codes = [int(need(figs, k, folder)) for k in
             ("main_code", "w1_code", "w2_code", "w3_code", "w4_code")]
    return [corner, "/".join(map(str, codes))] + [need(figs, k, folder) for k in TRIM_FIGURES]


def collect(build: str, out: str, label: str) -> int:
    """Copies what the datasheet needs out of a run of make test."""
    os.makedirs(out, exist_ok=True)
    made = f"written by lietrim/records.py collect from {label}"
    root = os.path.join(build, "signoff", "lietrim")
    values = os.path.join(root, "spec", "values.csv")
    if not os.path.isfile(values):
        raise RecordError(f"no {values}")
    with open(values) as f:
        body = f.readlines()
    if not body or not body[0].startswith("row,where,value,unit,netlist"):
        raise RecordError(f"{values} does not start with signoff's header")
    with open(os.path.join(out, "rows_ci.csv"), "w") as f:
        f.write(f"# every row of signoff/lietrim.toml at every corner, as signoff wrote it; {made}\n")
        f.write("# netlist: 'schematic' where any block of the bench is not drawn (sum_mirror, pd_inv);"
                " the four drawn blocks are extracted in every bench\n")
        f.writelines(body)
    rows, curves = [], []
    for corner in CORNERS:
        folder = run_folder(root, "trim", corner)
        rows.append(_trim_row(folder, corner))
        with open(os.path.join(folder, "trimmed.csv")) as f:
            lines = [l.strip() for l in f if l.strip() and not l.startswith("#")]
        if lines[0] != "temp_c,iout_1v08,iout_1v2,iout_1v32":
            raise RecordError(f"{folder}/trimmed.csv has an unknown header")
        curves += [[corner] + l.split(",") for l in lines[1:]]
    write_csv(os.path.join(out, "trim_extracted.csv"),
              [f"trim bench at each corner, drawn blocks extracted; {made}"],
              ["corner", "codes"] + list(TRIM_FIGURES), rows)
    write_csv(os.path.join(out, "trimmed_extracted.csv"),
              [f"trimmed output (A) at each corner, drawn blocks extracted; {made}"],
              ["corner", "temp_c", "iout_1v08", "iout_1v2", "iout_1v32"], curves)
    pins = []
    for corner in PD_CORNERS:
        figs = figures(os.path.join(run_folder(root, "pd", corner), "run.log"))
        where = f"pd bench at {corner}"
        pins.append([corner] + [need(figs, k, where) for k in PD_FIGURES])
    write_csv(os.path.join(out, "pd_pins.csv"),
              [f"power-down currents of each pin (nA), every code bit on, OUT at 0.9 V, from the pd"
               f" bench's output; {made}"], ["corner", "vdd_na", "pd_pin_na", "code_pins_na"], pins)
    areas = []
    for block in BLOCK_CONFIGS:
        report = os.path.join(build, "signoff", block, "report.json")
        if not os.path.isfile(report):
            raise RecordError(f"no {report}: was signoff/{block}.toml run?")
        with open(report) as f:
            data = json.load(f)
        key = f"{block}.area_um2"
        if key not in data.get("figures", {}):
            raise RecordError(f"{report} has no figure {key}")
        areas.append([block, float(data["figures"][key])])
    write_csv(os.path.join(out, "areas.csv"), [f"drawn blocks' areas from signoff; {made}"],
              ["block", "area_um2"], areas)
    return 0


def schematic(run: str, out: str, label: str) -> int:
    os.makedirs(out, exist_ok=True)
    rows = [_trim_row(run_folder(run, "trim", corner), corner) for corner in CORNERS]
    write_csv(os.path.join(out, "trim_schematic.csv"),
              [f"trim bench at each corner, every block schematic; written by lietrim/records.py"
               f" schematic from {label}"], ["corner", "codes"] + list(TRIM_FIGURES), rows)
    return 0


def write_records(runs: str, transistors: str, out: str, label: str, dies: int = DIES,
                  transistors_label: str = "") -> int:
    os.makedirs(out, exist_ok=True)
    made = f"written by lietrim/records.py (make records) from {label}"

    # model against transistors, residual split, at the corners and the res crossings
    rows = []
    for root, corners in ((os.path.join(runs, "model_corners"), CORNERS),
                          (os.path.join(runs, "model_res"), RES_CROSSINGS)):
        for corner in corners:
            folder = run_folder(root, "model", corner)
            figs = figures(os.path.join(folder, "command.log"))
            where = f"model bench at {corner}"
            worst = need(figs, "model_worst_pct", where)
            ripple = need(figs, "ripple_pct", where)
            codes = [int(need(figs, k, where)) for k in
                     ("main_code", "w1_code", "w2_code", "w3_code", "w4_code")]
            rows.append([corner, "/".join(map(str, codes)), worst, ripple, worst - ripple,
                         need(figs, "agree_pct", where), need(figs, "tran_worst_pct", where),
                         need(figs, "threshold_err_pct", where), need(figs, "dac_step_err_pct", where)])
    write_csv(os.path.join(out, "model_corners.csv"),
              [f"model bench at each corner and res crossing, drawn blocks extracted; {made}",
               "quantisation_pct = model_worst_pct - ripple_pct (rounded codes minus continuous)"],
              ["corner", "codes", "model_worst_pct", "ripple_pct", "quantisation_pct",
               "agree_pct", "tran_worst_pct", "threshold_err_pct", "dac_step_err_pct"], rows)

    # mismatch: dies by the model from the sampled block benches, against the transistors
    nominal = Params.load(os.path.join(run_folder(os.path.join(runs, "model_corners"), "model", "tt"),
                                       "params_1.2.csv"))
    samples = [Params.load(os.path.join(f, "params_1.2.csv"))
               for f in sample_folders(os.path.join(runs, "model_mismatch"), "model_blocks")]
    pools = deviations(nominal, samples)
    rng = np.random.default_rng(SEED)
    drawn = [worst_after_trim(draw(nominal, pools, rng)) for _ in range(dies)]
    die_worst = np.array([w for w, _ in drawn])
    write_csv(os.path.join(out, "mismatch_model.csv"),
              [f"{dies} dies by the model at tt, seed {SEED}, each block's draw Gaussian with the"
               f" mean and covariance of {len(samples)} sampled block benches; {made}",
               "worst_pct is inf where the trim refused the die"],
              ["die", "codes", "worst_pct"],
              [[i + 1, "/".join(map(str, c)) or "refused", w] for i, (w, c) in enumerate(drawn)])
    bench_worst = np.array([worst_after_trim(s)[0] for s in samples])
    tran = []
    for folder in sample_folders(transistors, "trim"):
        figs = figures(os.path.join(folder, "command.log"))
        tran.append(need(figs, "err_1v2_pct", folder))
    tran = np.array(tran)
    nominal_worst = worst_after_trim(nominal)[0]
    summary = []
    for name, values in (("model_1000", die_worst), ("model_bench_samples", bench_worst),
                         ("transistor_samples", tran)):
        for stat, value in statistics(values).items():
            summary.append([name, stat, value])
    summary.append(["model_nominal", "worst_pct", nominal_worst])
    write_csv(os.path.join(out, "mismatch_summary.csv"),
              [f"worst deviation from 20 uA over -40..85 C at 1.2 V, each die re-trimmed; {made}",
               f"transistor_samples: the trim bench's 20 mismatch samples, extracted, from"
               f" {transistors_label or transistors}"],
              ["set", "statistic", "value"], summary)
    write_csv(os.path.join(out, "mismatch_transistors.csv"),
              [f"the trim bench's 20 mismatch samples, extracted, and the model of each sampled"
               f" block bench; {made}", f"transistors from {transistors_label or transistors}"],
              ["sample", "worst_pct", "model_sample_worst_pct"],
              [[i + 1, float(t), float(b)] for i, (t, b) in
               enumerate(zip(tran, bench_worst))])

    # linearity of the sampled DACs (mismatch) at 27 C by the model, and the check of each
    # sample's whole codes against its own chain
    i27 = int(np.flatnonzero(np.isclose(nominal.temp_c, 27.0))[0])
    sample_rows = []
    for number, (folder, s) in enumerate(zip(sample_folders(os.path.join(runs, "model_mismatch"),
                                                              "model_blocks"), samples), start=1):
        figs = figures(os.path.join(folder, "command.log"))
        inl_m, dnl_m = model.linearity(s.main_step[:, i27])
        row = [number, float(np.max(np.abs(inl_m))), float(np.max(np.abs(dnl_m)))]
        for n in range(N_MODULES):
            inl, dnl = model.linearity(s.dac_step[n, :, i27])
            row += [float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))]
        row += [need(figs, "main_check_lsb", folder), need(figs, "dac_check_lsb", folder)]
        sample_rows.append(row)
    write_csv(os.path.join(out, "linearity_mismatch.csv"),
              [f"worst |INL| and |DNL| at tt, 27 C, of each sampled DAC by the model (LSB of the"
               f" end-point line); *_check_lsb: that sample's chain with whole codes against the"
               f" model's bit sum; {made}"],
              ["sample", "main_inl_lsb", "main_dnl_lsb"]
              + [f"w{n}_{k}_lsb" for n in range(1, N_MODULES + 1) for k in ("inl", "dnl")]
              + ["main_check_lsb", "dac_check_lsb"], sample_rows)

    # linearity by the model, checked at a few codes against the chain's transistors
    lin_rows = []
    for corner in CORNERS:
        folder = run_folder(os.path.join(runs, "model_linearity"), "model_linearity", corner)
        figs = figures(os.path.join(folder, "command.log"))
        lin_rows.append([corner] + [need(figs, k, corner) for k in
                                    ("main_inl_lsb", "main_dnl_lsb", "dac_inl_lsb", "dac_dnl_lsb",
                                     "main_check_lsb", "dac_check_lsb")])
        if corner == "tt":
            with open(os.path.join(folder, "linearity.csv")) as f:
                codes_text = [l for l in f if not l.startswith("#")]
            with open(os.path.join(out, "linearity_tt.csv"), "w") as f:
                f.write(f"# INL and DNL at tt, 27 C, every code, by the model; {made}\n")
                f.writelines(codes_text)
    write_csv(os.path.join(out, "linearity.csv"),
              ["worst over -40..85 C by the model (LSB of the end-point line); *_check_lsb: the"
               " chain's transistors at 27 C with whole codes against the model's bit sum;"
               f" {made}"],
              ["corner", "main_inl_lsb", "main_dnl_lsb", "dac_inl_lsb", "dac_dnl_lsb",
               "main_check_lsb", "dac_check_lsb"], lin_rows)

    # supply sweep of the trimmed output, model and transistors, at tt
    folder = run_folder(os.path.join(runs, "model_supply"), "model_supply", "tt")
    with open(os.path.join(folder, "model.csv")) as f:
        body = [l for l in f if not l.startswith("#")]
    with open(os.path.join(out, "supply_tt.csv"), "w") as f:
        f.write(f"# trimmed output at tt with the model's 1.2 V codes, model and transistors"
                f" (drawn blocks extracted); {made}\n")
        f.writelines(body)

    stats = dict((s, v) for n, s, v in summary if n == "model_1000")
    print(f"model, {dies} dies: mean {stats['mean_pct']:.3f} %, sigma {stats['sigma_pct']:.3f} %,"
          f" mean + 3 sigma {stats['mean_3sigma_pct']:.3f} %, yield at 1 % {stats['yield_1_pct']:.1f} %")
    print(f"transistors, {tran.size} samples: mean {tran.mean():.3f} %, max {tran.max():.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
