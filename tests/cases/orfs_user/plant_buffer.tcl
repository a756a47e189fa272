# Planted fault (design POST_PDN hook): an hs buf_1 on VPWR between the VDDL input d_l[1]
# and u_d1's A, as ORFS's port buffering puts it without the fragment.
set block [ord::get_db_block]
set sink [$block findInst u_d1]
set it [$sink findITerm A]
set old [$it getNet]
$sink setDoNotTouch 0
$old setDoNotTouch 0
set b [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hs__buf_1] plant_buf]
set new [odb::dbNet_create $block plant_net]
$it disconnect
[$b findITerm A] connect $old
[$b findITerm X] connect $new
$it connect $new
foreach p {VPWR VPB} { [$b findITerm $p] connect [$block findNet VDD] }
foreach p {VGND VNB} { [$b findITerm $p] connect [$block findNet VSS] }
$sink setDoNotTouch 1
