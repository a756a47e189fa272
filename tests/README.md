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
