# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-17 04:12 (exit status 0, 2 usable cores, wall 1892 s); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_adding_a_cell.py | 7.8 |
| tests/test_antenna.py | 1.1 |
| tests/test_audit.py | 11.6 |
| tests/test_block.py | 118.4 |
| tests/test_block_upf.py | 110.6 |
| tests/test_canvas.py | 0.0 |
| tests/test_cell_errors.py | 0.3 |
| tests/test_char.py | 749.0 |
| tests/test_char_faults.py | 18.7 |
| tests/test_datasheet.py | 5.5 |
| tests/test_drc.py | 121.6 |
| tests/test_extract.py | 9.7 |
| tests/test_faults.py | 1.6 |
| tests/test_fsio.py | 0.0 |
| tests/test_glitch.py | 14.1 |
| tests/test_indep.py | 231.2 |
| tests/test_lefcheck.py | 0.4 |
| tests/test_liberty.py | 1.0 |
| tests/test_lvs.py | 1.7 |
| tests/test_make.py | 8.7 |
| tests/test_minvddl.py | 397.1 |
| tests/test_models.py | 13.5 |
| tests/test_no_typed_figures.py | 0.1 |
| tests/test_resim.py | 12.2 |
| tests/test_settled.py | 1.0 |
| tests/test_sta.py | 12.9 |
| tests/test_summary.py | 4.1 |
| tests/test_tap.py | 0.9 |
| tests/test_taps.py | 0.9 |
| tests/test_targets.py | 0.3 |
| tests/test_template.py | 0.2 |
| tests/test_unmet.py | 1.0 |
| tests/test_upf.py | 19.0 |
| tests/test_verilog.py | 7.4 |
| tests/test_views.py | 0.4 |
| tests/test_xor.py | 6.1 |
| total | 1890.2 |

<!-- total=1891.6 cores=2 -->
