"""Instances per ugdc master in the routed block; the library cells it does not use."""
import re
from collections import Counter

from .. import cell_name, paths
from ..cells import all_cells
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import _run, final, out_dir

def cell_usage(odb=None) -> dict:
    """Instances per ugdc master in odb (the first block's 6_final.odb by default;
    physical cells included). A database OpenROAD cannot read is an error."""
    d = out_dir() / "vddl"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "usage.tcl"
    write_text_atomic(script, f"read_db {odb or final('6_final.odb')}\n"
                      "foreach i [[ord::get_db_block] getInsts] "
                      "{ puts \"UGDC-INST [[$i getMaster] getName]\" }\n")
    p = _run([paths.tool("openroad"), "-no_init", "-exit", str(script)], "cell usage")
    masters = re.findall(r"^UGDC-INST (ugdc__\w+)$", p.stdout, re.M)
    if p.returncode != 0 or "UGDC-INST" not in p.stdout:
        raise UgdcError(f"cell usage: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    return dict(Counter(masters))


def unused_cells(usage: dict) -> list:
    """Cells of the library with no instance in the block."""
    return [c for c in all_cells() if usage.get(cell_name(c), 0) == 0]
