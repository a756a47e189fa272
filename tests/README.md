# The tests' gates and their controls

Every pass/fail limit the tests hold (a gate) has controls: a case just inside the limit
that must pass, and a case just past it, on each side and of each kind, that must fail. A
gate with only a far-past case (a spacing of 0.10 against a rule of 0.17) is not enough:
the just-past case proves the check bites at the limit itself, the just-inside one that it
does not bite early. A check over several items (rules, decks, layers, devices, pins,
arcs, supplies, cases) also has a case with one item just past and every other just
inside, for each side of the limit. And a check that cannot run fails: each gate has a
case that removes or garbles its input (a missing file, a report cut short or without its
verdict or section, an unparsed line, a tool missing from PATH, a kit file missing under
`PDK_ROOT=nokit`), which must be an error, never a pass, a zero or a skip.

One row per gate: what is held, its limit (where the number comes from: a rule by name, a
table, a tolerance in the code), the test that holds the product to it, and the tests
that are its controls (`file::test`, a parametrized test by its function name; several
separated by `<br>`): just inside, just past, and on garbled input. `tests/test_gates.py`
reads these tables: every test named must exist, and every row must have all three kinds
of control.

## Layout: DRC, LVS, LEF, taps, antenna, XOR, extraction, audit

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| DRC rules, Magic and KLayout, a cell between taps | li.1, li.3, via.4a, via.2 (and Magic's via.5a - via.4a, via.2 - 2 * via.4a) read by name from the kit's KLayout deck / Magic tech; the manufacturing grid from ugdc.tech.rules(); all four past together, and each alone past with the other three at their rules | test_drc.py::test_between_taps_magic<br>test_drc.py::test_between_taps_klayout<br>test_drc.py::test_both_decks_hold_the_same_limits | test_drc.py::test_exactly_at_each_rule_passes | test_drc.py::test_one_grid_step_past_each_rule_is_caught<br>test_drc.py::test_one_rule_past_the_others_at_is_caught_by_it_alone | test_drc.py::test_garbled_magic_result_is_an_error<br>test_drc.py::test_garbled_klayout_report_is_an_error<br>test_drc.py::test_missing_tool_is_an_error<br>test_drc.py::test_missing_kit_is_an_error |
| DRC rules, Magic and KLayout, the abutment array | the same four rules, planted in the array's top cell; every pair of cell edges (each cell beside every cell, itself included, on both sides, MY and not: ugdc.benches.edge_pairs) in R0 rows and again in their MX twins, every cell edge beside kit inv_1 or dfxtp_1, read back from the array's GDS; one placement taken out | test_drc.py::test_array_of_all_cells<br>test_drc.py::test_array_holds_every_edge_pair | test_drc.py::test_exactly_at_each_rule_passes<br>test_drc.py::test_array_holds_every_edge_pair | test_drc.py::test_one_grid_step_past_each_rule_is_caught<br>test_drc.py::test_an_array_without_one_placement_misses_its_pairs | test_drc.py::test_garbled_magic_result_is_an_error<br>test_drc.py::test_garbled_klayout_report_is_an_error<br>test_drc.py::test_missing_tool_is_an_error |
| DRC rules, Magic and KLayout, a spacing cut below the rule in every cell | li.3 by name from the kit's KLayout deck (Magic's li.3), one grid step (ugdc.tech.rules()) under and exactly at it; the site: of the cell's own li1 shapes facing each other across at least li.1 with no li1 within li.3 of the gap, the smallest gap (met1 and m1.2 where a cell has no li1 site); read per instance of one array per case | test_drc.py::test_between_taps_magic<br>test_drc.py::test_between_taps_klayout<br>test_drc.py::test_every_cell_has_a_site_for_the_spacing_fault | test_drc.py::test_every_cell_with_the_spacing_at_the_rule_passes | test_drc.py::test_every_cell_with_a_spacing_cut_below_the_rule_is_caught | test_drc.py::test_garbled_klayout_report_is_an_error<br>test_drc.py::test_garbled_magic_result_is_an_error |
| a failed DRC leaves no test layout | one error in either deck alone (ugdc.drc.clean: both decks ran and count 0), or a deck that cannot run | test_drc.py::test_failed_drc_leaves_no_layout | test_drc.py::test_passed_drc_keeps_layout | test_drc.py::test_failed_drc_leaves_no_layout<br>test_drc.py::test_an_error_in_one_deck_alone_fails_the_verdict | test_drc.py::test_missing_tool_is_an_error |
| a DRC result is read back only while current, and only whole | report no older than the GDS and the deck (Magic's: also the kit's magicrc and tech; ugdc.fsio.fresh): equal time read back, 1 ns older redone; a result cut short, garbled or without a section, or the kit missing, is an error | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_current_result_read_back_stale_one_not | test_drc.py::test_garbled_magic_result_is_an_error<br>test_drc.py::test_garbled_klayout_report_is_an_error<br>test_drc.py::test_missing_kit_is_an_error |
| LVS device sizes (netgen property errors), on every cell, one device at a time | W and L tolerance of the device class in the kit's netgen setup (sky130A_setup.tcl, 1 %); ugdc.lvs turns a property error into a mismatch; one device 1.1 tolerances off, every other 0.9 | test_lvs.py::test_lvs_matches<br>test_lvs.py::test_lvs_names_property_error_with_both_values<br>test_lvs.py::test_messages_of_a_report_with_property_errors | test_lvs.py::test_sizes_just_inside_the_tolerance_match | test_lvs.py::test_sizes_just_past_the_tolerance_fail | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| LVS connectivity and device classes, on every cell | any net, pin or class difference (a removed only contact, an inner node cut, two inputs swapped at the pins, one swapped gate, one hvtp) | test_lvs.py::test_lvs_matches | test_lvs.py::test_lvs_matches | test_faults.py::test_only_contact_of_a_node_removed_fails_lvs<br>test_faults.py::test_inner_node_cut_fails_lvs<br>test_faults.py::test_two_inputs_swapped_fail_lvs<br>test_lvs.py::test_lvs_catches_swapped_pair_inputs<br>test_lvs.py::test_lvs_names_device_class_mismatch<br>test_faults.py::test_cut_cross_coupled_node_fails_lvs_and_the_truth_table<br>test_faults.py::test_hvtp_removed_from_one_pull_up_names_the_class<br>test_faults.py::test_swapped_pair_inputs_fail_lvs_and_the_truth_table<br>test_faults.py::test_only_contact_of_the_a_node_removed_from_source_fails_lvs | test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| LVS port order, on every cell (device-less ones too) | the `.subckt` pin order of the extracted netlist equal to the CDL's (`lvs.port_order`): any two ports swapped | test_lvs.py::test_lvs_matches | test_faults.py::test_port_order_message_names_both_orders | test_faults.py::test_two_ports_swapped_in_the_subckt_line_fail_lvs<br>test_faults.py::test_port_order_message_names_both_orders | test_lvs.py::test_netgen_missing_from_path_is_an_error<br>test_lvs.py::test_kit_setup_missing_is_an_error<br>test_lvs.py::test_a_report_without_its_verdict_is_an_error<br>test_lvs.py::test_netgen_that_crashes_after_a_whole_report_is_an_error |
| the CDL audited before netgen | any audit problem stops LVS | test_lvs.py::test_cdl_audited_before_netgen | test_lvs.py::test_lvs_matches | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_whole_cdl_without_ends_rejected | test_lvs.py::test_cdl_audited_before_netgen<br>test_lvs.py::test_whole_cdl_without_ends_rejected |
| an LVS report is reused only while current | report no older than both netlists and the setup | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_cli_prints_report_path_and_reuses_current_report | test_lvs.py::test_a_current_report_truncated_is_an_error_not_reused |
| LEF pins on their GDS pin shapes | every pin of the cell's CDL and GDS a PIN of the LEF; a LEF RECT wholly on GDS metal of its net; each pin of every cell moved alone one manufacturing grid step (ugdc.tech.rules().grid) in x or y either way | test_lefcheck.py::test_lef_pins_sit_on_gds_pins | test_lefcheck.py::test_the_unmoved_pin_passes | test_lefcheck.py::test_a_pin_moved_one_grid_step_is_caught | test_lefcheck.py::test_a_lef_missing_a_pin_is_caught<br>test_lefcheck.py::test_a_garbled_lef_is_an_error |
| committed LEF equals the regenerated one | byte-equal lines (regenerated into build/, compared with cells/); `make build` may not change a committed LEF | test_views.py::test_committed_lef_equals_regenerated<br>test_make.py::test_second_run_does_no_work | test_views.py::test_an_unchanged_copy_of_a_committed_lef_passes | test_views.py::test_one_character_changed_in_a_committed_lef_is_caught | test_views.py::test_a_missing_or_cut_short_committed_lef_is_caught |
| tap_vddl's ties (Magic extraction against the CDL statement) | nwell on VPWR, substrate on VGND; the least cut (one grid step of li1) parts a tie | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_tap_connectivity_matches_its_cdl | test_tap.py::test_ntap_cut_from_vpwr_is_caught<br>test_tap.py::test_ptap_cut_from_vgnd_is_caught<br>test_tap.py::test_missing_statement_is_an_error | test_tap.py::test_missing_statement_is_an_error<br>test_tap.py::test_a_garbled_extraction_is_an_error<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| taps tie the wells (no floating well node) | each tap present; either one removed | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_taps_tie_the_wells | test_taps.py::test_a_missing_tap_leaves_its_well_floating | test_taps.py::test_a_cut_short_extraction_is_an_error<br>test_cannot_run_layout.py::test_a_tool_missing_from_path_is_named |
| antenna method against the hs LEF | the hs LEF's rounding, ugdc.antenna.LEF_ROUND (0.0005 um^2): every pin 0.9 inside, each pin alone 1.1 past, either way | test_antenna.py::test_method_gives_the_hs_lef_values | test_antenna.py::test_a_value_just_inside_the_rounding_passes | test_antenna.py::test_a_value_just_past_the_rounding_is_caught<br>test_antenna.py::test_a_longer_gate_is_caught | test_antenna.py::test_a_garbled_kit_lef_or_gds_is_an_error<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| every pin states its antenna area, the GDS's own | input gate area > 0, output diffusion area > 0, equal to the GDS's within the LEF's 6 decimals | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_every_pin_has_its_antenna_area | test_antenna.py::test_without_antenna_data_nothing_is_flagged<br>test_antenna.py::test_a_lef_pin_without_its_antenna_area_is_named | test_antenna.py::test_a_lef_pin_without_its_antenna_area_is_named |
| OpenROAD check_antennas on a long net into a pin | the tech LEF's met3 side-area ratio (ANTENNADIFFSIDEAREARATIO at no diffusion) x the pin's stated gate area: the critical length 1 % short and 1 % long | test_antenna.py::test_long_net_into_every_input_is_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only<br>test_antenna.py::test_short_net_is_not_flagged | test_antenna.py::test_long_net_flagged_just_past_the_ratio_only | test_antenna.py::test_an_openroad_run_without_its_counts_is_an_error<br>test_antenna.py::test_a_pin_without_a_rect_is_an_error<br>test_cannot_run_layout.py::test_a_tool_missing_from_path_is_named<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| no cell equals, contains or lies inside a kit cell (XOR) | zero XOR difference; one li1 shape a grid step off is no match | test_xor.py::test_no_cell_equals_a_kit_cell | test_xor.py::test_a_kit_cell_one_grid_step_off_is_no_match | test_xor.py::test_a_copied_kit_cell_is_found<br>test_xor.py::test_an_hd_cell_inside_is_found<br>test_xor.py::test_a_mirrored_abutted_kit_cell_is_found<br>test_xor.py::test_part_of_a_kit_cell_is_found | test_xor.py::test_a_cut_short_or_garbled_report_is_an_error<br>test_cannot_run_layout.py::test_a_tool_missing_from_path_is_named<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| extraction: ports in the CDL's order, a failed extraction is an error | every CDL port named by a layout label; one label dropped | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_both_netlists_with_cdl_port_order | test_extract.py::test_missing_port_is_a_failed_extraction | test_extract.py::test_a_cdl_without_the_cells_subckt_is_an_error<br>test_cannot_run_layout.py::test_a_tool_missing_from_path_is_named<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| extracted netlists and GDS redone only when stale | output no older than its inputs (ugdc.fsio.fresh) | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_fsio.py::test_fresh | test_extract.py::test_stale_netlists_extracted_again<br>test_extract.py::test_gds_drawn_again_when_a_source_is_newer<br>test_fsio.py::test_fresh | test_extract.py::test_a_missing_input_is_named_not_passed |
| audit: device sizes | W and L above zero: one grid step above passes, zero and one grid step below are named; a w=0 device injected alone into every cell's LVS and PEX netlist | test_audit.py::test_real_netlists_pass | test_audit.py::test_size_one_grid_step_either_side_of_zero | test_audit.py::test_size_one_grid_step_either_side_of_zero<br>test_audit.py::test_zero_or_missing_size<br>test_audit.py::test_injected_zero_device_is_named | test_audit.py::test_other_bad_input<br>test_audit.py::test_unparsable_line_exits_2<br>test_audit.py::test_missing_file_exits_2<br>test_audit.py::test_empty_netlist_exits_2 |
| audit: '#' in net names | '#' on a port or a layout-labelled net; an unlabelled auto-name passes | test_audit.py::test_real_netlists_pass | test_audit.py::test_hash_is_an_error_only_on_labelled_nets | test_audit.py::test_hash_on_a_layout_labelled_net<br>test_audit.py::test_hash_on_port_and_port_split_net<br>test_audit.py::test_hash_is_an_error_only_on_labelled_nets<br>test_audit.py::test_labelled_net_under_magic_autoname_is_unnamed | test_audit.py::test_label_checks_without_their_layout_exit_2 |
| audit: LVS netlist hierarchical, PEX flat | no parasitic element or split name in an LVS netlist, one subckt in a PEX netlist | test_audit.py::test_real_netlists_pass | test_audit.py::test_small_hier_and_flat_cases | test_audit.py::test_pex_with_a_subcircuit_is_rejected<br>test_audit.py::test_flattened_netlist_as_lvs_is_rejected<br>test_audit.py::test_small_hier_and_flat_cases | test_audit.py::test_other_bad_input |
| audit: resistor report geometry | squares from the layout (10 squares of li1), ambiguous layers refused | test_audit.py::test_resistor_report<br>test_audit.py::test_report_has_li_and_diffusion_rows | test_audit.py::test_report_squares_of_a_straight_li_run<br>test_audit.py::test_report_diffusion_flows_across_the_gate_edge | test_audit.py::test_report_will_not_guess_between_stacked_layers | test_audit.py::test_report_on_a_garbled_extraction_is_an_error |
| template table against the kit | each number equal to the kit's (both edges of each li1 rail, from the fill cell); one grid step off either way | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_agrees_with_kit | test_template.py::test_table_check_catches_a_wrong_value | test_template.py::test_a_garbled_kit_file_or_table_is_an_error<br>test_cannot_run_layout.py::test_a_kit_file_missing_under_nokit_is_named |
| cell frame and floorplan rows against the table | boundary, rails, wells, strap as the table states | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_cell_frame_matches_table<br>test_template.py::test_floorplan_rows_obey_the_rules | test_template.py::test_frame_check_catches_a_wrong_width<br>test_template.py::test_floorplan_check_catches_a_wrong_row | test_template.py::test_a_missing_floorplan_row_is_an_error |
| canvas: gate W and L minimums | PDKMaster's min_w and poly width (ugdc.tech.rules()): at them drawn, one grid step under rejected | test_canvas.py::test_strip_rejects_what_it_cannot_draw | test_canvas.py::test_gate_size_limits_one_grid_step_either_side | test_canvas.py::test_gate_size_limits_one_grid_step_either_side | test_canvas.py::test_a_gate_size_that_is_no_number_is_rejected |
| canvas and cellkit: parameters they cannot draw, shapes outside the boundary | each recipe's stated limits; only the rails past the boundary | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw | test_canvas.py::test_boundary_check_allows_only_the_rails<br>test_canvas.py::test_uniform_strip_is_one_piece_with_centred_contacts | test_canvas.py::test_cellkit_rejects_parameters_it_cannot_draw<br>test_canvas.py::test_shape_outside_the_boundary_is_rejected_before_writing<br>test_canvas.py::test_boundary_check_allows_only_the_rails | test_canvas.py::test_an_unknown_layer_is_rejected |
| cell source errors: one line, exit 2, nothing written | any error in a cell source | test_cell_errors.py::test_one_line_naming_source_and_line | test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all | test_cell_errors.py::test_one_line_naming_source_and_line<br>test_cell_errors.py::test_a_good_cell_builds_and_a_bad_one_stops_all | test_cell_errors.py::test_the_command_line_prints_no_traceback |
| a new cell from the recipe | its CDL agrees with its layout | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_new_cell_from_the_recipe | test_adding_a_cell.py::test_a_recipe_cdl_that_disagrees_is_caught | test_adding_a_cell.py::test_a_recipe_without_its_cdl_is_an_error |
| files written whole or not at all | a failed or empty write leaves the old file and no temp | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp | test_fsio.py::test_same_bytes_keep_time_other_bytes_replace | test_fsio.py::test_failed_write_leaves_old_file_and_no_temp<br>test_fsio.py::test_writer_that_wrote_nothing_is_an_error | test_fsio.py::test_writer_that_wrote_nothing_is_an_error |

## Characterization: Liberty, re-simulation, figures, minimum VDDL, independent bench

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| Committed Liberty equals the regenerated one, each kind of measured number (delay, transition, power, pin capacitance, leakage, cell leakage, max_capacitance) | `LIB_REL_TOL` (tests/test_char.py), relative to the larger | test_char.py::test_committed_liberty_equals_regenerated | test_char.py::test_regenerated_liberty_just_inside_the_tolerance_passes | test_char.py::test_regenerated_liberty_just_past_the_tolerance_fails<br>test_liberty.py::test_compare_catches_a_halved_delay<br>test_char.py::test_a_halved_delay_of_each_cell_is_caught | test_char.py::test_a_truncated_or_garbled_committed_liberty_is_an_error<br>test_liberty.py::test_write_bad_file<br>test_cannot_run_char.py::test_a_run_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Liberty comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_liberty_equals_regenerated | test_liberty.py::test_compare_just_inside_the_absolute_floor_passes | test_liberty.py::test_compare_just_past_the_absolute_floor_fails | test_liberty.py::test_compare_rejects_a_measured_value_that_is_no_number |
| Liberty comparison: a text rendered twice and from its JSON file | equal, tolerance 0 (`libread.compare`) | test_liberty.py::test_render_is_deterministic_and_lint_clean | test_liberty.py::test_compare_takes_a_difference_within_tolerance | test_liberty.py::test_compare_is_exact_outside_measured_numbers<br>test_liberty.py::test_compare_catches_a_missing_attribute | test_liberty.py::test_write_bad_file<br>test_liberty.py::test_bad_results_are_one_line_errors |
| Committed reports/figures.json equals the regenerated one, each kind (delay, energy, capacitance, leakage, area, VDDL plot) | `LIB_REL_TOL` (tests/test_char.py) | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_just_inside_the_tolerance_pass | test_char.py::test_figures_just_past_the_tolerance_fail | test_char.py::test_a_missing_or_truncated_figures_file_is_an_error<br>test_char.py::test_a_garbled_figure_is_a_difference |
| figures.json comparison near zero | `libread.ABS_FLOOR` | test_char.py::test_committed_figures_equal_regenerated | test_char.py::test_figures_near_zero_floor | test_char.py::test_figures_near_zero_floor | test_char.py::test_a_garbled_figure_is_a_difference |
| Reduced-swing output reaches 0 and VDDL, never above VDDL | `SWING_FRAC` of VDDL (tests/test_char.py) | test_char.py::test_reduced_swing_outputs_reach_the_stated_swing | test_char.py::test_swing_just_inside_each_limit_passes | test_char.py::test_swing_just_past_each_limit_fails | test_char.py::test_an_operating_point_missing_or_unread_is_no_swing |
| max_capacitance: the transition there reaches max_transition | `MAX_CAP_REL` (tests/test_char.py) of `max_transition_ns` (char/corners.yaml) | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_char.py::test_max_capacitance_just_inside_the_tolerance_passes | test_char.py::test_max_capacitance_just_past_the_tolerance_fails | test_char.py::test_a_missing_or_unread_max_capacitance_is_a_fault |
| max_capacitance search ends at the limit | `engine.MAX_CAP_REL` | test_char.py::test_max_capacitance_is_where_the_transition_reaches_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit | test_settled.py::test_max_capacitance_search_must_end_at_the_limit | test_settled.py::test_a_max_capacitance_search_not_measured_is_an_error |
| Minimum VDDL of the ss sweep (ideal sources) at or below VDDL_MIN | the cell's `VDDL_MIN`; one `vddl_sweep.step` (char/corners.yaml) | test_char.py::test_minimum_vddl_at_ss | test_char.py::test_vddl_min_at_the_stated_value_passes | test_char.py::test_vddl_min_one_sweep_step_above_the_stated_value_fails | test_char.py::test_a_sweep_missing_a_level_or_unread_is_not_a_pass |
| Post-layout truth table: a level is a logic value | `vddl_sweep.rail_frac` of the rail (char/corners.yaml) | test_char.py::test_post_layout_truth_table_matches_verilog | test_char.py::test_logic_levels_just_inside_the_rail_fraction | test_char.py::test_logic_levels_just_past_the_rail_fraction | test_char.py::test_a_truth_table_row_missing_or_unread_is_caught |
| A corner's Liberty holds the cells rated at its VDDL, no other | the cell's `VDDL_MIN` against the corner's VDDL (`engine.rated`) | test_char.py::test_cells_below_their_stated_vddl_are_left_out | test_char.py::test_a_cell_rated_at_exactly_a_corners_vddl_is_kept | test_char.py::test_a_cell_rated_one_sweep_step_above_a_corners_vddl_is_left_out | test_char.py::test_a_report_without_a_cells_minimum_is_an_error |
| OpenSTA times a path through every cell | path delay > 0 | test_char.py::test_sta_times_every_cell_in_the_committed_liberty | test_char.py::test_a_path_just_above_zero_is_timed | test_char.py::test_a_zero_or_missing_path_is_untimed | test_char.py::test_an_unread_path_delay_is_untimed<br>test_sta.py::test_missing_file<br>test_sta.py::test_broken_liberty_is_rejected |
| Tap and filler pass no DC current | `DC_CURRENT_MAX` (tests/test_char.py) | test_char.py::test_cells_without_logic_pass_no_dc_current | test_char.py::test_dc_current_just_inside_the_limit_passes | test_char.py::test_dc_current_just_past_the_limit_fails<br>test_char.py::test_one_supply_just_past_while_the_others_are_just_inside_fails | test_char.py::test_an_unread_or_missing_dc_current_is_an_error<br>test_cannot_run_char.py::test_a_run_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Re-simulation from PEX at tt against the committed Liberty, each entry type it covers (cell_rise, cell_fall, rise_transition, fall_transition, leakage) | `REL` (tests/test_resim.py) of the re-simulated value | test_resim.py::test_one_point_per_cell_within_10_percent | test_resim.py::test_each_entry_type_just_inside_10_percent_passes | test_resim.py::test_each_entry_type_just_past_10_percent_is_caught<br>test_resim.py::test_a_halved_liberty_delay_is_caught<br>test_resim.py::test_an_entry_not_re_simulated_is_caught | test_resim.py::test_a_garbled_liberty_is_an_error<br>test_resim.py::test_an_entry_not_re_simulated_is_caught<br>test_cannot_run_char.py::test_a_run_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Settled window: state nodes at their DC point | `settle.node_frac` of VPWR (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_node_tolerance_bites_on_each_side | test_settled.py::test_node_tolerance_bites_on_each_side | test_settled.py::test_a_missing_or_unread_dc_point_is_an_error |
| Settled window: supply and input currents at their DC values | `settle.current_rel`, `settle.current_abs` (char/corners.yaml) | test_settled.py::test_an_edge_that_never_settles_is_named_in_a_real_run | test_settled.py::test_current_tolerances_bite_on_each_side | test_settled.py::test_current_tolerances_bite_on_each_side | test_settled.py::test_a_missing_or_unread_dc_point_is_an_error |
| History rule: a file holds the recent history where it differs | `history.memory_rel` (char/corners.yaml) | test_char.py::test_files_hold_the_history_their_use_needs | test_settled.py::test_history_rule_bites_just_past_memory_rel | test_settled.py::test_history_rule_bites_just_past_memory_rel | test_settled.py::test_a_history_not_measured_is_an_error<br>test_char.py::test_a_missing_or_garbled_history_record_is_a_fault |
| Driven minimum VDDL at every condition at or below VDDL_MIN (measured, reports/minvddl.md) | the cell's `VDDL_MIN`; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_no_minimum_is_above_the_stated_vddl_min | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught | test_minvddl.py::test_a_planted_vddl_min_below_the_worst_is_caught | test_minvddl.py::test_a_garbled_minvddl_line_is_an_error<br>test_minvddl.py::test_a_condition_not_reported_is_an_error<br>test_minvddl.py::test_a_report_without_a_stated_minimum_is_an_error |
| The minimum-VDDL bench is driven: the ideal-source minimum is strictly lower | strictly below; one scan `step` (char/minvddl.yaml) | test_minvddl.py::test_the_bench_is_really_driven | test_minvddl.py::test_an_ideal_minimum_one_step_lower_passes | test_minvddl.py::test_an_ideal_minimum_equal_to_the_driven_one_fails | test_minvddl.py::test_a_garbled_minvddl_line_is_an_error<br>test_minvddl.py::test_a_condition_not_reported_is_an_error |
| Mismatch: no failing sample at a stated minimum's near conditions (CI: the smaller sample) | 0 failing samples of `mismatch.ci_samples` (char/minvddl.yaml) | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_no_failing_sample_stops_the_search | test_mismatch.py::test_one_failing_sample_raises_the_minimum_one_step<br>test_mismatch.py::test_the_smaller_sample_catches_a_reported_failure | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error<br>test_mismatch.py::test_a_missing_nominal_minimum_is_an_error<br>test_mismatch.py::test_a_garbled_trial_row_is_an_error |
| Mismatch: the conditions searched are those within `near` of the minimum | `mismatch.near` (char/minvddl.yaml) | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_near_conditions_at_the_limit | test_mismatch.py::test_near_conditions_at_the_limit | test_mismatch.py::test_a_missing_nominal_minimum_is_an_error |
| Mismatch: the report's trials are the search the nominal minima give | start at the worst, one `step` a trial, failures until the last | test_minvddl.py::test_committed_report_equals_a_fresh_run | test_mismatch.py::test_report_trials_must_be_the_search | test_mismatch.py::test_report_trials_must_be_the_search | test_mismatch.py::test_a_garbled_trial_row_is_an_error |
| Mismatch: a sample without a readable verdict | a verdict of 0 or 1 per sample | test_mismatch.py::test_stated_minimum_holds_in_the_smaller_ci_sample | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error | test_mismatch.py::test_a_missing_or_garbled_verdict_is_an_error |
| Liberty points: none below its PVT's hs floor | the floor rounded up to `floor_point_step` (char/corners.yaml) | test_mismatch.py::test_no_liberty_point_below_its_pvt_floor | test_mismatch.py::test_point_above_the_floor<br>test_mismatch.py::test_a_listed_point_below_the_floor_is_an_error | test_mismatch.py::test_point_above_the_floor<br>test_mismatch.py::test_a_listed_point_below_the_floor_is_an_error | test_mismatch.py::test_a_report_without_a_pvts_point_is_an_error |
| A PVT's floor and a cell's minimum there: the highest over the conditions it covers | max over the covered conditions | test_mismatch.py::test_stated_minimum_covers_every_pvt | test_mismatch.py::test_pvt_floor_is_the_highest_covered | test_mismatch.py::test_pvt_floor_is_the_highest_covered<br>test_mismatch.py::test_coverage_outside_the_table_is_an_error | test_mismatch.py::test_a_floor_or_minimum_missing_at_a_covered_condition_is_an_error |
| hs floor: the floor element alone, really driven | one scan `step` (char/minvddl.yaml) | test_floors.py::test_the_floor_is_the_floor_element_alone<br>test_floors.py::test_the_floor_is_really_driven | test_floors.py::test_an_ideal_floor_one_step_lower_passes | test_floors.py::test_a_floor_one_step_off_is_caught<br>test_floors.py::test_an_ideal_floor_equal_to_the_driven_one_fails | test_floors.py::test_a_garbled_line_is_an_error<br>test_floors.py::test_an_unread_level_fails_its_step |
| Device bound: the best width of the list | the lowest minimum over `reference.widths_um` | test_floors.py::test_one_width_is_never_below_the_bound<br>test_floors.py::test_the_best_width_alone_gives_the_bound | test_floors.py::test_one_width_at_the_bound_passes_one_step_below_fails | test_floors.py::test_one_width_at_the_bound_passes_one_step_below_fails | test_floors.py::test_summary_without_an_element_is_an_error<br>test_mismatch.py::test_a_garbled_reference_row_is_an_error |
| Reference stages: a level is on its rail | `rail_frac` (char/minvddl.yaml) | test_floors.py::test_every_condition_has_both_figures | test_floors.py::test_levels_at_the_rail_fraction_pass_just_past_fail | test_floors.py::test_levels_at_the_rail_fraction_pass_just_past_fail<br>test_floors.py::test_an_unread_level_fails_its_step | test_floors.py::test_a_garbled_line_is_an_error<br>test_floors.py::test_a_missing_check_line_fails_its_step |
| Power-up: every edge after VDDL_MIN on its rail, no lock | `rail_frac`, `settle_ns` (char/minvddl.yaml) | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_lock_at_the_rail_fraction<br>test_powerup.py::test_unpatched_schematic_passes_the_same_path | test_powerup.py::test_lock_at_the_rail_fraction<br>test_powerup.py::test_planted_lock_is_named<br>test_powerup.py::test_a_wrong_edge_is_named_with_its_vddl | test_cannot_run_char.py::test_power_up_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_power_up_line_with_unread_fields_fails<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Power-up: settled currents at leakage | `settle.current_rel`, `settle.current_abs` (char/corners.yaml) | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_settled_current_exactly_at_the_limit_passes_just_past_fails | test_powerup.py::test_settled_current_exactly_at_the_limit_passes_just_past_fails<br>test_powerup.py::test_current_tolerance_bites_just_past_the_limit | test_cannot_run_char.py::test_power_up_current_unread_fails |
| Power-up: a value not echoed or garbled | every echoed value read | test_powerup.py::test_every_lh_cell_passes_power_up | test_powerup.py::test_a_healthy_synthetic_condition_passes<br>test_cannot_run_char.py::test_power_up_healthy_echo_passes | test_powerup.py::test_a_garbled_or_missing_value_fails<br>test_powerup.py::test_a_condition_not_reported_fails | test_cannot_run_char.py::test_power_up_line_with_unread_fields_fails<br>test_cannot_run_char.py::test_power_up_condition_line_garbled_fails |
| No glitch entering or leaving isolation | `vddl_sweep.rail_frac` of the output's rail (char/corners.yaml) | test_glitch.py::test_no_glitch_entering_or_leaving_isolation | test_glitch.py::test_levels_just_inside_the_rail_fraction_pass | test_glitch.py::test_levels_just_past_the_rail_fraction_fail<br>test_glitch.py::test_a_glitch_is_caught<br>test_glitch.py::test_one_case_just_past_while_the_others_are_just_inside_fails | test_glitch.py::test_a_garbled_or_missing_level_is_an_error<br>test_cannot_run_char.py::test_a_run_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Characterization time step against a fine fixed step | `ACCURACY` (tests/test_models.py) | test_models.py::test_char_settings_are_within_accuracy_of_a_fine_step | test_models.py::test_accuracy_just_inside_passes | test_models.py::test_accuracy_just_past_fails<br>test_models.py::test_a_coarse_fixed_step_is_caught | test_models.py::test_a_number_missing_or_unread_in_a_run_is_caught<br>test_cannot_run_char.py::test_a_run_without_ngspice_is_an_error<br>test_cannot_run_char.py::test_the_models_under_a_wrong_kit_are_an_error |
| Independent bench against the committed Liberty, each entry type (delay, transition, capacitance, arc and input-pin energy, leakage, max_capacitance) | `check.TOL` (tests/indep/check.py), relative to the measured value | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_tolerance_just_inside_passes<br>test_indep.py::test_clean_baselines_agree | test_indep.py::test_tolerance_just_past_fails<br>test_indep.py::test_planted_fault_is_caught<br>test_indep.py::test_max_capacitance_from_the_faster_edge_is_caught<br>test_indep.py::test_ss_and_ff_files_swapped_are_caught<br>test_char_faults.py::test_a_fixed_10ns_slot_is_caught<br>test_char_faults.py::test_an_energy_window_cut_to_half_the_slot_is_caught | test_indep.py::test_a_truncated_or_garbled_liberty_is_an_error<br>test_indep.py::test_an_output_without_a_max_capacitance_curve_is_caught<br>test_indep.py::test_bench_without_ngspice_is_an_error |
| Independent bench: entries near zero (arc energy, leakage) | `check.ENERGY_FLOOR` of the edge's largest rail energy, `check.LEAK_FLOOR` of the largest state leakage | test_indep.py::test_committed_liberty_agrees | test_indep.py::test_near_zero_floor_just_inside_passes | test_indep.py::test_near_zero_floor_just_past_fails | test_indep.py::test_a_truncated_or_garbled_liberty_is_an_error |
| figures.json against the Liberty (written digits) and the bench's VDDL plot point | `check.FIGURE_DIGITS` (`check.rounding_limit`); `check.TOL` delay and energy | test_indep.py::test_figures_agree | test_indep.py::test_figure_just_inside_its_limit_passes<br>test_indep.py::test_clean_figures_agree | test_indep.py::test_figure_just_past_its_limit_fails<br>test_indep.py::test_planted_figure_fault_is_caught | test_indep.py::test_figures_without_the_checked_plot_point_or_unread_are_caught |
| figures.json swing_V against the bench's DC levels | `check.SWING_TOL` of the rail | test_indep.py::test_figures_agree | test_indep.py::test_swing_just_inside_its_limit_passes | test_indep.py::test_swing_just_past_its_limit_fails | test_indep.py::test_figures_without_the_checked_plot_point_or_unread_are_caught |
| The bench's time-step control against tighter runs | `STEP_REL` (tests/test_indep.py), or the near-zero floor | test_indep.py::test_time_step<br>test_indep.py::test_long_window | test_indep.py::test_time_step_agreement_just_inside_passes | test_indep.py::test_time_step_agreement_just_past_fails | test_indep.py::test_time_step_agreement_with_an_entry_missing_or_unread_fails |
| Calibration of the bench against the foundry's hs Liberty | `calibration.CALIBRATION_TOL` | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_calibration_just_inside_its_tolerance_is_not_a_miss | test_indep.py::test_calibration_just_past_its_tolerance_is_a_new_miss | test_indep.py::test_a_garbled_calibration_report_is_an_error |
| Calibration: a listed miss keeps its deviation | `calibration.DEV_PP` percentage points | test_indep.py::test_calibration_against_the_foundry | test_indep.py::test_a_listed_deviation_moved_just_inside_passes | test_indep.py::test_a_listed_deviation_moved_just_past_fails | test_indep.py::test_a_garbled_calibration_report_is_an_error |
| The specification's targets: measured at or below the limit (a miss needs a reason) | each target's limit (char/targets.yaml) | test_targets.py::test_every_target_cell_has_verdicts | test_targets.py::test_a_measure_just_inside_its_limit_is_met | test_targets.py::test_a_measure_just_past_its_limit_is_missed<br>test_targets.py::test_a_miss_without_a_reason_is_an_error | test_targets.py::test_a_figure_missing_or_unread_is_an_error<br>test_targets.py::test_a_report_without_the_gap_is_an_error |
| Datasheet pictures are small | `PICTURE_MAX` bytes (tests/test_datasheet.py) | test_datasheet.py::test_pictures_are_there_and_small | test_datasheet.py::test_a_picture_one_byte_under_the_limit_passes | test_datasheet.py::test_a_picture_at_the_limit_or_empty_fails | test_datasheet.py::test_a_truncated_or_garbled_picture_fails<br>test_datasheet.py::test_a_picture_at_the_limit_or_empty_fails |
| No measured figure typed into prose | equal to a number of char/*.yaml, template/sky130hs.yaml or the cell's VDDL_MIN | test_no_typed_figures.py::test_cell_sources_have_no_typed_figures<br>test_no_typed_figures.py::test_readme_has_no_typed_figures | test_no_typed_figures.py::test_control_a_stated_condition_passes<br>test_no_typed_figures.py::test_control_conditions_pass | test_no_typed_figures.py::test_control_one_digit_off_a_stated_condition_is_caught<br>test_no_typed_figures.py::test_control_figures_are_caught | test_no_typed_figures.py::test_control_garbled_input_is_an_error<br>test_no_typed_figures.py::test_sources_found |
| Verilog views against FUNCTION (Icarus, every view) | every 0/1 input row equal to the spec's FUNCTION; one output inverted is a miss | test_verilog.py::test_truth_table_equals_function<br>test_verilog.py::test_icarus_every_model_view | test_verilog.py::test_truth_table_ls_lh_1 | test_verilog.py::test_planted_wrong_function_is_caught<br>test_verilog.py::test_yosys_sees_a_wrong_function | test_verilog.py::test_compile_error_is_one_line<br>test_verilog.py::test_missing_model_and_tool |
| Power-aware Verilog: an output is x exactly while a rail of its power_down_function is off; a cell without logic is its CDL's supply ports alone | spec.power_down_rails, spec.input_rails; the CDL's pins | test_verilog.py::test_power_aware_model_follows_power_down_rails | test_verilog.py::test_power_pins_model<br>test_verilog.py::test_enabled_shifter_clamps_with_vddl_off | test_verilog.py::test_enabled_shifter_old_model_gives_x<br>test_verilog.py::test_a_cell_without_logic_given_logic_or_a_wrong_port_is_caught | test_verilog.py::test_compile_error_is_one_line<br>test_verilog.py::test_missing_model_and_tool |

## Blocks and flows: ORFS, STA, UPF, gate-level simulation

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| first block: every library cell used | at least one instance of each cell of cells/ (`block.unused_cells`) | `test_block.py::test_every_cell_used` | `test_block.py::test_unused_cells_named` | `test_block.py::test_unused_cells_named` | `test_cannot_run_blocks.py::test_cell_usage_of_an_unreadable_database_is_an_error`<br>`test_cannot_run_blocks.py::test_a_tool_missing_from_path_is_named` |
| first block: VDDL reaches every cell | the fragment's check (`orfs/ugdc.tcl` ugdc_vddl_problems): met2 strap touching a stripe or a reached strap, gap 0; pdngen stripes, no routed VDDL wire; every line of ours in OpenROAD's output read and counted, exit code 0 (`vddl.read`) | `test_block.py::test_vddl_reaches_every_cell` | `test_block.py::test_vddl_reaches_every_cell`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits`<br>`test_block.py::test_vddl_check_catches_a_cell_one_grid_step_off`<br>`test_block.py::test_vddl_reach_reads_the_real_output` | `test_block.py::test_vddl_check_catches_a_cell_one_grid_step_off`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits`<br>`test_block.py::test_vddl_check_catches_a_cell_off_the_chain` | `test_block.py::test_vddl_reach_fails_on_garbled_output`<br>`test_block.py::test_vddl_reach_fails_on_openroad_exit_code`<br>`test_block.py::test_vddl_reach_fails_without_openroad`<br>`test_block.py::test_vddl_reach_fails_on_an_unreadable_odb` |
| first block: clock through the clock shifter | u_ls_clk/A and /X on the capture clock path, an lsclk_lh cell (`timing.CLOCK_SHIFTER`) | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` | `test_cannot_run_blocks.py::test_a_garbled_sta_report_is_an_error` |
| first block: worst setup and hold slack | `>= timing.SLACK_MIN` (0 ns), read at `timing.DIGITS` | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_slack_at_the_limit_passes`<br>`test_block.py::test_sta_report_slack_read_at_the_limit` | `test_block.py::test_sta_slack_just_below_fails`<br>`test_block.py::test_sta_report_slack_read_at_the_limit`<br>`test_block.py::test_sta_slack_just_past_from_a_tightened_sdc` | `test_cannot_run_blocks.py::test_a_garbled_sta_report_is_an_error` |
| first block: router DRC | 0 violations: the last iteration's count and `5_route_drc.rpt` (`block.router_drc`) | `test_block.py::test_router_drc_clean` | `test_block.py::test_router_drc_catches_one_violation` | `test_block.py::test_router_drc_catches_one_violation` | `test_cannot_run_blocks.py::test_a_garbled_router_log_or_report_is_an_error` |
| first block: GDS DRC | Magic drc(full) and the kit KLayout deck: 0 errors; planted at met1.2/met2.2 (`tech.rules()`) and one grid step inside, both layers together and each alone (the other layer's pair exactly at its rule) | `test_block.py::test_gds_drc_clean` | `test_block.py::test_gds_drc_catches_one_grid_step`<br>`test_block.py::test_gds_drc_catches_one_layer_alone` | `test_block.py::test_gds_drc_catches_one_grid_step`<br>`test_block.py::test_gds_drc_catches_one_layer_alone` | `test_block.py::test_gds_drc_fails_on_garbled_input` |
| routing on sky130 GDS layers | no layer below `gdsdrc.SKY130_FIRST_LAYER`, some `gdsdrc.ROUTING` | `test_block.py::test_gds_drc_clean`<br>`test_block_upf.py::test_gds_drc_clean` | `test_block.py::test_layer_guard_at_its_limits` | `test_block.py::test_layer_guard_at_its_limits`<br>`test_block.py::test_layer_guard_rejects_unmapped_routing` | `test_cannot_run_blocks.py::test_an_unreadable_gds_is_an_error` |
| first block: LVS | netgen: circuits match uniquely, no property error; the least connection fault is one swapped pair; the top cell's `.subckt` ports in the schematic's order (`netlvs.port_order`: netgen matches them by name) | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_catches_swapped_inputs`<br>`test_blocks_port_order.py::test_first_block_lvs_catches_two_ports_swapped` | `test_cannot_run_blocks.py::test_a_netgen_report_without_its_verdict_is_an_error`<br>`test_cannot_run_blocks.py::test_a_garbled_schematic_port_list_is_an_error`<br>`test_cannot_run_blocks.py::test_a_tool_missing_from_path_is_named`<br>`test_cannot_run_blocks.py::test_a_kit_file_missing_is_named` |
| first block: gate-level simulation | `SimResult.ok`: 0 errors, clock edges >= cycles checked, each phase (clamped, forwarded, held, slept) seen | `test_block.py::test_sim_crossing` | `test_block.py::test_sim_verdict_at_its_limits` | `test_block.py::test_sim_verdict_at_its_limits`<br>`test_block.py::test_sim_catches_swapped_inputs`<br>`test_block.py::test_sim_catches_swapped_isolation_enables`<br>`test_block.py::test_sim_catches_swapped_vddl_outputs` | `test_cannot_run_blocks.py::test_a_simulation_log_cut_short_is_an_error`<br>`test_cannot_run_blocks.py::test_a_kit_file_missing_is_named` |
| UPF block: insertion counts | `insertion.check`: one ls_lh_1 and one isoandb_1 per bit of `WIDTH`, ls_hl_1 on hold, one clock shifter, nothing else | `test_block_upf.py::test_upf_insertion` | `test_block_upf.py::test_insertion_counts_at_their_limits` | `test_block_upf.py::test_insertion_counts_at_their_limits`<br>`test_block_upf.py::test_insertion_check_catches_a_missing_cell` | `test_cannot_run_blocks.py::test_a_garbled_insertion_line_is_an_error` |
| UPF block: power domains | `layout.domains`: PD_L's cells inside its region, edges on a VGND rail, no VPWR cell on a VDDL net; the dump's every line of ours read and counted, exit code 0 (`layout.read`) | `test_block_upf.py::test_domains` | `test_block_upf.py::test_domains_at_the_region_edge`<br>`test_block_upf.py::test_dump_reads_the_real_output` | `test_block_upf.py::test_domains_at_the_region_edge`<br>`test_block_upf.py::test_domains_catch_a_cell_in_the_wrong_rows`<br>`test_block_upf.py::test_domains_catch_an_edge_off_the_vgnd_rail` | `test_block_upf.py::test_dump_fails_on_garbled_output`<br>`test_block_upf.py::test_dump_fails_on_openroad_exit_code`<br>`test_block_upf.py::test_dump_fails_without_openroad`<br>`test_block_upf.py::test_dump_fails_on_an_unreadable_odb` |
| UPF block: VDDL via on every crossing cell | `layout.vddl`: a via2 whose met2 lies inside the strap and met3 inside a stripe; no routed VDDL wire | `test_block_upf.py::test_vddl_on_every_crossing_cell` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap`<br>`test_block_upf.py::test_vddl_check_catches_a_missing_via` | `test_block_upf.py::test_dump_fails_on_garbled_output`<br>`test_block_upf.py::test_dump_fails_on_openroad_exit_code`<br>`test_block_upf.py::test_dump_fails_without_openroad`<br>`test_block_upf.py::test_dump_fails_on_an_unreadable_odb` |
| UPF block: router DRC | 0 violations (`block.router_drc`) | `test_block_upf.py::test_router_drc_clean` | `test_block_upf.py::test_router_drc_catches_one_violation` | `test_block_upf.py::test_router_drc_catches_one_violation` | `test_cannot_run_blocks.py::test_a_garbled_router_log_or_report_is_an_error` |
| UPF block: GDS DRC | Magic and KLayout: 0 errors; planted at met1.2/met2.2 (`tech.rules()`) and one grid step inside, both layers together and each alone (the other layer's pair exactly at its rule) | `test_block_upf.py::test_gds_drc_clean` | `test_block_upf.py::test_gds_drc_catches_one_grid_step`<br>`test_block_upf.py::test_gds_drc_catches_one_layer_alone` | `test_block_upf.py::test_gds_drc_catches_one_grid_step`<br>`test_block_upf.py::test_gds_drc_catches_one_layer_alone` | `test_block_upf.py::test_gds_drc_fails_on_garbled_input` |
| UPF block: LVS | netgen match on the flat netlist; the least connection fault is one swapped pair; the top cell's `.subckt` ports in the schematic's order | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_catches_swapped_inputs`<br>`test_blocks_port_order.py::test_upf_block_lvs_catches_two_ports_swapped` | `test_cannot_run_blocks.py::test_a_netgen_report_without_its_verdict_is_an_error`<br>`test_cannot_run_blocks.py::test_a_garbled_schematic_port_list_is_an_error` |
| UPF block: gate-level simulation | `gatesim.SimResult.ok`: 0 errors, 4 x clock edges >= cycles checked, isolated, held and changing cycles seen | `test_block_upf.py::test_sim` | `test_block_upf.py::test_sim_verdict_at_its_limits` | `test_block_upf.py::test_sim_verdict_at_its_limits`<br>`test_block_upf.py::test_sim_catches_swapped_controls`<br>`test_block_upf.py::test_sim_catches_swapped_outputs` | `test_cannot_run_blocks.py::test_a_simulation_log_cut_short_is_an_error` |
| UPF block: the fragment's VDDL check | no VPWR cell on a VDDL-swing net of PD_L (`vddlcheck.check_vddl` == []) | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_catches_a_vpwr_load_on_pd_l` | `test_block_upf.py::test_fragment_vddl_check_fails_on_garbled_input` |
| density case | `density.problems`: crossing cells >= `DENSITY_MIN_CELLS`, all replaced by stand-ins, router violations (0, 0), inputs current | `test_block_upf.py::test_density_report` | `test_block_upf.py::test_density_check_at_its_limits` | `test_block_upf.py::test_density_check_at_its_limits`<br>`test_block_upf.py::test_density_check_catches_a_bad_report` | `test_block_upf.py::test_density_check_catches_a_bad_report`<br>`test_cannot_run_blocks.py::test_density_logs_missing_or_without_their_lines_are_errors` |
| UPF block: README's 2-core time | the README's minutes == reports/upf-block.md's seconds / 60, rounded | `test_block_upf.py::test_readme_states_the_two_core_time` | `test_block_upf.py::test_readme_time_one_minute_off` | `test_block_upf.py::test_readme_time_one_minute_off` | `test_cannot_run_blocks.py::test_a_times_report_without_its_closing_line_is_caught` |
| orfs_user: VDDL reaches every crossing cell | the fragment's check: a via's met3 pad on the stripe, edge on edge counts | `test_orfs.py::test_vddl_reaches_every_crossing_cell`<br>`test_orfs.py::test_check_vddl_passes_the_fragment_build` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe`<br>`test_orfs.py::test_check_vddl_rejects_the_bare_config`<br>`test_orfs.py::test_check_vddl_names_a_block_without_a_vddl_pin` | `test_orfs.py::test_check_vddl_refuses_an_unreadable_liberty_or_database` |
| orfs_user: the check in the flow stops it | any UGDC-VDDL-PROBLEM line after the PDN or the final report: make fails | `test_orfs.py::test_planted_fault_stops_the_flow` | `test_orfs.py::test_unplanted_rerun_passes` | `test_orfs.py::test_planted_fault_stops_the_flow` | `test_orfs.py::test_final_hook_with_a_liberty_cut_short_stops` |
| orfs_user: no buffer on the VDDL inputs | each u_dk's A on d_l[k] (dont_touch) | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_check_vddl_rejects_the_bare_config` | `test_orfs.py::test_vddl_inputs_of_a_netlist_cut_short_are_named` |
| orfs_user: router DRC | 0 violations (`block.router_drc`) | `test_orfs.py::test_router_drc_clean` | `test_orfs.py::test_router_drc_catches_one_violation` | `test_orfs.py::test_router_drc_catches_one_violation` | `test_cannot_run_blocks.py::test_a_garbled_router_log_or_report_is_an_error` |
| orfs_user: GDS DRC on sky130 layers | Magic and KLayout: 0 errors; at least `MIN_ROUTING_SHAPES` on met1 and met2 | `test_orfs.py::test_gds_drc_clean_on_sky130_layers` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` | `test_orfs.py::test_routing_count_of_an_unreadable_gds_is_an_error`<br>`test_orfs.py::test_fragment_names_a_missing_layer_map` |
| orfs_user: LVS | netgen match; the least connection fault is one swapped pair; the top cell's `.subckt` ports in the schematic's order | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_catches_swapped_inputs`<br>`test_orfs.py::test_lvs_catches_two_ports_swapped` | `test_cannot_run_blocks.py::test_a_netgen_report_without_its_verdict_is_an_error`<br>`test_cannot_run_blocks.py::test_a_garbled_schematic_port_list_is_an_error` |
| the fragment's Liberty point | `UGDC_LIB_POINT` names a file of lib/ | `test_orfs.py::test_fragment_names_a_missing_point` | `test_orfs.py::test_vddl_reaches_every_crossing_cell` | `test_orfs.py::test_fragment_names_a_missing_point` | `test_orfs.py::test_fragment_names_a_missing_point` |
| sign-off STA: slow and typical point | at or below the block's lowest VDDL, with every cell it uses (names' 0.01 V steps) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates`<br>`test_orfs_sta.py::test_bug_report_control` | `test_orfs_sta.py::test_garbled_sign_off_inputs_are_refused` |
| sign-off STA: fast point | at or above the block's highest VDDL | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates` | `test_orfs_sta.py::test_garbled_sign_off_inputs_are_refused` |
| sign-off STA: a cell no point has | every used cell in some point of each PVT | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_cell_no_file_has` | `test_orfs_sta.py::test_garbled_sign_off_inputs_are_refused` |
| sign-off STA in OpenROAD | every cell of every chosen file in every corner | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_garbled_sign_off_inputs_are_refused` |
| sign-off STA: corner order | every ss arrival > every ff arrival (strict, at the report's digits) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_corner_order_at_its_limit` | `test_orfs_sta.py::test_corner_order_at_its_limit` | `test_orfs_sta.py::test_a_report_without_a_corners_arrival_is_an_error` |
| sign-off STA: nothing typed | no PVT name or NvNN voltage in orfs/ugdc_sta.tcl | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_typed_pvt_or_voltage_is_caught` | `test_orfs_sta.py::test_a_script_cut_short_is_refused` |
| OpenSTA: a path through every arc | every cell and arc of the spec, the path through each arc strictly inside `sta.PATH_DELAY` and the worst path the slowest arc's, at the report's digits | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_path_bounds_just_inside`<br>`test_sta.py::test_path_bounds_one_arc_past_the_rest_inside` | `test_sta.py::test_path_bounds_just_past`<br>`test_sta.py::test_path_bounds_one_arc_past_the_rest_inside`<br>`test_sta.py::test_worst_path_other_than_the_slowest_arc_is_caught`<br>`test_sta.py::test_path_arcs_and_cells_just_past`<br>`test_sta.py::test_no_path_is_rejected` | `test_sta.py::test_a_report_cut_short_is_an_error`<br>`test_sta.py::test_missing_file` |
| OpenSTA: our Liberty read without a word | no lint fault, no OpenSTA warning or error naming our file | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_broken_liberty_is_rejected`<br>`test_sta.py::test_sta_warning_about_our_file_is_rejected`<br>`test_sta.py::test_missing_file` | `test_sta.py::test_missing_file`<br>`test_sta.py::test_broken_liberty_is_rejected` |
| OpenSTA: multi-corner order | per arc: slow setup arrival > fast hold arrival > 0 (strict) | `test_sta.py::test_multi_corner_setup_at_slow_hold_at_fast` | `test_sta.py::test_corner_order_just_inside`<br>`test_sta.py::test_corner_order_one_arc_past_the_rest_inside` | `test_sta.py::test_corner_order_just_past`<br>`test_sta.py::test_corner_order_one_arc_past_the_rest_inside`<br>`test_sta.py::test_corner_arcs_and_cells_just_past` | `test_sta.py::test_a_corners_report_cut_short_is_an_error`<br>`test_sta.py::test_corners_without_the_setup_or_hold_corner_are_refused` |
| UPF isolation insertion | `upf.check_insertion`: exactly one ugdc isolation cell per crossing, the strategy's clamp, sense and enable, nothing else added | `test_upf.py::test_upf_isolation_strategy` | `test_upf.py::test_upf_isolation_strategy`<br>`test_upf.py::test_enabled_shifter_inserted_as_isolation_cell` | `test_upf.py::test_insertion_check_just_past`<br>`test_upf.py::test_clock_cell_on_data_is_caught`<br>`test_upf.py::test_added_inverter_is_caught`<br>`test_upf.py::test_enabled_shifter_without_a_mark_is_not_inserted` | `test_upf.py::test_a_garbled_instance_dump_is_an_error` |
| synthesis never maps onto our cells | no ugdc cell in Yosys/abc's netlist | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_a_yosys_stat_cut_short_is_an_error`<br>`test_upf.py::test_synthesis_without_yosys_is_named` |
| Liberty marks | dont_use on every cell with pins, is_clock_isolation_cell on the clock isolation cell only | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks_just_past` | `test_upf.py::test_marks_of_a_liberty_cut_short_are_caught` |
| read_upf: the recipe's commands | each recipe command read; each listed rejected command refused | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_probe_output_without_a_verdict_is_an_error` |

## The list of unmet figures, the brief, CI

| gate | limit | test | passes just inside | fails just past | fails on garbled input |
|---|---|---|---|---|---|
| a flow figure (a max or a min of char/targets.yaml `flow`) is a row when missed | its limit | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_a_garbled_times_report_is_a_row_or_an_error |
| a flow figure measured on other cores is a row | `cores` of the target | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_flow_figure_at_and_just_past_its_target | test_unmet.py::test_flow_figure_not_measured_on_the_stated_cores_is_a_row | test_unmet.py::test_a_garbled_times_report_is_a_row_or_an_error |
| the blocks' flow and checks within budget (a row when missed) | `block_wall_s`, `upf_block_wall_s` (900 s, 2 cores) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_block_stage_times_read_from_the_ci_report | test_unmet.py::test_block_stage_times_read_from_the_ci_report | test_unmet.py::test_block_stage_times_read_from_the_ci_report<br>test_unmet.py::test_a_garbled_times_report_is_a_row_or_an_error |
| density case's router-time ratio (a row when missed) | `density_ratio` (3) | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_density_ratio_at_and_just_past_its_goal | test_unmet.py::test_density_ratio_at_and_just_past_its_goal | test_unmet.py::test_a_garbled_density_report_is_a_row |
| every item of the brief built (a row for each not) | brief.yaml: cells, views, Liberty corners, faults | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_a_brief_without_a_section_is_an_error |
| the list is never empty while an item is missing | the retention shifters not in cells/ | test_unmet.py::test_the_committed_list_has_rows_and_the_render_of_none_says_so | test_unmet.py::test_a_built_brief_gives_no_row_and_each_missing_item_one | test_unmet.py::test_brief_rows_of_the_library_are_the_staged_retention_cells | test_unmet.py::test_a_brief_without_a_section_is_an_error |
| calibration entries outside the bench's goal are rows | reports/calibration.md's tolerance | test_unmet.py::test_committed_list_equals_regenerated | test_unmet.py::test_calibration_misses_are_rows | test_unmet.py::test_calibration_misses_are_rows | test_unmet.py::test_a_garbled_calibration_report_is_an_error |
| no release while the list has a row | zero rows | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_while_rows_remain | test_unmet.py::test_release_refused_when_the_list_cannot_be_made |
| nothing skipped or expected to fail | zero markers, zero skipped reports | test_unmet.py::test_nothing_in_the_tests_is_skipped_or_expected_to_fail | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run | test_unmet.py::test_each_forbidden_marker_is_found<br>test_unmet.py::test_a_skipped_test_fails_the_run | test_unmet.py::test_a_folder_without_tests_is_an_error |
| the README's 2-core `make test` minutes are the CI benchmark's | the report's minutes, rounded | test_unmet.py::test_readme_states_the_two_core_test_time | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught | test_unmet.py::test_readme_minutes_one_off_either_way_are_caught | test_unmet.py::test_a_times_report_without_its_figures_is_caught |
| no product switch plants a fault; every planted code bug a patch file | the listed (module, function, parameter) switches absent; no product parameter, variable, docstring clause or comment speaks of planting (the scan of tests/test_patches.py); every patch starts with its deliberate-test-bug lines, is applied by a test, to a copy, and fits the checkout exactly (no fuzz) | test_patches.py::test_no_listed_switch_exists<br>test_patches.py::test_no_product_switch_plants_a_fault<br>test_patches.py::test_every_patch_says_it_is_a_deliberate_test_bug<br>test_patches.py::test_every_patch_is_applied_by_a_test | test_patches.py::test_the_scan_passes_what_is_no_switch<br>test_patches.py::test_the_applier_at_its_limits | test_patches.py::test_the_scan_finds_each_switch_form<br>test_patches.py::test_the_applier_at_its_limits | test_patches.py::test_every_patch_fits_the_checkout<br>test_patches.py::test_the_applier_at_its_limits |
| a fault without a site on a cell is a row of "Faults without a site" | a cell without a site has a row, a cell with one has none | test_faults.py::test_only_contact_of_a_node_removed_fails_lvs<br>test_faults.py::test_inner_node_cut_fails_lvs<br>test_faults.py::test_two_inputs_swapped_fail_lvs | test_faults.py::test_the_site_table_both_ways | test_faults.py::test_the_site_table_both_ways | test_faults.py::test_a_site_table_missing_or_garbled_is_no_row |
| this table: every test named exists, every row has both controls | zero problems | test_gates.py::test_every_gate_has_both_controls | test_gates.py::test_planted_tables | test_gates.py::test_planted_tables | test_gates.py::test_a_table_of_the_old_columns_is_no_table<br>test_gates.py::test_planted_tables |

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
| tap_vddl, fill_vddl | Liberty delay halved | no timing arc: no signal pin, the Liberty group holds area and pg_pins only |
