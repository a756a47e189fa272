# Extracted resistors: ugdc__ls_lh_en_2

From build/ls_lh_en_2/ugdc__ls_lh_en_2.pex.spice (values), ext/ugdc__ls_lh_en_2.res.ext (end positions) and ugdc__ls_lh_en_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n10 - VGND.t0 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and met1/ndiff/poly |
| R1 | VGND.n28 - VGND.t2 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n30 - VGND.t1 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R3 | VGND.n7 - VGND.t4 | ? | 186.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R4 | VGND.n8 - VGND.t3 | ? | 174.4 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R5 | VGND.n11 - VGND.n9 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n15 - VGND.n5 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n16 - VGND.n15 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n17 - VGND.n16 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n17 - VGND.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n21 - VGND.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n22 - VGND.n21 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R12 | VGND.n23 - VGND.n22 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R13 | VGND.n23 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R14 | VGND.n27 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND.n29 - VGND.n28 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R16 | VGND.n30 - VGND.n29 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R17 | VGND.n9 - VGND.n8 | ? | 23.72 | - | - | - | ambiguous: li1/met1 |
| R18 | VGND.n11 - VGND.n10 | ? | 23.72 | - | - | - | ambiguous: li1/met1 |
| R19 | VGND.n8 - VGND.n7 | ? | 19.21 | - | - | - | ambiguous: li1/met1 |
| R20 | VGND.n31 - VGND.n30 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R21 | VGND.n10 - VGND.n5 | ? | 12.42 | - | - | - | ambiguous: li1/met1 |
| R22 | VGND.n9 - VGND.n6 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R23 | VGND.n12 - VGND.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R24 | VGND.n13 - VGND.n5 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R25 | VGND.n15 - VGND.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R26 | VGND.n16 - VGND.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R27 | VGND.n18 - VGND.n17 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R28 | VGND.n19 - VGND.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R29 | VGND.n21 - VGND.n20 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R30 | VGND.n22 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R31 | VGND.n24 - VGND.n23 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R32 | VGND.n25 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R33 | VGND.n27 - VGND.n26 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R34 | VGND.n29 - VGND.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R35 | VGND.n28 - VGND.n27 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R36 | VGND.n7 - VGND.n6 | ? | 1.014 | - | - | - | ambiguous: li1/met1 |
| R37 | VGND.n12 - VGND.n6 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R38 | VGND.n13 - VGND.n12 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R39 | VGND.n14 - VGND.n13 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R40 | VGND.n14 - VGND.n4 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R41 | VGND.n18 - VGND.n4 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R42 | VGND.n19 - VGND.n18 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R43 | VGND.n20 - VGND.n19 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R44 | VGND.n20 - VGND.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R45 | VGND.n24 - VGND.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R46 | VGND.n25 - VGND.n24 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R47 | VGND.n26 - VGND.n25 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R48 | VGND.n26 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R49 | VGND.n31 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R50 | VGND - VGND.n31 | met1 | 0.06172 | 0.03002 | 0.003753 | 16.45 | end on mcon cut (contact R may be included) |
| R51 | VDDL.n0 - VDDL.t0 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R52 | VDDL - VDDL.n0 | met2 | 168 | 17.21 | 2.152 | 78.08 | end on licon/mcon cut (contact R may be included) |
| R53 | VDDL.n0 - VDDL.t1 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R54 | SLEEP.n0 - SLEEP.t0 | ? | 280.5 | - | - | - | no single layer: ends on li1/met2/poly and met1/poly |
| R55 | SLEEP.n0 - SLEEP.t1 | ? | 177.6 | - | - | - | no single layer: ends on li1/met2/poly and nwell/poly |
| R56 | SLEEP - SLEEP.n0 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R57 | A.n0 - A.t1 | poly | 228.1 | 5.733 | 276.3 | 0.83 |  |
| R58 | A.n1 - A.t2 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R59 | A.n0 - A.t3 | poly | 175.1 | 3.633 | 175.1 | 1.00 |  |
| R60 | A.n1 - A.t4 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R61 | A.n2 - A.t0 | ? | 158.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and ndiff/poly |
| R62 | A.n2 - A.n1 | ? | 152 | - | - | - | zero length |
| R63 | A.n1 - A.n0 | ? | 114.1 | - | - | - | ambiguous: met2/poly |
| R64 | A - A.n2 | li1 | 12.42 | 0.9706 | 12.42 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R65 | X - X.n0 | li1 | 360.5 | 4.824 | 61.74 | 5.84 | end on licon cut (contact R may be included) |
| R66 | X - X.n1 | li1 | 245.2 | 4.706 | 60.24 | 4.07 | end on licon cut (contact R may be included) |
| R67 | X.n0 - X.t0 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R68 | X.n0 - X.t1 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R69 | X.n1 - X.t3 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R70 | X.n1 - X.t2 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R71 | VPWR.n12 - VPWR.t5 | ? | 739.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R72 | VPWR.n7 - VPWR.t6 | ? | 720.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R73 | VPWR.n20 - VPWR.t0 | ? | 713.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R74 | VPWR.n13 - VPWR.t1 | ? | 713.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R75 | VPWR.n6 - VPWR.t2 | ? | 708.3 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R76 | VPWR.n28 - VPWR.t3 | ? | 415.8 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R77 | VPWR.n26 - VPWR.t4 | ? | 415.8 | - | - | - | no single layer: ends on li1/met1/nwell and met1/nwell/pdiff/poly |
| R78 | VPWR.n10 - VPWR.n5 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R79 | VPWR.n11 - VPWR.n10 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R80 | VPWR.n18 - VPWR.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R81 | VPWR.n19 - VPWR.n18 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R82 | VPWR.n21 - VPWR.n19 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R83 | VPWR.n25 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R84 | VPWR.n27 - VPWR.n26 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R85 | VPWR.n21 - VPWR.n20 | ? | 34.26 | - | - | - | ambiguous: li1/met1 |
| R86 | VPWR.n14 - VPWR.n13 | ? | 31.25 | - | - | - | ambiguous: li1/met1 |
| R87 | VPWR.n7 - VPWR.n6 | ? | 30.76 | - | - | - | ambiguous: li1/met1 |
| R88 | VPWR.n28 - VPWR.n27 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R89 | VPWR.n12 - VPWR.n11 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R90 | VPWR.n29 - VPWR.n28 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R91 | VPWR.n6 - VPWR.n5 | ? | 12.42 | - | - | - | ambiguous: li1/met1 |
| R92 | VPWR.n8 - VPWR.n5 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R93 | VPWR.n10 - VPWR.n9 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R94 | VPWR.n11 - VPWR.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R95 | VPWR.n15 - VPWR.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R96 | VPWR.n16 - VPWR.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R97 | VPWR.n18 - VPWR.n17 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R98 | VPWR.n19 - VPWR.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R99 | VPWR.n22 - VPWR.n21 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R100 | VPWR.n23 - VPWR.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R101 | VPWR.n25 - VPWR.n24 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R102 | VPWR.n27 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R103 | VPWR.n14 - VPWR.n12 | ? | 7.906 | - | - | - | ambiguous: li1/met1 |
| R104 | VPWR.n13 - VPWR.n3 | ? | 4.895 | - | - | - | ambiguous: li1/met1 |
| R105 | VPWR.n20 - VPWR.n1 | ? | 1.883 | - | - | - | ambiguous: li1/met1 |
| R106 | VPWR.n26 - VPWR.n25 | ? | 1.13 | - | - | - | ambiguous: li1/met1 |
| R107 | VPWR.n8 - VPWR.n7 | ? | 0.762 | - | - | - | ambiguous: li1/met1 |
| R108 | VPWR.n9 - VPWR.n8 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R109 | VPWR.n9 - VPWR.n4 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R110 | VPWR.n15 - VPWR.n4 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R111 | VPWR.n16 - VPWR.n15 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R112 | VPWR.n17 - VPWR.n16 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R113 | VPWR.n17 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R114 | VPWR.n22 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R115 | VPWR.n23 - VPWR.n22 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R116 | VPWR.n24 - VPWR.n23 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R117 | VPWR.n24 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R118 | VPWR.n29 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R119 | VPWR - VPWR.n29 | met1 | 0.06172 | 0.03002 | 0.003753 | 16.45 | end on mcon cut (contact R may be included) |
| R120 | VPB.t2 - VPB.t6 | nwell | 566.9 | 0.5968 | 566.9 | 1.00 |  |
| R121 | VPB.t7 - VPB.t2 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R122 | VPB.t1 - VPB.t5 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R123 | VPB.t4 - VPB.t0 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R124 | VPB.t5 - VPB.t7 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R125 | VPB.t9 - VPB.t1 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R126 | VPB.t0 - VPB.t8 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R127 | VPB - VPB.t3 | nwell | 275.8 | 0.08489 | 80.65 | 3.42 |  |
| R128 | VPB.t8 - VPB.t9 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R129 | VPB.t3 - VPB.t4 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R130 | VNB.t7 - VNB.t5 | ? | 4735 | - | - | - | pwell/substrate resistor: not modelled |
| R131 | VNB.t2 - VNB.t6 | ? | 3465 | - | - | - | pwell/substrate resistor: not modelled |
| R132 | VNB.t0 - VNB.t3 | ? | 2564 | - | - | - | pwell/substrate resistor: not modelled |
| R133 | VNB.t5 - VNB.t0 | ? | 2194 | - | - | - | pwell/substrate resistor: not modelled |
| R134 | VNB - VNB.t1 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R135 | VNB.t3 - VNB.t4 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R136 | VNB.t6 - VNB.t7 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R137 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
