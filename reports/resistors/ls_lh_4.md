# Extracted resistors: ugdc__ls_lh_4

From build/ls_lh_4/ugdc__ls_lh_4.pex.spice (values), ext/ugdc__ls_lh_4.res.ext (end positions) and ugdc__ls_lh_4.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n12 - VGND.t6 | ? | 249.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n20 - VGND.t5 | ? | 249.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n18 - VGND.n1 | li1 | 216.2 | 2.441 | 31.25 | 6.92 | end on licon/mcon cut (contact R may be included) |
| R3 | VGND.n6 - VGND.t2 | ? | 182.6 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R4 | VGND.n5 - VGND.t1 | ? | 174.4 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R5 | VGND.n10 - VGND.t0 | ? | 174.4 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R6 | VGND.n9 - VGND.n4 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n13 - VGND.n11 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n17 - VGND.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n11 - VGND.n10 | ? | 35.77 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n19 - VGND.n18 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n1 - VGND.t4 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R12 | VGND.n1 - VGND.t3 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R13 | VGND.n20 - VGND.n19 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R14 | VGND.n5 - VGND.n4 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND.n12 - VGND.n2 | ? | 27.48 | - | - | - | ambiguous: li1/met1 |
| R16 | VGND.n21 - VGND.n20 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R17 | VGND.n6 - VGND.n5 | ? | 15.34 | - | - | - | ambiguous: li1/met1 |
| R18 | VGND.n7 - VGND.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R19 | VGND.n9 - VGND.n8 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R20 | VGND.n11 - VGND.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R21 | VGND.n14 - VGND.n13 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R22 | VGND.n15 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R23 | VGND.n17 - VGND.n16 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R24 | VGND.n19 - VGND.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R25 | VGND.n13 - VGND.n12 | ? | 8.659 | - | - | - | ambiguous: li1/met1 |
| R26 | VGND.n18 - VGND.n17 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R27 | VGND.n10 - VGND.n9 | ? | 0.377 | - | - | - | ambiguous: li1/met1 |
| R28 | VGND.n7 - VGND.n6 | ? | 0.3688 | - | - | - | ambiguous: li1/met1 |
| R29 | VGND.n8 - VGND.n7 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R30 | VGND.n8 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R31 | VGND.n14 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R32 | VGND.n15 - VGND.n14 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R33 | VGND.n16 - VGND.n15 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R34 | VGND.n16 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R35 | VGND.n21 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R36 | VGND - VGND.n21 | met1 | 0.06172 | 0.0319 | 0.003988 | 15.48 | end on mcon cut (contact R may be included) |
| R37 | VDDL.n0 - VDDL.t0 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R38 | VDDL - VDDL.n0 | met2 | 168.8 | 23.79 | 2.973 | 56.79 | end on licon/mcon cut (contact R may be included) |
| R39 | VDDL.n0 - VDDL.t1 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R40 | A.n2 - A.t2 | poly | 228.1 | 5.733 | 276.3 | 0.83 |  |
| R41 | A.n3 - A.t3 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R42 | A.n0 - A.t1 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R43 | A.n2 - A.t5 | poly | 175.1 | 3.633 | 175.1 | 1.00 |  |
| R44 | A.n3 - A.t6 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R45 | A.n0 - A.t4 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R46 | A.n1 - A.n0 | met1 | 161.7 | 3.857 | 0.4821 | 335.44 | end on licon/mcon cut (contact R may be included) |
| R47 | A.n4 - A.n3 | ? | 152 | - | - | - | zero length |
| R48 | A.n1 - A.t0 | ? | 148 | - | - | - | no single layer: ends on li1/met1/ndiff and ndiff/poly |
| R49 | A.n3 - A.n2 | ? | 114.1 | - | - | - | ambiguous: met2/poly |
| R50 | A - A.n4 | li1 | 12.42 | 0.9706 | 12.42 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R51 | A.n4 - A.n1 | ? | 11.48 | - | - | - | no single layer: ends on li1/met1/met2/poly and li1/met1/ndiff |
| R52 | X.n4 - X.n2 | li1 | 381.6 | 8.471 | 108.4 | 3.52 | end on licon cut (contact R may be included) |
| R53 | X - X.n0 | li1 | 358.6 | 4.676 | 59.86 | 5.99 | end on licon cut (contact R may be included) |
| R54 | X.n5 - X.n1 | li1 | 214.7 | 3.324 | 42.54 | 5.05 | end on licon cut (contact R may be included) |
| R55 | X.n4 - X.n3 | li1 | 214.7 | 3.324 | 42.54 | 5.05 | end on licon cut (contact R may be included) |
| R56 | X.n5 - X.n4 | li1 | 64.75 | 5.059 | 64.75 | 1.00 |  |
| R57 | X.n1 - X.t5 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R58 | X.n1 - X.t4 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R59 | X.n3 - X.t7 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R60 | X.n3 - X.t6 | ndiff | 33.6 | 0.28 | 33.6 | 1.00 | end on licon cut (contact R may be included) |
| R61 | X.n0 - X.t3 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R62 | X.n0 - X.t1 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R63 | X.n2 - X.t2 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R64 | X.n2 - X.t0 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R65 | X - X.n5 | li1 | 22.97 | 1.794 | 22.96 | 1.00 |  |
| R66 | VPWR.n5 - VPWR.t0 | ? | 747.2 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R67 | VPWR.n14 - VPWR.t6 | ? | 713.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R68 | VPWR.n7 - VPWR.n6 | li1 | 667.1 | 6.412 | 82.07 | 8.13 | end on licon/mcon cut (contact R may be included) |
| R69 | VPWR.n23 - VPWR.t1 | ? | 417.7 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R70 | VPWR.n15 - VPWR.t4 | ? | 417.7 | - | - | - | no single layer: ends on li1/met1/nwell and met1/nwell/pdiff/poly |
| R71 | VPWR.n21 - VPWR.n1 | li1 | 354.5 | 4.353 | 55.72 | 6.36 | end on licon/mcon cut (contact R may be included) |
| R72 | VPWR.n6 - VPWR.t5 | pdiff | 46.75 | 0.2373 | 46.75 | 1.00 | end on licon cut (contact R may be included) |
| R73 | VPWR.n6 - VPWR.t7 | pdiff | 46.75 | 0.2373 | 46.75 | 1.00 | end on licon cut (contact R may be included) |
| R74 | VPWR.n8 - VPWR.n4 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R75 | VPWR.n12 - VPWR.n4 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R76 | VPWR.n13 - VPWR.n12 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R77 | VPWR.n20 - VPWR.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R78 | VPWR.n22 - VPWR.n21 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R79 | VPWR.n8 - VPWR.n7 | ? | 33.51 | - | - | - | ambiguous: li1/met1 |
| R80 | VPWR.n16 - VPWR.n14 | ? | 30.49 | - | - | - | ambiguous: li1/met1 |
| R81 | VPWR.n23 - VPWR.n22 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R82 | VPWR.n1 - VPWR.t3 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R83 | VPWR.n1 - VPWR.t2 | pdiff | 29.03 | 0.1474 | 29.03 | 1.00 | end on licon cut (contact R may be included) |
| R84 | VPWR.n15 - VPWR.n2 | ? | 27.48 | - | - | - | ambiguous: li1/met1 |
| R85 | VPWR.n24 - VPWR.n23 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R86 | VPWR.n7 - VPWR.n5 | ? | 10.25 | - | - | - | ambiguous: li1/met1 |
| R87 | VPWR.n9 - VPWR.n8 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R88 | VPWR.n10 - VPWR.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R89 | VPWR.n12 - VPWR.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R90 | VPWR.n13 - VPWR.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R91 | VPWR.n17 - VPWR.n16 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R92 | VPWR.n18 - VPWR.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R93 | VPWR.n20 - VPWR.n19 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R94 | VPWR.n22 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R95 | VPWR.n16 - VPWR.n15 | ? | 8.659 | - | - | - | ambiguous: li1/met1 |
| R96 | VPWR.n14 - VPWR.n13 | ? | 5.648 | - | - | - | ambiguous: li1/met1 |
| R97 | VPWR.n21 - VPWR.n20 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R98 | VPWR.n9 - VPWR.n5 | ? | 0.1885 | - | - | - | ambiguous: li1/met1 |
| R99 | VPWR.n10 - VPWR.n9 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R100 | VPWR.n11 - VPWR.n10 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R101 | VPWR.n11 - VPWR.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R102 | VPWR.n17 - VPWR.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R103 | VPWR.n18 - VPWR.n17 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R104 | VPWR.n19 - VPWR.n18 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R105 | VPWR.n19 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R106 | VPWR.n24 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R107 | VPWR - VPWR.n24 | met1 | 0.06172 | 0.0319 | 0.003988 | 15.48 | end on mcon cut (contact R may be included) |
| R108 | VPB.t2 - VPB.t7 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R109 | VPB.t6 - VPB.t8 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R110 | VPB.t7 - VPB.t11 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R111 | VPB.t10 - VPB.t2 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R112 | VPB.t1 - VPB.t9 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R113 | VPB.t8 - VPB.t0 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R114 | VPB - VPB.t3 | nwell | 275.8 | 0.09305 | 88.4 | 3.12 |  |
| R115 | VPB.t9 - VPB.t10 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R116 | VPB.t0 - VPB.t1 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R117 | VPB.t5 - VPB.t6 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R118 | VPB.t4 - VPB.t5 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R119 | VPB.t3 - VPB.t4 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R120 | VNB.t1 - VNB.t2 | ? | 3534 | - | - | - | pwell/substrate resistor: not modelled |
| R121 | VNB.t2 - VNB.t7 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R122 | VNB.t6 - VNB.t0 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R123 | VNB - VNB.t3 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R124 | VNB.t0 - VNB.t1 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R125 | VNB.t5 - VNB.t6 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R126 | VNB.t4 - VNB.t5 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R127 | VNB.t3 - VNB.t4 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
