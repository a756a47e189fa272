# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-17 07:13 (exit status 0, 2 usable cores, wall 3290 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 10.2 |
| tests/test_antenna.py | 1.4 |
| tests/test_audit.py | 20.5 |
| tests/test_block.py | 232.5 |
| tests/test_block_upf.py | 200.6 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.4 |
| tests/test_char.py | 1287.6 |
| tests/test_char_faults.py | 29.2 |
| tests/test_datasheet.py | 7.6 |
| tests/test_drc.py | 165.7 |
| tests/test_extract.py | 12.6 |
| tests/test_faults.py | 2.2 |
| tests/test_fsio.py | 0.0 |
| tests/test_glitch.py | 19.4 |
| tests/test_indep.py | 349.6 |
| tests/test_lefcheck.py | 0.6 |
| tests/test_liberty.py | 1.3 |
| tests/test_lvs.py | 1.3 |
| tests/test_make.py | 9.4 |
| tests/test_minvddl.py | 559.3 |
| tests/test_models.py | 17.2 |
| tests/test_no_typed_figures.py | 0.2 |
| tests/test_orfs.py | 219.3 |
| tests/test_orfs_sta.py | 36.3 |
| tests/test_resim.py | 20.3 |
| tests/test_settled.py | 1.5 |
| tests/test_sta.py | 18.5 |
| tests/test_summary.py | 5.2 |
| tests/test_tap.py | 1.3 |
| tests/test_taps.py | 1.3 |
| tests/test_targets.py | 0.5 |
| tests/test_template.py | 0.5 |
| tests/test_unmet.py | 1.8 |
| tests/test_upf.py | 29.6 |
| tests/test_verilog.py | 10.3 |
| tests/test_views.py | 0.7 |
| tests/test_xor.py | 12.9 |
| total | 3288.5 |

<!-- total=3290.3 cores=2 -->
