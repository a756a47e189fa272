# PDN for ugdc_block (the fragment's PDN_TCL, orfs/pdn.tcl, sources it as the design's
# own and adds no VDDL: this lays its own): the sky130hs platform grid (platforms/sky130hs/pdn.tcl: met1
# followpins, met4/met5 VDD/VSS stripes, met5 pins) plus a third supply, VDDL.
# The ugdc cells carry VDDL on a met2 strap mid-row (y = 1.665 um), where no followpin
# can go (followpins sit on the row edges). pdngen vias down onto instance pins only in an
# instance grid, and it takes only BLOCK masters for those ("PDN-1041 Ignoring non-block
# cell"); a core grid sees no instance pins ("PDN-0112 Cannot find shapes to connect to on
# met2"). So the tapcell step (block/tapcell.tcl) puts a ugdc__tap_vddl at both ends of
# every row, block/place_crossing.tcl chains the crossing cells onto them, and each of the
# two tap columns gets a vertical met2 VDDL stripe lying on the taps' straps, which abut
# the cells' straps: the connection is same-layer overlap, drawn by pdngen.
source [file join [file dirname [info script]] crossing.tcl]

####################################
# global connections (orfs/pdn.tcl, which sources this, lifts dont_touch meanwhile:
# global_connect skips dont_touch instances)
####################################
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect

####################################
# voltage domain: one core domain, VDDL its secondary supply
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}

####################################
# standard cell grid (the platform's, restricted to VDD/VSS) + VDDL
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {6.66} -offset {0} \
  -followpins -nets {VDD VSS}
# explicit spacing (VSS half a pitch from VDD, as the platform's grid has it): with
# VDDL in the domain pdngen would otherwise spread the stripes at a third of the pitch
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570} \
  -spacing [expr {27.140 / 2 - 1.600}] -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600} \
  -spacing [expr {27.200 / 2 - 1.600}] -nets {VDD VSS}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}

# VDDL: one vertical met2 stripe per tap column, over the column's VDDL taps so it
# overlaps (same layer) their met2 straps (offset: to its centre). -extend_to_boundary
# keeps it over the whole column: pdngen would otherwise trim it to its outermost met5
# via and leave the taps of the top and bottom rows off VDDL. -allow_out_of_core: the
# right column's stripe ends 0.08 um inside the core, but pdngen's room check counts its
# whole width from its centre.
if { ![info exists ::env(UGDC_VDDL_XS)] } {
  error "ugdc: no VDDL column positions; block/place_crossing.tcl (PRE_PDN_TCL) must run first"
}
# (one strap each: -pitch only has to exceed the width)
foreach x $::env(UGDC_VDDL_XS) {
  add_pdn_stripe -grid {grid} -layer {met2} -width $::ugdc_vddl_width \
    -pitch 10.0 -offset $x -number_of_straps 1 -nets {VDDL} \
    -allow_out_of_core -extend_to_boundary
}
# met5 VDDL between the VDD/VSS met5 stripes: ties the columns together, and is the
# block's VDDL pin; via stacks met2 to met5 where they cross
add_pdn_stripe -grid {grid} -layer {met5} -width $::ugdc_m5_width \
  -pitch $::ugdc_m5_pitch -offset $::ugdc_m5_offset -nets {VDDL}
add_pdn_connect -grid {grid} -layers {met2 met5}

####################################
# macro grids (as the platform)
####################################
define_pdn_grid -name {CORE_macro_grid_1} -voltage_domains {CORE} -macro \
  -orient {R0 R180 MX MY} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_1} -layers {met4 met5}
define_pdn_grid -name {CORE_macro_grid_2} -voltage_domains {CORE} -macro \
  -orient {R90 R270 MXR90 MYR90} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_2} -layers {met4 met5}
