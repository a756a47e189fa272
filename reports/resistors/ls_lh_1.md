# Extracted resistors: ugdc__ls_lh_1

From build/ls_lh_1/ugdc__ls_lh_1.pex.spice (values), ext/ugdc__ls_lh_1.res.ext (end positions) and ugdc__ls_lh_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n6 - VGND.t3 | ? | 267.4 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n17 - VGND.t1 | ? | 261.5 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n5 - VGND.n4 | li1 | 136.5 | 4.971 | 63.62 | 2.15 | end on licon cut (contact R may be included) |
| R3 | VGND.n9 - VGND.n3 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R4 | VGND.n10 - VGND.n9 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R5 | VGND.n11 - VGND.n10 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n11 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n15 - VGND.n1 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R8 | VGND.n16 - VGND.n15 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n17 - VGND.n16 | ? | 29.74 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n5 - VGND.n3 | ? | 26.73 | - | - | - | ambiguous: li1/met1 |
| R11 | VGND.n4 - VGND.t2 | ndiff | 21 | 0.175 | 21 | 1.00 | end on licon cut (contact R may be included) |
| R12 | VGND.n4 - VGND.t0 | ndiff | 21 | 0.175 | 21 | 1.00 | end on licon cut (contact R may be included) |
| R13 | VGND.n6 - VGND.n5 | ? | 17.06 | - | - | - | ambiguous: li1/met1 |
| R14 | VGND.n18 - VGND.n17 | ? | 15.7 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND.n7 - VGND.n3 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R16 | VGND.n9 - VGND.n8 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R17 | VGND.n10 - VGND.n2 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R18 | VGND.n12 - VGND.n11 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R19 | VGND.n13 - VGND.n1 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R20 | VGND.n15 - VGND.n14 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R21 | VGND.n16 - VGND.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R22 | VGND.n7 - VGND.n6 | ? | 0.1553 | - | - | - | ambiguous: li1/met1 |
| R23 | VGND.n8 - VGND.n7 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R24 | VGND.n8 - VGND.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R25 | VGND.n12 - VGND.n2 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R26 | VGND.n13 - VGND.n12 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R27 | VGND.n14 - VGND.n13 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R28 | VGND.n14 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R29 | VGND.n18 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R30 | VGND - VGND.n18 | met1 | 0.06172 | 0.03403 | 0.004253 | 14.51 | end on mcon cut (contact R may be included) |
| R31 | A.n0 - A.t0 | ? | 721.4 | - | - | - | no single layer: ends on poly and poly |
| R32 | A.n1 - A.n0 | poly | 438.6 | 10.17 | 490 | 0.90 | end on licon cut (contact R may be included) |
| R33 | A.n1 - A.t2 | poly | 214.9 | 5 | 241 | 0.89 | end on licon cut (contact R may be included) |
| R34 | A.n0 - A.t1 | poly | 204 | 4.233 | 204 | 1.00 |  |
| R35 | A - A.n1 | li1 | 153.4 | 0.5 | 6.4 | 23.97 | end on licon cut (contact R may be included) |
| R36 | X.n0 - X.t0 | ? | 474.2 | - | - | - | no single layer: ends on li1/ndiff and nwell/pdiff/poly |
| R37 | X.n0 - X.t1 | ndiff | 211.2 | 0.2187 | 26.25 | 8.05 | end on licon cut (contact R may be included) |
| R38 | X - X.n0 | li1 | 6.401 | 0.5 | 6.4 | 1.00 | end on licon cut (contact R may be included) |
| R39 | VPWR.n1 - VPWR.n0 | li1 | 682.5 | 7.029 | 89.98 | 7.59 | end on licon/mcon cut (contact R may be included) |
| R40 | VPWR.n1 - VPWR.t2 | ? | 428.2 | - | - | - | no single layer: ends on li1/met1/nwell and met1/nwell/pdiff/poly |
| R41 | VPWR.n0 - VPWR.t0 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R42 | VPWR.n0 - VPWR.t1 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R43 | VPWR - VPWR.n1 | met1 | 1.501 | 10.34 | 1.292 | 1.16 | end on mcon cut (contact R may be included) |
| R44 | VDDL.n0 - VDDL.t0 | nwell | 1224 | 0.8988 | 853.9 | 1.43 | end on licon cut (contact R may be included) |
| R45 | VDDL.n0 - VDDL.t1 | ? | 691.3 | - | - | - | no single layer: ends on li1/nsd/nwell and nwell/pdiff/poly |
| R46 | VDDL - VDDL.n0 | ? | 83.19 | - | - | - | no single layer: ends on met2 and li1/nsd/nwell |
| R47 | VPB.t0 - VPB.t2 | nwell | 531.2 | 0.5591 | 531.2 | 1.00 |  |
| R48 | VPB - VPB.t1 | nwell | 265.6 | 0.1365 | 129.7 | 2.05 |  |
| R49 | VPB.t1 - VPB.t0 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R50 | VNB.t2 - VNB.t1 | ? | 6792 | - | - | - | pwell/substrate resistor: not modelled |
| R51 | VNB - VNB.t3 | ? | 4596 | - | - | - | pwell/substrate resistor: not modelled |
| R52 | VNB.t0 - VNB.t2 | ? | 734.8 | - | - | - | pwell/substrate resistor: not modelled |
| R53 | VNB - VNB.t0 | ? | 273.4 | - | - | - | pwell/substrate resistor: not modelled |
