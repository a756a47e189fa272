# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-16 06:13 (exit status 0); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_audit.py | 10.2 |
| tests/test_block.py | 118.1 |
| tests/test_char.py | 903.5 |
| tests/test_datasheet.py | 1.2 |
| tests/test_drc.py | 62.2 |
| tests/test_extract.py | 5.6 |
| tests/test_faults.py | 8.7 |
| tests/test_glitch.py | 30.1 |
| tests/test_lefcheck.py | 0.2 |
| tests/test_liberty.py | 0.1 |
| tests/test_lvs.py | 11.1 |
| tests/test_resim.py | 14.4 |
| tests/test_sta.py | 5.4 |
| tests/test_targets.py | 0.0 |
| tests/test_template.py | 0.1 |
| tests/test_verilog.py | 0.3 |
| tests/test_views.py | 0.2 |
| tests/test_xor.py | 3.1 |
| total | 1174.6 |
