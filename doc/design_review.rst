Lietrim design review table
===========================

Every finding of the reviews of the plan (Design review of the Lietrim plan: R1 to R8,
then V1 to V9 and T1 to T10 on the first cut) and the project's own case S1, with its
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
     - joint polish within 3 codes
     - case first_cut_sample9.csv: 1.35 % after steps 1 to 3, 0.85 % after the polish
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
     - tests test_polish_three_way_tie_goes_to_the_least_tempco_in_both_orders and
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
