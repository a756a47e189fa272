"""What the second block's jobs share: its folder, its ORFS designs (the block, the density
case and the density case with hs stand-ins), the domains' names and its budget."""
from .. import paths
from ..block.common import Design

UPF_DIR = paths.REPO / "block" / "upf"
CONFIG = UPF_DIR / "config.mk"
DESIGN = "ugdc_upf"
# the block (UGDC_W = 8), the density case (a wider bus: more crossing cells) and the same
# with hs stand-ins in place of our cells (block/upf/standin.tcl)
BASE = Design(DESIGN, CONFIG, "block_upf/base", ("UGDC_VARIANT=base",))
DENSE = Design(DESIGN, CONFIG, "block_upf/dense", ("UGDC_VARIANT=dense",))
STANDIN = Design(DESIGN, CONFIG, "block_upf/standin", ("UGDC_VARIANT=standin",))
WIDTH = {"base": 8, "dense": 24, "standin": 24}      # UGDC_W of each (block/upf/config.mk)
DENSITY_MIN_CELLS = 30       # issue 15: crossing cells in the density case
