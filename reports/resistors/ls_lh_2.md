# Extracted resistors: ugdc__ls_lh_2

From build/ls_lh_2/ugdc__ls_lh_2.pex.spice (values), ext/ugdc__ls_lh_2.res.ext (end positions) and ugdc__ls_lh_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n9 - VGND.t2 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n11 - VGND.t1 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n2 - VGND.t3 | ? | 179.9 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R3 | VGND.n3 - VGND.t0 | ? | 174.4 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R4 | VGND.n4 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R5 | VGND.n8 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n3 - VGND.n2 | ? | 35.24 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n10 - VGND.n9 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n11 - VGND.n10 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n12 - VGND.n11 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n5 - VGND.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R11 | VGND.n6 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R12 | VGND.n8 - VGND.n7 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R13 | VGND.n10 - VGND.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R14 | VGND.n4 - VGND.n3 | ? | 7.153 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND.n5 - VGND.n2 | ? | 1.551 | - | - | - | ambiguous: li1/met1 |
| R16 | VGND.n9 - VGND.n8 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R17 | VGND.n6 - VGND.n5 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R18 | VGND.n7 - VGND.n6 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R19 | VGND.n7 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R20 | VGND.n12 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R21 | VGND - VGND.n12 | met1 | 0.06172 | 0.04253 | 0.005317 | 11.61 | end on mcon cut (contact R may be included) |
| R22 | VDDL.n0 - VDDL.t0 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R23 | VDDL - VDDL.n0 | met2 | 168 | 17.21 | 2.152 | 78.08 | end on licon/mcon cut (contact R may be included) |
| R24 | VDDL.n0 - VDDL.t1 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R25 | A.n0 - A.t1 | poly | 228.1 | 5.733 | 276.3 | 0.83 |  |
| R26 | A.n1 - A.t2 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R27 | A.n0 - A.t3 | poly | 175.1 | 3.633 | 175.1 | 1.00 |  |
| R28 | A.n1 - A.t4 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R29 | A.n2 - A.t0 | ? | 158.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and ndiff/poly |
| R30 | A.n2 - A.n1 | ? | 152 | - | - | - | zero length |
| R31 | A.n1 - A.n0 | ? | 114.1 | - | - | - | ambiguous: met2/poly |
| R32 | A - A.n2 | li1 | 12.42 | 0.9706 | 12.42 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R33 | X - X.n0 | li1 | 360.5 | 4.824 | 61.74 | 5.84 | end on licon cut (contact R may be included) |
| R34 | X - X.n1 | li1 | 245.2 | 4.706 | 60.24 | 4.07 | end on licon cut (contact R may be included) |
| R35 | X.n0 - X.t1 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R36 | X.n0 - X.t0 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R37 | X.n1 - X.t3 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R38 | X.n1 - X.t2 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R39 | VPWR.n5 - VPWR.t0 | ? | 744.5 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R40 | VPWR.n10 - VPWR.t4 | ? | 713.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R41 | VPWR.n4 - VPWR.t3 | ? | 713.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R42 | VPWR.n18 - VPWR.t1 | ? | 415.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R43 | VPWR.n16 - VPWR.t2 | ? | 415.8 | - | - | - | no single layer: ends on li1/met1/nwell and met1/nwell/pdiff/poly |
| R44 | VPWR.n8 - VPWR.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R45 | VPWR.n9 - VPWR.n8 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R46 | VPWR.n11 - VPWR.n9 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R47 | VPWR.n15 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R48 | VPWR.n17 - VPWR.n16 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R49 | VPWR.n11 - VPWR.n10 | ? | 34.26 | - | - | - | ambiguous: li1/met1 |
| R50 | VPWR.n5 - VPWR.n4 | ? | 32.63 | - | - | - | ambiguous: li1/met1 |
| R51 | VPWR.n18 - VPWR.n17 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R52 | VPWR.n19 - VPWR.n18 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R53 | VPWR.n6 - VPWR.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R54 | VPWR.n8 - VPWR.n7 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R55 | VPWR.n9 - VPWR.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R56 | VPWR.n12 - VPWR.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R57 | VPWR.n13 - VPWR.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R58 | VPWR.n15 - VPWR.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R59 | VPWR.n17 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R60 | VPWR.n6 - VPWR.n5 | ? | 6.418 | - | - | - | ambiguous: li1/met1 |
| R61 | VPWR.n4 - VPWR.n3 | ? | 4.895 | - | - | - | ambiguous: li1/met1 |
| R62 | VPWR.n10 - VPWR.n1 | ? | 1.883 | - | - | - | ambiguous: li1/met1 |
| R63 | VPWR.n16 - VPWR.n15 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R64 | VPWR.n7 - VPWR.n6 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R65 | VPWR.n7 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R66 | VPWR.n12 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R67 | VPWR.n13 - VPWR.n12 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R68 | VPWR.n14 - VPWR.n13 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R69 | VPWR.n14 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R70 | VPWR.n19 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R71 | VPWR - VPWR.n19 | met1 | 0.06172 | 0.04253 | 0.005317 | 11.61 | end on mcon cut (contact R may be included) |
| R72 | VPB.t6 - VPB.t4 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R73 | VPB.t3 - VPB.t5 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R74 | VPB.t4 - VPB.t7 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R75 | VPB.t1 - VPB.t6 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R76 | VPB.t5 - VPB.t0 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R77 | VPB - VPB.t2 | nwell | 275.8 | 0.1181 | 112.2 | 2.46 |  |
| R78 | VPB.t0 - VPB.t1 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R79 | VPB.t2 - VPB.t3 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R80 | VNB.t1 - VNB.t4 | ? | 4735 | - | - | - | pwell/substrate resistor: not modelled |
| R81 | VNB.t3 - VNB.t0 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R82 | VNB - VNB.t2 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R83 | VNB.t0 - VNB.t1 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R84 | VNB.t2 - VNB.t3 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
