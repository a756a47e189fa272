"""The second block (block/upf/, issue 15): hs logic in a VDDL power domain and on VPWR,
its crossing cells inserted by OpenROAD from a UPF, and its checks, one module a job:

  common     the designs (the block; the density case, with our cells and with hs
             stand-ins), the budget
  insertion  what OpenROAD inserted at floorplan time, against the UPF's strategies
  layout     the routed block as data: the power domains, VDDL on every crossing cell
  gatesim    a gate-level simulation of the routed netlist (clock, data, isolation)
  density    the density case's router times (reports/upf-density.md)

It reuses the first block's jobs (ugdc.block) for the flow, the router's DRC, Magic and
KLayout DRC of the merged GDS and netgen LVS, each given this block's Design. Everything
is written under build/block_upf/, never committed. `python -m ugdc.upfblock` runs the
flow and every check and prints one line each.
"""
from .common import BASE, DENSE, DENSITY_MIN_CELLS, DESIGN, STANDIN, UPF_DIR, WIDTH

__all__ = ["BASE", "DENSE", "DENSITY_MIN_CELLS", "DESIGN", "STANDIN",
           "UPF_DIR", "WIDTH"]
