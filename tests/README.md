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
| DRC rules, Magic and KLayout, a cell between taps | li.1, li.3, via.4a, via.2 (and Magic's via.5a - via.4a, via.2 - 2 * via.4a) read by name from the kit's KLayout deck / Magic tech; the manufacturing grid from ugdc.tech.rules() | test_drc.py::test_between_taps_magic<br>test_drc.py::test_between_taps_klayout<br>test_drc.py::test_both_decks_hold_the_same_limits | test_drc.py::test_exactly_at_each_rule_passes | test_drc.py::test_one_grid_step_past_each_rule_is_caught |
| DRC rules, Magic and KLayout, the abutment array | the same four rules, planted in the array's top cell | test_drc.py::test_array_of_all_cells | test_drc.py::test_exactly_at_each_rule_passes | test_drc.py::test_one_grid_step_past_each_rule_is_caught |
| a failed DRC leaves no test layout | one error in either deck | test_drc.py::test_failed_drc_leaves_no_layout | test_drc.py::test_passed_drc_keeps_layout | test_drc.py::test_failed_drc_leaves_no_layout |
| a DRC result is read back only while current | report no older than the GDS (ugdc.fsio.fresh): equal time read back, 1 ns older redone | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not |
| LVS device sizes (netgen property errors) | W and L tolerance of the device class in the kit's netgen setup (sky130A_setup.tcl, 1 %); ugdc.lvs turns a property error into a mismatch | test_lvs.py::test_lvs_matches<br>test_lvs.py::test_lvs_names_property_error_with_both_values<br>test_lvs.py::test_messages_of_a_report_with_property_errors | test_lvs.py::test_sizes_just_inside_the_tolerance_match | test_lvs.py::test_sizes_just_past_the_tolerance_fail |
| LVS connectivity and device classes | any net, pin or class difference (one swapped gate, one cut, one contact, one hvtp) | test_lvs.py::test_lvs_matches<br>test_faults.py::test_only_contact_of_a_node_removed_fails_lvs | test_lvs.py::test_lvs_matches | test_lvs.py::test_lvs_catches_swapped_pair_inputs<br>test_lvs.py::test_lvs_names_device_class_mismatch<br>test_faults.py::test_cut_cross_coupled_node_fails_lvs_and_the_truth_table<br>test_faults.py::test_hvtp_removed_from_one_pull_up_names_the_class<br>test_faults.py::test_swapped_pair_inputs_fail_lvs_and_the_truth_table<br>test_faults.py::test_only_contact_of_a_node_removed_fails_lvs |
| the CDL audited before netgen | any audit problem stops LVS | test_lvs.py::test_cdl_audited_before_netgen | test_lvs.py::test_lvs_matches | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_whole_cdl_without_ends_rejected |
| an LVS report is reused only while current | report no older than both netlists and the setup | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report |
| LEF pins on their GDS pin shapes | a LEF RECT wholly on GDS metal of its net; one manufacturing grid step (ugdc.tech.rules().grid) in x or y either way | test_lefcheck.py::test_lef_pins_sit_on_gds_pins | test_lefcheck.py::test_the_unmoved_pin_passes | test_lefcheck.py::test_a_pin_moved_one_grid_step_is_caught |
| committed LEF equals the regenerated one | byte-equal lines (regenerated into build/, compared with cells/); `make build` may not change a committed LEF | test_views.py::test_committed_lef_equals_regenerated<br>test_make.py::test_second_run_does_no_work | test_views.py::test_an_unchanged_copy_of_a_committed_lef_passes | test_views.py::test_one_character_changed_in_a_committed_lef_is_caught |
| tap_vddl's ties (Magic extraction against the CDL statement) | nwell on VPWR, substrate on VGND; the least cut (one grid step of li1) parts a tie | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_ntap_cut_from_vpwr_is_caught<br>test_tap.py::test_ptap_cut_from_vgnd_is_caught<br>test_tap.py::test_missing_statement_is_an_error |
| taps tie the wells (no floating well node) | each tap present; either one removed | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_a_missing_tap_leaves_its_well_floating |
| antenna method against the hs LEF | the hs LEF's rounding, ugdc.antenna.LEF_ROUND (0.0005 um^2): 0.9 inside, 1.1 past either way | test_antenna.py::test_method_gives_the_hs_lef_values | test_antenna.py::test_a_value_just_inside_the_rounding_passes | test_antenna.py::test_a_value_just_past_the_rounding_is_caught<br>test_antenna.py::test_a_longer_gate_is_caught |
| every pin states its antenna area, the GDS's own | input gate area > 0, output diffusion area > 0, equal to the GDS's within the LEF's 6 decimals | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_without_antenna_data_nothing_is_flagged |
| OpenROAD check_antennas on a long net into a pin | the tech LEF's met3 side-area ratio (ANTENNADIFFSIDEAREARATIO at no diffusion) x the pin's stated gate area: the critical length 1 % short and 1 % long | test_antenna.py::test_long_net_into_every_input_is_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only<br>test_antenna.py::test_short_net_is_not_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only |
| no cell equals, contains or lies inside a kit cell (XOR) | zero XOR difference; one li1 shape a grid step off is no match | test_xor.py::test_no_cell_equals_a_kit_cell | test_xor.py::test_a_kit_cell_one_grid_step_off_is_no_match | test_xor.py::test_a_copied_kit_cell_is_found<br>test_xor.py::test_an_hd_cell_inside_is_found<br>test_xor.py::test_a_mirrored_abutted_kit_cell_is_found<br>test_xor.py::test_part_of_a_kit_cell_is_found |
| extraction: ports in the CDL's order, a failed extraction is an error | every CDL port named by a layout label; one label dropped | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_missing_port_is_a_failed_extraction |
| extracted netlists and GDS redone only when stale | output no older than its inputs (ugdc.fsio.fresh) | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh |
| audit: device sizes | W and L above zero: one grid step above passes, zero and one grid step below are named | test_audit.py::test_real_netlists_pass | test_audit.py::test_size_one_grid_step_either_side_of_zero | test_audit.py::test_size_one_grid_step_either_side_of_zero<br>test_audit.py::test_zero_or_missing_size<br>test_audit.py::test_injected_zero_device_is_named |
| audit: '#' in net names | '#' on a port or a layout-labelled net; an unlabelled auto-name passes | test_audit.py::test_real_netlists_pass | test_audit.py::test_hash_is_an_error_only_on_labelled_nets | test_audit.py::test_hash_on_a_layout_labelled_net<br>test_audit.py::test_hash_on_port_and_port_split_net<br>test_audit.py::test_hash_is_an_error_only_on_labelled_nets<br>test_audit.py::test_labelled_net_under_magic_autoname_is_unnamed |
| audit: LVS netlist hierarchical, PEX flat | no parasitic element or split name in an LVS netlist, one subckt in a PEX netlist | test_audit.py::test_real_netlists_pass | test_audit.py::test_small_hier_and_flat_cases | test_audit.py::test_pex_with_a_subcircuit_is_rejected<br>test_audit.py::test_flattened_netlist_as_lvs_is_rejected<br>test_audit.py::test_small_hier_and_flat_cases |
| audit: resistor report geometry | squares from the layout (10 squares of li1), ambiguous layers refused | test_audit.py::test_resistor_report<br>test_audit.py::test_report_has_li_and_diffusion_rows | test_audit.py::test_report_squares_of_a_straight_li_run<br>test_audit.py::test_report_diffusion_flows_across_the_gate_edge | test_audit.py::test_report_will_not_guess_between_stacked_layers |
| template table against the kit | each number equal to the kit's; one grid step off either way | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_check_catches_a_wrong_value |
| cell frame and floorplan rows against the table | boundary, rails, wells, strap as the table states | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_frame_check_catches_a_wrong_width<br>test_template.py::test_floorplan_check_catches_a_wrong_row |
| canvas: gate W and L minimums | PDKMaster's min_w and poly width (ugdc.tech.rules()): at them drawn, one grid step under rejected | test_canvas.py::test_strip_rejects_what_it_cannot_draw | test_canvas.py::test_gate_size_limits_one_grid_step_either_side | test_canvas.py::test_gate_size_limits_one_grid_step_either_side |
| canvas and cellkit: parameters they cannot draw, shapes outside the boundary | each recipe's stated limits; only the rails past the boundary | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw | test_canvas.py::test_boundary_check_allows_only_the_rails<br>test_canvas.py::test_uniform_strip_is_one_piece_with_centred_contacts | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw<br>test_canvas.py::test_shape_outside_the_boundary_is_rejected_before_writing<br>test_canvas.py::test_boundary_check_allows_only_the_rails |
| cell source errors: one line, exit 2, nothing written | any error in a cell source | test_cell_errors.py::test_one_line_naming_source_and_line | test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all | test_cell_errors.py::test_one_line_naming_source_and_line<br>test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all |
| a new cell from the recipe | its CDL agrees with its layout | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_recipe_cdl_that_disagrees_is_caught |
| files written whole or not at all | a failed or empty write leaves the old file and no temp | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp | test_fsio.py::test_same_bytes_keep_time_other_bytes_replace | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp<br>test_fsio.py::test_writer_that_wrote_nothing_is_an_error |

## Characterization: Liberty, re-simulation, figures, minimum VDDL, independent bench

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|

## Blocks and flows: ORFS, STA, UPF, gate-level simulation

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|

## The list of unmet figures, the brief, CI

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|
| a flow figure (a max or a min of char/targets.yaml `flow`) is a row when missed | its limit | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_at_and_just_past_its_target |
| a flow figure measured on other cores is a row | `cores` of the target | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_not_measured_on_the_stated_cores_is_a_row |
| the blocks' flow and checks within budget (a row when missed) | `block_wall_s`, `upf_block_wall_s` (900 s, 2 cores) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_block_stage_times_read_from_the_ci_report | test_unmet.py::test_block_stage_times_read_from_the_ci_report |
| density case's router-time ratio (a row when missed) | `density_ratio` (3) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_density_ratio_at_and_just_past_its_goal | test_unmet.py::test_density_ratio_at_and_just_past_its_goal |
| every item of the brief built (a row for each not) | brief.yaml: cells, views, Liberty corners, faults | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one |
| the list is never empty while an item is missing | the retention shifters not in cells/ | test_unmet.py::test_the_committed_list_has_rows_and_the_render_of_none_says_so | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells |
| calibration entries outside the bench's goal are rows | reports/calibration.md's tolerance | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_calibration_misses_are_rows | test_unmet.py::test_calibration_misses_are_rows |
| no release while the list has a row | zero rows | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain |
| nothing skipped or expected to fail | zero markers, zero skipped reports | test_unmet.py::test_nothing_in_the_tests_is_skipped_or_expected_to_fail | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run |
| the README's 2-core `make test` minutes are the CI benchmark's | the report's minutes, rounded | test_unmet.py::test_readme_states_the_two_core_test_time | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught |
| this table: every test named exists, every row has both controls | zero problems | test_gates.py::test_every_gate_has_both_controls | test_gates.py::test_planted_tables | test_gates.py::test_planted_tables |
