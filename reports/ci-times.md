# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-16 07:40 (exit status 0); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_audit.py | 16.8 |
| tests/test_block.py | 151.4 |
| tests/test_char.py | 1376.9 |
| tests/test_datasheet.py | 1.1 |
| tests/test_drc.py | 67.4 |
| tests/test_extract.py | 6.4 |
| tests/test_faults.py | 10.0 |
| tests/test_glitch.py | 34.7 |
| tests/test_lefcheck.py | 0.2 |
| tests/test_liberty.py | 0.2 |
| tests/test_lvs.py | 13.4 |
| tests/test_resim.py | 21.2 |
| tests/test_sta.py | 6.5 |
| tests/test_targets.py | 0.1 |
| tests/test_template.py | 0.1 |
| tests/test_verilog.py | 0.5 |
| tests/test_views.py | 0.4 |
| tests/test_xor.py | 4.0 |
| total | 1711.2 |
