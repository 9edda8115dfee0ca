"""Writes doc/datasheet.md and its plots from doc/records/ (make datasheet)."""

from __future__ import annotations

import csv
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lietrim import measure, tester  # noqa: E402

RECORDS = os.path.join(ROOT, "doc", "records")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
TARGET_UA = 20.0


class DatasheetError(RuntimeError):
    """A record that the datasheet needs and does not find."""


# ---- reading the records
def read(name: str) -> tuple[list[str], list[dict[str, str]]]:
    """A record's comment lines and rows."""
    path = os.path.join(RECORDS, name)
    if not os.path.isfile(path):
        raise DatasheetError(f"no record {path}: run the make target that writes it")
    with open(path) as f:
        lines = f.read().splitlines()
    comments = [l[1:].strip() for l in lines if l.startswith("#")]
    rows = list(csv.DictReader(l for l in lines if l.strip() and not l.startswith("#")))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return comments, rows


def source(comments: list[str]) -> str:
    """The run that made a record, from its first comment ('... from RUN')."""
    for line in comments:
        if " from " in line:
            return line.rsplit(" from ", 1)[1].rstrip(".")
    raise DatasheetError("a record does not name its run")


def number(text: str) -> float:
    try:
        return float(text)
    except ValueError as exc:
        raise DatasheetError(f"{text!r} is not a number") from exc


def limits() -> dict[str, dict]:
    rows = {}
    for path in ("signoff/lietrim.limits.toml", "signoff/lietrim.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                rows[row["name"]] = row
    return rows


def worst(row: dict, values: list[float]) -> float:
    """The value nearest its limit: the largest under a max, the smallest over a min, the
    largest in size between two."""
    if "max" in row and "min" in row:
        return max(values, key=abs)
    return max(values) if "max" in row else min(values)


def limit_text(row: dict) -> str:
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"<= {row['max']:g} {unit}".strip()
    return f">= {row['min']:g} {unit}".strip()


def table(header: list[str], body: list[list]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in body]
    return out


def fmt(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}g}"


# ---- plots
def plots(trimmed, mismatch_dies, mismatch_tran, split, noise) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(os.path.join(ROOT, "doc", name), dpi=90)
        plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = [r for r in trimmed if r["corner"] == corner]
        ax.plot([number(r["temp_c"]) for r in rows],
                [number(r["iout_1v2"]) * 1e6 for r in rows], marker=".", label=corner)
    ax.axhline(TARGET_UA, color="grey", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("output at 1.2 V (uA)")
    ax.set_title("Trimmed output, five corners, drawn core extracted")
    ax.legend(fontsize=8, ncol=5)
    save(fig, "plot_trimmed.png")

    fig, ax = plt.subplots(figsize=(6, 3.2))
    names = [r[0] for r in split]
    ripple = np.array([r[1] for r in split])
    quant = np.array([r[2] for r in split])
    ax.bar(names, ripple, label="segment ripple (continuous codes)")
    ax.bar(names, quant, bottom=ripple, label="DAC quantisation")
    ax.set_ylabel("worst error from 20 uA (%)")
    ax.set_title("Residual by the model, extracted blocks")
    ax.legend(fontsize=8)
    save(fig, "plot_residual.png")

    fig, ax = plt.subplots(figsize=(6, 3.2))
    finite = mismatch_dies[np.isfinite(mismatch_dies)]
    ax.hist(finite, bins=40, color="tab:blue", alpha=0.7, label=f"model, {finite.size} dies")
    ax.plot(mismatch_tran, np.zeros_like(mismatch_tran), "r|", ms=30, mew=2,
            label=f"transistors, {mismatch_tran.size} samples")
    ax.set_xlabel("worst error from 20 uA after re-trim, -40..85 C (%)")
    ax.set_ylabel("dies")
    ax.set_title("Mismatch at tt, each die re-trimmed")
    ax.legend(fontsize=8)
    save(fig, "plot_mismatch.png")

    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.loglog(noise[0], noise[1] * 1e12)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (pA/sqrt(Hz))")
    ax.set_title("Output current noise density, tt, 27 C, trimmed (.noise)")
    ax.grid(True, which="both", lw=0.3)
    save(fig, "plot_noise.png")


# ---- the document
def main() -> int:
    try:
        text = build()
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, "doc", "datasheet.md"), "w") as f:
        f.write(text)
    return 0


def build() -> str:
    spec = limits()
    rows_c, rows = read("rows_ci.csv")
    trim_c, trim_rows = read("trim_extracted.csv")
    sch_c, sch_rows = read("trim_schematic.csv")
    curves_c, trimmed = read("trimmed_extracted.csv")
    area_c, areas = read("areas.csv")
    mc_c, mcorners = read("model_corners.csv")
    mm_c, mm_summary = read("mismatch_summary.csv")
    _, mm_dies = read("mismatch_model.csv")
    _, mm_tran = read("mismatch_transistors.csv")
    lin_c, lin = read("linearity.csv")
    linm_c, linm = read("linearity_mismatch.csv")
    sup_c, supply = read("supply_tt.csv")
    noise_c, noise_rows = read("noise_tt.csv")
    pins_c, pins = read("pd_pins.csv")
    tester_c, tester_rows = read("tester_noise.csv")

    ci_run = source(rows_c)
    records_run = source(mc_c)
    out = []
    w = out.append

    # opening, ports, key parameters
    w("# Lietrim datasheet")
    w("")
    w("<!-- generated by doc/datasheet.py (make datasheet) from doc/records/; do not edit -->")
    w("")
    w("Lietrim is a trimmed 20 uA reference current sink for the bias network of an IHP SG13G2 "
      "radio transceiver. It runs from 1.08 to 1.32 V on sg13_lv devices. A low-TC unit current "
      "sets the output through a 6-bit main trim, and four clipping modules, each weighted by a "
      "5-bit DAC, add current in the temperature segments where the output falls short. Each die "
      "is trimmed with its own 26 static code bits. There is no clock and no logic.")
    w("")
    w("## Ports")
    w("")
    out += table(["Pin", "Direction", "Range", "Function"], [
        ["VDD", "supply", "1.08 to 1.32 V", "supply"],
        ["VSS", "supply", "0 V", "ground and substrate"],
        ["OUT", "analog sink", "0.4 to 0.9 V", "20 uA into the pin after trim"],
        ["main5..main0", "static input", "VDD or VSS", "main trim code, main5 the MSB"],
        ["wn_4..wn_0 (n = 1..4)", "static input", "VDD or VSS", "weight of module n, wn_4 the MSB"],
        ["pd", "static input", "VDD or VSS", "power-down: VDD turns the IP off, OUT passes leakage"],
    ])
    w("")

    by_row: dict[str, dict[str, list[float]]] = {}
    netlist: dict[str, str] = {}
    for r in rows:
        corner = r["where"].split()[0]
        by_row.setdefault(r["row"], {}).setdefault(corner, []).append(number(r["value"]))
        netlist[r["row"]] = r["netlist"]

    def corner_worst(name: str) -> dict[str, float]:
        if name not in by_row:
            raise DatasheetError(f"{ci_run} has no row {name}")
        return {c: worst(spec[name], v) for c, v in by_row[name].items()}

    iout27 = corner_worst("iout_27c")
    out_all = np.array([number(r["iout_1v2"]) for r in trimmed]) * 1e6
    tc = corner_worst("tempco_1v2")
    line = corner_worst("line")
    comp = corner_worst("compliance")
    settle = corner_worst("startup_settle")
    step_min = corner_worst("main_trim_step_min")
    step_max = corner_worst("main_trim_step_max")
    idd = corner_worst("supply_current")["tt"]
    freq = np.array([number(r["freq_hz"]) for r in noise_rows])
    dens = np.array([number(r["density_a_per_rthz"]) for r in noise_rows])
    n1k = measure.density_at(freq, dens, 1e3)
    used = {"ltc_source": 1, "htc_source": 1, "clip_module": 4, "weight_dac": 4}
    total_area = sum(used[a["block"]] * number(a["area_um2"]) for a in areas)
    w("## Key parameters")
    w("")
    w(f"Extracted core, five corners, from {ci_run}, unless marked.")
    w("")
    out += table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply", "1.08", "1.2", "1.32", "V"],
        ["Temperature", "-40", "27", "85", "C"],
        ["Output at 27 C, 1.2 V, trimmed", fmt(TARGET_UA * (1 + min(iout27.values()) / 100), 4),
         fmt(TARGET_UA * (1 + iout27["tt"] / 100), 4),
         fmt(TARGET_UA * (1 + max(iout27.values()) / 100), 4), "uA"],
        ["Output, -40 to 85 C, 1.2 V, trimmed", fmt(out_all.min(), 4), "",
         fmt(out_all.max(), 4), "uA"],
        ["Change from the 27 C value, -40 to 85 C, 1.2 V", "", fmt(tc["tt"]), fmt(max(tc.values())), "%"],
        ["Line, 1.08 to 1.32 V", "", fmt(line["tt"]), fmt(max(line.values())), "%"],
        ["Output compliance, change from 0.4 to 0.9 V", "", fmt(comp["tt"]), fmt(max(comp.values())), "%"],
        ["Settling after a 10 us supply ramp", "", fmt(settle["tt"]), fmt(max(settle.values())), "us"],
        ["Main trim step", fmt(min(step_min.values())), "", fmt(max(step_max.values())), "%"],
        ["Supply current, tt, 27 C, 1.2 V", "", fmt(idd), "", "uA"],
        ["Output noise at 1 kHz, tt, 27 C (.noise)", "", fmt(n1k * 1e12), "", "pA/sqrt(Hz)"],
        ["Area of the drawn blocks as used (sum_mirror and pd_inv not drawn)", "", fmt(total_area, 5), "", "um2"],
    ])
    w("")

    # power-down and wake-up
    w("## Power-down")
    w("")
    pin = {r["corner"]: {k: number(v) for k, v in r.items() if k != "corner"} for r in pins}
    for corner in ("tt", "ff_hot"):
        if corner not in pin:
            raise DatasheetError(f"pd_pins.csv has no row for {corner}")
        pin[corner]["all_na"] = sum(pin[corner][k] for k in ("vdd_na", "pd_pin_na", "code_pins_na"))
    w("With pd at VDD both loops sit at zero current, their start-up legs are off, every node "
      "that would float is clamped and OUT passes leakage only. The code pins keep their levels. "
      "pd's complement comes from an inverter inside the IP, so one static pin does it. When pd "
      "falls, the output returns to its value before power-down. Below 0.2 V on OUT in "
      "power-down the output cascode conducts backwards and the pin sources current (6 nA at "
      "0.2 V and a few uA at 0 V at ff, 85 C, schematic), so a load should hold OUT at 0.3 V "
      f"or more. Figures from {ci_run}, the worst over the five corners and -40, 27 and 85 C "
      "unless a condition is given.")
    w("")
    w("The supply current in power-down is the VDD pin's alone. The pd pin draws gate current "
      "on top of it, into the long NMOS clamps that it drives, and the code pins draw their "
      "switches' gate leakage, so the driver of pd and of the code pins must supply those "
      f"currents. In all, with every code bit on and OUT at 0.9 V, the IP draws "
      f"{fmt(pin['tt']['all_na'])} nA in power-down at tt, 27 C, 1.2 V "
      f"({'more' if pin['tt']['all_na'] > 20 else 'less'} than the 20 nA that the VDD pin is held to) and "
      f"{fmt(pin['ff_hot']['all_na'])} nA at ff, 85 C, 1.32 V, in the pd bench of {source(pins_c)}.")
    w("")
    pd_rows = [("pd_idd_typ", "VDD pin current in power-down, tt, 27 C, 1.2 V", "nA"),
               ("pd_idd_hot", "VDD pin current in power-down, ff, 85 C, 1.32 V", "nA"),
               ("pd_out_leak", "Current into OUT at 0.9 V in power-down, ff, 85 C", "nA"),
               ("wake_time", "Wake-up, pd falling to within 1 % of the value before", "us"),
               ("wake_end", "Output 100 us after wake-up against the value before", "%"),
               ("dropout_end", "Output 63 us after a 5 us supply dropout against the value before", "%")]
    body = [[text, f"{fmt(max(corner_worst(name).values()))} {unit}", limit_text(spec[name])]
            for name, text, unit in pd_rows]
    wheres = (("tt", "tt, 27 C, 1.2 V"), ("ff_hot", "ff, 85 C, 1.32 V"))
    pins_body = []
    for key, text in (("pd_pin_na", "pd pin current in power-down"),
                      ("code_pins_na", "Code pins' current in power-down, all 26 at VDD"),
                      ("all_na", "All the IP draws in power-down (VDD, pd and code pins)")):
        pins_body += [[f"{text}, {where}", f"{fmt(pin[corner][key])} nA", "no row"]
                      for corner, where in wheres]
    body = body[:2] + pins_body + body[2:]
    out += table(["Parameter", "Worst", "Limit"], body)
    w("")

    # every row at every corner
    w("## Results")
    w("")
    w(f"Every row of the specification and the project at every corner, from {ci_run}. The four "
      "drawn blocks (ltc_source, htc_source, clip_module, weight_dac) are simulated from their "
      "extracted netlists with capacitance; sum_mirror and the power-down inverter pd_inv are "
      "not drawn. A row whose bench holds them is marked 'extracted core'; one whose bench "
      "holds only drawn blocks, "
      "'extracted'. A cell gives the worst value at that corner over the row's temperatures.")
    w("")
    body = []
    for name, corners in by_row.items():
        row = spec.get(name, {})
        mark = {"schematic": "extracted core", "configured": "extracted"}.get(
            netlist[name], "extracted")
        cells = []
        for c in CORNERS:
            cells.append(fmt(worst(row, corners[c]), 4) if c in corners else "")
        if name == "mismatch_retrimmed":
            values = by_row[name]["tt"]
            cells = [f"{len(values)} samples: mean {fmt(np.mean(values))}, worst {fmt(max(values))}",
                     "", "", "", ""]
        body.append([name + (" (stretch)" if row.get("stretch") else ""), limit_text(row)] + cells
                    + [mark])
    model_at = {r["corner"]: r for r in mcorners}
    for name, column in (("model_agreement", "agree_pct"), ("model_thresholds", "threshold_err_pct"),
                         ("model_dac_steps", "dac_step_err_pct")):
        body.append([name, limit_text(spec[name])]
                    + [fmt(number(model_at[c][column]), 4) if c in model_at else "" for c in CORNERS]
                    + ["extracted core, model bench (make records)"])
    out += table(["Row", "Limit"] + list(CORNERS) + ["Netlist"], body)
    w("")
    w(f"The model bench's rows are from {records_run}; in CI they run at tt only.")
    w("")

    w(f"The trim on the schematic (every block from ip/), from {source(sch_c)}, against the "
      f"extracted core, from {ci_run}: codes main/w1/w2/w3/w4 and worst errors in %.")
    w("")
    body = []
    sch = {r["corner"]: r for r in sch_rows}
    for r in trim_rows:
        s = sch[r["corner"]]
        body.append([r["corner"], s["codes"], fmt(number(s["err_1v2_pct"])), fmt(number(s["tc_1v2_pct"])),
                     r["codes"], fmt(number(r["err_1v2_pct"])), fmt(number(r["tc_1v2_pct"])),
                     fmt(number(r["tc_1v08_pct"])), fmt(number(r["tc_1v32_pct"]))])
    out += table(["Corner", "Codes, schematic", "Error, schematic", "Tempco 1.2 V, schematic",
                  "Codes, extracted", "Error, extracted", "Tempco 1.2 V", "Tempco 1.08 V",
                  "Tempco 1.32 V"], body)
    w("")
    w("![Trimmed output at the five corners](plot_trimmed.png)")
    w("")

    # the model
    w("## Model")
    w("")
    w("The error model (lietrim/model.py) writes the output as I_out = K [main(c) u(T) + "
      "sum_n w_n f_n(T)], where f_n = clip(I_HTC - n u, 0, u) as the module passes it (gain, "
      "knee, floor and soft corners). Every parameter is fitted from block benches that the "
      "model bench simulates at the same corner. The model runs the product's trim on its own "
      "curves, and the transistors are then simulated with the model's codes. "
      f"Figures below are from {records_run}, drawn blocks extracted.")
    w("")
    out += table(["Corner", "Model codes", "Model worst error", "Transistors, model codes",
                  "Model against transistors"],
                 [[r["corner"], r["codes"], fmt(number(r["model_worst_pct"])) + " %",
                   fmt(number(r["tran_worst_pct"])) + " %", fmt(number(r["agree_pct"])) + " %"]
                  for r in mcorners])
    w("")
    sup = {}
    for r in supply:
        v = number(r["vdd"])
        sup.setdefault(v, []).append((number(r["model"]), number(r["transistors"])))
    w("With the 1.2 V codes, at tt, the model and the transistors over -40 to 85 C at each "
      f"supply ({source(sup_c)}):")
    w("")
    body = []
    for v, pairs in sorted(sup.items()):
        m = np.array(pairs)
        body.append([f"{v:g} V", fmt(np.max(np.abs(m[:, 0] / (TARGET_UA * 1e-6) - 1)) * 100) + " %",
                     fmt(np.max(np.abs(m[:, 1] / (TARGET_UA * 1e-6) - 1)) * 100) + " %",
                     fmt(np.max(np.abs(m[:, 0] - m[:, 1])) / (TARGET_UA * 1e-6) * 100) + " %"])
    out += table(["Supply", "Model worst error", "Transistors worst error", "Difference"], body)
    w("")

    # residual split
    w("## Residual split")
    w("")
    stats = {(r["set"], r["statistic"]): number(r["value"]) for r in mm_summary}
    nominal = stats[("model_nominal", "worst_pct")]
    w("By the model at each corner: the segment ripple is the worst error with the main code "
      "and the weights as real numbers (a minimax fit), the DAC quantisation is what rounding to "
      "whole codes by the trim adds, and mismatch is what the 1000-die record adds at tt (its mean "
      "and its mean + 3 sigma, less the nominal die's worst).")
    w("")
    split = []
    body = []
    for r in mcorners:
        ripple = number(r["ripple_pct"])
        quant = number(r["quantisation_pct"])
        split.append((r["corner"], ripple, quant))
        mism = ""
        if r["corner"] == "tt":
            mism = (f"+{fmt(stats[('model_1000', 'mean_pct')] - nominal)} % mean, "
                    f"+{fmt(stats[('model_1000', 'mean_3sigma_pct')] - nominal)} % at 3 sigma")
        body.append([r["corner"], fmt(ripple) + " %", fmt(quant) + " %", mism])
    out += table(["Corner", "Segment ripple", "DAC quantisation", "Mismatch"], body)
    w("")
    w("![Residual split](plot_residual.png)")
    w("")

    # mismatch
    w("## Mismatch")
    w("")
    w(f"Each die re-trimmed, worst error from 20 uA over -40 to 85 C at 1.2 V, tt ({records_run}). "
      "The model's dies draw each block's parameters from a Gaussian with the mean and covariance "
      "of the block benches at 20 mismatch seeds (one draw a block instance). The transistor "
      f"samples are the trim bench's 20 mismatch samples from {source(mm_c[1:])}.")
    w("")
    body = []
    for name, label in (("model_1000", "model, 1000 dies"),
                        ("model_bench_samples", "model, the 20 sampled block benches"),
                        ("transistor_samples", "transistors, 20 samples (extracted core)")):
        body.append([label, fmt(stats[(name, "mean_pct")]) + " %", fmt(stats[(name, "sigma_pct")]) + " %",
                     fmt(stats[(name, "mean_3sigma_pct")]) + " %", fmt(stats[(name, "max_pct")]) + " %",
                     fmt(stats[(name, "yield_3_pct")], 4) + " %", fmt(stats[(name, "yield_1.5_pct")], 4) + " %",
                     fmt(stats[(name, "yield_1_pct")], 4) + " %"])
    out += table(["Set", "Mean", "Sigma", "Mean + 3 sigma", "Worst", "Yield +-3 %",
                  "Yield +-1.5 %", "Yield +-1 %"], body)
    w("")
    w(f"The model's dies read a mean of {fmt(stats[('model_1000', 'mean_pct')])} % against "
      f"{fmt(stats[('transistor_samples', 'mean_pct')])} % for the transistor samples, and the "
      f"model of the 20 sampled block benches {fmt(stats[('model_bench_samples', 'mean_pct')])} %: "
      "the model does not see what superposition misses in the whole circuit (the trim bench's "
      "own predicted and measured worst errors differ by up to a few tenths of a percent), so "
      "its yields are read as an upper bound.")
    w("")
    w("![Mismatch](plot_mismatch.png)")
    w("")

    # linearity
    w("## DAC linearity")
    w("")
    w("INL against the end-point line and DNL, in LSB, worst over every code and -40 to 85 C, "
      "by the model from each corner's fitted bit steps (no mismatch); the check sets whole codes "
      f"in the chain's transistors at 27 C against the model's bit sum ({records_run}).")
    w("")
    out += table(["Corner", "Main INL", "Main DNL", "Weight INL", "Weight DNL", "Main check",
                  "Weight check"],
                 [[r["corner"]] + [fmt(number(r[k]), 2) for k in
                                   ("main_inl_lsb", "main_dnl_lsb", "dac_inl_lsb", "dac_dnl_lsb",
                                    "main_check_lsb", "dac_check_lsb")] for r in lin])
    w("")
    main_inl = [number(r["main_inl_lsb"]) for r in linm]
    main_dnl = [number(r["main_dnl_lsb"]) for r in linm]
    w_inl = [number(r[f"w{n}_inl_lsb"]) for r in linm for n in range(1, 5)]
    w_dnl = [number(r[f"w{n}_dnl_lsb"]) for r in linm for n in range(1, 5)]
    checks = [max(number(r["main_check_lsb"]), number(r["dac_check_lsb"])) for r in linm]
    w(f"With mismatch (the 20 sampled block benches at tt, 27 C): main DAC INL up to "
      f"{fmt(max(main_inl), 2)} LSB and DNL up to {fmt(max(main_dnl), 2)} LSB; the 80 weight "
      f"DACs INL up to {fmt(max(w_inl), 2)} LSB and DNL up to {fmt(max(w_dnl), 2)} LSB. The model's "
      f"bit sum agrees with each sample's chain to {fmt(max(checks), 2)} LSB or better.")
    w("")

    # noise
    f10 = measure.density_at(freq, dens, 10.0)
    f100k = measure.density_at(freq, dens, 1e5)
    white = measure.white_density(freq, dens, 10.0, 1e5)
    corner_hz = measure.flicker_corner(freq, dens, white)
    lf = measure.band_rms(freq, dens, 0.1, 10.0)
    wide = measure.band_rms(freq, dens, 10.0, 1e6)
    w("## Noise")
    w("")
    w(f"Output current noise from ngspice's .noise, a small-signal analysis at the trimmed "
      f"operating point (tt, 27 C, 1.2 V, codes from the trim), drawn core extracted "
      f"({source(noise_c)}). Lietrim has no clock, so no periodic noise analysis applies.")
    w("")
    out += table(["Figure", "Value", "Unit"], [
        ["Density at 10 Hz", fmt(f10 * 1e12), "pA/sqrt(Hz)"],
        ["Density at 1 kHz", fmt(n1k * 1e12), "pA/sqrt(Hz)"],
        ["Density at 100 kHz", fmt(f100k * 1e12), "pA/sqrt(Hz)"],
        ["White level (A/f + B through 10 Hz and 100 kHz)", fmt(white * 1e12), "pA/sqrt(Hz)"],
        ["1/f corner (density at sqrt(2) times the white level)", fmt(corner_hz / 1e3), "kHz"],
        ["Integrated, 0.1 to 10 Hz", fmt(lf * 1e9), "nA rms"],
        ["Integrated, 10 Hz to 1 MHz", fmt(wide * 1e9), "nA rms"],
    ])
    w("")
    w("![Noise density](plot_noise.png)")
    w("")

    # the trim on a tester
    typical_codes = next(r["codes"] for r in trim_rows if r["corner"] == "tt")
    study = [{"corner": r["corner"], "noise_na": number(r["noise_na"]), "draws": int(number(r["draws"])),
              "stopped": int(number(r["stopped"])), "iout27_outside": int(number(r["iout27_outside"])),
              "iout27_worst_pct": number(r["iout27_worst_pct"]), "worst_pct_max": number(r["worst_pct_max"])}
             for r in tester_rows]
    repeat = tester.repeatability_na(study)
    draws = study[0]["draws"]
    w("## Trim on a tester")
    w("")
    w("The trim needs the output at 1.2 V, with OUT held at 0.6 V, at 27 temperatures: -40 to "
      "85 C in 5 K steps and 27 C. At each temperature the tester reads the output with every "
      "code bit off and then with each of the 26 bits alone on, 27 readings, so 729 readings in "
      "all. lietrim/trim.py turns these block curves into the 26 code bits (a few tens of "
      "milliseconds on one core here); the codes are then set on the pins and the output is "
      "read once more at 27 C. The test time is set by the tester's 27 temperature steps and "
      "their settling. The trimmed codes at the five corners are given under Results; the "
      f"typical die trims to {typical_codes} (main/w1/w2/w3/w4).")
    w("")
    above = sorted({r["noise_na"] for r in study if r["noise_na"] > repeat})
    missed = ""
    if above:
        at = [r for r in study if r["noise_na"] == above[0] and not tester.holds(r)]
        parts = []
        for r in at:
            what = []
            if r["stopped"]:
                what.append(f"{r['stopped']} of {draws} trims stopped")
            if r["iout27_outside"]:
                what.append(f"{r['iout27_outside']} trimmed dies missed the 27 C row")
            parts.append(" and ".join(what) + f" at {r['corner']}")
        missed = f" At {above[0]:g} nA rms " + "; ".join(parts) + "."
    w("Each bit's curve is the difference of two readings, and the trim builds the output from "
      "the all-off reading and the curves of every bit that it sets, so the reading noise "
      f"enters many times over. In {draws} noisy trims at each of the five corners the trim "
      "held the 27 C row (20 uA +-1 %) and never stopped when each reading repeated to "
      f"{repeat:g} nA rms or better.{missed} The die's own noise alone is {fmt(lf * 1e9)} nA rms from "
      "0.1 to 10 Hz (Noise), "
      + (f"more than {repeat:g} nA, so each reading is averaged on the tester until its repeatability, "
         if lf * 1e9 > repeat else
         "and the tester adds its own, so each reading is averaged on the tester until its "
         "repeatability, ")
      + f"checked by repeated readings of one die, is within {repeat:g} nA rms. The figures "
      "below come from the trim run on each corner's "
      "block curves with independent Gaussian noise on every reading, each trimmed die judged "
      "by superposition of its noise-free curves (make tester on the block curves of "
      f"{source(tester_c)}).")
    w("")
    body = []
    for level in sorted({r["noise_na"] for r in study}):
        at = [r for r in study if r["noise_na"] == level]
        done = [r for r in at if r["stopped"] < r["draws"]]
        body.append([f"{level:g}", f"{sum(r['stopped'] for r in at)} of {sum(r['draws'] for r in at)}",
                     f"{sum(r['iout27_outside'] for r in at)}",
                     fmt(max(r["iout27_worst_pct"] for r in done)) + " %" if done else "",
                     fmt(max(r["worst_pct_max"] for r in done)) + " %" if done else ""])
    out += table(["Reading noise (nA rms)", "Trims stopped", "Dies outside +-1 % at 27 C",
                  "Worst 27 C error", "Worst error from 20 uA, -40 to 85 C"], body)
    w("")

    # area
    w("## Layout")
    w("")
    w(f"Areas of the drawn blocks from signoff ({source(area_c)}); the core uses one low-TC "
      "source, one high-TC source, and four of each clipping module and weight DAC.")
    w("")
    out += table(["Block", "Area (um2)"], [[a["block"], fmt(number(a["area_um2"]), 5)] for a in areas])
    w("")
    for a in areas:
        w(f"![{a['block']}](layout_{a['block']}.png)")
    w("")

    plots(trimmed, np.array([number(r["worst_pct"]) for r in mm_dies]),
          np.array([number(r["worst_pct"]) for r in mm_tran]), split, (freq, dens))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.exit(main())
