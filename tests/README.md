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

## Blocks and flows: ORFS, STA, UPF, gate-level simulation

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|
| first block: every library cell used | at least one instance of each cell of cells/ (`block.unused_cells`) | `test_block.py::test_every_cell_used` | `test_block.py::test_unused_cells_named` | `test_block.py::test_unused_cells_named` |
| first block: VDDL reaches every cell | the fragment's check (`orfs/ugdc.tcl` ugdc_vddl_problems): met2 strap touching a stripe or a reached strap, gap 0; pdngen stripes, no routed VDDL wire | `test_block.py::test_vddl_reaches_every_cell` | `test_block.py::test_vddl_reaches_every_cell`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits` | `test_block.py::test_vddl_check_catches_a_cell_one_grid_step_off`<br>`test_block.py::test_vddl_reach_verdict_at_its_limits`<br>`test_block.py::test_vddl_check_catches_a_cell_off_the_chain` |
| first block: clock through the clock shifter | u_ls_clk/A and /X on the capture clock path, an lsclk_lh cell (`timing.CLOCK_SHIFTER`) | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` | `test_block.py::test_sta_requires_a_clock_shifter` |
| first block: worst setup and hold slack | `>= timing.SLACK_MIN` (0 ns), read at `timing.DIGITS` | `test_block.py::test_sta_clock_through_shifter` | `test_block.py::test_sta_slack_at_the_limit_passes`<br>`test_block.py::test_sta_report_slack_read_at_the_limit` | `test_block.py::test_sta_slack_just_below_fails`<br>`test_block.py::test_sta_report_slack_read_at_the_limit`<br>`test_block.py::test_sta_slack_just_past_from_a_tightened_sdc` |
| first block: router DRC | 0 violations: the last iteration's count and `5_route_drc.rpt` (`block.router_drc`) | `test_block.py::test_router_drc_clean` | `test_block.py::test_router_drc_catches_one_violation` | `test_block.py::test_router_drc_catches_one_violation` |
| first block: GDS DRC | Magic drc(full) and the kit KLayout deck: 0 errors; planted at met1.2/met2.2 (`tech.rules()`) and one grid step inside | `test_block.py::test_gds_drc_clean` | `test_block.py::test_gds_drc_catches_one_grid_step` | `test_block.py::test_gds_drc_catches_one_grid_step` |
| routing on sky130 GDS layers | no layer below `gdsdrc.SKY130_FIRST_LAYER`, some `gdsdrc.ROUTING` | `test_block.py::test_gds_drc_clean`<br>`test_block_upf.py::test_gds_drc_clean` | `test_block.py::test_layer_guard_at_its_limits` | `test_block.py::test_layer_guard_at_its_limits`<br>`test_block.py::test_layer_guard_rejects_unmapped_routing` |
| first block: LVS | netgen: circuits match uniquely, no property error; the least connection fault is one swapped pair | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_matches` | `test_block.py::test_lvs_catches_swapped_inputs` |
| first block: gate-level simulation | `SimResult.ok`: 0 errors, clock edges >= cycles checked, each phase (clamped, forwarded, held, slept) seen | `test_block.py::test_sim_crossing` | `test_block.py::test_sim_verdict_at_its_limits` | `test_block.py::test_sim_verdict_at_its_limits`<br>`test_block.py::test_sim_catches_swapped_inputs`<br>`test_block.py::test_sim_catches_swapped_isolation_enables`<br>`test_block.py::test_sim_catches_swapped_vddl_outputs` |
| UPF block: insertion counts | `insertion.check`: one ls_lh_1 and one isoandb_1 per bit of `WIDTH`, ls_hl_1 on hold, one clock shifter, nothing else | `test_block_upf.py::test_upf_insertion` | `test_block_upf.py::test_insertion_counts_at_their_limits` | `test_block_upf.py::test_insertion_counts_at_their_limits`<br>`test_block_upf.py::test_insertion_check_catches_a_missing_cell` |
| UPF block: power domains | `layout.domains`: PD_L's cells inside its region, edges on a VGND rail, no VPWR cell on a VDDL net | `test_block_upf.py::test_domains` | `test_block_upf.py::test_domains_at_the_region_edge` | `test_block_upf.py::test_domains_at_the_region_edge`<br>`test_block_upf.py::test_domains_catch_a_cell_in_the_wrong_rows`<br>`test_block_upf.py::test_domains_catch_an_edge_off_the_vgnd_rail` |
| UPF block: VDDL via on every crossing cell | `layout.vddl`: a via2 whose met2 lies inside the strap and met3 inside a stripe; no routed VDDL wire | `test_block_upf.py::test_vddl_on_every_crossing_cell` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap` | `test_block_upf.py::test_vddl_via_just_on_and_just_off_the_strap`<br>`test_block_upf.py::test_vddl_check_catches_a_missing_via` |
| UPF block: router DRC | 0 violations (`block.router_drc`) | `test_block_upf.py::test_router_drc_clean` | `test_block_upf.py::test_router_drc_catches_one_violation` | `test_block_upf.py::test_router_drc_catches_one_violation` |
| UPF block: GDS DRC | Magic and KLayout: 0 errors | `test_block_upf.py::test_gds_drc_clean` | `test_block_upf.py::test_gds_drc_catches_one_grid_step` | `test_block_upf.py::test_gds_drc_catches_one_grid_step` |
| UPF block: LVS | netgen match on the flat netlist; the least connection fault is one swapped pair | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_matches` | `test_block_upf.py::test_lvs_catches_swapped_inputs` |
| UPF block: gate-level simulation | `gatesim.SimResult.ok`: 0 errors, 4 x clock edges >= cycles checked, isolated, held and changing cycles seen | `test_block_upf.py::test_sim` | `test_block_upf.py::test_sim_verdict_at_its_limits` | `test_block_upf.py::test_sim_verdict_at_its_limits`<br>`test_block_upf.py::test_sim_catches_swapped_controls`<br>`test_block_upf.py::test_sim_catches_swapped_outputs` |
| UPF block: the fragment's VDDL check | no VPWR cell on a VDDL-swing net of PD_L (`vddlcheck.check_vddl` == []) | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_passes_the_block` | `test_block_upf.py::test_fragment_vddl_check_catches_a_vpwr_load_on_pd_l` |
| density case | `density.problems`: crossing cells >= `DENSITY_MIN_CELLS`, all replaced by stand-ins, router violations (0, 0), inputs current | `test_block_upf.py::test_density_report` | `test_block_upf.py::test_density_check_at_its_limits` | `test_block_upf.py::test_density_check_at_its_limits`<br>`test_block_upf.py::test_density_check_catches_a_bad_report` |
| UPF block: README's 2-core time | the README's minutes == reports/upf-block.md's seconds / 60, rounded | `test_block_upf.py::test_readme_states_the_two_core_time` | `test_block_upf.py::test_readme_time_one_minute_off` | `test_block_upf.py::test_readme_time_one_minute_off` |
| orfs_user: VDDL reaches every crossing cell | the fragment's check: a via's met3 pad on the stripe, edge on edge counts | `test_orfs.py::test_vddl_reaches_every_crossing_cell`<br>`test_orfs.py::test_check_vddl_passes_the_fragment_build` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe` | `test_orfs.py::test_check_vddl_via_just_on_and_just_off_the_stripe`<br>`test_orfs.py::test_check_vddl_rejects_the_bare_config`<br>`test_orfs.py::test_check_vddl_names_a_block_without_a_vddl_pin` |
| orfs_user: the check in the flow stops it | any UGDC-VDDL-PROBLEM line after the PDN or the final report: make fails | `test_orfs.py::test_planted_fault_stops_the_flow` | `test_orfs.py::test_unplanted_rerun_passes` | `test_orfs.py::test_planted_fault_stops_the_flow` |
| orfs_user: no buffer on the VDDL inputs | each u_dk's A on d_l[k] (dont_touch) | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_no_buffer_on_the_vddl_inputs` | `test_orfs.py::test_check_vddl_rejects_the_bare_config` |
| orfs_user: router DRC | 0 violations (`block.router_drc`) | `test_orfs.py::test_router_drc_clean` | `test_orfs.py::test_router_drc_catches_one_violation` | `test_orfs.py::test_router_drc_catches_one_violation` |
| orfs_user: GDS DRC on sky130 layers | Magic and KLayout: 0 errors; at least `MIN_ROUTING_SHAPES` on met1 and met2 | `test_orfs.py::test_gds_drc_clean_on_sky130_layers` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` | `test_orfs.py::test_gds_drc_catches_one_grid_step`<br>`test_orfs.py::test_routing_shape_count_at_its_limit` |
| orfs_user: LVS | netgen match; the least connection fault is one swapped pair | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_matches` | `test_orfs.py::test_lvs_catches_swapped_inputs` |
| the fragment's Liberty point | `UGDC_LIB_POINT` names a file of lib/ | `test_orfs.py::test_fragment_names_a_missing_point` | `test_orfs.py::test_vddl_reaches_every_crossing_cell` | `test_orfs.py::test_fragment_names_a_missing_point` |
| sign-off STA: slow and typical point | at or below the block's lowest VDDL, with every cell it uses (names' 0.01 V steps) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates`<br>`test_orfs_sta.py::test_bug_report_control` |
| sign-off STA: fast point | at or above the block's highest VDDL | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_each_pvt_gate` | `test_orfs_sta.py::test_each_pvt_gate`<br>`test_orfs_sta.py::test_full_set_gates` |
| sign-off STA: a cell no point has | every used cell in some point of each PVT | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_cell_no_file_has` |
| sign-off STA in OpenROAD | every cell of every chosen file in every corner | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` | `test_orfs_sta.py::test_openroad` |
| sign-off STA: corner order | every ss arrival > every ff arrival (strict, at the report's digits) | `test_orfs_sta.py::test_working_range_links_and_times` | `test_orfs_sta.py::test_corner_order_at_its_limit` | `test_orfs_sta.py::test_corner_order_at_its_limit` |
| sign-off STA: nothing typed | no PVT name or NvNN voltage in orfs/ugdc_sta.tcl | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_no_pvt_or_voltage_typed` | `test_orfs_sta.py::test_typed_pvt_or_voltage_is_caught` |
| OpenSTA: a path through every arc | every cell and arc of the spec, worst path strictly inside `sta.PATH_DELAY`, at the report's digits | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_path_bounds_just_inside` | `test_sta.py::test_path_bounds_just_past`<br>`test_sta.py::test_path_arcs_and_cells_just_past`<br>`test_sta.py::test_no_path_is_rejected` |
| OpenSTA: our Liberty read without a word | no lint fault, no OpenSTA warning or error naming our file | `test_sta.py::test_paths_through_every_cell`<br>`test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_isolation_marks_read_without_a_word` | `test_sta.py::test_broken_liberty_is_rejected`<br>`test_sta.py::test_sta_warning_about_our_file_is_rejected`<br>`test_sta.py::test_missing_file` |
| OpenSTA: multi-corner order | per arc: slow setup arrival > fast hold arrival > 0 (strict) | `test_sta.py::test_multi_corner_setup_at_slow_hold_at_fast` | `test_sta.py::test_corner_order_just_inside` | `test_sta.py::test_corner_order_just_past`<br>`test_sta.py::test_corner_arcs_and_cells_just_past` |
| UPF isolation insertion | `upf.check_insertion`: exactly one ugdc isolation cell per crossing, the strategy's clamp, sense and enable, nothing else added | `test_upf.py::test_upf_isolation_strategy` | `test_upf.py::test_upf_isolation_strategy`<br>`test_upf.py::test_enabled_shifter_inserted_as_isolation_cell` | `test_upf.py::test_insertion_check_just_past`<br>`test_upf.py::test_clock_cell_on_data_is_caught`<br>`test_upf.py::test_added_inverter_is_caught`<br>`test_upf.py::test_enabled_shifter_without_a_mark_is_not_inserted` |
| synthesis never maps onto our cells | no ugdc cell in Yosys/abc's netlist | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` | `test_upf.py::test_synthesis_never_maps_onto_ugdc_cells` |
| Liberty marks | dont_use on every cell with pins, is_clock_isolation_cell on the clock isolation cell only | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks` | `test_upf.py::test_liberty_marks_just_past` |
| read_upf: the recipe's commands | each recipe command read; each listed rejected command refused | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` | `test_upf.py::test_read_upf_commands` |

## The list of unmet figures, the brief, CI

| gate | limit | test | passes just inside | fails just past |
|---|---|---|---|---|
