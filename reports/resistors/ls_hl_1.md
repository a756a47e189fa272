# Extracted resistors: ugdc__ls_hl_1

From build/ls_hl_1/ugdc__ls_hl_1.pex.spice (values), ext/ugdc__ls_hl_1.res.ext (end positions) and ugdc__ls_hl_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND - VGND.n0 | ? | 230 | - | - | - | no single layer: ends on met1 and li1/met1/ndiff |
| R1 | VGND.n0 - VGND.t0 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R2 | VGND.n0 - VGND.t1 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R3 | VPWR - VPWR.t0 | ? | 716.6 | - | - | - | no single layer: ends on met1/nwell and nwell/pdiff/poly |
| R4 | A.n1 - A.t2 | ? | 341 | - | - | - | no single layer: ends on li1/poly and met1/poly |
| R5 | A.n0 - A.t3 | poly | 271.5 | 5.633 | 271.5 | 1.00 |  |
| R6 | A.n0 - A.t0 | ? | 254.3 | - | - | - | no single layer: ends on poly and met1/poly |
| R7 | A - A.n1 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R8 | A.n0 - A.t1 | poly | 130.1 | 5.1 | 245.8 | 0.53 |  |
| R9 | A.n1 - A.n0 | poly | 28.79 | 0.5972 | 28.79 | 1.00 | end on licon cut (contact R may be included) |
| R10 | VDDL.n2 - VDDL.n1 | met1 | 312.8 | 2.019 | 0.2524 | 1239.43 | end on licon/mcon/via cut (contact R may be included) |
| R11 | VDDL.n2 - VDDL.n0 | ? | 232.1 | - | - | - | no single layer: ends on li1/met1/met2/nwell/poly and li1/met1/ndiff |
| R12 | VDDL.n1 - VDDL.t3 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R13 | VDDL.n1 - VDDL.t2 | pdiff | 27.58 | 0.14 | 27.58 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R14 | VDDL.n0 - VDDL.t1 | ndiff | 26.25 | 0.2187 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R15 | VDDL.n0 - VDDL.t0 | ndiff | 26.25 | 0.2188 | 26.25 | 1.00 | end on licon cut (contact R may be included) |
| R16 | VDDL - VDDL.n2 | met2 | 0.3376 | 2.696 | 0.3371 | 1.00 | end on via cut (contact R may be included) |
| R17 | X.n3 - X.t4 | ? | 390.2 | - | - | - | no single layer: ends on li1/nwell and nwell/pdiff/poly |
| R18 | X.n2 - X.t3 | ? | 349.4 | - | - | - | zero length |
| R19 | X.n0 - X.t1 | ? | 220.9 | - | - | - | no single layer: ends on li1/met1/ndiff and met1/ndiff/poly |
| R20 | X.n0 - X.t0 | ndiff | 220.6 | 0.2187 | 26.25 | 8.40 | end on licon/mcon cut (contact R may be included) |
| R21 | X.n1 - X.t2 | ndiff | 211.2 | 0.2188 | 26.25 | 8.05 | end on licon/mcon cut (contact R may be included) |
| R22 | X.n2 - X.n1 | ? | 134.6 | - | - | - | no single layer: ends on nwell/pdiff/poly and li1/met1/ndiff |
| R23 | X.n3 - X.n2 | ? | 40.81 | - | - | - | no single layer: ends on li1/nwell and nwell/pdiff/poly |
| R24 | X - X.n3 | li1 | 30.07 | 14.24 | 182.2 | 0.17 | end on licon/mcon cut (contact R may be included) |
| R25 | X.n1 - X.n0 | met1 | 9.895 | 4.759 | 0.5948 | 16.64 | end on licon/mcon cut (contact R may be included) |
| R26 | X.n1 - X | li1 | 6.401 | 0.5 | 6.4 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R27 | VPB.t2 - VPB.t0 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R28 | VPB - VPB.t1 | nwell | 275.8 | 0.2224 | 211.3 | 1.31 |  |
| R29 | VPB.t1 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R30 | VNB.t0 - VNB.t1 | ? | 2194 | - | - | - | pwell/substrate resistor: not modelled |
| R31 | VNB - VNB.t3 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
| R32 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R33 | VNB.t3 - VNB.t0 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
