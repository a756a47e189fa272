# Extracted resistors: ugdc__ls_lh_1

From build/ls_lh_1/ugdc__ls_lh_1.pex.spice (values), ext/ugdc__ls_lh_1.res.ext (end positions) and ugdc__ls_lh_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, met2 0.125, ndiff 120, nwell 950, pdiff 197.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n0 - VGND.t1 | ? | 255.7 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n0 - VGND.t0 | ? | 182.1 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND - VGND.n0 | met1 | 0.4541 | 3.48 | 0.4349 | 1.04 | end on mcon cut (contact R may be included) |
| R3 | VDDL.n0 - VDDL.t0 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R4 | VDDL - VDDL.n0 | met2 | 167.2 | 10.32 | 1.29 | 129.56 | end on licon/mcon cut (contact R may be included) |
| R5 | VDDL.n0 - VDDL.t1 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R6 | A.n0 - A.t1 | ? | 222.6 | - | - | - | no single layer: ends on li1/met1/met2/poly and poly |
| R7 | A.n1 - A.t0 | ? | 157.5 | - | - | - | no single layer: ends on li1/met1/met2/poly and ndiff/poly |
| R8 | A.n1 - A.n0 | ? | 152 | - | - | - | zero length |
| R9 | A.n0 - A.t2 | ? | 142.3 | - | - | - | no single layer: ends on li1/met1/met2/poly and nwell/poly |
| R10 | A - A.n1 | li1 | 12.42 | 0.9706 | 12.42 | 1.00 | end on licon/mcon cut (contact R may be included) |
| R11 | VPWR.n1 - VPWR.n0 | li1 | 684.3 | 6.912 | 88.47 | 7.74 | end on licon cut (contact R may be included) |
| R12 | VPWR.n1 - VPWR.t0 | ? | 424 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R13 | VPWR.n0 - VPWR.t1 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R14 | VPWR.n0 - VPWR.t2 | pdiff | 65.67 | 0.3333 | 65.67 | 1.00 | end on licon cut (contact R may be included) |
| R15 | VPWR - VPWR.n1 | met1 | 0.2373 | 4.602 | 0.5753 | 0.41 |  |
| R16 | X.n0 - X.t1 | ? | 484 | - | - | - | no single layer: ends on li1/ndiff and nwell/pdiff/poly |
| R17 | X.n0 - X.t0 | ndiff | 211.2 | 0.2188 | 26.25 | 8.05 | end on licon cut (contact R may be included) |
| R18 | X - X.n0 | li1 | 6.401 | 0.5 | 6.4 | 1.00 | end on licon cut (contact R may be included) |
| R19 | VPB.t1 - VPB.t0 | nwell | 485.2 | 0.5108 | 485.2 | 1.00 |  |
| R20 | VPB.t2 - VPB.t3 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R21 | VPB.t0 - VPB.t4 | nwell | 280.9 | 0.2957 | 280.9 | 1.00 |  |
| R22 | VPB - VPB.t1 | nwell | 275.8 | 0.1718 | 163.2 | 1.69 |  |
| R23 | VPB.t4 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R24 | VNB.t0 - VNB.t2 | ? | 3534 | - | - | - | pwell/substrate resistor: not modelled |
| R25 | VNB.t1 - VNB.t0 | ? | 2194 | - | - | - | pwell/substrate resistor: not modelled |
| R26 | VNB - VNB.t1 | ? | 1247 | - | - | - | pwell/substrate resistor: not modelled |
