# Lietrim review table

One line for each finding of the design review of the plan ("Design review of the Lietrim
plan", R1..R8) and for each case of the second review of the plan (S1; its cases are also
entered in doc/design_review.rst). "Shown by" names the test, row or recorded run; figures
are schematic (ngspice, sg13g2 kit models), from the runs named in README.md, "Results".
Status is today's, for the first cut.

| ID | Finding, in short | Shown by | Status |
|---|---|---|---|
| R1 | The main trim missed its own span row with main = 0.70 + 0.60c/63 | rows main_trim_span_down, main_trim_span_up, main_trim_step_max, main_trim_step_min (bench main_dac, weights 0) at the five corners; ip/sum_mirror.spice sets main = u(59 + c)/18, that is 20 uA(0.66 + 0.70c/63) | met at every corner run: spans 35.1..35.2 % down and 34.1..34.3 % up, steps 1.06..1.11 % (README, Results) |
| R2 | r = I_HTC/u leaves the coverage window at the corners | block bench benches/rt.sp; own rows ratio_hot (r at 65 C at least 1.0) and ratio_cold (r at -40 C at most 5.0) at the five corners; the two res crossings were run outside CI (README, Results) | met on the schematic: r(65 C) 1.28..1.97, r(-40 C) 2.80..3.79 over the five corners (runs "sim C") and both crossings (run "crossings", README, Results) |
| R3 | The 27 C error exceeds 1 % when the trim never looks at 27 C | trim step 4 (lietrim/trim.py, main re-picked at 27 C by the actual bits); tests test_main_at_27c_* in tests/test_trim.py; row iout_27c at the five corners | met on the schematic at the five corners: -0.41..+0.28 % |
| R4 | The uncovered top above module 1 is larger than budgeted | row ratio_hot (T1 at 65 C or above); tempco rows at ff_hot, the low-r corner | tempco_1v2 met at ff_hot (0.41 %) on the schematic; the low-TC source's own TC above 60 C (budget at most +0.06 %/K) is not held by a row: its block runs gave +0.01..+0.07 %/K at tt, so it stays to be checked at the corners |
| R5 | The stacked-diode cascode bias has no room | ip/sum_mirror.spice: wide-swing cascode bias from one small diode, PMOS legs with low-voltage cascodes; row compliance at -40, 27, 85 C | met at the five corners: 0.49..0.93 %, ss_cold 0.50..0.54 % |
| R6 | The line budget ignores the core's loop gain | row line at -40, 27, 85 C, five corners; cascodes on the core devices whose drains move with VDD (docs/design-notes.md, low-TC source) | met: 0.62..0.81 % at the five corners |
| R7 | Hot-end leakage fakes module 1's turn-on and feeds the start-up leg into the top | T1 as 5 % of u above f_1's own hot-end floor (lietrim/trim.py; tests in tests/test_trim.py); clip_module's off mirrors at W/L 0.1 or less, floor near 3 nA at ff and 110 C in its block bench | the trim's rule and the module floor are built; the start-up legs' current at ff and 125 C is not simulated yet (signoff/pending: startup_leg_leakage) |
| R8 | The trim's error paths could never fire | tests/test_cases.py (reversed_slope, beyond_full_scale, missing_curve from tests/cases/) and tests/test_trim.py: each code solved unrounded, a stop naming the segment below -0.5 LSB, above full scale + 0.5 LSB, main out of 0..63, a missing or non-finite curve | met: the three cases stop with an error naming module 2, module 3 and module 3 |
| S1 | The trim rejects a good die whose module 3 is only just on at -40 C, its centre beyond the curves' cold end | tests/cases/module3_just_on_cold.csv (r(-40 C) = 3.06); tests/test_cases.py and tests/test_trim.py; own rows trim_cold_end_w3 and trim_cold_end_main (bench trim_cold_end) | fixed: such a module's weight is solved at the curves' cold end (-55 C) with a note, and the trim goes on; the die gets its designed codes 28, 10, 12, 7, 0 |
