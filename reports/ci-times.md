# Time per stage of `make test` (a benchmark: `make bench-ci`)

Written by tests/conftest.py on 2026-12-17 23:48 for commit 2cb9722 (exit status 0, 2 usable cores, wall 2410 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 6.2 |
| tests/test_antenna.py | 1.8 |
| tests/test_audit.py | 13.1 |
| tests/test_block.py | 152.3 |
| tests/test_block_upf.py | 122.7 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.3 |
| tests/test_char.py | 829.7 |
| tests/test_char_faults.py | 19.1 |
| tests/test_datasheet.py | 5.2 |
| tests/test_drc.py | 80.1 |
| tests/test_extract.py | 10.2 |
| tests/test_faults.py | 1.9 |
| tests/test_floors.py | 98.2 |
| tests/test_fsio.py | 0.0 |
| tests/test_gates.py | 0.0 |
| tests/test_glitch.py | 18.4 |
| tests/test_indep.py | 257.8 |
| tests/test_lefcheck.py | 0.5 |
| tests/test_liberty.py | 1.2 |
| tests/test_lvs.py | 1.6 |
| tests/test_make.py | 7.2 |
| tests/test_minvddl.py | 383.0 |
| tests/test_mismatch.py | 36.5 |
| tests/test_models.py | 13.3 |
| tests/test_no_typed_figures.py | 0.2 |
| tests/test_orfs.py | 105.1 |
| tests/test_orfs_sta.py | 20.8 |
| tests/test_powerup.py | 142.8 |
| tests/test_resim.py | 12.8 |
| tests/test_settled.py | 1.1 |
| tests/test_sta.py | 14.8 |
| tests/test_summary.py | 4.4 |
| tests/test_tap.py | 1.0 |
| tests/test_taps.py | 1.1 |
| tests/test_targets.py | 0.4 |
| tests/test_template.py | 0.3 |
| tests/test_unmet.py | 3.3 |
| tests/test_upf.py | 20.6 |
| tests/test_verilog.py | 8.4 |
| tests/test_views.py | 0.4 |
| tests/test_xor.py | 6.8 |
| total | 2404.6 |

<!-- total=2410.2 cores=2 -->
