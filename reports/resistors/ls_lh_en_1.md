# Extracted resistors: ugdc__ls_lh_en_1

From build/ls_lh_en_1/ugdc__ls_lh_en_1.pex.spice (values), ext/ugdc__ls_lh_en_1.res.ext (end positions) and ugdc__ls_lh_en_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, nwell 950.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n4 - VGND.t0 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and met1/ndiff/poly |
| R1 | VGND.n0 - VGND.t1 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n5 - VGND.t2 | ? | 185.6 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R3 | VGND.n8 - VGND.n7 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R4 | VGND.n9 - VGND.n8 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R5 | VGND.n9 - VGND.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n13 - VGND.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n14 - VGND.n13 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n15 - VGND.n14 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n15 - VGND.n0 | ? | 33.51 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n5 - VGND.n4 | ? | 28.56 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n7 - VGND.n4 | ? | 14.68 | - | - | - | ambiguous: li1/met1 |
| R12 | VGND.n17 - VGND.n0 | ? | 10.34 | - | - | - | ambiguous: li1/met1 |
| R13 | VGND.n7 - VGND.n6 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R14 | VGND.n8 - VGND.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R15 | VGND.n10 - VGND.n9 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R16 | VGND.n11 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R17 | VGND.n13 - VGND.n12 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R18 | VGND.n14 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R19 | VGND.n16 - VGND.n15 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R20 | VGND.n6 - VGND.n5 | ? | 0.694 | - | - | - | ambiguous: li1/met1 |
| R21 | VGND - VGND.n17 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R22 | VGND.n17 - VGND.n16 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R23 | VGND.n6 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R24 | VGND.n10 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R25 | VGND.n11 - VGND.n10 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R26 | VGND.n12 - VGND.n11 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R27 | VGND.n12 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R28 | VGND.n16 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R29 | VDDL.n0 - VDDL.t0 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R30 | VDDL - VDDL.n0 | met2 | 167.4 | 12.18 | 1.522 | 109.95 | end on licon/mcon cut (contact R may be included) |
| R31 | VDDL.n0 - VDDL.t1 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R32 | A.n0 - A.t1 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R33 | A.n1 - A.t0 | ? | 157.7 | - | - | - | no single layer: ends on li1/met1/met2/poly and ndiff/poly |
| R34 | A.n1 - A.n0 | ? | 152 | - | - | - | zero length |
| R35 | A.n0 - A.t2 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R36 | A - A.n1 | li1 | 12.42 | 0.9706 | 12.42 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R37 | SLEEP.n0 - SLEEP.t0 | ? | 280.5 | - | - | - | no single layer: ends on li1/met2/poly and met1/poly |
| R38 | SLEEP.n0 - SLEEP.t1 | ? | 177.6 | - | - | - | no single layer: ends on li1/met2/poly and nwell/poly |
| R39 | SLEEP - SLEEP.n0 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R40 | VPWR.n16 - VPWR.t2 | ? | 739.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R41 | VPWR.n10 - VPWR.t1 | ? | 739.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R42 | VPWR.n5 - VPWR.t3 | ? | 719.6 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R43 | VPWR.n4 - VPWR.t4 | ? | 708.3 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R44 | VPWR.n18 - VPWR.t0 | ? | 415.8 | - | - | - | no single layer: ends on li1/met1/nwell and met1/nwell/pdiff/poly |
| R45 | VPWR.n8 - VPWR.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R46 | VPWR.n9 - VPWR.n8 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R47 | VPWR.n11 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R48 | VPWR.n15 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R49 | VPWR.n18 - VPWR.n17 | ? | 33.51 | - | - | - | ambiguous: li1/met1 |
| R50 | VPWR.n16 - VPWR.n15 | ? | 30.49 | - | - | - | ambiguous: li1/met1 |
| R51 | VPWR.n5 - VPWR.n4 | ? | 28.56 | - | - | - | ambiguous: li1/met1 |
| R52 | VPWR.n10 - VPWR.n9 | ? | 25.98 | - | - | - | ambiguous: li1/met1 |
| R53 | VPWR.n4 - VPWR.n3 | ? | 14.68 | - | - | - | ambiguous: li1/met1 |
| R54 | VPWR.n19 - VPWR.n18 | ? | 10.34 | - | - | - | ambiguous: li1/met1 |
| R55 | VPWR.n11 - VPWR.n10 | ? | 10.17 | - | - | - | ambiguous: li1/met1 |
| R56 | VPWR.n6 - VPWR.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R57 | VPWR.n8 - VPWR.n7 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R58 | VPWR.n9 - VPWR.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R59 | VPWR.n12 - VPWR.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R60 | VPWR.n13 - VPWR.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R61 | VPWR.n15 - VPWR.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R62 | VPWR.n17 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R63 | VPWR.n17 - VPWR.n16 | ? | 5.648 | - | - | - | ambiguous: li1/met1 |
| R64 | VPWR.n6 - VPWR.n5 | ? | 0.694 | - | - | - | ambiguous: li1/met1 |
| R65 | VPWR - VPWR.n19 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R66 | VPWR.n19 - VPWR.n0 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R67 | VPWR.n7 - VPWR.n6 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R68 | VPWR.n7 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R69 | VPWR.n12 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R70 | VPWR.n13 - VPWR.n12 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R71 | VPWR.n14 - VPWR.n13 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R72 | VPWR.n14 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R73 | X - X.t1 | ? | 423.7 | - | - | - | no single layer: ends on li1 and nwell/pdiff/poly |
| R74 | X - X.t0 | ? | 271.5 | - | - | - | no single layer: ends on li1 and ndiff/poly |
| R75 | VPB.t6 - VPB.t4 | nwell | 566.9 | 0.5968 | 566.9 | 1.00 |  |
| R76 | VPB.t5 - VPB.t6 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R77 | VPB.t2 - VPB.t1 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R78 | VPB.t0 - VPB.t3 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R79 | VPB.t1 - VPB.t5 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R80 | VPB.t3 - VPB.t2 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R81 | VPB - VPB.t0 | nwell | 275.8 | 0.1095 | 104 | 2.65 |  |
| R82 | VNB.t1 - VNB.t3 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R83 | VNB.t0 - VNB.t1 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R84 | VNB.t4 - VNB.t2 | ? | 2564 | - | - | - | pwell/substrate resistor: not modelled |
| R85 | VNB.t3 - VNB.t4 | ? | 2194 | - | - | - | pwell/substrate resistor: not modelled |
| R86 | VNB - VNB.t0 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
