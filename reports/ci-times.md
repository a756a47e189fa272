# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-17 08:19 (exit status 0, 2 usable cores, wall 3632 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 15.4 |
| tests/test_antenna.py | 1.8 |
| tests/test_audit.py | 19.5 |
| tests/test_block.py | 235.2 |
| tests/test_block_upf.py | 260.1 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.5 |
| tests/test_char.py | 1381.2 |
| tests/test_char_faults.py | 30.1 |
| tests/test_datasheet.py | 7.7 |
| tests/test_drc.py | 198.1 |
| tests/test_extract.py | 15.5 |
| tests/test_faults.py | 2.6 |
| tests/test_fsio.py | 0.0 |
| tests/test_glitch.py | 24.5 |
| tests/test_indep.py | 438.3 |
| tests/test_lefcheck.py | 0.7 |
| tests/test_liberty.py | 1.5 |
| tests/test_lvs.py | 1.6 |
| tests/test_make.py | 11.3 |
| tests/test_minvddl.py | 616.7 |
| tests/test_models.py | 20.7 |
| tests/test_no_typed_figures.py | 0.3 |
| tests/test_orfs.py | 209.5 |
| tests/test_orfs_sta.py | 30.6 |
| tests/test_resim.py | 24.2 |
| tests/test_settled.py | 1.5 |
| tests/test_sta.py | 19.3 |
| tests/test_summary.py | 5.7 |
| tests/test_tap.py | 1.3 |
| tests/test_taps.py | 1.3 |
| tests/test_targets.py | 0.5 |
| tests/test_template.py | 0.4 |
| tests/test_unmet.py | 1.7 |
| tests/test_upf.py | 29.4 |
| tests/test_verilog.py | 9.8 |
| tests/test_views.py | 0.6 |
| tests/test_xor.py | 10.9 |
| total | 3630.3 |

<!-- total=3632.4 cores=2 -->
