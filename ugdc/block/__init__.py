"""A small mixed-supply block (block/) built with OpenROAD-flow-scripts on sky130hs rows
with every cell of our library, and its checks, one module a job:

  orfs      flow(): the ORFS flow, synth to 6_final.gds
  usage     cell_usage(), unused_cells(): every cell of the library used
  vddl      vddl_reach(): every VDDL pin on pdngen's VDDL stripes
  timing    sta(): STA through the clock shifter
  gdsdrc    router_drc(), gds_drc(): the detailed router's DRC, Magic and KLayout DRC of
            the merged GDS (check_layers() first)
  netlvs    lvs(): netgen LVS of its Magic extraction against the routed netlist, and
            the top cell's port order
  gatesim   sim(): a gate-level simulation of the routed netlist
  common    names, folders, the routed results (final()); Design, which every job takes
            (FIRST, this block, by default; ugdc.upfblock passes the second block's)

Everything is written under build/block/ (ORFS's WORK_HOME and our own lvs/, sim/, drc/,
vddl/), never committed. `python -m ugdc.block all` (ugdc/block/__main__.py) runs flow,
then each check in the order above, and prints one line each.
"""
from .. import paths
from .common import (BLOCK, CONFIG, DESIGN, HS_GDS, HS_LIB, LIB,
                     NUM_CORES, PHYSICAL, final, logs, out_dir, reports, results)
from .gatesim import TESTBENCH, SimResult, _vexpr, liberty_models, sim
from .gdsdrc import ROUTING, check_layers, gds_drc, gds_layers, router_drc
from .netlvs import BlockLvs, layout_netlist, lvs, port_order, power_netlist, verilog_ports
from .orfs import FlowResult, flow, lefs, lib_cells
from .timing import CLOCK_SHIFTER, StaResult, sta
from .usage import cell_usage, unused_cells
from .vddl import VDDL_TCL, VddlReach, vddl_reach

__all__ = ["BLOCK", "CONFIG", "DESIGN", "HS_GDS", "HS_LIB", "LIB",
           "NUM_CORES", "PHYSICAL", "final", "logs", "out_dir", "reports", "results",
           "TESTBENCH", "SimResult", "liberty_models", "sim", "ROUTING", "check_layers",
           "gds_drc", "gds_layers", "router_drc", "BlockLvs", "layout_netlist", "lvs",
           "port_order", "power_netlist", "verilog_ports",
           "FlowResult", "flow", "lefs", "lib_cells",
           "CLOCK_SHIFTER", "StaResult", "sta", "cell_usage", "unused_cells", "VDDL_TCL",
           "VddlReach", "vddl_reach", "paths"]
