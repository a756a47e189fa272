# TAPCELL_TCL: the platform's tapcell (hs tapvpwrvgnd_1, checkerboard, 14 um) plus
# ugdc__tap_vddl as the endcap at both ends of every row. tap_vddl is a full well tap
# (substrate to VGND, nwell to VPWR) carrying the met2 VDDL strap, so the endcaps make two
# columns of VDDL taps, one at each edge of the core, every row: pdngen lays a met2 VDDL
# stripe on each column (block/pdn.tcl) and the domain-crossing cells abut them
# (block/place_crossing.tcl). A column is what the stripe needs: tapcell's own taps are
# staggered (alternate rows offset by the distance), so no vertical stripe could lie on
# tap_vddl in every row if tap_vddl were the -tapcell_master.
source [file join [file dirname [info script]] crossing.tcl]
tapcell -distance $::ugdc_tap_distance -tapcell_master "$::env(TAP_CELL_NAME)" -endcap_master $::ugdc_vddl_tap
