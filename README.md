# Lietrim

Lietrim is a trimmed 20 uA reference current sink for the bias network of an IHP SG13G2
radio transceiver. It runs from 1.08 to 1.32 V on sg13_lv devices and holds its output
within a few tenths of a percent of 20 uA from -40 to 85 C once trimmed. A low-TC unit
current u sets the output through a 6-bit main trim; four clipping modules, each weighted
by a 5-bit DAC, add current only in the temperature segment where the output has fallen
short, so the slope is cancelled piece by piece rather than at one temperature. Each die
is trimmed with its own 26 static code bits by the trim procedure in lietrim/trim.py.
Lietrim has no logic: every code bit is a static pin, and so is pd, which powers the IP
down to leakage.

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
| pd | static input | VDD / VSS | 1 = VDD = powered down: loops at zero, OUT passes leakage only |

Leaf blocks, one file each in ip/ (currents at tt, 27 C, 1.2 V):

| Cell | Ports | Function |
|---|---|---|
| ltc_source | VDD VSS ilm il1..il4 it1..it4 pd pdb | low-TC unit current u, about 1 uA: ilm sinks u, il_n source u, it_n source n*u |
| htc_source | VDD VSS ih1..ih4 pd pdb | high-TC current I_HTC, about 2 uA into each ih_n |
| clip_module | VDD VSS ih it il iout pd pdb | iout sinks f = min(max(ih - it, 0), il); used four times |
| weight_dac | VDD VSS iin b0..b4 iout pd pdb | iin is a PMOS diode that f flows out of; iout sources code/32 * f |
| sum_mirror | VDD VSS iref iw1..iw4 main0..main5 OUT pd pdb | main trim (59 + c)/20 * u plus the weights into the summing node, 1:4 to OUT |
| pd_inv | VDD VSS pd pdb | pdb = not pd, for every leaf's power-down clamps |

In power-down (pd = 1) both loops are held at zero current with their start-up legs off,
and every node that would otherwise float is clamped: each DAC's iin to VDD, each module's
it to VDD and y towards VSS, the summing node to VSS, and the output cascode's source to
VDD, so that OUT passes leakage only. When pd falls, every loop starts again from its zero
state and the output returns to its value before power-down.

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Output current after trim | | 20 | | uA |
| Output compliance | 0.4 | | 0.9 | V |
| Main trim step (five corners) | 1.09 | 1.1 | 1.11 | % |
| Supply current, tt, 27 C, 1.2 V | | 47.1 | 120 (limit) | uA |
| VDD pin current in power-down, tt, 27 C, 1.2 V | | 11.3 | 20 (limit) | nA |
| pd pin current in power-down, tt, 27 C, 1.2 V | | 12.4 | | nA |
| Code pins' current in power-down, all 26 at VDD, tt, 27 C, 1.2 V | | 1.83 | | nA |

The power-down supply current is the VDD pin's alone. The pd pin draws gate current on top
of it, into the long NMOS clamps that it drives, so its driver must supply that current too.
In power-down, with every code bit on, the IP draws 25.5 nA in all at tt, 27 C, 1.2 V (more
than 20 nA, listed in signoff/pending) and 435 nA at ff, 85 C, 1.32 V, of which the pd pin
takes 110 nA and the code pins 16.4 nA (the pd bench, CI run).

## Results

The drawn core (ltc_source, htc_source, clip_module, weight_dac) is simulated from its
extracted netlists (capacitance only); sum_mirror and the power-down inverter pd_inv are
not drawn and stay schematic in every run. "Schematic" figures simulate every block from
ip/. All are ngspice 45 with the kit's corner models, from the project's root on
2026-12-25 and 2026-12-26. Runs:

- **CI**: `bash .ci/run` on a clean clone of commit 7deea75 with an empty HOME on
  2026-12-26 (`signoff run` of every configuration, extracted), which also ran the 20
  mismatch samples. Every figure below without another name comes from this run. It took
  41.5 min and 282 CPU-min on the 8 cores of this machine, where the trim bench took 5.7
  to 10.7 min a run; the same run of commit 5303070 on 2026-12-25 took 20.6 min and 142
  CPU-min.
- **cross**: `make crossings` at commit af7642b (extracted; the trim also on the schematic).
- **xtrim**: the trim bench of `make crossings` at the two res crossings with the trimmed
  line as the change, `signoff sim crossings/lietrim.toml trim --corner ss_resbcs,ff_reswcs
  --samples 0` at commit 490f15d on 2026-12-26 (extracted).
- **rc**: `make rc` at commit af7642b (tt, extracted with and without wire resistance).
- **records**: `make records` at commit af7642b, its transistor samples from a `make test`
  run of the same circuit; **noise**: `make noise`. Both are outside CI.

Corners: tt; ss_cold (ss, 1.08 V, -40 C, res wcs); ff_hot (ff, 1.32 V, 85 C, res bcs); sf;
fs. The trim bench sweeps its own temperatures and supplies, so only the process and res
corners bear on it. Rows with temperatures run at -40, 27 and 85 C; the worst is given.
Corner figures are least / tt / greatest over the five.

| Row | Limit | tt | Corners | Mismatch, 20 samples |
|---|---|---|---|---|
| function_typ: worst error from 20 uA, 1.2 V | 3 % | 0.27 % | 0.23 / 0.27 / 0.41 % (trim bench) | |
| iout_27c | +-1 % | +0.12 % | -0.32 / +0.12 / +0.12 % | |
| tempco_1v2 | 3 % | 0.17 % | 0.17 / 0.17 / 0.40 % | |
| tempco_1v08 | 4 % | 0.50 % | 0.34 / 0.50 / 0.70 % | |
| tempco_1v32 | 4 % | 0.45 % | 0.45 / 0.45 / 0.71 % | |
| tempco_stretch (gates nothing) | 1.5 % | 0.17 % | 0.40 % worst | |
| line_trimmed: each die's own codes, change over 1.08 to 1.32 V | 1 % | 0.67 % | 0.66 / 0.67 / 0.74 % | 0.67 to 0.68 % |
| mismatch_retrimmed: worst of 20 | 3 % | | | 0.20 to 0.60 % (sample 9) |
| line: 1.08 to 1.32 V, codes 32/8/8/8/8 | 1 % | 0.68 % | 0.66 / 0.68 / 0.74 % | |
| compliance: 0.4 to 0.9 V | 2 % | 0.60 % | 0.56 / 0.60 / 0.69 % | |
| supply_current | 120 uA | 47.1 uA | | |
| startup_settle after a 10 us ramp | 20 us | 2.90 us | 1.01 / 2.90 / 5.26 us | |
| startup_not_zero | >= 10 uA | 19.0 uA | 16.2 uA least | |
| main_trim_span_down / _up | >= 30 % | 35.2 / 34.2 % | 35.1 / 34.1 % least | |
| main_trim_step_min / _max | 0.7..1.3 % | 1.10 / 1.11 % | 1.09 / 1.11 % | |
| model_agreement: model against transistors, model's codes | 1 % | 0.25 % | | |

Own rows (signoff/lietrim.toml), extracted:

| Row | Limit | tt | Corners (least / greatest) |
|---|---|---|---|
| ilm_ratio: worst ilm/u off 1, -40 to 85 C | 1 % | 0.40 % | 0.30 / 0.66 % |
| wake_time: within 1 % of the ramp value after pd falls | 20 us | 7.07 us | 8.56 us greatest (ss_cold) |
| wake_end, dropout_end: 100 us after wake-up, 63 us after a 5 us dropout | 0.1 % | 0.019, 0.017 % | 0.031, 0.017 % greatest |
| wake_kick: both kick devices after ramp, wake-up and dropout | 1 nA | 0.0011 nA | 0.012 nA greatest (ff_hot, 85 C) |
| pd_idd_typ / pd_idd_hot: VDD pin current in power-down (pd and code pins not counted) | 20 nA at tt / 1 uA at ff_hot | 11.3 nA | 308 nA at ff_hot |
| pd_out_leak: into OUT at 0.9 V in power-down, ff_hot | 10 nA | | 0.30 nA |
| ltc_zero_*, htc_zero_*: each loop from its zero state against its ramp value | 20 us, 0.1 %, 1 nA | 3.6 / 2.2 us | 4.4 us, 1e-4 %, 0.012 nA greatest |
| ratio_hot, ratio_cold: r at 65 C and -40 C | >= 1.0, <= 5.0 | 1.65, 3.32 | 1.35 least, 3.85 greatest |
| startup_leg_leak_ltc / _htc, ff_hot, 85 and 125 C | 1 nA | | 0.13 / 0.09 nA at 125 C |
| code_pin_leak, every bit on, ff_hot, 85 and 125 C | 5 nA | | 2.42 nA at 125 C (1.93 at 85 C) |
| trim_cold_end_w3 / _main (a synthetic die) | 7 / 28 | 7 / 28 | |
| model_thresholds: fitted it_n/(n*il_n) off 1 | 2 % | 1.60 % | |
| model_dac_steps: fitted DAC bit steps off 2^j/32 | 2 % | 0.062 % | |

Trim codes (main/w1/w2/w3/w4), extracted: tt 37/9/6/3/0, ss_cold 53/10/9/5/0, ff_hot
21/8/3/0/0, sf 36/9/7/3/0, fs 38/8/6/0/0. The first release needed w1 = 14 to 22, most of
it for ilm's own TC; with ilm following u the weights are 8 to 10 (module 1) and the
coldest modules take little. The mismatch samples' main codes run from 33 to 41, and
their worst errors from 0.20 to 0.60 % (the first release's sample 17, 1.70 %, now
0.34 %).

Each drawn block has its own configuration of kind analog (DRC, LVS, rows on the block
alone at the five corners, extracted):

| Block | Area | Row | Figure, five corners |
|---|---|---|---|
| ltc_source | 13439 um2 | ltc_zero_settle, 20 us; ltc_pd_idd_tt, 20 nA | 1.03..4.38 us; 2.83 nA |
| htc_source | 8141 um2 | htc_zero_settle, 20 us; htc_zero_vs_ramp, 0.1 %; htc_pd_idd_typ, 20 nA | 1.30..2.83 us; 1e-5 % at most; 1.42 nA |
| clip_module | 3819.1 um2 | clip_out_half, 0.485..0.515 uA; clip_floor at ff_hot, 1 %; clip_line, 0.2 % | 0.492..0.501 uA; 0.66 % at 85 C, 0.93 % at 110 C; 0.37..0.88 % (not met, listed) |
| weight_dac | 7696.2 um2 | dac_half_ratio, 0.49..0.51 | 0.5001..0.5006 |

At the crossings (cross, extracted), trim codes, worst error, tempco at 1.2 / 1.08 /
1.32 V and the trimmed line (its change over 1.08 to 1.32 V): ss with res bcs 18/10/6/3/0,
0.27 %, 0.28 / 0.81 / 0.61 %, 1.01 %; ff with res wcs 55/10/6/0/0, 0.41 %, 0.23 / 0.39 /
0.53 %, 0.62 % (its superposition error is 0.31 %); ss cold at 1.32 V 53/10/9/5/0, 0.23 %,
0.33 / 0.38 / 0.65 %, 0.74 %; ff hot at 1.08 V 21/8/3/0/0, 0.41 %, 0.35 / 0.70 /
0.53 %, 0.67 %. The trimmed lines at the two res crossings are from the run xtrim; the
trim bench sweeps its own supply and temperature, so the last two crossings give the CI
run's ss_cold and ff_hot. The trimmed die at ss with res bcs fails the 1 % line at 85 C:
19.819, 19.946 and 20.021 uA at 1.08, 1.2 and 1.32 V, a change of 1.01 % (0.69 to 0.98 %
from -40 to 80 C). The line row (codes 32/8/8/8/8) misses there too, 1.02 % at 85 C (1.33 %
in the first release). Both are listed in signoff/pending. The wake-up, dropout and
zero-state rows hold at all four crossings, and the high-TC kick passes 0.25 nA at ff with
res wcs and 125 C.

The wiring's share of each mirror's current (rc): htc_source's legs 0.05 to 0.08 %;
ltc_source's legs 0.02 to 0.11 % against its core current, all alike, so ilm against il1
and it_n against n il1 change by 0.03 % at most (listed, the aim is 0.1 %).

## Model and long records

The error model (lietrim/model.py) writes the output as I_out = K [main(c) u + sum_n w_n
f_n], with every parameter fitted at the same corner from block benches that the model
bench (lietrim/modelbench.py) simulates: both sources with their next-stage loads, and a
chain of the four clip modules into their DACs into the summing mirror. The model trims
its own curves with the product's trim, and the whole circuit is then simulated with the
model's codes; the row model_agreement holds the two within 1 % of 20 uA at tt in CI.
doc/datasheet.md gives the records below in full.

Records (`make records` of 2026-12-25 at commit af7642b, drawn blocks extracted; the
transistor samples are the CI run's at commit c3ea8a0):

| Record | Figure |
|---|---|
| model against transistors, five corners | 0.14 to 0.34 % of 20 uA (0.25 % at tt); res crossings 0.22 and 0.51 % |
| model against transistors, tt, 1.08 to 1.32 V with the 1.2 V codes | 0.23 to 0.27 % |
| residual, five corners: segment ripple / DAC quantisation | 0.10 to 0.15 % / 0.11 to 0.39 % |
| mismatch, 1000 dies by the model at tt, re-trimmed | mean 0.34 %, sigma 0.085 %, mean + 3 sigma 0.60 %, worst 0.89 %; yield 100 % at +-1 % |
| the same, 20 transistor samples (CI run at commit c3ea8a0) | mean 0.37 %, sigma 0.11 %, worst 0.60 % |
| DAC linearity with mismatch, 27 C | main INL 0.29, DNL 0.38 LSB; weights INL 0.12, DNL 0.20 LSB at worst |

The model's dies draw each block's parameters from a Gaussian with the mean and covariance
of the block benches at 20 mismatch seeds. Their mean error sits below the transistor
samples' because the model is exact superposition and the circuit is not quite, so its
yields are optimistic.

The output noise comes from `make noise` of 2026-12-25 at commit af7642b (ngspice .noise at
the trimmed operating point, tt, 27 C, extracted): 934 pA/sqrt(Hz) at 10 Hz, 96.7 at 1 kHz
and 25.4 at 100 kHz, a 1/f corner near 18 kHz, and 6.34 nA rms from 0.1 to 10 Hz
(doc/design-notes.md, output noise).

Open items, each with its figure and reason, are listed in signoff/pending, which CI
prints: the two blocks that depart from the structures the specification names (out of
reach by recorded attempts, doc/design-notes.md), the line and the trimmed line at ss with
res bcs, the clip modules' own line budget, the IP's whole power-down current with its
pins, the wiring share in ltc_source, the CI time, and what the second release's step two
still has to build.

## Commands

    make run     # the main job: set-up, layouts, block curves, trim and sweeps at typical
    make test    # set-up, pytest, the own rule script, then signoff run, whole, on each configuration in signoff/

`make sim BENCH=line CORNER=ss_cold` runs one bench at one corner. The records outside CI
are make targets: `make crossings` (every block's shortest bench and the trim at the
crossings, and the trim on the schematic), `make records` (the model at the corners and res
crossings, 20 sampled block benches and the 1000-die record, linearity, the supply sweep,
the trim on the schematic, into doc/records/), `make noise`, `make rc` (both sources
extracted with wire resistance against capacitance only, the wiring's share of each
mirror's current), `make tester` (the trim on a `make test` run's five corners' block
curves with noise on every reading, Python only), and `make collect` and `make
datasheet`, which copy a `make test` run's rows into doc/records/ and write
doc/datasheet.md with its plots (doc/datasheet.py). `make png` draws the layout pictures.
CI is `.ci/run`, which installs what the project uses and runs `make test`.

The project needs `signoff`, its sign-off tool (`signoff help`), besides ngspice with
libngspice, KLayout and the ihp-sg13g2 kit in $PDK_ROOT. Only SIGNOFF PASS is signed off;
while items stand in signoff/pending the verdict of signoff/lietrim.toml is SIGNOFF OPEN.

## Layout of the project

- ip/: one block a file, hand-written SPICE with the reason for each size beside the
  device; ip/lietrim.spice holds instances only.
- layout/: one KLayout script a drawn block, placing the kit's PCells (the scripts share
  their drawing helpers, primitives.py, and assert every unit map's centroid with
  centroid.py before they write GDS); rules.py measures the specification's two kit
  rules (LU.b and the wide-metal space) on each GDS for `make test`; png.py draws doc/'s
  pictures. GDS goes to build/layout/ and is never committed.
- benches/: plain ngspice decks, one a bench; benches/blocks/: block benches used while
  sizing.
- lietrim/: the trim procedure (trim.py), block curves (curves.py), measurements
  (measure.py), the trim bench (trimbench.py) and its libngspice driver (sim.py), the error
  model (model.py) and its bench (modelbench.py), the long records (records.py), the
  noise bench (noisebench.py) and the reading-noise study of the trim (tester.py).
- records/: the configurations of `make records` and `make noise`; rc/: those of `make
  rc`; doc/records/: their results and a `make test` run's rows, each file naming the run
  and the script that wrote it; doc/datasheet.md is written from them by doc/datasheet.py.
- signoff/: lietrim.toml (kind models: every row, the drawn blocks' layout keys, the
  planted circuit faults), one configuration of kind analog a drawn block (the layout
  faults in ltc_source.toml, which the layout script's centroid check stops), the locked
  lietrim.limits.toml and corners.limits.toml, and
  pending. crossings/: the corners and configurations of `make crossings`.
- tests/: pytest; tests/cases/ holds the trim's case files and their generator
  (synthetic.py) and the first cut's sample-9 curves; tests/faults/ the planted faults.
- doc/: design-notes.md (each design failure, cause and fix), design_review.rst (the
  review table), layout pictures.
