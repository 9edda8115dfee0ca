# Lietrim

Lietrim is a trimmed 20 uA reference current sink for the bias network of an IHP SG13G2
radio transceiver: 1.08 to 1.32 V, sg13_lv devices only, -40 to 85 C. A low-TC unit
current sets the output; four clipping modules, each weighted by a 5-bit DAC, add current
only in the temperature segment where the output has fallen below target, onto a 6-bit
main trim. Each die is trimmed with its own 26 static code bits by the trim procedure in
lietrim/trim.py. It is analog IP for designers of the transceiver's bias network; this is
its first cut: every block on transistors (hand-written SPICE in ip/), trimmed and swept
in ngspice, not drawn yet.

## Block diagram

```
   VDD ---+-------------+-----------------------------------------------+
          |             |                                               |
     ltc_source     htc_source                                     sum_mirror
     beta multiplier Vgs/R loop,            +-----------+   f_n   +-----------+   iw_n
     K = 8, rsil R,  PMOS 8:1, rsil R,      |clip_module|-------->| weight_dac|------+
     start-up leg    start-up leg           |  x4       |         |  x4, w/32 |      |
          |             | ih1..4 (I_HTC)--->| f = min(  |         +-----------+      v
          | il1..4 (u), it_n (n*u) ------->|  max(ih-it |                  summing node:
          |                                 |  ,0), il)  |                  main(c)*u + sum w_n f_n
          | ilm (u) ----------------------------------------------------> 6-bit main DAC
          |                                                               1:4 NMOS, wide-swing
                                                                          cascode -> OUT (sink)
```

Module n works where n*u < I_HTC < (n + 1)*u: r = I_HTC/u falls with temperature, so the
modules turn on one by one as the die gets colder.

## Signal interface (cell `lietrim`, ip/lietrim.spice)

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.08..1.32 V | supply |
| VSS | supply | 0 V | ground, the one substrate ground |
| OUT | analog, sink | 0.4..0.9 V | 20 uA into the pin after trim |
| main0..main5 | static input | VDD / VSS | main trim code, main5 = MSB; 1 = VDD = leg on |
| w1_0..w1_4 .. w4_0..w4_4 | static input | VDD / VSS | weight code of module n, _4 = MSB |

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Output current after trim | | 20 | | uA |
| Output compliance | 0.4 | | 0.9 | V |
| Supply current, tt, 27 C, 1.2 V (schematic) | | 46.9 | 120 (limit) | uA |

## Results

Every figure is **schematic** (ngspice 45, the kit's corner models, junction areas and 5 fF
wire loads on the nets between blocks); nothing is drawn or extracted yet, and there is no
model yet. The runs that made them, on 2026-12-24, from the project's root:
`signoff sim signoff/lietrim.toml BENCH --corner C --samples 0` for each bench and corner
(runs "sim C"), and the CI run of the same day, `make test` on a clean clone (`signoff run
signoff/lietrim.toml`, run "CI"), which ran the trim bench at tt with its 20 mismatch samples.
The CI run prints every figure again.
Corners: tt; ss_cold (ss, 1.08 V, -40 C, res wcs); ff_hot (ff, 1.32 V, 85 C, res bcs); sf;
fs. Rows with temperatures are run at -40, 27 and 85 C at each corner; the worst is given.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs | Run |
|---|---|---|---|---|---|---|---|
| function_typ: trimmed, worst error from 20 uA, 1.2 V | 3 % | 1.52 % | (2.33 %) | (0.70 %) | (1.90 %) | (1.54 %) | sim C |
| iout_27c: error at 27 C, 1.2 V | +-1 % | -0.41 % | +0.01 % | +0.28 % | -0.24 % | -0.02 % | sim C |
| tempco_1v2: from the 27 C value | 3 % | 1.11 % | 2.32 % | 0.41 % | 2.15 % | 1.53 % | sim C |
| tempco_1v08 | 4 % | 1.50 % | 2.66 % | 0.58 % | 1.60 % | 1.77 % | sim C |
| tempco_1v32 | 4 % | 0.78 % | 2.73 % | 0.74 % | 2.51 % | 1.21 % | sim C |
| tempco_stretch (gates nothing) | 1.5 % | 1.11 % | 2.32 % | 0.41 % | 2.15 % | 1.53 % | sim C |
| mismatch_retrimmed, 20 samples at tt | 3 % | **3.53 %, unmet** | | | | | CI |
| line: 1.08 to 1.32 V | 1 % | 0.72 % | 0.81 % | 0.68 % | 0.71 % | 0.77 % | sim C |
| compliance: 0.4 to 0.9 V | 2 % | 0.58 % | 0.54 % | 0.66 % | 0.55 % | 0.93 % | sim C |
| supply_current, 27 C, 1.2 V | 120 uA | 46.9 uA | | | | | sim tt |
| startup_settle, after a 10 us ramp | 20 us | 2.76 us | 5.20 us | 0.90 us | 3.04 us | 2.65 us | sim C |
| startup_not_zero | >= 10 uA | 20.6 uA | 17.1 uA | 25.4 uA | 20.6 uA | 20.7 uA | sim C |
| ltc_startup_settle | 20 us | 0.19 us | 0.20 us | 0.12 us | 0.19 us | 0.15 us | sim C |
| ltc_startup_not_zero | >= 0.3 uA | 0.91 uA | 0.74 uA | 1.14 uA | 0.90 uA | 0.92 uA | sim C |
| htc_startup_settle | 20 us | 0 us | 0 us | 0 us | 0 us | 0 us | sim C |
| htc_startup_not_zero | >= 0.1 uA | 1.44 uA | 1.47 uA | 1.41 uA | 1.60 uA | 1.28 uA | sim C |
| main_trim_span_down: code 32 to 0 | >= 30 % | 35.2 % | 35.1 % | 35.1 % | 35.1 % | 35.2 % | sim C |
| main_trim_span_up: code 32 to 63 | >= 30 % | 34.2 % | 34.1 % | 34.3 % | 34.1 % | 34.2 % | sim C |
| main_trim_step_max | 1.3 % | 1.11 % | 1.11 % | 1.11 % | 1.10 % | 1.11 % | sim C |
| main_trim_step_min | >= 0.7 % | 1.10 % | 1.09 % | 1.06 % | 1.10 % | 1.09 % | sim C |
| model_agreement | 1 % | not built | | | | | |
| ratio_hot (own): r at 65 C | >= 1.0 | 1.63 | 1.95 | 1.34 | 1.80 | 1.47 | sim C |
| ratio_cold (own): r at -40 C | <= 5.0 | 3.27 | 3.79 | 2.80 | 3.50 | 3.05 | sim C |
| trim_cold_end_w3 / _main (own) | 7 / 28 | 7 / 28 | | | | | sim tt |

function_typ is held at tt only; the figures in brackets are the same trim at the other
corners, where the locked row does not apply. The mismatch figure is the worst of 20
re-trimmed samples in the run "CI" (from 0.51 % to 3.53 %; samples 2 and 9 miss the limit,
at 3.53 % and 3.14 %; sample 6 needed the trim bench's second start, docs/design-notes.md,
trim bench). Start-up settling of 0 us means the loop was already within 1 % of
its final value at the end of the supply ramp. The ratio window at the res crossings (ss
with res bcs, ff with res wcs; schematic), run outside CI on 2026-12-24: the decks that
`signoff sim signoff/lietrim.toml rt --corner ss_cold` and `--corner ff_hot` wrote for
benches/rt.sp, with the cornerRES.lib section swapped, in plain ngspice: r(65 C) 1.97 and
1.28, r(-40 C) 3.69 and 2.84 (run "crossings").

Open items, each with its figure and reason, are listed in signoff/pending, which CI
prints: the mismatch row, the model and its row, the datasheet, the drawn core, the layout
and model faults, two departures from the blocks that the specification names, and the
project's own open checks.

## Commands

    make run     # the main job: block curves, trim and sweeps at typical; prints codes and figures
    make test    # pytest, then signoff run, whole, on each configuration in signoff/

`make sim BENCH=line CORNER=ss_cold` runs one bench at one corner. CI is `.ci/run`, which
installs what the project uses and runs `make test`.

The project needs `signoff`, its sign-off tool (`signoff help`), besides ngspice with
libngspice and the ihp-sg13g2 kit in $PDK_ROOT. Only SIGNOFF PASS is signed off; while
items stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout of the project

- ip/: one block a file, hand-written SPICE with the reason for each size beside the device;
  ip/lietrim.spice holds instances only.
- benches/: plain ngspice decks, one a bench; benches/blocks/: block benches used while sizing.
- lietrim/: the trim procedure (trim.py), block curves (curves.py), measurements
  (measure.py), the trim bench (trimbench.py) and its libngspice driver (sim.py).
- signoff/: lietrim.toml (benches, cells, the project's own rows, the planted fault), the
  locked lietrim.limits.toml and corners.limits.toml, and pending.
- tests/: pytest; tests/cases/ holds the trim's case files and their generator
  (synthetic.py); tests/faults/ holds the planted fault, a patch that signoff applies to a
  copy.
- docs/design-notes.md (each design failure, cause and fix), docs/review.md (review table),
  doc/design_review.rst (cases of the second review of the plan).
