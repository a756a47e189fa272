# Extracted resistors: ugdc__isoor_2

From build/isoor_2/ugdc__isoor_2.pex.spice (values), ext/ugdc__isoor_2.res.ext (end positions) and ugdc__isoor_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n7 - VGND.t1 | ? | 291.5 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n3 - VGND.t3 | ? | 195.3 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND.n2 - VGND.n1 | li1 | 144.8 | 3.971 | 50.82 | 2.85 | end on licon/mcon cut (contact R may be included) |
| R3 | VGND.n1 - VGND.t0 | ndiff | 115.7 | 0.9688 | 116.3 | 0.99 | end on licon cut (contact R may be included) |
| R4 | VGND.n6 - VGND.n5 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R5 | VGND.n5 - VGND.n2 | ? | 32 | - | - | - | ambiguous: li1/met1 |
| R6 | VGND.n8 - VGND.n7 | ? | 24.74 | - | - | - | ambiguous: li1/met1 |
| R7 | VGND.n1 - VGND.t2 | ndiff | 22.48 | 0.1824 | 21.89 | 1.03 | end on licon cut (contact R may be included) |
| R8 | VGND.n7 - VGND.n6 | ? | 20.71 | - | - | - | ambiguous: li1/met1 |
| R9 | VGND.n3 - VGND.n2 | ? | 11.17 | - | - | - | ambiguous: li1/met1 |
| R10 | VGND.n5 - VGND.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R11 | VGND.n6 - VGND.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R12 | VGND.n4 - VGND.n3 | ? | 0.7689 | - | - | - | ambiguous: li1/met1 |
| R13 | VGND.n4 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R14 | VGND.n8 - VGND.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R15 | VGND - VGND.n8 | met1 | 0.06172 | 0.08507 | 0.01063 | 5.80 | end on mcon cut (contact R may be included) |
| R16 | X.n2 - X.n0 | li1 | 298.2 | 8.059 | 103.2 | 2.89 | end on licon cut (contact R may be included) |
| R17 | X.n2 - X.n1 | licon | 86.52 | - | - | - | zero length: contact resistance |
| R18 | X.n0 - X.t0 | pdiff | 24.63 | 0.125 | 24.62 | 1.00 | end on licon cut (contact R may be included) |
| R19 | X.n0 - X.t1 | pdiff | 24.63 | 0.125 | 24.63 | 1.00 | end on licon cut (contact R may be included) |
| R20 | X - X.n2 | li1 | 24.4 | 2.971 | 38.02 | 0.64 | end on licon cut (contact R may be included) |
| R21 | X.n1 - X.t3 | ndiff | 22.7 | 0.1892 | 22.7 | 1.00 | end on licon cut (contact R may be included) |
| R22 | X.n1 - X.t2 | ndiff | 22.7 | 0.1892 | 22.7 | 1.00 | end on licon cut (contact R may be included) |
| R23 | SLEEP.t0 - SLEEP.t1 | poly | 411.3 | 8.533 | 411.3 | 1.00 |  |
| R24 | SLEEP - SLEEP.t0 | ? | 306.3 | - | - | - | no single layer: ends on li1/poly and poly |
| R25 | A.n0 - A.t1 | ? | 209.4 | - | - | - | no single layer: ends on li1/met2/poly and nwell/poly |
| R26 | A - A.n0 | li1 | 164.4 | 0.9706 | 12.42 | 13.23 | end on licon cut (contact R may be included) |
| R27 | A.n0 - A.t0 | ? | 141.9 | - | - | - | no single layer: ends on li1/met2/poly and poly |
| R28 | VPWR.n1 - VPWR.t1 | ? | 283.3 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R29 | VPWR.n1 - VPWR.n0 | li1 | 258.7 | 3.206 | 41.04 | 6.31 | end on licon/mcon cut (contact R may be included) |
| R30 | VPWR.n0 - VPWR.t2 | pdiff | 108.3 | 0.5536 | 109.1 | 0.99 | end on licon cut (contact R may be included) |
| R31 | VPWR.n0 - VPWR.t0 | pdiff | 28.25 | 0.1205 | 23.75 | 1.19 | end on licon cut (contact R may be included) |
| R32 | VPWR - VPWR.n1 | met1 | 0.8928 | 3.316 | 0.4145 | 2.15 | end on mcon cut (contact R may be included) |
| R33 | VPB.t3 - VPB.t1 | nwell | 383.1 | 0.4032 | 383.1 | 1.00 |  |
| R34 | VPB - VPB.t0 | nwell | 337.1 | 0.2469 | 234.6 | 1.44 |  |
| R35 | VPB.t1 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R36 | VPB.t0 - VPB.t3 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R37 | VNB.t3 - VNB.t1 | ? | 1732 | - | - | - | pwell/substrate resistor: not modelled |
| R38 | VNB - VNB.t0 | ? | 1524 | - | - | - | pwell/substrate resistor: not modelled |
| R39 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R40 | VNB.t0 - VNB.t3 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
