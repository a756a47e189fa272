# The tests' gates and their controls

Every pass/fail limit the tests hold (a gate) has controls: a case just inside the limit
that must pass, and a case just past it, on each side and of each kind, that must fail. A
gate with only a far-past case (a spacing of 0.10 against a rule of 0.17) is not enough:
the just-past case proves the check bites at the limit itself, the just-inside one that it
does not bite early.

One row per gate: what is held, its limit (where the number comes from: a rule by name, a
table, a tolerance in the code), the test that holds the product to it, and the tests
that are its controls (`file::test`, a parametrized test by its function name; several
separated by `<br>`). `tests/test_gates.py` reads these tables: every test named must
exist, and every row must have both kinds of control.

## Layout: DRC, LVS, LEF, taps, antenna, XOR, extraction, audit

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|

## Characterization: Liberty, re-simulation, figures, minimum VDDL, independent bench

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|
| Committed Liberty equals the regenerated one, each kind of measured number (delay, transition, power, pin capacitance, leakage, cell leakage, max_capacitance) | `LIB_REL_TOL` (tests/test_char.py), relative to the larger | test_char.py::test_committed_liberty_equals_regenerated | test_char.py::test_regenerated_liberty_just_inside_the_tolerance_passes | test_char.py::test_regenerated_liberty_just_past_the_tolerance_fails<br>test_liberty.py::test_compare_catches_a_halved_delay |
| Liberty comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_liberty_equals_regenerated | test_liberty.py::test_compare_just_inside_the_absolute_floor_passes | test_liberty.py::test_compare_just_past_the_absolute_floor_fails |
| Liberty comparison: a text rendered twice and from its JSON file | equal, tolerance 0 (`libread.compare`) | test_liberty.py::test_render_is_deterministic_and_lint_clean | test_liberty.py::test_compare_takes_a_difference_within_tolerance | test_liberty.py::test_compare_is_exact_outside_measured_numbers<br>test_liberty.py::test_compare_catches_a_missing_attribute |
| Committed reports/figures.json equals the regenerated one, each kind (delay, energy, capacitance, leakage, area, VDDL plot) | `LIB_REL_TOL` (tests/test_char.py) | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_just_inside_the_tolerance_pass | test_char.py::test_figures_just_past_the_tolerance_fail |
| figures.json comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_near_zero_floor | test_char.py::test_figures_near_zero_floor |
| Reduced-swing output reaches 0 and VDDL, never above VDDL | `SWING_FRAC` of VDDL (tests/test_char.py) | test_char.py::test_reduced_swing_outputs_reach_the_stated_swing | test_char.py::test_swing_just_inside_each_limit_passes | test_char.py::test_swing_just_past_each_limit_fails |
| max_capacitance: the transition there reaches max_transition | `MAX_CAP_REL` (tests/test_char.py) of `max_transition_ns` (char/corners.yaml) | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_char.py::test_max_capacitance_just_inside_the_tolerance_passes | test_char.py::test_max_capacitance_just_past_the_tolerance_fails |
| max_capacitance search ends at the limit | `engine.MAX_CAP_REL` | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit |
| Minimum VDDL of the ss sweep (ideal sources) at or below VDDL_MIN | the cell's `VDDL_MIN`; one `vddl_sweep.step` (char/corners.yaml) | test_char.py::test_minimum_vddl_at_ss | test_char.py::test_vddl_min_at_the_stated_value_passes | test_char.py::test_vddl_min_one_sweep_step_above_the_stated_value_fails |
| Post-layout truth table: a level is a logic value | `vddl_sweep.rail_frac` of the rail (char/corners.yaml) | test_char.py::test_post_layout_truth_table_matches_verilog | test_char.py::test_logic_levels_just_inside_the_rail_fraction | test_char.py::test_logic_levels_just_past_the_rail_fraction |
| A corner's Liberty holds the cells rated at its VDDL, no other | the cell's `VDDL_MIN` against the corner's VDDL (`engine.rated`) | test_char.py::test_cells_below_their_stated_vddl_are_left_out | test_char.py::test_a_cell_rated_at_exactly_a_corners_vddl_is_kept | test_char.py::test_a_cell_rated_one_sweep_step_above_a_corners_vddl_is_left_out |
| OpenSTA times a path through every cell | path delay > 0 | test_char.py::test_sta_times_every_cell_in_the_committed_liberty | test_char.py::test_a_path_just_above_zero_is_timed | test_char.py::test_a_zero_or_missing_path_is_untimed |
| Tap and filler pass no DC current | `DC_CURRENT_MAX` (tests/test_char.py) | test_char.py::test_cells_without_logic_pass_no_dc_current | test_char.py::test_dc_current_just_inside_the_limit_passes | test_char.py::test_dc_current_just_past_the_limit_fails |
| Re-simulation from PEX at tt against the committed Liberty, each entry type it covers (cell_rise, cell_fall, rise_transition, fall_transition, leakage) | `REL` (tests/test_resim.py) of the re-simulated value | test_resim.py::test_one_point_per_cell_within_10_percent | test_resim.py::test_each_entry_type_just_inside_10_percent_passes | test_resim.py::test_each_entry_type_just_past_10_percent_is_caught<br>test_resim.py::test_an_entry_not_re_simulated_is_caught |
| Settled window: state nodes at their DC point | `settle.node_frac` of VPWR (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_node_tolerance_bites_on_each_side | test_settled.py::test_node_tolerance_bites_on_each_side |
| Settled window: supply and input currents at their DC values | `settle.current_rel`, `settle.current_abs` (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_current_tolerances_bite_on_each_side | test_settled.py::test_current_tolerances_bite_on_each_side |
| History rule: a file holds the recent history where it differs | `history.memory_rel` (char/corners.yaml) | test_char.py::test_files_hold_the_history_their_use_needs | test_settled.py::test_history_rule_bites_just_past_memory_rel | test_settled.py::test_history_rule_bites_just_past_memory_rel |
| Driven minimum VDDL at every condition at or below VDDL_MIN | the cell's `VDDL_MIN`; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_no_minimum_is_above_the_stated_vddl_min | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught |
| The minimum-VDDL bench is driven: the ideal-source minimum is strictly lower | strictly below; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_the_bench_is_really_driven | test_minvddl.py::test_an_ideal_minimum_one_step_lower_passes | test_minvddl.py::test_an_ideal_minimum_equal_to_the_driven_one_fails |
| No glitch entering or leaving isolation | `vddl_sweep.rail_frac` of the output's rail (char/corners.yaml) | test_glitch.py::test_no_glitch_entering_or_leaving_isolation | test_glitch.py::test_levels_just_inside_the_rail_fraction_pass | test_glitch.py::test_levels_just_past_the_rail_fraction_fail<br>test_glitch.py::test_a_glitch_is_caught |
| Characterization time step against a fine fixed step | `ACCURACY` (tests/test_models.py) | test_models.py::test_char_settings_are_within_accuracy_of_a_fine_step | test_models.py::test_accuracy_just_inside_passes | test_models.py::test_accuracy_just_past_fails<br>test_models.py::test_a_coarse_fixed_step_is_caught |
| Independent bench against the committed Liberty, each entry type (delay, transition, capacitance, arc and input-pin energy, leakage, max_capacitance) | `check.TOL` (tests/indep/check.py), relative to the measured value | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_tolerance_just_inside_passes<br>test_indep.py::test_clean_baselines_agree | test_indep.py::test_tolerance_just_past_fails<br>test_indep.py::test_planted_fault_is_caught<br>test_indep.py::test_max_capacitance_from_the_faster_edge_is_caught<br>test_indep.py::test_ss_and_ff_files_swapped_are_caught<br>test_char_faults.py::test_a_fixed_10ns_slot_is_caught<br>test_char_faults.py::test_an_energy_window_cut_to_half_the_slot_is_caught |
| Independent bench: entries near zero (arc energy, leakage) | `check.ENERGY_FLOOR` of the edge's largest rail energy, `check.LEAK_FLOOR` of the largest state leakage | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_near_zero_floor_just_inside_passes | test_indep.py::test_near_zero_floor_just_past_fails |
| figures.json against the Liberty (written digits) and the bench's VDDL plot point | `check.FIGURE_DIGITS` (`check.rounding_limit`); `check.TOL` delay and energy | test_indep.py::test_figures_agree | test_indep.py::test_figure_just_inside_its_limit_passes<br>test_indep.py::test_clean_figures_agree | test_indep.py::test_figure_just_past_its_limit_fails<br>test_indep.py::test_planted_figure_fault_is_caught |
| figures.json swing_V against the bench's DC levels | `check.SWING_TOL` of the rail | test_indep.py::test_figures_agree | test_indep.py::test_swing_just_inside_its_limit_passes | test_indep.py::test_swing_just_past_its_limit_fails |
| The bench's time-step control against tighter runs | `STEP_REL` (tests/test_indep.py), or the near-zero floor | test_indep.py::test_time_step<br>test_indep.py::test_long_window | test_indep.py::test_time_step_agreement_just_inside_passes | test_indep.py::test_time_step_agreement_just_past_fails |
| Calibration of the bench against the foundry's hs Liberty | `calibration.CALIBRATION_TOL` | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_calibration_just_inside_its_tolerance_is_not_a_miss | test_indep.py::test_calibration_just_past_its_tolerance_is_a_new_miss |
| Calibration: a listed miss keeps its deviation | `calibration.DEV_PP` percentage points | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_a_listed_deviation_moved_just_inside_passes | test_indep.py::test_a_listed_deviation_moved_just_past_fails |
| Issue 5's targets: measured at or below the limit (a miss needs a reason) | each target's limit (char/targets.yaml) | test_targets.py::test_every_target_cell_has_verdicts | test_targets.py::test_a_measure_just_inside_its_limit_is_met | test_targets.py::test_a_measure_just_past_its_limit_is_missed<br>test_targets.py::test_a_miss_without_a_reason_is_an_error |
| Datasheet pictures are small | `PICTURE_MAX` bytes (tests/test_datasheet.py) | test_datasheet.py::test_pictures_are_there_and_small | test_datasheet.py::test_a_picture_one_byte_under_the_limit_passes | test_datasheet.py::test_a_picture_at_the_limit_or_empty_fails |
| No measured figure typed into prose | equal to a number of char/*.yaml, template/sky130hs.yaml or the cell's VDDL_MIN | test_no_typed_figures.py::test_cell_sources_have_no_typed_figures<br>test_no_typed_figures.py::test_readme_has_no_typed_figures | test_no_typed_figures.py::test_control_a_stated_condition_passes<br>test_no_typed_figures.py::test_control_conditions_pass | test_no_typed_figures.py::test_control_one_digit_off_a_stated_condition_is_caught<br>test_no_typed_figures.py::test_control_figures_are_caught |

## Blocks and flows: ORFS, STA, UPF, gate-level simulation

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|

## The list of unmet figures, the brief, CI

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|
