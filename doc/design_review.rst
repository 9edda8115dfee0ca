Lietrim design review table
===========================

Every finding of the reviews of the plan (Design review of the Lietrim plan: R1 to R8,
then V1 to V9 and T1 to T10 on the first cut, C1 to C5 and L1 to L5 on the first release)
and the project's own cases S1 to S4, with its
failing case in short, its severity, the fix or the reason for none, and the test, row or
run that covers it. Severity: *high* breaks a binding row at some corner or sample,
*medium* costs margin or lets a fault pass unseen, *low* costs time or clarity. Rows named
here are in signoff/lietrim.toml and the limits it includes; runs are named as in
README.md, "Results".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - main = 0.70 + 0.60c/63 misses its own span row (+29.4 % at code 63)
     - high
     - main = (59 + c)/20 of u: step 1.1 %, -35 %/+34 % about code 32; main_dac runs
       with weights 0
     - rows main_trim_span_down, _span_up, _step_max, _step_min at the five corners
   * - R2
     - r = I_HTC/u leaves the coverage window at ss_cold and ff_hot
     - high
     - weak-inversion beta multiplier (u ~ U_T ln K / R); the high-TC loop on the same
       rsil string, so R cancels in r
     - rows ratio_hot and ratio_cold at the five corners; bench rt at the four crossings
       (make crossings)
   * - R3
     - 27 C error above 1 % when the trim never looks at 27 C
     - high
     - step 4 holds 27 C within 0.8 % of 20 uA by superposition; 27 C is a simulated point
     - row iout_27c at the five corners; tests test_polish_keeps_27c_inside_its_window,
       test_polish_without_a_combination_in_the_window_stops
   * - R4
     - the uncovered top above module 1 is larger than budgeted
     - medium
     - module 1 is on at 85 C at every corner, so the top is covered; main code and w1
       solved together there (T1)
     - tempco rows at ff_hot; note "module 1 on at 85 C" in every trim run
   * - R5
     - stacked-diode cascode bias has no room at ss and -40 C
     - high
     - wide-swing bias from one small diode; PMOS legs with low-voltage cascodes
     - row compliance at -40, 27, 85 C at the five corners
   * - R6
     - the line budget ignores the core's loop gain
     - high
     - cascodes on the two core devices whose drains move with VDD (a departure from the
       named uncascoded core, listed with its attempts)
     - row line at -40, 27, 85 C; design notes, low-TC source (L1 to L3)
   * - R7
     - hot-end leakage fakes module 1's turn-on; start-up legs leak into the top
     - medium
     - turn-on 5 % of u above a floor bound of 1 % of u; off mirrors W/L 0.1 or less
     - rows clip_floor (ff_hot, 85 and 110 C), startup_leg_leak_ltc and _htc (ff_hot, 85
       and 125 C)
   * - R8
     - the trim's error paths could never fire
     - medium
     - codes solved unrounded and checked before rounding; a stop names the segment
     - tests/test_cases.py (reversed_slope, beyond_full_scale, missing_curve) and
       tests/test_trim.py
   * - S1
     - a good die with module 3 only just on at -40 C was refused
     - high
     - the coldest module on at -40 C takes the code of least worst deviation (T2, T4)
     - tests/cases/module3_just_on_cold.csv; rows trim_cold_end_w3, trim_cold_end_main
   * - V1
     - curves -55..125 C: solves outside the range, sample 2 at 3.53 %
     - high
     - curves and every solve inside -40..85 C
     - tests test_points_outside_the_range_are_not_used and the case files; row
       mismatch_retrimmed
   * - V2
     - the nearest main code at 27 C left the curve one-sided
     - medium
     - minimax polish of step 4 with the 27 C window
     - tests test_polish_worked_by_hand_in_both_orders; row function_typ
   * - V3
     - the main path carries 2.6 times u's TC
     - medium
     - measured, not fixed: the cause is ilm's copy of MN1 at another V_DS than the diode
       (design notes, low-TC source); the targets hold, so the drawn core stays
     - the five-corner extracted trim run (main LSB +0.11..+0.15 %/K, u +0.03..+0.05 %/K)
   * - V4
     - main code 19 at tt, 8 at ff_hot
     - high
     - a 20-unit input diode in the summing mirror
     - trim codes at the five corners and the crossings; row mismatch_retrimmed's samples
   * - V5
     - the main-path mirrors may be too small for mismatch
     - medium
     - measured, not resized: 19 of 20 re-trimmed samples lie within 0.83 % and sample 17
       at 1.70 % (row limit 3 %, design target 1.5 %, listed in signoff/pending); its
       steps 1 to 3 left w2 at 8 and w3 at its bound, which points to the procedure rather
       than to the main-path mirrors
     - row mismatch_retrimmed
   * - V6
     - module 4 never turns on
     - low
     - kept as margin: r(-40 C) stays at 3.8 or less over the corners and crossings, so
       module 4 is code 0 everywhere; the worst error is 0.45 % or less without it
     - bench rt; trim runs (w4 0)
   * - V7
     - the high-TC loop starts from the ramp's coupling, so its start-up leg is unproven
     - high
     - benches ltc_zero and htc_zero release each loop from its zero-current state; the
       high-TC loop released so can also settle with its kick device carrying the current
       (11 of 27 points), which those rows do not see: open, signoff/pending
       htc_zero_second_state
     - rows ltc_zero_settle, _not_zero, htc_zero_settle, _not_zero at -40, 27, 85 C;
       faults ltc_start_leg_removed and htc_kick_on_wrong_node
   * - V8
     - the whole IP's operating point converges only through the transient fall-back
     - medium
     - a keep-alive leg in each clip module gives an off module's nodes a defined current
       (design notes, convergence)
     - every trim run's log (no fall-back with the drawn blocks); row clip_floor
   * - V9
     - leakage into the summing node is not held
     - medium
     - own rows at ff_hot
     - rows code_pin_leak, startup_leg_leak_ltc, startup_leg_leak_htc
   * - T1
     - module 1 on at 85 C: w1 five times too small, the trim stops on a good die
     - high
     - main code and w1 solved together at 85 C and at module 1's in-range centre
     - test test_nominal_die_gives_its_codes_with_module_1_on_at_85c; case nominal
   * - T2
     - a module just on at -40 C solved from a sliver
     - high
     - the coldest module on at -40 C by least worst deviation over its span
     - case module3_just_on_cold
   * - T3
     - module 1's floor read from the curve's last point
     - medium
     - the floor is the bound of 1 % of u
     - rows clip_floor; test test_nominal_die_gives_its_codes_with_module_1_on_at_85c
   * - T4
     - a coldest module's centre just inside the range still solved from a sliver
     - high
     - as T2, whatever the centre
     - case centre_just_inside (centre at -37.5 C)
   * - T5
     - weights fix levels, not slopes: sample 9 at 2.46 % after steps 1 to 3
     - high
     - joint polish within 3 codes; within 6 codes in the second release
     - case first_cut_sample9.csv: 1.35 % after steps 1 to 3, 0.68 % after the 6-code
       polish (0.85 % with 3 codes); row mismatch_retrimmed
   * - T6
     - a bounded choice hides a reversed slope or a saturated weight
     - medium
     - the stop after step 4 at a costly bound
     - cases reversed_slope_coldest, beyond_full_scale_coldest; test
       test_bound_check_needs_both_a_gain_and_a_large_worst
   * - T7
     - no test can see step 4
     - medium
     - step 4 tested alone on separable dies with answers worked by hand
     - tests test_polish_* in tests/test_trim.py
   * - T8
     - the minimax is degenerate: ties resolved by loop order
     - medium
     - worsts within 0.02 % tie; tempco, second-worst, 27 C, code change, then codes
     - tests test_polish_six_way_tie_goes_to_the_least_tempco_in_both_orders and
       test_polish_full_tie_goes_to_the_smallest_change_in_both_orders
   * - T9
     - 27 C interpolated at a knee costs up to 0.12 %
     - medium
     - 27 C a simulated point in the curves and the sweeps
     - test test_grid_without_a_needed_point_fails; the trim bench's grid
   * - T10
     - 31.5 LSB rounds to 32, which five bits write as 0
     - medium
     - round half up, then clamp
     - tests test_rounding_half_up_then_clamped, test_rounding_refuses_past_half_an_lsb
   * - S2
     - the 6-code polish bends the other weights round a coldest module that wants -20 or
       50, so one code past its bound gains under 0.1 % and the die passes at 3.2 or 2.7 %
     - high
     - one code past a bound is judged with the other codes polished again about the
       result; the 0.1 % and 1.5 % of the rule are unchanged
     - cases reversed_slope_coldest, beyond_full_scale_coldest
       (test_coldest_module_at_a_bound_that_costs_stops)
   * - S3
     - ilm copied from an uncascoded PMOS leg moves the output 0.90 to 1.02 % over
       1.08-1.32 V at tt (the line row's limit is 1 %); in power-down the output stack
       passes 56 nA into OUT at ff, 85 C
     - high
     - ilm's leg and the il legs cascoded from pc (line 0.54 to 0.74 %, extracted, five
       corners); the output cascode's source pulled to VDD in power-down (0.30 nA)
     - rows line, line_trimmed, pd_out_leak
   * - S4
     - line_trimmed read one side of the change; power-down figures omitted the pd pin; no
       tester reading accuracy
     - medium
     - change as max - min; pin currents given; repeatability stated
     - rows line_trimmed, line_trimmed_mismatch; pd bench; make tester
   * - C1
     - the trimmed die misses the line row: 1.04 % at tt, 1.34 % at ss_cold, 16 of 20
       samples over 1 %; module 1's ih copy in triode at 1.08 V
     - high
     - clip module: g pair 8u/10u (V(it) 0.34 V or more), a cascode MN2C on the ih copy,
       2u self-cascode uppers; ltc_source's il legs and ilm cascoded (S3)
     - rows line_trimmed, the change over 1.08 to 1.32 V (0.66 to 0.74 % at the five
       corners, CI of commit 7deea75), and line_trimmed_mismatch (0.67 to 0.68 % over 20
       samples); the trim at the crossings (0.62 to 1.01 %; ss with res bcs fails at 85 C,
       listed); row clip_line on the block (listed miss)
   * - C2
     - the high-TC loop has a second state with the kick MS3 carrying the loop; a 5 us
       dropout leaves the output 3.5 to 8 % high at fs and ff_hot, 85 C
     - high
     - MS3 at 0.15u/20u, too weak to carry the loop
     - rows htc_zero_vs_ramp, htc_zero_kick, wake_end, dropout_end, wake_kick at five
       corners and three temperatures; make crossings
   * - C3
     - start-up rows measured settling to the run's own end and a floor, so the wrong
       state passed
     - high
     - each zero-state bench holds its end to its own ramp value and reads the kick; one
       deck ramps, powers down, wakes and drops the supply against its ramp value
     - rows ltc_zero_vs_ramp, ltc_zero_kick, htc_zero_vs_ramp, htc_zero_kick, wake_*,
       dropout_end
   * - C4
     - ilm's copy at another V_DS than its diode: ilm/u 0.916 to 1.063 over the corners
     - medium
     - ilm from its own cascoded mirror (MNY, MNM, with MNB setting the cascode gate), its
       PMOS leg cascoded like the il legs
     - row ilm_ratio at five corners (0.30 to 0.66 %, extracted, CI of commit c3ea8a0);
       the trim codes (w1 8 to 10 against 14 to 22)
   * - C5
     - sum_mirror's input cascodes leave saturation at ff, 85 C
     - medium
     - not built in this release: the cascode bias is reworked when sum_mirror is drawn
       (architecture, second release, step two); listed in signoff/pending
     - signoff/pending
   * - L1
     - htc_source's mirror gate wire carries the loop current (+0.95 % on ih at 27 C)
     - medium
     - MN2's and MS3's drains into the diode drains on a net of their own; the legs' gate
       line from the diodes' gate line
     - make rc: each leg's share moves 0.05 to 0.08 % with wire resistance (tt, -40 to
       85 C)
   * - L2
     - ilm's device and MN5 outside the K-pair structure, 48.8 um from MN1's centroid
     - medium
     - MN5 at the K row's centre; ilm copies its own diode MNY, drawn Y M M Y
     - centroid assertions in layout/ltc_source.py
   * - L3
     - no script checks a centroid: "DBBBBBBBBBBBBBBBAABD" passes DRC, LVS and every row
     - medium
     - every layout script asserts its unit maps' centroids (layout/centroid.py) before it
       writes GDS
     - tests/test_centroid.py; planted faults ltc_k_unit_moved (a unit moved, same count)
       and ltc_k_pair_miswired in signoff/ltc_source.toml
   * - L4
     - ltc_source's single-unit legs at the row ends, module 1's pair 78 um apart
     - medium
     - single units paired about the PMOS row's centre, at most three units from it
     - centroid assertions in layout/ltc_source.py
   * - L5
     - htc_source's MN1 1.57 um from an n-well edge
     - low
     - the NMOS row 3.5 um from the well (3.84 um to MN1's gate)
     - doc/layout_htc_source.png
