"""The hand-made characterization sample (tests/cases/char/sample_tt.json) and the cells
it describes: tests that render Liberty from it render only these, whatever else the
library holds."""
from pathlib import Path

from ugdc.spec import spec

SAMPLE = Path(__file__).parent / "cases" / "char" / "sample_tt.json"
SAMPLE_CELLS = ("ls_lh_1", "tap_vddl")


def sample_specs():
    return [spec(c) for c in SAMPLE_CELLS]
