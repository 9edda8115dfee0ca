Lietrim: cases from the second review of the plan
=================================================

The cases of the second review of the plan that held for the plan, each in short. The
project's review table, with the test, row or run for every finding, is docs/review.md.

S1. A good die rejected at the cold end
---------------------------------------

Step 3 of the plan's trim procedure stopped the trim where a module is on inside the
range but the centre of its gain region (f_n = u/2) lies outside the block curves. A die
with r(-40 C) = 3.06 has module 3 on at -40 C (f_3 = 0.06 u), while its centre needs
r = 3.5, reached only below -55 C, where the curves end. The trim gave such a die no codes,
although module 3 hardly moves its output inside the range.

Held: yes, for the plan as written. Fix: the trim solves such a module's weight at the
curves' cold end, says so in a note, and goes on (lietrim/trim.py, step 3). Shown by the
case file tests/cases/module3_just_on_cold.csv, its tests in tests/test_cases.py and
tests/test_trim.py, and the rows trim_cold_end_w3 and trim_cold_end_main of
signoff/lietrim.toml.
