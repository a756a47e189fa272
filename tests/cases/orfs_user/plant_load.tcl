# Planted fault (design POST_PDN hook): an hs buf_1 on VPWR that reads the VDDL clock
# clk_l (its output left open): a VPWR cell loading a VDDL-swing net.
set block [ord::get_db_block]
set net [$block findNet clk_l]
set kept [$net isDoNotTouch]
$net setDoNotTouch 0
set b [odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hs__buf_1] plant_load]
[$b findITerm A] connect $net
foreach p {VPWR VPB} { [$b findITerm $p] connect [$block findNet VDD] }
foreach p {VGND VNB} { [$b findITerm $p] connect [$block findNet VSS] }
$net setDoNotTouch $kept
