# Planted fault (design POST_PDN hook, run before the fragment's check): u_d2's VDDL pin
# taken off the net VDDL.
set i [[ord::get_db_block] findInst u_d2]
$i setDoNotTouch 0
[$i findITerm VDDL] disconnect
$i setDoNotTouch 1
