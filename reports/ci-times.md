# Time per stage of `make test` (a benchmark: `make bench-ci`)

Written by tests/conftest.py on 2026-12-18 03:20 for commit 2f82b7a (exit status 0, 2 usable cores, wall 2917 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 5.0 |
| tests/test_antenna.py | 2.5 |
| tests/test_audit.py | 12.1 |
| tests/test_block.py | 163.5 |
| tests/test_block_upf.py | 161.1 |
| tests/test_blocks_port_order.py | 4.8 |
| tests/test_cannot_run_blocks.py | 0.5 |
| tests/test_cannot_run_char.py | 2.4 |
| tests/test_cannot_run_layout.py | 0.4 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.4 |
| tests/test_char.py | 965.1 |
| tests/test_char_faults.py | 19.8 |
| tests/test_datasheet.py | 5.4 |
| tests/test_drc.py | 64.0 |
| tests/test_extract.py | 11.4 |
| tests/test_faults.py | 19.2 |
| tests/test_floors.py | 98.6 |
| tests/test_fsio.py | 0.0 |
| tests/test_gates.py | 0.0 |
| tests/test_glitch.py | 20.4 |
| tests/test_indep.py | 321.0 |
| tests/test_lefcheck.py | 3.3 |
| tests/test_liberty.py | 1.2 |
| tests/test_lvs.py | 8.6 |
| tests/test_make.py | 9.2 |
| tests/test_minvddl.py | 454.8 |
| tests/test_mismatch.py | 36.3 |
| tests/test_models.py | 14.5 |
| tests/test_no_typed_figures.py | 0.2 |
| tests/test_orfs.py | 176.2 |
| tests/test_orfs_sta.py | 34.5 |
| tests/test_patches.py | 1.8 |
| tests/test_powerup.py | 191.6 |
| tests/test_resim.py | 11.9 |
| tests/test_settled.py | 1.8 |
| tests/test_sta.py | 19.8 |
| tests/test_summary.py | 6.2 |
| tests/test_tap.py | 1.7 |
| tests/test_taps.py | 1.5 |
| tests/test_targets.py | 0.8 |
| tests/test_template.py | 0.6 |
| tests/test_unmet.py | 6.2 |
| tests/test_upf.py | 27.1 |
| tests/test_verilog.py | 11.3 |
| tests/test_views.py | 0.7 |
| tests/test_xor.py | 10.8 |
| total | 2910.1 |

<!-- total=2917.4 cores=2 -->
