# Time per stage of `make test` (a benchmark: `make bench-ci`)

Written by tests/conftest.py on 2026-12-17 15:05 for commit 100b282 (exit status 0, 2 usable cores, wall 2759 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 7.0 |
| tests/test_antenna.py | 2.6 |
| tests/test_audit.py | 17.6 |
| tests/test_block.py | 197.7 |
| tests/test_block_upf.py | 209.4 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.4 |
| tests/test_char.py | 1092.0 |
| tests/test_char_faults.py | 25.6 |
| tests/test_datasheet.py | 6.9 |
| tests/test_drc.py | 109.2 |
| tests/test_extract.py | 16.3 |
| tests/test_faults.py | 2.9 |
| tests/test_fsio.py | 0.0 |
| tests/test_gates.py | 0.0 |
| tests/test_glitch.py | 21.2 |
| tests/test_indep.py | 332.2 |
| tests/test_lefcheck.py | 0.5 |
| tests/test_liberty.py | 0.9 |
| tests/test_lvs.py | 1.8 |
| tests/test_make.py | 7.9 |
| tests/test_minvddl.py | 454.5 |
| tests/test_models.py | 14.7 |
| tests/test_no_typed_figures.py | 0.6 |
| tests/test_orfs.py | 124.3 |
| tests/test_orfs_sta.py | 23.3 |
| tests/test_resim.py | 15.5 |
| tests/test_settled.py | 1.9 |
| tests/test_sta.py | 16.5 |
| tests/test_summary.py | 4.5 |
| tests/test_tap.py | 1.2 |
| tests/test_taps.py | 1.1 |
| tests/test_targets.py | 0.3 |
| tests/test_template.py | 0.3 |
| tests/test_unmet.py | 2.9 |
| tests/test_upf.py | 22.0 |
| tests/test_verilog.py | 9.5 |
| tests/test_views.py | 0.4 |
| tests/test_xor.py | 7.1 |
| total | 2752.7 |

<!-- total=2758.6 cores=2 -->
