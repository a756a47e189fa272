"""Reasons for missed targets shared by a family of cells (TARGET_NOTES), printed on
their datasheets and in reports/unmet.md."""

# the minimum-VDDL target (char/targets.yaml min_vddl_gap: the cell's minimum VDDL within
# a step of the larger of the hs floor and the device bound at every condition,
# reports/minvddl.md), missed by every low-to-high shifter of this family
LH_MIN_VDDL_NOTE = (
    "cold, the cell stops within a step or two of the kit's own VDDL logic (the hs "
    "floor) and of the device bound; warm and at the higher VPWR (ff and fs, 125 C, "
    "1.95 V: the table) it stops far above both. The difference is contention: the "
    "latch's input nfet, with only VDDL of gate drive, must pull its node down against "
    "the cross-coupled hvt pull-up that holds it, while the floor's and the bound's "
    "stages have nothing fighting them. Warm and at high VPWR that pull-up is at its "
    "strongest against the nfet (a fast pfet at fs, the whole VPWR of gate drive), and "
    "the VDDL the nfet needs to win falls far less with the threshold than a "
    "contention-free stage's does. The series pfet on each side (gate on that side's "
    "input) weakens the pull-up only by VDDL's gate drive; closing the gap needs a "
    "latch whose pull-up gives way while the input switches (a load cut off by the "
    "input's edge, or a current-limited one). The schematic study's long hvt series "
    "pull-ups (studies/) fix fs cold, not the warm corners.")

# the energy target against the kit's lsbuf (char/targets.yaml energy_vs_kit), where a
# drive of the ls_lh family misses it from settled starts
LH_ENERGY_NOTE = (
    "from a settled start an edge's energy runs until the cell is settled: after A rises "
    "OUT creeps on up to VPWR through MP1S (gate at VDDL, barely on) long after X has "
    "switched, and that charge, which the former fixed 10 ns window cut off, is now "
    "counted, as it is for the kit cell beside it. The larger output stage of this drive "
    "puts it just over the kit's figure; a latch without the slow node is the fix.")
