# Extracted resistors: ugdc__ls_hl_2

From build/ls_hl_2/ugdc__ls_hl_2.pex.spice (values), ext/ugdc__ls_hl_2.res.ext (end positions) and ugdc__ls_hl_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n2 - VGND.n1 | li1 | 230.8 | 2.853 | 36.52 | 6.32 | end on licon/mcon cut (contact R may be included) |
| R1 | VGND.n2 - VGND.n0 | ? | 229.3 | - | - | - | no single layer: ends on li1/met1 and li1/met1/ndiff |
| R2 | VGND.n1 - VGND.t0 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R3 | VGND.n1 - VGND.t3 | ndiff | 26.25 | 0.2187 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R4 | VGND.n0 - VGND.t1 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R5 | VGND.n0 - VGND.t2 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R6 | VGND - VGND.n2 | met1 | 0.6367 | 3.296 | 0.412 | 1.55 | end on mcon cut (contact R may be included) |
| R7 | VPWR - VPWR.t0 | ? | 427.9 | - | - | - | no single layer: ends on met1/nwell and nwell/pdiff/poly |
| R8 | VDDL.n4 - VDDL.n3 | ? | 312.8 | - | - | - | no single layer: ends on li1/met1/met2/nwell and li1/nwell/pdiff |
| R9 | VDDL.n6 - VDDL.n5 | met1 | 312.8 | 2.019 | 0.2524 | 1239.43 | end on licon/mcon/via cut (contact R may be included) |
| R10 | VDDL.n2 - VDDL.n0 | ? | 231.9 | - | - | - | no single layer: ends on met1/met2/nwell and li1/met1/ndiff |
| R11 | VDDL.n2 - VDDL.n1 | ? | 231.5 | - | - | - | no single layer: ends on met1/met2/nwell and li1/met1/ndiff |
| R12 | VDDL.n5 - VDDL.t5 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R13 | VDDL.n5 - VDDL.t6 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R14 | VDDL.n3 - VDDL.t7 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R15 | VDDL.n3 - VDDL.t4 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R16 | VDDL.n1 - VDDL.t3 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R17 | VDDL.n1 - VDDL.t0 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R18 | VDDL.n0 - VDDL.t1 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R19 | VDDL.n0 - VDDL.t2 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R20 | VDDL.n4 - VDDL.n2 | met2 | 0.6166 | 4.929 | 0.6161 | 1.00 | end on via cut (contact R may be included) |
| R21 | VDDL.n6 - VDDL.n4 | ? | 0.3844 | - | - | - | ambiguous: li1/met2 |
| R22 | VDDL - VDDL.n6 | met2 | 0.3376 | 2.696 | 0.3371 | 1.00 | end on via cut (contact R may be included) |
| R23 | X.n8 - X.t10 | ? | 390.2 | - | - | - | no single layer: ends on li1/nwell and nwell/pdiff/poly |
| R24 | X.n7 - X.t7 | ? | 349.4 | - | - | - | zero length |
| R25 | X.n8 - X.n0 | ? | 327 | - | - | - | no single layer: ends on li1/nwell and li1/nwell/pdiff |
| R26 | X.n2 - X.t1 | ? | 220.9 | - | - | - | no single layer: ends on li1/met1/ndiff and met1/ndiff/poly |
| R27 | X.n3 - X.t0 | ndiff | 220.6 | 0.2188 | 26.25 | 8.40 | end on licon/mcon cut (contact R may be included) |
| R28 | X.n6 - X.t4 | ndiff | 211.2 | 0.2188 | 26.25 | 8.05 | end on licon/mcon cut (contact R may be included) |
| R29 | X.n5 - X.n4 | ? | 194.3 | - | - | - | zero length |
| R30 | X.n2 - X.n1 | ? | 194.3 | - | - | - | zero length |
| R31 | X.n7 - X.n6 | ? | 134.6 | - | - | - | no single layer: ends on nwell/pdiff/poly and li1/met1/ndiff |
| R32 | X.n8 - X.n7 | ? | 40.81 | - | - | - | no single layer: ends on li1/nwell and nwell/pdiff/poly |
| R33 | X.n0 - X.t9 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R34 | X.n0 - X.t8 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon cut (contact R may be included) |
| R35 | X.n4 - X.t6 | ndiff | 26.25 | 0.2187 | 26.25 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R36 | X.n4 - X.t5 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R37 | X.n1 - X.t2 | ndiff | 26.25 | 0.2187 | 26.25 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R38 | X.n1 - X.t3 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R39 | X - X.n8 | li1 | 16.39 | 14.24 | 182.2 | 0.09 | end on licon/mcon cut (contact R may be included) |
| R40 | X.n6 - X.n5 | met1 | 9.671 | 2.966 | 0.3707 | 26.09 | end on licon/mcon cut (contact R may be included) |
| R41 | X.n6 - X | li1 | 6.401 | 0.5 | 6.4 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R42 | X.n5 - X.n3 | met1 | 0.5953 | 4.759 | 0.5948 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R43 | X.n3 - X.n2 | met1 | 0.3712 | 2.966 | 0.3707 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R44 | A.n3 - A.t4 | ? | 341 | - | - | - | no single layer: ends on li1/poly and met1/poly |
| R45 | A.n2 - A.t5 | poly | 329.4 | 6.833 | 329.4 | 1.00 |  |
| R46 | A.n0 - A.t0 | ? | 268.3 | - | - | - | no single layer: ends on poly and met1/poly |
| R47 | A - A.n3 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R48 | A.n1 - A.n0 | poly | 138.2 | 2.867 | 138.2 | 1.00 |  |
| R49 | A.n1 - A.t2 | poly | 130.1 | 2.7 | 130.1 | 1.00 |  |
| R50 | A.n0 - A.t1 | poly | 130.1 | 2.7 | 130.1 | 1.00 |  |
| R51 | A.n2 - A.t3 | poly | 130.1 | 5.1 | 245.8 | 0.53 |  |
| R52 | A.n2 - A.n1 | ? | 124.1 | - | - | - | no single layer: ends on poly and poly |
| R53 | A.n3 - A.n2 | poly | 28.79 | 0.5972 | 28.79 | 1.00 | end on licon cut (contact R may be included) |
| R54 | VPB.t4 - VPB.t0 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R55 | VPB - VPB.t1 | nwell | 275.8 | 0.14 | 133 | 2.07 |  |
| R56 | VPB.t3 - VPB.t4 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R57 | VPB.t2 - VPB.t3 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R58 | VPB.t1 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R59 | VNB.t0 - VNB.t1 | ? | 2194 | - | - | - | pwell/substrate resistor: not modelled |
| R60 | VNB - VNB.t5 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R61 | VNB.t3 - VNB.t4 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R62 | VNB.t2 - VNB.t3 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R63 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R64 | VNB.t7 - VNB.t0 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R65 | VNB.t6 - VNB.t7 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R66 | VNB.t5 - VNB.t6 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
