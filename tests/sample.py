"""The hand-made characterization sample (tests/cases/char/sample_tt.json) and the cells
it describes: tests that render Liberty from it render only these, whatever else the
library holds."""
from pathlib import Path

from ugdc.spec import spec

SAMPLE = Path(__file__).parent / "cases" / "char" / "sample_tt.json"
SAMPLE_CELLS = ("ls_lh_1", "tap_vddl")


def sample_specs():
    return [spec(c) for c in SAMPLE_CELLS]


# hand-made too (tables scaled from ls_lh_1's): an enabled shifter and the clock-isolation
# cell, for the isolation marks those two carry (tests/test_liberty.py, test_sta.py,
# test_upf.py)
SAMPLE_ENABLED = Path(__file__).parent / "cases" / "char" / "sample_enabled_tt.json"
ENABLED_CELLS = ("ls_lh_en_1", "isoclk_2")


def enabled_specs():
    return [spec(c) for c in ENABLED_CELLS]
