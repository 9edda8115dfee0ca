# Lietrim

Lietrim is a trimmed 20 uA reference current sink for the bias network of an IHP SG13G2
radio transceiver. It runs from 1.08 to 1.32 V on sg13_lv devices and holds its output
within a few tenths of a percent of 20 uA from -40 to 85 C once trimmed. A low-TC unit
current u sets the output through a 6-bit main trim; four clipping modules, each weighted
by a 5-bit DAC, add current only in the temperature segment where the output has fallen
short, so the slope is cancelled piece by piece rather than at one temperature. Each die
is trimmed with its own 26 static code bits by the trim procedure in lietrim/trim.py.
Lietrim has no logic: every code bit is a static pin.

## Block diagram

```
   VDD ---+-------------+-----------------------------------------------+
          |             |                                               |
     ltc_source     htc_source                                     sum_mirror
     beta multiplier Vgs/R loop,            +-----------+   f_n   +-----------+   iw_n
     K = 8, rsil R,  PMOS 8:1, rsil R,      |clip_module|-------->| weight_dac|------+
     start-up leg    start-up leg           |  x4       |         |  x4, w/32 |      |
          |             | ih1..4 (I_HTC)--->| f = min(  |         +-----------+      v
          | il1..4 (u), it_n (n*u) -------->|  max(ih-it|                  summing node:
          |                                 |  ,0), il) |                  main(c)*u + sum w_n f_n
          | ilm (u) ----------------------------------------------------> 6-bit main DAC
          |                                                               1:4 NMOS, wide-swing
                                                                          cascode -> OUT (sink)
```

Module n works where n*u < I_HTC < (n + 1)*u. The ratio r = I_HTC/u falls with
temperature, so the modules turn on one by one as the die gets colder.

## Signal interface (cell `lietrim`, ip/lietrim.spice)

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.08..1.32 V | supply |
| VSS | supply | 0 V | ground, the one substrate ground |
| OUT | analog, sink | 0.4..0.9 V | 20 uA into the pin after trim |
| main0..main5 | static input | VDD / VSS | main trim code, main5 = MSB; 1 = VDD = leg on |
| w1_0..w1_4 .. w4_0..w4_4 | static input | VDD / VSS | weight code of module n, _4 = MSB |

Leaf blocks, one file each in ip/ (currents at tt, 27 C, 1.2 V):

| Cell | Ports | Function |
|---|---|---|
| ltc_source | VDD VSS ilm il1..il4 it1..it4 | low-TC unit current u, about 1 uA: ilm sinks u, il_n source u, it_n source n*u |
| htc_source | VDD VSS ih1..ih4 | high-TC current I_HTC, about 2 uA into each ih_n |
| clip_module | VDD VSS ih it il iout | iout sinks f = min(max(ih - it, 0), il); used four times |
| weight_dac | VDD VSS iin b0..b4 iout | iin is a PMOS diode that f flows out of; iout sources code/32 * f |
| sum_mirror | VDD VSS iref iw1..iw4 main0..main5 OUT | main trim (59 + c)/20 * u plus the weights into the summing node, 1:4 to OUT |

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Output current after trim | | 20 | | uA |
| Output compliance | 0.4 | | 0.9 | V |
| Main trim step (five corners) | 1.05 | 1.1 | 1.12 | % |
| Supply current, tt, 27 C, 1.2 V | | 46.4 | 120 (limit) | uA |

## Results

The drawn core (ltc_source, htc_source, clip_module, weight_dac) is simulated from its
extracted netlists (capacitance only); sum_mirror is not drawn and stays schematic in
every run. "Schematic" figures simulate every block from ip/. All are ngspice 45 with the
kit's corner models, from the project's root on 2026-12-25. Runs:

- **ext5**: `signoff sim signoff/lietrim.toml trim --corner tt,ss_cold,ff_hot,sf,fs`
  (extracted).
- **sch5**: `signoff sim crossings/lietrim.toml trim --corner tt,ss_cold,ff_hot,sf,fs,ss_resbcs,ff_reswcs --schematic`.
- **CI**: `bash .ci/run` on a clean clone with an empty HOME (`signoff run` of every
  configuration; extracted), which also ran the 20 mismatch samples.
- **plain5**: `signoff sim signoff/lietrim.toml BENCH...` with every plain deck (drawn
  blocks extracted).
- **cross**: the commands of `make crossings`, run one by one (extracted; schematic where
  it says so).
- **records**: `make records` at commit 3aa51e7, its commands in three lanes at once
  (extracted); **noise**: `make noise` (extracted). Both are outside CI.

Corners: tt; ss_cold (ss, 1.08 V, -40 C, res wcs); ff_hot (ff, 1.32 V, 85 C, res bcs); sf;
fs. The trim bench sweeps its own temperatures and supplies, so only the process and res
corners bear on it. Rows with temperatures run at -40, 27 and 85 C; the worst is given.
Corner figures are least / tt / greatest over the five.

| Row | Limit | Schematic tt | Schematic corners | Mismatch, 20 samples | Extracted tt | Extracted corners | Runs |
|---|---|---|---|---|---|---|---|
| function_typ: worst error from 20 uA, 1.2 V | 3 % | 0.51 % | 0.27 / 0.51 / 0.51 % | | 0.40 % | 0.24 / 0.40 / 0.45 % | sch5, ext5 |
| iout_27c | +-1 % | +0.04 % | -0.19 / +0.04 / +0.19 % | | +0.21 % | -0.34 / +0.21 / +0.21 % | sch5, ext5 |
| tempco_1v2 | 3 % | 0.54 % | 0.37 / 0.54 / 0.54 % | | 0.46 % | 0.22 / 0.46 / 0.62 % | sch5, ext5 |
| tempco_1v08 | 4 % | 0.91 % | 0.52 / 0.91 / 0.91 % | | 0.83 % | 0.61 / 0.83 / 0.83 % | sch5, ext5 |
| tempco_1v32 | 4 % | 0.68 % | 0.58 / 0.68 / 0.82 % | | 0.56 % | 0.51 / 0.56 / 0.96 % | sch5, ext5 |
| tempco_stretch (gates nothing) | 1.5 % | 0.54 % | 0.54 % worst | | 0.46 % | 0.62 % worst | sch5, ext5 |
| mismatch_retrimmed: worst of 20 | 3 % | | | mean 0.62 %, mean + 3 sigma 1.48 %, worst 1.70 % (sample 17) | | | CI |
| line: 1.08 to 1.32 V | 1 % | | | | 0.72 % | 0.69 / 0.81 % | plain5 |
| compliance: 0.4 to 0.9 V | 2 % | | | | 0.59 % | 0.56 / 0.68 % | plain5 |
| supply_current | 120 uA | | | | 46.4 uA | | plain5 |
| startup_settle after a 10 us ramp | 20 us | | | | 2.85 us | 0.98 / 5.31 us | plain5 |
| startup_not_zero | >= 10 uA | | | | 18.7 uA | 15.6 / 22.9 uA | plain5 |
| main_trim_span_down / _up | >= 30 % | | | | 35.2 / 34.2 % | 35.1 / 34.1 % least | plain5 |
| main_trim_step_min / _max | 0.7..1.3 % | | | | 1.09 / 1.11 % | 1.05 / 1.12 % | plain5 |
| model_agreement: model against transistors, model's codes | 1 % | | | | 0.24 % | 0.05 / 0.24 / 0.53 % | records |

Own rows (signoff/lietrim.toml), extracted, plain5:

| Row | Limit | tt | Corners (least / greatest) |
|---|---|---|---|
| ltc_zero_settle, ltc_zero_not_zero: low-TC loop from its zero state | 20 us, >= 0.3 uA | 2.80 us, 0.96 uA | 2.59..2.93 us, 0.80 uA least |
| htc_zero_settle, htc_zero_not_zero: high-TC loop from its zero state | 20 us, >= 0.1 uA | 0.84 us, 1.76 uA | 0.42..1.03 us, 1.46 uA least |
| ratio_hot, ratio_cold: r at 65 C and -40 C | >= 1.0, <= 5.0 | 1.63, 3.27 | 1.34 least, 3.79 greatest |
| startup_leg_leak_ltc / _htc, ff_hot, 85 and 125 C | 1 nA | | 0.13 / 0.37 nA at 125 C |
| code_pin_leak, every bit on, ff_hot, 85 and 125 C | 5 nA | | 4.73 nA at 125 C (3.88 at 85 C) |
| trim_cold_end_w3 / _main (a synthetic die) | 7 / 28 | 7 / 28 | |
| model_thresholds: fitted it_n/(n*il_n) off 1 | 2 % | 0.020 % | 0.012 / 0.029 % (records) |
| model_dac_steps: fitted DAC bit steps off 2^j/32 | 2 % | 0.063 % | 0.054 / 0.086 % (records) |

Trim codes (main/w1/w2/w3/w4), extracted (ext5): tt 30/18/12/7/0, ss_cold 44/22/17/11/0,
ff_hot 16/14/8/0/0, sf 30/16/14/8/0, fs 31/17/12/5/0. Module 4 is code 0 everywhere: r stays
below 3.8 at -40 C, so it is kept as margin. The mismatch samples' main codes run from 25
to 34 (CI).

Each drawn block has its own configuration of kind analog (DRC, LVS, one row on the block
alone at the five corners, extracted):

| Block | Area | Row | Figure, five corners |
|---|---|---|---|
| ltc_source | 10301 um2 | ltc_zero_settle, 20 us | 2.59..2.93 us |
| htc_source | 7236 um2 | htc_zero_settle, 20 us | 0.42..1.03 us |
| clip_module | 1018.5 um2 | clip_out_half, 0.485..0.515 uA; clip_floor at ff_hot, 1 % | 0.494..0.511 uA; 0.76 % at 85 C, 0.85 % at 110 C |
| weight_dac | 7320.3 um2 | dac_half_ratio, 0.49..0.51 | 0.50008..0.50061 |

At the crossings (cross, extracted): ss with res bcs trims to 13/16/11/7/0 with a worst
of 0.32 % and tempco 0.19 / 2.14 / 0.89 % at 1.2 / 1.08 / 1.32 V; ff with res wcs to
47/22/11/0/0, worst 0.90 % (its superposition error is 0.24 %), tempco 0.64 / 1.00 / 0.94 %.
The same on the schematic (cross): 0.27 % and 0.41 %. The line row misses there at ss with
res bcs (1.33 % at 85 C), listed in signoff/pending with three recorded attempts, and
the high-TC start-up leg passes 1.03 nA at ff with res wcs and 125 C, listed with one
attempt. Every other row met at the four crossings.

## Model and long records

The error model (lietrim/model.py) writes the output as I_out = K [main(c) u + sum_n w_n
f_n], with every parameter fitted at the same corner from block benches that the model
bench (lietrim/modelbench.py) simulates: both sources with their next-stage loads, and a
chain of the four clip modules into their DACs into the summing mirror. The model trims
its own curves with the product's trim, and the whole circuit is then simulated with the
model's codes; the row model_agreement holds the two within 1 % of 20 uA at tt in CI.
doc/datasheet.md gives the records below in full.

Records (`make records` of 2026-12-25 at commit 3aa51e7, drawn blocks extracted; its
commands were run in three lanes at once):

| Record | Figure |
|---|---|
| model against transistors, five corners | 0.05 to 0.53 % of 20 uA (0.24 % at tt); res crossings 0.24 and 0.39 % |
| model against transistors, tt, 1.08 to 1.32 V with the 1.2 V codes | 0.22 to 0.27 % |
| residual, five corners: segment ripple / DAC quantisation | 0.16 to 0.27 % / 0.06 to 0.19 % |
| mismatch, 1000 dies by the model at tt, re-trimmed | mean 0.49 %, sigma 0.21 %, mean + 3 sigma 1.11 %, worst 3.28 % (one die); yield 99.9 / 99.6 / 96.6 % at +-3 / +-1.5 / +-1 % |
| the same, 20 transistor samples (CI run of 2026-12-25) | mean 0.62 %, sigma 0.29 %, worst 1.70 % |
| DAC linearity with mismatch, 27 C | main INL 0.24, DNL 0.37 LSB; weights INL 0.12, DNL 0.18 LSB at worst |

The model's dies draw each block's parameters from a Gaussian with the mean and covariance
of the block benches at 20 mismatch seeds. Their mean error sits below the transistor
samples' because the model is exact superposition and the circuit is not quite, so its
yields are optimistic.

The output noise comes from `make noise` (ngspice .noise at the trimmed operating point, tt,
27 C, extracted): 926 pA/sqrt(Hz) at 10 Hz, 95.7 at 1 kHz and 24.4 at 100 kHz, a 1/f
corner near 20 kHz, and 6.28 nA rms from 0.1 to 10 Hz (doc/design-notes.md, output noise).

Open items, each with its figure and reason, are listed in signoff/pending, which CI
prints: the two blocks that depart from the structures the specification names (out of
reach by recorded attempts, doc/design-notes.md), and the cases listed at the crossings
and in the mismatch run.

## Commands

    make run     # the main job: set-up, layouts, block curves, trim and sweeps at typical
    make test    # set-up, pytest, the own rule script, then signoff run, whole, on each configuration in signoff/

`make sim BENCH=line CORNER=ss_cold` runs one bench at one corner. The records outside CI
are make targets: `make crossings` (every block's shortest bench and the trim at the
crossings, and the trim on the schematic), `make records` (the model at the corners and res
crossings, 20 sampled block benches and the 1000-die record, linearity, the supply sweep,
the trim on the schematic, into doc/records/), `make noise`, and `make collect` and `make
datasheet`, which copy a `make test` run's rows into doc/records/ and write
doc/datasheet.md with its plots (doc/datasheet.py). `make png` draws the layout pictures.
CI is `.ci/run`, which installs what the project uses and runs `make test`.

The project needs `signoff`, its sign-off tool (`signoff help`), besides ngspice with
libngspice, KLayout and the ihp-sg13g2 kit in $PDK_ROOT. Only SIGNOFF PASS is signed off;
while items stand in signoff/pending the verdict of signoff/lietrim.toml is SIGNOFF OPEN.

## Layout of the project

- ip/: one block a file, hand-written SPICE with the reason for each size beside the
  device; ip/lietrim.spice holds instances only.
- layout/: one KLayout script a drawn block, placing the kit's PCells (the two sources share
  their drawing helpers, primitives.py); rules.py measures the specification's two kit
  rules (LU.b and the wide-metal space) on each GDS for `make test`; png.py draws doc/'s
  pictures. GDS goes to build/layout/ and is never committed.
- benches/: plain ngspice decks, one a bench; benches/blocks/: block benches used while
  sizing.
- lietrim/: the trim procedure (trim.py), block curves (curves.py), measurements
  (measure.py), the trim bench (trimbench.py) and its libngspice driver (sim.py), the error
  model (model.py) and its bench (modelbench.py), the long records (records.py) and the
  noise bench (noisebench.py).
- records/: the configurations of `make records` and `make noise`; doc/records/: their
  results and a `make test` run's rows, each file naming the run and the script that wrote
  it; doc/datasheet.md is written from them by doc/datasheet.py.
- signoff/: lietrim.toml (kind models: every row, the drawn blocks' layout keys, the
  planted circuit faults), one configuration of kind analog a drawn block (the layout
  fault in ltc_source.toml), the locked lietrim.limits.toml and corners.limits.toml, and
  pending. crossings/: the corners and configurations of `make crossings`.
- tests/: pytest; tests/cases/ holds the trim's case files and their generator
  (synthetic.py) and the first cut's sample-9 curves; tests/faults/ the planted faults.
- doc/: design-notes.md (each design failure, cause and fix), design_review.rst (the
  review table), layout pictures.
