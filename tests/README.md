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

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| DRC rules, Magic and KLayout, a cell between taps | li.1, li.3, via.4a, via.2 (and Magic's via.5a - via.4a, via.2 - 2 * via.4a) read by name from the kit's KLayout deck / Magic tech; the manufacturing grid from ugdc.tech.rules() | test_drc.py::test_between_taps_magic<br>test_drc.py::test_between_taps_klayout<br>test_drc.py::test_both_decks_hold_the_same_limits | test_drc.py::test_exactly_at_each_rule_passes | test_drc.py::test_one_grid_step_past_each_rule_is_caught |  |
| DRC rules, Magic and KLayout, the abutment array | the same four rules, planted in the array's top cell | test_drc.py::test_array_of_all_cells | test_drc.py::test_exactly_at_each_rule_passes | test_drc.py::test_one_grid_step_past_each_rule_is_caught |  |
| a failed DRC leaves no test layout | one error in either deck | test_drc.py::test_failed_drc_leaves_no_layout | test_drc.py::test_passed_drc_keeps_layout | test_drc.py::test_failed_drc_leaves_no_layout |  |
| a DRC result is read back only while current | report no older than the GDS (ugdc.fsio.fresh): equal time read back, 1 ns older redone | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not |  |
| LVS device sizes (netgen property errors), on every cell, one device at a time | W and L tolerance of the device class in the kit's netgen setup (sky130A_setup.tcl, 1 %); ugdc.lvs turns a property error into a mismatch; one device 1.1 tolerances off, every other 0.9 | test_lvs.py::test_lvs_matches<br>test_lvs.py::test_lvs_names_property_error_with_both_values<br>test_lvs.py::test_messages_of_a_report_with_property_errors | test_lvs.py::test_sizes_just_inside_the_tolerance_match | test_lvs.py::test_sizes_just_past_the_tolerance_fail | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| LVS connectivity and device classes, on every cell | any net, pin or class difference (a removed only contact, an inner node cut, two inputs swapped at the pins, one swapped gate, one hvtp) | test_lvs.py::test_lvs_matches | test_lvs.py::test_lvs_matches | test_faults.py::test_only_contact_of_a_node_removed_fails_lvs<br>test_faults.py::test_inner_node_cut_fails_lvs<br>test_faults.py::test_two_inputs_swapped_fail_lvs<br>test_lvs.py::test_lvs_catches_swapped_pair_inputs<br>test_lvs.py::test_lvs_names_device_class_mismatch<br>test_faults.py::test_cut_cross_coupled_node_fails_lvs_and_the_truth_table<br>test_faults.py::test_hvtp_removed_from_one_pull_up_names_the_class<br>test_faults.py::test_swapped_pair_inputs_fail_lvs_and_the_truth_table<br>test_faults.py::test_only_contact_of_the_a_node_removed_from_source_fails_lvs | test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| LVS port order, on every cell (device-less ones too) | the `.subckt` pin order of the extracted netlist equal to the CDL's (`lvs.port_order`): any two ports swapped | test_lvs.py::test_lvs_matches | test_faults.py::test_port_order_message_names_both_orders | test_faults.py::test_two_ports_swapped_in_the_subckt_line_fail_lvs<br>test_faults.py::test_port_order_message_names_both_orders | test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| the CDL audited before netgen | any audit problem stops LVS | test_lvs.py::test_cdl_audited_before_netgen | test_lvs.py::test_lvs_matches | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_whole_cdl_without_ends_rejected | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_whole_cdl_without_ends_rejected |
| an LVS report is reused only while current | report no older than both netlists and the setup | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_a_current_report_truncated_is_an_error_not_reused |
| LEF pins on their GDS pin shapes | a LEF RECT wholly on GDS metal of its net; one manufacturing grid step (ugdc.tech.rules().grid) in x or y either way | test_lefcheck.py::test_lef_pins_sit_on_gds_pins | test_lefcheck.py::test_the_unmoved_pin_passes | test_lefcheck.py::test_a_pin_moved_one_grid_step_is_caught |  |
| committed LEF equals the regenerated one | byte-equal lines (regenerated into build/, compared with cells/); `make build` may not change a committed LEF | test_views.py::test_committed_lef_equals_regenerated<br>test_make.py::test_second_run_does_no_work | test_views.py::test_an_unchanged_copy_of_a_committed_lef_passes | test_views.py::test_one_character_changed_in_a_committed_lef_is_caught |  |
| tap_vddl's ties (Magic extraction against the CDL statement) | nwell on VPWR, substrate on VGND; the least cut (one grid step of li1) parts a tie | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_ntap_cut_from_vpwr_is_caught<br>test_tap.py::test_ptap_cut_from_vgnd_is_caught<br>test_tap.py::test_missing_statement_is_an_error |  |
| taps tie the wells (no floating well node) | each tap present; either one removed | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_a_missing_tap_leaves_its_well_floating |  |
| antenna method against the hs LEF | the hs LEF's rounding, ugdc.antenna.LEF_ROUND (0.0005 um^2): 0.9 inside, 1.1 past either way | test_antenna.py::test_method_gives_the_hs_lef_values | test_antenna.py::test_a_value_just_inside_the_rounding_passes | test_antenna.py::test_a_value_just_past_the_rounding_is_caught<br>test_antenna.py::test_a_longer_gate_is_caught |  |
| every pin states its antenna area, the GDS's own | input gate area > 0, output diffusion area > 0, equal to the GDS's within the LEF's 6 decimals | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_without_antenna_data_nothing_is_flagged |  |
| OpenROAD check_antennas on a long net into a pin | the tech LEF's met3 side-area ratio (ANTENNADIFFSIDEAREARATIO at no diffusion) x the pin's stated gate area: the critical length 1 % short and 1 % long | test_antenna.py::test_long_net_into_every_input_is_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only<br>test_antenna.py::test_short_net_is_not_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only |  |
| no cell equals, contains or lies inside a kit cell (XOR) | zero XOR difference; one li1 shape a grid step off is no match | test_xor.py::test_no_cell_equals_a_kit_cell | test_xor.py::test_a_kit_cell_one_grid_step_off_is_no_match | test_xor.py::test_a_copied_kit_cell_is_found<br>test_xor.py::test_an_hd_cell_inside_is_found<br>test_xor.py::test_a_mirrored_abutted_kit_cell_is_found<br>test_xor.py::test_part_of_a_kit_cell_is_found |  |
| extraction: ports in the CDL's order, a failed extraction is an error | every CDL port named by a layout label; one label dropped | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_missing_port_is_a_failed_extraction |  |
| extracted netlists and GDS redone only when stale | output no older than its inputs (ugdc.fsio.fresh) | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh |  |
| audit: device sizes | W and L above zero: one grid step above passes, zero and one grid step below are named | test_audit.py::test_real_netlists_pass | test_audit.py::test_size_one_grid_step_either_side_of_zero | test_audit.py::test_size_one_grid_step_either_side_of_zero<br>test_audit.py::test_zero_or_missing_size<br>test_audit.py::test_injected_zero_device_is_named |  |
| audit: '#' in net names | '#' on a port or a layout-labelled net; an unlabelled auto-name passes | test_audit.py::test_real_netlists_pass | test_audit.py::test_hash_is_an_error_only_on_labelled_nets | test_audit.py::test_hash_on_a_layout_labelled_net<br>test_audit.py::test_hash_on_port_and_port_split_net<br>test_audit.py::test_hash_is_an_error_only_on_labelled_nets<br>test_audit.py::test_labelled_net_under_magic_autoname_is_unnamed |  |
| audit: LVS netlist hierarchical, PEX flat | no parasitic element or split name in an LVS netlist, one subckt in a PEX netlist | test_audit.py::test_real_netlists_pass | test_audit.py::test_small_hier_and_flat_cases | test_audit.py::test_pex_with_a_subcircuit_is_rejected<br>test_audit.py::test_flattened_netlist_as_lvs_is_rejected<br>test_audit.py::test_small_hier_and_flat_cases |  |
| audit: resistor report geometry | squares from the layout (10 squares of li1), ambiguous layers refused | test_audit.py::test_resistor_report<br>test_audit.py::test_report_has_li_and_diffusion_rows | test_audit.py::test_report_squares_of_a_straight_li_run<br>test_audit.py::test_report_diffusion_flows_across_the_gate_edge | test_audit.py::test_report_will_not_guess_between_stacked_layers |  |
| template table against the kit | each number equal to the kit's; one grid step off either way | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_check_catches_a_wrong_value |  |
| cell frame and floorplan rows against the table | boundary, rails, wells, strap as the table states | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_frame_check_catches_a_wrong_width<br>test_template.py::test_floorplan_check_catches_a_wrong_row |  |
| canvas: gate W and L minimums | PDKMaster's min_w and poly width (ugdc.tech.rules()): at them drawn, one grid step under rejected | test_canvas.py::test_strip_rejects_what_it_cannot_draw | test_canvas.py::test_gate_size_limits_one_grid_step_either_side | test_canvas.py::test_gate_size_limits_one_grid_step_either_side |  |
| canvas and cellkit: parameters they cannot draw, shapes outside the boundary | each recipe's stated limits; only the rails past the boundary | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw | test_canvas.py::test_boundary_check_allows_only_the_rails<br>test_canvas.py::test_uniform_strip_is_one_piece_with_centred_contacts | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw<br>test_canvas.py::test_shape_outside_the_boundary_is_rejected_before_writing<br>test_canvas.py::test_boundary_check_allows_only_the_rails |  |
| cell source errors: one line, exit 2, nothing written | any error in a cell source | test_cell_errors.py::test_one_line_naming_source_and_line | test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all | test_cell_errors.py::test_one_line_naming_source_and_line<br>test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all |  |
| a new cell from the recipe | its CDL agrees with its layout | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_recipe_cdl_that_disagrees_is_caught |  |
| files written whole or not at all | a failed or empty write leaves the old file and no temp | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp | test_fsio.py::test_same_bytes_keep_time_other_bytes_replace | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp<br>test_fsio.py::test_writer_that_wrote_nothing_is_an_error |  |

## Characterization: Liberty, re-simulation, figures, minimum VDDL, independent bench

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| Committed Liberty equals the regenerated one, each kind of measured number (delay, transition, power, pin capacitance, leakage, cell leakage, max_capacitance) | `LIB_REL_TOL` (tests/test_char.py), relative to the larger | test_char.py::test_committed_liberty_equals_regenerated | test_char.py::test_regenerated_liberty_just_inside_the_tolerance_passes | test_char.py::test_regenerated_liberty_just_past_the_tolerance_fails<br>test_liberty.py::test_compare_catches_a_halved_delay |  |
| Liberty comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_liberty_equals_regenerated | test_liberty.py::test_compare_just_inside_the_absolute_floor_passes | test_liberty.py::test_compare_just_past_the_absolute_floor_fails |  |
| Liberty comparison: a text rendered twice and from its JSON file | equal, tolerance 0 (`libread.compare`) | test_liberty.py::test_render_is_deterministic_and_lint_clean | test_liberty.py::test_compare_takes_a_difference_within_tolerance | test_liberty.py::test_compare_is_exact_outside_measured_numbers<br>test_liberty.py::test_compare_catches_a_missing_attribute |  |
| Committed reports/figures.json equals the regenerated one, each kind (delay, energy, capacitance, leakage, area, VDDL plot) | `LIB_REL_TOL` (tests/test_char.py) | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_just_inside_the_tolerance_pass | test_char.py::test_figures_just_past_the_tolerance_fail |  |
| figures.json comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_near_zero_floor | test_char.py::test_figures_near_zero_floor |  |
| Reduced-swing output reaches 0 and VDDL, never above VDDL | `SWING_FRAC` of VDDL (tests/test_char.py) | test_char.py::test_reduced_swing_outputs_reach_the_stated_swing | test_char.py::test_swing_just_inside_each_limit_passes | test_char.py::test_swing_just_past_each_limit_fails |  |
| max_capacitance: the transition there reaches max_transition | `MAX_CAP_REL` (tests/test_char.py) of `max_transition_ns` (char/corners.yaml) | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_char.py::test_max_capacitance_just_inside_the_tolerance_passes | test_char.py::test_max_capacitance_just_past_the_tolerance_fails |  |
| max_capacitance search ends at the limit | `engine.MAX_CAP_REL` | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit |  |
| Minimum VDDL of the ss sweep (ideal sources) at or below VDDL_MIN | the cell's `VDDL_MIN`; one `vddl_sweep.step` (char/corners.yaml) | test_char.py::test_minimum_vddl_at_ss | test_char.py::test_vddl_min_at_the_stated_value_passes | test_char.py::test_vddl_min_one_sweep_step_above_the_stated_value_fails |  |
| Post-layout truth table: a level is a logic value | `vddl_sweep.rail_frac` of the rail (char/corners.yaml) | test_char.py::test_post_layout_truth_table_matches_verilog | test_char.py::test_logic_levels_just_inside_the_rail_fraction | test_char.py::test_logic_levels_just_past_the_rail_fraction |  |
| A corner's Liberty holds the cells rated at its VDDL, no other | the cell's `VDDL_MIN` against the corner's VDDL (`engine.rated`) | test_char.py::test_cells_below_their_stated_vddl_are_left_out | test_char.py::test_a_cell_rated_at_exactly_a_corners_vddl_is_kept | test_char.py::test_a_cell_rated_one_sweep_step_above_a_corners_vddl_is_left_out |  |
| OpenSTA times a path through every cell | path delay > 0 | test_char.py::test_sta_times_every_cell_in_the_committed_liberty | test_char.py::test_a_path_just_above_zero_is_timed | test_char.py::test_a_zero_or_missing_path_is_untimed |  |
| Tap and filler pass no DC current | `DC_CURRENT_MAX` (tests/test_char.py) | test_char.py::test_cells_without_logic_pass_no_dc_current | test_char.py::test_dc_current_just_inside_the_limit_passes | test_char.py::test_dc_current_just_past_the_limit_fails |  |
| Re-simulation from PEX at tt against the committed Liberty, each entry type it covers (cell_rise, cell_fall, rise_transition, fall_transition, leakage) | `REL` (tests/test_resim.py) of the re-simulated value | test_resim.py::test_one_point_per_cell_within_10_percent | test_resim.py::test_each_entry_type_just_inside_10_percent_passes | test_resim.py::test_each_entry_type_just_past_10_percent_is_caught<br>test_resim.py::test_a_halved_liberty_delay_is_caught<br>test_resim.py::test_an_entry_not_re_simulated_is_caught |  |
| Settled window: state nodes at their DC point | `settle.node_frac` of VPWR (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_node_tolerance_bites_on_each_side | test_settled.py::test_node_tolerance_bites_on_each_side |  |
| Settled window: supply and input currents at their DC values | `settle.current_rel`, `settle.current_abs` (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_current_tolerances_bite_on_each_side | test_settled.py::test_current_tolerances_bite_on_each_side |  |
| History rule: a file holds the recent history where it differs | `history.memory_rel` (char/corners.yaml) | test_char.py::test_files_hold_the_history_their_use_needs | test_settled.py::test_history_rule_bites_just_past_memory_rel | test_settled.py::test_history_rule_bites_just_past_memory_rel |  |
| Driven minimum VDDL at every condition at or below VDDL_MIN (measured, reports/minvddl.md) | the cell's `VDDL_MIN`; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_no_minimum_is_above_the_stated_vddl_min | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught |  |
| The minimum-VDDL bench is driven: the ideal-source minimum is strictly lower | strictly below; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_the_bench_is_really_driven | test_minvddl.py::test_an_ideal_minimum_one_step_lower_passes | test_minvddl.py::test_an_ideal_minimum_equal_to_the_driven_one_fails |  |
| Mismatch: no failing sample at a stated minimum's near conditions (CI: the smaller sample) | 0 failing samples of `mismatch.ci_samples` (char/minvddl.yaml) | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_no_failing_sample_stops_the_search | test_mismatch.py::test_one_failing_sample_raises_the_minimum_one_step<br>test_mismatch.py::test_the_smaller_sample_catches_a_reported_failure |  |
| Mismatch: the conditions searched are those within `near` of the minimum | `mismatch.near` (char/minvddl.yaml) | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_near_conditions_at_the_limit | test_mismatch.py::test_near_conditions_at_the_limit |  |
| Mismatch: the report's trials are the search the nominal minima give | start at the worst, one `step` a trial, failures until the last | test_minvddl.py::test_committed_report_equals_a_fresh_run | test_mismatch.py::test_report_trials_must_be_the_search | test_mismatch.py::test_report_trials_must_be_the_search |  |
| Mismatch: a sample without a readable verdict | a verdict of 0 or 1 per sample | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error |  |
| Liberty points: none below its PVT's hs floor | the floor rounded up to `floor_point_step` (char/corners.yaml) | test_mismatch.py::test_no_liberty_point_below_its_pvt_floor | test_mismatch.py::test_point_above_the_floor<br>test_mismatch.py::test_a_listed_point_below_the_floor_is_an_error | test_mismatch.py::test_point_above_the_floor<br>test_mismatch.py::test_a_listed_point_below_the_floor_is_an_error |  |
| A PVT's floor and a cell's minimum there: the highest over the conditions it covers | max over the covered conditions | test_mismatch.py::test_stated_minimum_covers_every_pvt | test_mismatch.py::test_pvt_floor_is_the_highest_covered | test_mismatch.py::test_pvt_floor_is_the_highest_covered<br>test_mismatch.py::test_coverage_outside_the_table_is_an_error |  |
| hs floor: the floor element alone, really driven | one scan `step` (char/minvddl.yaml) | test_floors.py::test_the_floor_is_the_floor_element_alone<br>test_floors.py::test_the_floor_is_really_driven | test_floors.py::test_an_ideal_floor_one_step_lower_passes | test_floors.py::test_a_floor_one_step_off_is_caught<br>test_floors.py::test_an_ideal_floor_equal_to_the_driven_one_fails |  |
| Device bound: the best width of the list | the lowest minimum over `reference.widths_um` | test_floors.py::test_one_width_is_never_below_the_bound<br>test_floors.py::test_the_best_width_alone_gives_the_bound | test_floors.py::test_one_width_at_the_bound_passes_one_step_below_fails | test_floors.py::test_one_width_at_the_bound_passes_one_step_below_fails |  |
| Reference stages: a level is on its rail | `rail_frac` (char/minvddl.yaml) | test_floors.py::test_every_condition_has_both_figures | test_floors.py::test_levels_at_the_rail_fraction_pass_just_past_fail | test_floors.py::test_levels_at_the_rail_fraction_pass_just_past_fail<br>test_floors.py::test_an_unread_level_fails_its_step |  |
| Power-up: every edge after VDDL_MIN on its rail, no lock | `rail_frac`, `settle_ns` (char/minvddl.yaml) | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_lock_at_the_rail_fraction<br>test_powerup.py::test_unpatched_schematic_passes_the_same_path | test_powerup.py::test_lock_at_the_rail_fraction<br>test_powerup.py::test_planted_lock_is_named<br>test_powerup.py::test_a_wrong_edge_is_named_with_its_vddl |  |
| Power-up: settled currents at leakage | `settle.current_rel`, `settle.current_abs` (char/corners.yaml) | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_settled_current_exactly_at_the_limit_passes_just_past_fails | test_powerup.py::test_settled_current_exactly_at_the_limit_passes_just_past_fails<br>test_powerup.py::test_current_tolerance_bites_just_past_the_limit |  |
| Power-up: a value not echoed or garbled | every echoed value read | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_a_healthy_synthetic_condition_passes | test_powerup.py::test_a_garbled_or_missing_value_fails<br>test_powerup.py::test_a_condition_not_reported_fails |  |
| No glitch entering or leaving isolation | `vddl_sweep.rail_frac` of the output's rail (char/corners.yaml) | test_glitch.py::test_no_glitch_entering_or_leaving_isolation | test_glitch.py::test_levels_just_inside_the_rail_fraction_pass | test_glitch.py::test_levels_just_past_the_rail_fraction_fail<br>test_glitch.py::test_a_glitch_is_caught |  |
| Characterization time step against a fine fixed step | `ACCURACY` (tests/test_models.py) | test_models.py::test_char_settings_are_within_accuracy_of_a_fine_step | test_models.py::test_accuracy_just_inside_passes | test_models.py::test_accuracy_just_past_fails<br>test_models.py::test_a_coarse_fixed_step_is_caught |  |
| Independent bench against the committed Liberty, each entry type (delay, transition, capacitance, arc and input-pin energy, leakage, max_capacitance) | `check.TOL` (tests/indep/check.py), relative to the measured value | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_tolerance_just_inside_passes<br>test_indep.py::test_clean_baselines_agree | test_indep.py::test_tolerance_just_past_fails<br>test_indep.py::test_planted_fault_is_caught<br>test_indep.py::test_max_capacitance_from_the_faster_edge_is_caught<br>test_indep.py::test_ss_and_ff_files_swapped_are_caught<br>test_char_faults.py::test_a_fixed_10ns_slot_is_caught<br>test_char_faults.py::test_an_energy_window_cut_to_half_the_slot_is_caught |  |
| Independent bench: entries near zero (arc energy, leakage) | `check.ENERGY_FLOOR` of the edge's largest rail energy, `check.LEAK_FLOOR` of the largest state leakage | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_near_zero_floor_just_inside_passes | test_indep.py::test_near_zero_floor_just_past_fails |  |
| figures.json against the Liberty (written digits) and the bench's VDDL plot point | `check.FIGURE_DIGITS` (`check.rounding_limit`); `check.TOL` delay and energy | test_indep.py::test_figures_agree | test_indep.py::test_figure_just_inside_its_limit_passes<br>test_indep.py::test_clean_figures_agree | test_indep.py::test_figure_just_past_its_limit_fails<br>test_indep.py::test_planted_figure_fault_is_caught |  |
| figures.json swing_V against the bench's DC levels | `check.SWING_TOL` of the rail | test_indep.py::test_figures_agree | test_indep.py::test_swing_just_inside_its_limit_passes | test_indep.py::test_swing_just_past_its_limit_fails |  |
| The bench's time-step control against tighter runs | `STEP_REL` (tests/test_indep.py), or the near-zero floor | test_indep.py::test_time_step<br>test_indep.py::test_long_window | test_indep.py::test_time_step_agreement_just_inside_passes | test_indep.py::test_time_step_agreement_just_past_fails |  |
| Calibration of the bench against the foundry's hs Liberty | `calibration.CALIBRATION_TOL` | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_calibration_just_inside_its_tolerance_is_not_a_miss | test_indep.py::test_calibration_just_past_its_tolerance_is_a_new_miss |  |
| Calibration: a listed miss keeps its deviation | `calibration.DEV_PP` percentage points | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_a_listed_deviation_moved_just_inside_passes | test_indep.py::test_a_listed_deviation_moved_just_past_fails |  |
| Issue 5's targets: measured at or below the limit (a miss needs a reason) | each target's limit (char/targets.yaml) | test_targets.py::test_every_target_cell_has_verdicts | test_targets.py::test_a_measure_just_inside_its_limit_is_met | test_targets.py::test_a_measure_just_past_its_limit_is_missed<br>test_targets.py::test_a_miss_without_a_reason_is_an_error |  |
| Datasheet pictures are small | `PICTURE_MAX` bytes (tests/test_datasheet.py) | test_datasheet.py::test_pictures_are_there_and_small | test_datasheet.py::test_a_picture_one_byte_under_the_limit_passes | test_datasheet.py::test_a_picture_at_the_limit_or_empty_fails |  |
| No measured figure typed into prose | equal to a number of char/*.yaml, template/sky130hs.yaml or the cell's VDDL_MIN | test_no_typed_figures.py::test_cell_sources_have_no_typed_figures<br>test_no_typed_figures.py::test_readme_has_no_typed_figures | test_no_typed_figures.py::test_control_a_stated_condition_passes<br>test_no_typed_figures.py::test_control_conditions_pass | test_no_typed_figures.py::test_control_one_digit_off_a_stated_condition_is_caught<br>test_no_typed_figures.py::test_control_figures_are_caught |  |

## Blocks and flows: ORFS, STA, UPF, gate-level simulation

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| first block: every library cell used | at least one instance of each cell of cells/ (`block.unused_cells`) | `test_block.py::test_every_cell_used` | `test_block.py::test_unused_cells_named` | `test_block.py::test_unused_cells_named` |  |
| first block: VDDL reaches every cell | the fragment's check (`orfs/ugdc.tcl` ugdc_vddl_problems): met2 strap touching a stripe or a reached strap, gap 0; pdngen stripes, no routed VDDL wire | `test_block.py::test_vddl_reaches_every_cell` | `test_block.py::test_vddl_reaches_every_cell`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits` | `test_block.py::test_vddl_check_catches_a_cell_one_grid_step_off`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits`<br>`test_block.py::test_vddl_check_catches_a_cell_off_the_chain` |  |
| first block: clock through the clock shifter | u_ls_clk/A and /X on the capture clock path, an lsclk_lh cell (`timing.CLOCK_SHIFTER`) | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` |  |
| first block: worst setup and hold slack | `>= timing.SLACK_MIN` (0 ns), read at `timing.DIGITS` | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_slack_at_the_limit_passes`<br>`test_block.py::test_sta_report_slack_read_at_the_limit` | `test_block.py::test_sta_slack_just_below_fails`<br>`test_block.py::test_sta_report_slack_read_at_the_limit`<br>`test_block.py::test_sta_slack_just_past_from_a_tightened_sdc` |  |
| first block: router DRC | 0 violations: the last iteration's count and `5_route_drc.rpt` (`block.router_drc`) | `test_block.py::test_router_drc_clean` | `test_block.py::test_router_drc_catches_one_violation` | `test_block.py::test_router_drc_catches_one_violation` |  |
| first block: GDS DRC | Magic drc(full) and the kit KLayout deck: 0 errors; planted at met1.2/met2.2 (`tech.rules()`) and one grid step inside | `test_block.py::test_gds_drc_clean` | `test_block.py::test_gds_drc_catches_one_grid_step` | `test_block.py::test_gds_drc_catches_one_grid_step` |  |
| routing on sky130 GDS layers | no layer below `gdsdrc.SKY130_FIRST_LAYER`, some `gdsdrc.ROUTING` | `test_block.py::test_gds_drc_clean`<br>`test_block_upf.py::test_gds_drc_clean` | `test_block.py::test_layer_guard_at_its_limits` | `test_block.py::test_layer_guard_at_its_limits`<br>`test_block.py::test_layer_guard_rejects_unmapped_routing` |  |
| first block: LVS | netgen: circuits match uniquely, no property error; the least connection fault is one swapped pair | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_catches_swapped_inputs` |  |
| first block: gate-level simulation | `SimResult.ok`: 0 errors, clock edges >= cycles checked, each phase (clamped, forwarded, held, slept) seen | `test_block.py::test_sim_crossing` | `test_block.py::test_sim_verdict_at_its_limits` | `test_block.py::test_sim_verdict_at_its_limits`<br>`test_block.py::test_sim_catches_swapped_inputs`<br>`test_block.py::test_sim_catches_swapped_isolation_enables`<br>`test_block.py::test_sim_catches_swapped_vddl_outputs` |  |
| UPF block: insertion counts | `insertion.check`: one ls_lh_1 and one isoandb_1 per bit of `WIDTH`, ls_hl_1 on hold, one clock shifter, nothing else | `test_block_upf.py::test_upf_insertion` | `test_block_upf.py::test_insertion_counts_at_their_limits` | `test_block_upf.py::test_insertion_counts_at_their_limits`<br>`test_block_upf.py::test_insertion_check_catches_a_missing_cell` |  |
| UPF block: power domains | `layout.domains`: PD_L's cells inside its region, edges on a VGND rail, no VPWR cell on a VDDL net | `test_block_upf.py::test_domains` | `test_block_upf.py::test_domains_at_the_region_edge` | `test_block_upf.py::test_domains_at_the_region_edge`<br>`test_block_upf.py::test_domains_catch_a_cell_in_the_wrong_rows`<br>`test_block_upf.py::test_domains_catch_an_edge_off_the_vgnd_rail` |  |
| UPF block: VDDL via on every crossing cell | `layout.vddl`: a via2 whose met2 lies inside the strap and met3 inside a stripe; no routed VDDL wire | `test_block_upf.py::test_vddl_on_every_crossing_cell` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap`<br>`test_block_upf.py::test_vddl_check_catches_a_missing_via` |  |
| UPF block: router DRC | 0 violations (`block.router_drc`) | `test_block_upf.py::test_router_drc_clean` | `test_block_upf.py::test_router_drc_catches_one_violation` | `test_block_upf.py::test_router_drc_catches_one_violation` |  |
| UPF block: GDS DRC | Magic and KLayout: 0 errors | `test_block_upf.py::test_gds_drc_clean` | `test_block_upf.py::test_gds_drc_catches_one_grid_step` | `test_block_upf.py::test_gds_drc_catches_one_grid_step` |  |
| UPF block: LVS | netgen match on the flat netlist; the least connection fault is one swapped pair | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_catches_swapped_inputs` |  |
| UPF block: gate-level simulation | `gatesim.SimResult.ok`: 0 errors, 4 x clock edges >= cycles checked, isolated, held and changing cycles seen | `test_block_upf.py::test_sim` | `test_block_upf.py::test_sim_verdict_at_its_limits` | `test_block_upf.py::test_sim_verdict_at_its_limits`<br>`test_block_upf.py::test_sim_catches_swapped_controls`<br>`test_block_upf.py::test_sim_catches_swapped_outputs` |  |
| UPF block: the fragment's VDDL check | no VPWR cell on a VDDL-swing net of PD_L (`vddlcheck.check_vddl` == []) | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_catches_a_vpwr_load_on_pd_l` |  |
| density case | `density.problems`: crossing cells >= `DENSITY_MIN_CELLS`, all replaced by stand-ins, router violations (0, 0), inputs current | `test_block_upf.py::test_density_report` | `test_block_upf.py::test_density_check_at_its_limits` | `test_block_upf.py::test_density_check_at_its_limits`<br>`test_block_upf.py::test_density_check_catches_a_bad_report` |  |
| UPF block: README's 2-core time | the README's minutes == reports/upf-block.md's seconds / 60, rounded | `test_block_upf.py::test_readme_states_the_two_core_time` | `test_block_upf.py::test_readme_time_one_minute_off` | `test_block_upf.py::test_readme_time_one_minute_off` |  |
| orfs_user: VDDL reaches every crossing cell | the fragment's check: a via's met3 pad on the stripe, edge on edge counts | `test_orfs.py::test_vddl_reaches_every_crossing_cell`<br>`test_orfs.py::test_check_vddl_passes_the_fragment_build` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe`<br>`test_orfs.py::test_check_vddl_rejects_the_bare_config`<br>`test_orfs.py::test_check_vddl_names_a_block_without_a_vddl_pin` |  |
| orfs_user: the check in the flow stops it | any UGDC-VDDL-PROBLEM line after the PDN or the final report: make fails | `test_orfs.py::test_planted_fault_stops_the_flow` | `test_orfs.py::test_unplanted_rerun_passes` | `test_orfs.py::test_planted_fault_stops_the_flow` |  |
| orfs_user: no buffer on the VDDL inputs | each u_dk's A on d_l[k] (dont_touch) | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_check_vddl_rejects_the_bare_config` |  |
| orfs_user: router DRC | 0 violations (`block.router_drc`) | `test_orfs.py::test_router_drc_clean` | `test_orfs.py::test_router_drc_catches_one_violation` | `test_orfs.py::test_router_drc_catches_one_violation` |  |
| orfs_user: GDS DRC on sky130 layers | Magic and KLayout: 0 errors; at least `MIN_ROUTING_SHAPES` on met1 and met2 | `test_orfs.py::test_gds_drc_clean_on_sky130_layers` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` |  |
| orfs_user: LVS | netgen match; the least connection fault is one swapped pair | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_catches_swapped_inputs` |  |
| the fragment's Liberty point | `UGDC_LIB_POINT` names a file of lib/ | `test_orfs.py::test_fragment_names_a_missing_point` | `test_orfs.py::test_vddl_reaches_every_crossing_cell` | `test_orfs.py::test_fragment_names_a_missing_point` |  |
| sign-off STA: slow and typical point | at or below the block's lowest VDDL, with every cell it uses (names' 0.01 V steps) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates`<br>`test_orfs_sta.py::test_bug_report_control` |  |
| sign-off STA: fast point | at or above the block's highest VDDL | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates` |  |
| sign-off STA: a cell no point has | every used cell in some point of each PVT | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_cell_no_file_has` |  |
| sign-off STA in OpenROAD | every cell of every chosen file in every corner | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` |  |
| sign-off STA: corner order | every ss arrival > every ff arrival (strict, at the report's digits) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_corner_order_at_its_limit` | `test_orfs_sta.py::test_corner_order_at_its_limit` |  |
| sign-off STA: nothing typed | no PVT name or NvNN voltage in orfs/ugdc_sta.tcl | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_typed_pvt_or_voltage_is_caught` |  |
| OpenSTA: a path through every arc | every cell and arc of the spec, worst path strictly inside `sta.PATH_DELAY`, at the report's digits | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_path_bounds_just_inside` | `test_sta.py::test_path_bounds_just_past`<br>`test_sta.py::test_path_arcs_and_cells_just_past`<br>`test_sta.py::test_no_path_is_rejected` |  |
| OpenSTA: our Liberty read without a word | no lint fault, no OpenSTA warning or error naming our file | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_broken_liberty_is_rejected`<br>`test_sta.py::test_sta_warning_about_our_file_is_rejected`<br>`test_sta.py::test_missing_file` |  |
| OpenSTA: multi-corner order | per arc: slow setup arrival > fast hold arrival > 0 (strict) | `test_sta.py::test_multi_corner_setup_at_slow_hold_at_fast` | `test_sta.py::test_corner_order_just_inside` | `test_sta.py::test_corner_order_just_past`<br>`test_sta.py::test_corner_arcs_and_cells_just_past` |  |
| UPF isolation insertion | `upf.check_insertion`: exactly one ugdc isolation cell per crossing, the strategy's clamp, sense and enable, nothing else added | `test_upf.py::test_upf_isolation_strategy` | `test_upf.py::test_upf_isolation_strategy`<br>`test_upf.py::test_enabled_shifter_inserted_as_isolation_cell` | `test_upf.py::test_insertion_check_just_past`<br>`test_upf.py::test_clock_cell_on_data_is_caught`<br>`test_upf.py::test_added_inverter_is_caught`<br>`test_upf.py::test_enabled_shifter_without_a_mark_is_not_inserted` |  |
| synthesis never maps onto our cells | no ugdc cell in Yosys/abc's netlist | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` |  |
| Liberty marks | dont_use on every cell with pins, is_clock_isolation_cell on the clock isolation cell only | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks_just_past` |  |
| read_upf: the recipe's commands | each recipe command read; each listed rejected command refused | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` |  |

## The list of unmet figures, the brief, CI

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| a flow figure (a max or a min of char/targets.yaml `flow`) is a row when missed | its limit | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_at_and_just_past_its_target |  |
| a flow figure measured on other cores is a row | `cores` of the target | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_not_measured_on_the_stated_cores_is_a_row |  |
| the blocks' flow and checks within budget (a row when missed) | `block_wall_s`, `upf_block_wall_s` (900 s, 2 cores) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_block_stage_times_read_from_the_ci_report | test_unmet.py::test_block_stage_times_read_from_the_ci_report |  |
| density case's router-time ratio (a row when missed) | `density_ratio` (3) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_density_ratio_at_and_just_past_its_goal | test_unmet.py::test_density_ratio_at_and_just_past_its_goal |  |
| every item of the brief built (a row for each not) | brief.yaml: cells, views, Liberty corners, faults | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one |  |
| the list is never empty while an item is missing | the retention shifters not in cells/ | test_unmet.py::test_the_committed_list_has_rows_and_the_render_of_none_says_so | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells |  |
| calibration entries outside the bench's goal are rows | reports/calibration.md's tolerance | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_calibration_misses_are_rows | test_unmet.py::test_calibration_misses_are_rows |  |
| no release while the list has a row | zero rows | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain |  |
| nothing skipped or expected to fail | zero markers, zero skipped reports | test_unmet.py::test_nothing_in_the_tests_is_skipped_or_expected_to_fail | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run |  |
| the README's 2-core `make test` minutes are the CI benchmark's | the report's minutes, rounded | test_unmet.py::test_readme_states_the_two_core_test_time | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught |  |
| this table: every test named exists, every row has both controls | zero problems | test_gates.py::test_every_gate_has_both_controls | test_gates.py::test_planted_tables | test_gates.py::test_planted_tables |  |

## Faults without a site

The specification's planted faults run on every cell (tests/test_faults.py names where
each is). A fault that has no site in a cell is a row here, by cell and fault, with the
reason; the tests read this table and fail both for a cell without a site that it does
not list and for a listed cell that has one. It is not a skip: nothing of the fault
could be planted there.

| cells | fault | why it has no site |
|---|---|---|
| tap_vddl | only contact of a node removed | every contact has a twin: each tie's licons stand in a column and the rails' mcons one a site; its ties are cut instead in test_tap.py::test_ntap_cut_from_vpwr_is_caught and test_tap.py::test_ptap_cut_from_vgnd_is_caught |
| tap_vddl, fill_vddl | inner node cut | no inner node: tap_vddl has no device (its ties are cut in test_tap.py), fill_vddl's one device has every terminal on a port |
| tap_vddl, fill_vddl | two inputs swapped | no input pin |
| ls_hl_1, ls_hl_2, ls_hl_4, ls_lh_1, ls_lh_2, ls_lh_4, ls_lh_8, lsclk_hl_2, lsclk_hl_4, lsclk_lh_2, lsclk_lh_4, lsclk_lh_8 | two inputs swapped | one input pin (A): the inner node cut is this cell's case of the specification's "two inputs of an asymmetric cell swapped or an inner node cut" |
| tap_vddl | device size just past the tolerance | no device |
