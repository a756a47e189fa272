# Time per stage of the last `make test`

Written by tests/conftest.py on 2026-12-16 04:29 (exit status 0); seconds, setup + call + teardown.

| stage | s |
|---|---|
| tests/test_audit.py | 10.5 |
| tests/test_block.py | 122.6 |
| tests/test_char.py | 749.0 |
| tests/test_datasheet.py | 1.3 |
| tests/test_drc.py | 69.7 |
| tests/test_extract.py | 5.3 |
| tests/test_faults.py | 6.7 |
| tests/test_lefcheck.py | 0.2 |
| tests/test_liberty.py | 0.2 |
| tests/test_lvs.py | 12.5 |
| tests/test_resim.py | 16.9 |
| tests/test_sta.py | 6.9 |
| tests/test_template.py | 0.1 |
| tests/test_verilog.py | 0.4 |
| tests/test_views.py | 0.3 |
| tests/test_xor.py | 4.2 |
| total | 1006.8 |
