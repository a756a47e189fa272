# Extracted resistors: ugdc__lsclk_lh_2

From build/lsclk_lh_2/ugdc__lsclk_lh_2.pex.spice (values), ext/ugdc__lsclk_lh_2.res.ext (end positions) and ugdc__lsclk_lh_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n3 - VGND.t3 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n0 - VGND.t0 | ? | 247.8 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n5 - VGND.n4 | li1 | 220.8 | 2.206 | 28.24 | 7.82 | end on licon/mcon cut (contact R may be included) |
| R3 | VGND.n4 - VGND.t2 | ndiff | 86.43 | 0.375 | 45 | 1.92 | end on licon cut (contact R may be included) |
| R4 | VGND.n4 - VGND.t1 | ndiff | 40 | 0.3333 | 40 | 1.00 | end on licon cut (contact R may be included) |
| R5 | VGND.n8 - VGND.n2 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n9 - VGND.n8 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n10 - VGND.n9 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n10 - VGND.n0 | ? | 33.51 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n3 - VGND.n2 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n5 - VGND.n3 | ? | 15.51 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n12 - VGND.n0 | ? | 10.34 | - | - | - | ambiguous: li1/met1 |
| R12 | VGND.n6 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R13 | VGND.n8 - VGND.n7 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R14 | VGND.n9 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R15 | VGND.n11 - VGND.n10 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R16 | VGND.n6 - VGND.n5 | ? | 0.1963 | - | - | - | ambiguous: li1/met1 |
| R17 | VGND - VGND.n12 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R18 | VGND.n12 - VGND.n11 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R19 | VGND.n7 - VGND.n6 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R20 | VGND.n7 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R21 | VGND.n11 - VGND.n1 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R22 | X.n0 - X.t0 | ? | 732.1 | - | - | - | no single layer: ends on ndiff/poly and nwell/pdiff/poly |
| R23 | X.n0 - X.t1 | ? | 127.9 | - | - | - | zero length |
| R24 | X - X.n0 | ? | 9.377 | - | - | - | no single layer: ends on li1/ndiff and ndiff/poly |
| R25 | VPWR.n12 - VPWR.t0 | ? | 739.1 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R26 | VPWR.n3 - VPWR.n2 | li1 | 675.8 | 6.265 | 80.19 | 8.43 | end on licon cut (contact R may be included) |
| R27 | VPWR.n5 - VPWR.n4 | li1 | 673.5 | 6.912 | 88.47 | 7.61 | end on licon cut (contact R may be included) |
| R28 | VPWR.n2 - VPWR.t2 | pdiff | 138.5 | 0.7031 | 138.5 | 1.00 | end on licon cut (contact R may be included) |
| R29 | VPWR.n4 - VPWR.t3 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R30 | VPWR.n4 - VPWR.t4 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R31 | VPWR.n13 - VPWR.n12 | ? | 37.45 | - | - | - | ambiguous: li1/met1 |
| R32 | VPWR.n6 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R33 | VPWR.n10 - VPWR.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R34 | VPWR.n11 - VPWR.n10 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R35 | VPWR.n2 - VPWR.t1 | pdiff | 33.14 | 0.14 | 27.58 | 1.20 | end on licon cut (contact R may be included) |
| R36 | VPWR.n6 - VPWR.n5 | ? | 28.24 | - | - | - | ambiguous: li1/met1 |
| R37 | VPWR.n5 - VPWR.n3 | ? | 15.48 | - | - | - | ambiguous: li1/met1 |
| R38 | VPWR.n7 - VPWR.n6 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R39 | VPWR.n8 - VPWR.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R40 | VPWR.n10 - VPWR.n9 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R41 | VPWR.n11 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R42 | VPWR.n12 - VPWR.n11 | ? | 6.401 | - | - | - | ambiguous: li1/met1 |
| R43 | VPWR.n7 - VPWR.n3 | ? | 0.2264 | - | - | - | ambiguous: li1/met1 |
| R44 | VPWR - VPWR.n13 | met1 | 0.1636 | 1.469 | 0.1837 | 0.89 | end on mcon cut (contact R may be included) |
| R45 | VPWR.n13 - VPWR.n0 | ? | 0.1442 | - | - | - | ambiguous: li1/met1 |
| R46 | VPWR.n8 - VPWR.n7 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R47 | VPWR.n9 - VPWR.n8 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R48 | VPWR.n9 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R49 | VDDL.n0 - VDDL.t0 | ? | 275.6 | - | - | - | no single layer: ends on li1/met1/poly and poly |
| R50 | VDDL.n0 - VDDL.t1 | ? | 169.6 | - | - | - | no single layer: ends on li1/met1/poly and met1/nwell/poly |
| R51 | VDDL - VDDL.n0 | ? | 166.7 | - | - | - | no single layer: ends on met2 and li1/met1/poly |
| R52 | A.n1 - A.t0 | ? | 322.5 | - | - | - | no single layer: ends on li1/met1/poly and ndiff/poly |
| R53 | A.n0 - A.t2 | ? | 249.9 | - | - | - | no single layer: ends on li1/poly and nwell/poly |
| R54 | A.n0 - A.t1 | ? | 172.8 | - | - | - | no single layer: ends on li1/poly and poly |
| R55 | A.n1 - A.n0 | ? | 160.7 | - | - | - | ambiguous: li1/poly |
| R56 | A.n1 - A | li1 | 6.401 | 0.1889 | 2.418 | 2.65 |  |
| R57 | A - A.n1 | li1 | 3.765 | 0.1889 | 2.418 | 1.56 |  |
| R58 | VPB.t5 - VPB.t1 | nwell | 523.5 | 0.5511 | 523.5 | 1.00 |  |
| R59 | VPB.t6 - VPB.t4 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R60 | VPB.t0 - VPB.t6 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R61 | VPB.t1 - VPB.t2 | nwell | 378 | 0.3978 | 378 | 1.00 |  |
| R62 | VPB - VPB.t3 | nwell | 275.8 | 0.1653 | 157 | 1.76 |  |
| R63 | VPB.t4 - VPB.t5 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R64 | VPB.t3 - VPB.t0 | nwell | 183.9 | 0.1935 | 183.9 | 1.00 |  |
| R65 | VNB.t4 - VNB.t3 | ? | 3187 | - | - | - | pwell/substrate resistor: not modelled |
| R66 | VNB.t2 - VNB.t4 | ? | 3026 | - | - | - | pwell/substrate resistor: not modelled |
| R67 | VNB.t3 - VNB.t0 | ? | 2367 | - | - | - | pwell/substrate resistor: not modelled |
| R68 | VNB.t0 - VNB.t1 | ? | 1709 | - | - | - | pwell/substrate resistor: not modelled |
| R69 | VNB - VNB.t2 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
