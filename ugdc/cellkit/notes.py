"""Reasons for missed targets shared by a family of cells (TARGET_NOTES), printed on
their datasheets and in reports/unmet.md."""

# the minimum-VDDL target (0.80 V at every corner, input driven by an hs inverter on
# VDDL; char/targets.yaml, issues 14 and 18), missed by every low-to-high shifter of this
# family; the measured table is reports/minvddl.md
LH_MIN_VDDL_NOTE = (
    "driven by an hs inverter on VDDL, two corners stop the cell above 0.80 V. At sf and "
    "ss -40 C the driver itself is the limit: its pfet has only VDDL of gate drive, and "
    "it takes longer than the 5 ns criterion to lift A from half of VDDL to where an "
    "nfet_01v8 input turns on (studies/results/driverfloor.md), so no shifter with an "
    "nfet input meets 0.80 V there with that driver. At fs (nfet slow, pfet fast) the "
    "latch does not flip on A's fall: A is the source of MN2 and the VPWR pull-up wins. "
    "The schematic study (studies/) found a latch with long hvt series pull-ups that "
    "fixes fs but not the driver limit; the stated VDDL_MIN is the table's worst.")

# the energy target against the kit's lsbuf (char/targets.yaml energy_vs_kit), where a
# drive of the ls_lh family misses it from settled starts
LH_ENERGY_NOTE = (
    "from a settled start an edge's energy runs until the cell is settled: after A rises "
    "OUT creeps on up to VPWR through MP1S (gate at VDDL, barely on) long after X has "
    "switched, and that charge, which the former fixed 10 ns window cut off, is now "
    "counted, as it is for the kit cell beside it. The larger output stage of this drive "
    "puts it just over the kit's figure; a latch without the slow node is the fix.")
