# Extracted resistors: ugdc__isoor_1

From build/isoor_1/ugdc__isoor_1.pex.spice (values), ext/ugdc__isoor_1.res.ext (end positions) and ugdc__isoor_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n1 - VGND.t1 | ? | 309.5 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n1 - VGND.n0 | li1 | 153.8 | 4.324 | 55.34 | 2.78 | end on mcon cut (contact R may be included) |
| R2 | VGND.n0 - VGND.t0 | ndiff | 132.2 | 1.107 | 132.9 | 0.99 |  |
| R3 | VGND.n0 - VGND.t2 | ndiff | 22.56 | 0.1824 | 21.89 | 1.03 |  |
| R4 | VGND - VGND.n1 | met1 | 0.2991 | 3.316 | 0.4145 | 0.72 | end on mcon cut (contact R may be included) |
| R5 | X.n0 - X.t0 | ? | 322.9 | - | - | - | no single layer: ends on ndiff/poly and nwell/pdiff/poly |
| R6 | X.n0 - X.t1 | ? | 124.9 | - | - | - | zero length |
| R7 | X - X.n0 | ? | 24.73 | - | - | - | no single layer: ends on li1/ndiff and ndiff/poly |
| R8 | SLEEP.t0 - SLEEP.t1 | poly | 369.5 | 7.667 | 369.5 | 1.00 |  |
| R9 | SLEEP - SLEEP.t0 | ? | 316 | - | - | - | no single layer: ends on li1/poly and poly |
| R10 | A.n0 - A.t1 | ? | 177.3 | - | - | - | no single layer: ends on li1/met2/poly and nwell/poly |
| R11 | A - A.n0 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R12 | A.n0 - A.t0 | ? | 132.3 | - | - | - | no single layer: ends on li1/met2/poly and poly |
| R13 | VPWR - VPWR.n0 | ? | 255.7 | - | - | - | no single layer: ends on met1/nwell and li1/nwell/pdiff |
| R14 | VPWR.n0 - VPWR.t1 | pdiff | 142.1 | 0.7266 | 143.1 | 0.99 |  |
| R15 | VPWR.n0 - VPWR.t0 | pdiff | 24.74 | 0.1205 | 23.75 | 1.04 |  |
| R16 | VPB.t2 - VPB.t1 | nwell | 383.1 | 0.4032 | 383.1 | 1.00 |  |
| R17 | VPB - VPB.t0 | nwell | 337.1 | 0.3255 | 309.3 | 1.09 |  |
| R18 | VPB.t0 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R19 | VNB.t2 - VNB.t1 | ? | 1732 | - | - | - | pwell/substrate resistor: not modelled |
| R20 | VNB - VNB.t0 | ? | 1524 | - | - | - | pwell/substrate resistor: not modelled |
| R21 | VNB.t0 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
