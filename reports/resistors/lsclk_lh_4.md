# Extracted resistors: ugdc__lsclk_lh_4

From build/lsclk_lh_4/ugdc__lsclk_lh_4.pex.spice (values), ext/ugdc__lsclk_lh_4.res.ext (end positions) and ugdc__lsclk_lh_4.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n10 - VGND.t4 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n0 - VGND.t0 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n5 - VGND.n4 | li1 | 213.2 | 2.206 | 28.24 | 7.55 | end on licon/mcon cut (contact R may be included) |
| R3 | VGND.n6 - VGND.t3 | ? | 185.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R4 | VGND.n4 - VGND.t2 | ndiff | 86.43 | 0.375 | 45 | 1.92 | end on licon cut (contact R may be included) |
| R5 | VGND.n4 - VGND.t1 | ndiff | 40 | 0.3333 | 40 | 1.00 | end on licon cut (contact R may be included) |
| R6 | VGND.n9 - VGND.n8 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n11 - VGND.n9 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n15 - VGND.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n16 - VGND.n15 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n17 - VGND.n16 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n8 - VGND.n5 | ? | 35.01 | - | - | - | ambiguous: li1/met1 |
| R12 | VGND.n17 - VGND.n0 | ? | 33.51 | - | - | - | ambiguous: li1/met1 |
| R13 | VGND.n10 - VGND.n2 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R14 | VGND.n19 - VGND.n0 | ? | 10.34 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND.n8 - VGND.n7 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R16 | VGND.n9 - VGND.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R17 | VGND.n12 - VGND.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R18 | VGND.n13 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R19 | VGND.n15 - VGND.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R20 | VGND.n16 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R21 | VGND.n18 - VGND.n17 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R22 | VGND.n6 - VGND.n5 | ? | 8.592 | - | - | - | ambiguous: li1/met1 |
| R23 | VGND.n11 - VGND.n10 | ? | 7.906 | - | - | - | ambiguous: li1/met1 |
| R24 | VGND.n7 - VGND.n6 | ? | 0.3374 | - | - | - | ambiguous: li1/met1 |
| R25 | VGND - VGND.n19 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R26 | VGND.n19 - VGND.n18 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R27 | VGND.n7 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R28 | VGND.n12 - VGND.n3 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R29 | VGND.n13 - VGND.n12 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R30 | VGND.n14 - VGND.n13 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R31 | VGND.n14 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R32 | VGND.n18 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R33 | X.n2 - X.n1 | li1 | 688.9 | 7.412 | 94.87 | 7.26 | end on licon cut (contact R may be included) |
| R34 | X.n2 - X.n0 | licon | 89.51 | - | - | - | zero length: contact resistance |
| R35 | X.n1 - X.t1 | pdiff | 43.09 | 0.2188 | 43.09 | 1.00 | end on licon cut (contact R may be included) |
| R36 | X.n1 - X.t0 | pdiff | 43.09 | 0.2187 | 43.09 | 1.00 | end on licon cut (contact R may be included) |
| R37 | X.n0 - X.t3 | ndiff | 16.8 | 0.14 | 16.8 | 1.00 | end on licon cut (contact R may be included) |
| R38 | X.n0 - X.t2 | ndiff | 16.8 | 0.14 | 16.8 | 1.00 | end on licon cut (contact R may be included) |
| R39 | X - X.n2 | li1 | 9.29 | 1.5 | 19.2 | 0.48 | end on licon cut (contact R may be included) |
| R40 | VPWR.n19 - VPWR.t0 | ? | 739.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R41 | VPWR.n7 - VPWR.t3 | ? | 719.7 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R42 | VPWR.n12 - VPWR.n3 | li1 | 673.5 | 6.912 | 88.47 | 7.61 | end on licon cut (contact R may be included) |
| R43 | VPWR.n6 - VPWR.n5 | li1 | 665.2 | 6.265 | 80.19 | 8.30 | end on licon cut (contact R may be included) |
| R44 | VPWR.n5 - VPWR.t2 | pdiff | 138.5 | 0.7031 | 138.5 | 1.00 | end on licon cut (contact R may be included) |
| R45 | VPWR.n3 - VPWR.t4 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R46 | VPWR.n3 - VPWR.t5 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R47 | VPWR.n20 - VPWR.n19 | ? | 37.45 | - | - | - | ambiguous: li1/met1 |
| R48 | VPWR.n10 - VPWR.n4 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R49 | VPWR.n11 - VPWR.n10 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R50 | VPWR.n13 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R51 | VPWR.n17 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R52 | VPWR.n18 - VPWR.n17 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R53 | VPWR.n6 - VPWR.n4 | ? | 29.37 | - | - | - | ambiguous: li1/met1 |
| R54 | VPWR.n13 - VPWR.n12 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R55 | VPWR.n5 - VPWR.t1 | pdiff | 27 | 0.1273 | 25.07 | 1.08 | end on licon cut (contact R may be included) |
| R56 | VPWR.n7 - VPWR.n6 | ? | 14.24 | - | - | - | ambiguous: li1/met1 |
| R57 | VPWR.n8 - VPWR.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R58 | VPWR.n10 - VPWR.n9 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R59 | VPWR.n11 - VPWR.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R60 | VPWR.n14 - VPWR.n13 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R61 | VPWR.n15 - VPWR.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R62 | VPWR.n17 - VPWR.n16 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R63 | VPWR.n18 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R64 | VPWR.n12 - VPWR.n11 | ? | 7.906 | - | - | - | ambiguous: li1/met1 |
| R65 | VPWR.n19 - VPWR.n18 | ? | 6.401 | - | - | - | ambiguous: li1/met1 |
| R66 | VPWR.n8 - VPWR.n7 | ? | 0.3374 | - | - | - | ambiguous: li1/met1 |
| R67 | VPWR - VPWR.n20 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R68 | VPWR.n20 - VPWR.n0 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R69 | VPWR.n9 - VPWR.n8 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R70 | VPWR.n9 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R71 | VPWR.n14 - VPWR.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R72 | VPWR.n15 - VPWR.n14 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R73 | VPWR.n16 - VPWR.n15 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R74 | VPWR.n16 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R75 | VDDL.n0 - VDDL.t0 | ? | 275.6 | - | - | - | no single layer: ends on li1/met1/poly and poly |
| R76 | VDDL.n0 - VDDL.t1 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/poly and met1/nwell/poly |
| R77 | VDDL - VDDL.n0 | ? | 166.7 | - | - | - | no single layer: ends on met2 and li1/met1/poly |
| R78 | A.n1 - A.t0 | ? | 322.5 | - | - | - | no single layer: ends on li1/met1/poly and ndiff/poly |
| R79 | A.n0 - A.t2 | ? | 249.9 | - | - | - | no single layer: ends on li1/poly and nwell/poly |
| R80 | A.n0 - A.t1 | ? | 172.8 | - | - | - | no single layer: ends on li1/poly and poly |
| R81 | A.n1 - A.n0 | ? | 160.7 | - | - | - | ambiguous: li1/poly |
| R82 | A.n1 - A | li1 | 6.401 | 0.1889 | 2.418 | 2.65 |  |
| R83 | A - A.n1 | li1 | 3.765 | 0.1889 | 2.418 | 1.56 |  |
| R84 | VPB.t6 - VPB.t1 | nwell | 523.5 | 0.5511 | 523.5 | 1.00 |  |
| R85 | VPB.t7 - VPB.t5 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R86 | VPB.t0 - VPB.t7 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R87 | VPB.t1 - VPB.t2 | nwell | 378 | 0.3978 | 378 | 1.00 |  |
| R88 | VPB - VPB.t4 | nwell | 275.8 | 0.1533 | 145.7 | 1.89 |  |
| R89 | VPB.t2 - VPB.t3 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R90 | VPB.t5 - VPB.t6 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R91 | VPB.t4 - VPB.t0 | nwell | 183.9 | 0.1935 | 183.9 | 1.00 |  |
| R92 | VNB.t5 - VNB.t4 | ? | 3187 | - | - | - | pwell/substrate resistor: not modelled |
| R93 | VNB.t3 - VNB.t5 | ? | 3026 | - | - | - | pwell/substrate resistor: not modelled |
| R94 | VNB.t4 - VNB.t0 | ? | 2367 | - | - | - | pwell/substrate resistor: not modelled |
| R95 | VNB.t0 - VNB.t1 | ? | 1709 | - | - | - | pwell/substrate resistor: not modelled |
| R96 | VNB - VNB.t3 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R97 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
