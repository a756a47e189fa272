# Extracted resistors: ugdc__isoand_2

From build/isoand_2/ugdc__isoand_2.pex.spice (values), ext/ugdc__isoand_2.res.ext (end positions) and ugdc__isoand_2.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): li1 12.8, met1 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n1 - VGND.t2 | ? | 196 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n1 - VGND.n0 | ? | 156.2 | - | - | - | no single layer: ends on li1/met1 and li1/ndiff |
| R2 | VGND.n0 - VGND.t0 | ndiff | 81.91 | 0.6771 | 81.25 | 1.01 | end on licon cut (contact R may be included) |
| R3 | VGND.n0 - VGND.t1 | ndiff | 22.48 | 0.1892 | 22.7 | 0.99 | end on licon cut (contact R may be included) |
| R4 | VGND - VGND.n1 | met1 | 0.916 | 4.878 | 0.6097 | 1.50 |  |
| R5 | X.n2 - X.n0 | li1 | 298.2 | 8.059 | 103.2 | 2.89 | end on licon cut (contact R may be included) |
| R6 | X.n2 - X.n1 | licon | 86.52 | - | - | - | zero length: contact resistance |
| R7 | X.n0 - X.t0 | pdiff | 24.63 | 0.125 | 24.63 | 1.00 | end on licon cut (contact R may be included) |
| R8 | X.n0 - X.t1 | pdiff | 24.63 | 0.125 | 24.62 | 1.00 | end on licon cut (contact R may be included) |
| R9 | X - X.n2 | li1 | 24.4 | 2.971 | 38.02 | 0.64 | end on licon cut (contact R may be included) |
| R10 | X.n1 - X.t3 | ndiff | 22.7 | 0.1892 | 22.7 | 1.00 | end on licon cut (contact R may be included) |
| R11 | X.n1 - X.t2 | ndiff | 22.7 | 0.1892 | 22.7 | 1.00 | end on licon cut (contact R may be included) |
| R12 | SLEEP_B.t0 - SLEEP_B.t1 | poly | 379.2 | 7.867 | 379.2 | 1.00 |  |
| R13 | SLEEP_B - SLEEP_B.t0 | ? | 306.3 | - | - | - | no single layer: ends on li1/poly and poly |
| R14 | A.t0 - A.t1 | poly | 379.2 | 7.867 | 379.2 | 1.00 |  |
| R15 | A - A.t0 | ? | 301.7 | - | - | - | no single layer: ends on li1/poly and poly |
| R16 | VPWR.n7 - VPWR.t0 | ? | 716.9 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R17 | VPWR.n3 - VPWR.t2 | ? | 283.5 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R18 | VPWR.n2 - VPWR.n1 | li1 | 246.2 | 4.382 | 56.09 | 4.39 |  |
| R19 | VPWR.n1 - VPWR.t3 | pdiff | 100.6 | 0.5156 | 101.6 | 0.99 |  |
| R20 | VPWR.n6 - VPWR.n5 | ? | 36.14 | - | - | - | ambiguous: li1/met1 |
| R21 | VPWR.n8 - VPWR.n7 | ? | 27.75 | - | - | - | ambiguous: li1/met1 |
| R22 | VPWR.n5 - VPWR.n2 | ? | 24.85 | - | - | - | ambiguous: li1/met1 |
| R23 | VPWR.n1 - VPWR.t1 | pdiff | 24.74 | 0.1205 | 23.75 | 1.04 |  |
| R24 | VPWR.n3 - VPWR.n2 | ? | 18.11 | - | - | - | ambiguous: li1/met1 |
| R25 | VPWR.n7 - VPWR.n6 | ? | 17.69 | - | - | - | ambiguous: li1/met1 |
| R26 | VPWR.n5 - VPWR.n4 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R27 | VPWR.n6 - VPWR.n0 | mcon | 9.3 | - | - | - | zero length: contact resistance |
| R28 | VPWR.n4 - VPWR.n3 | ? | 0.9805 | - | - | - | ambiguous: li1/met1 |
| R29 | VPWR.n4 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R30 | VPWR.n8 - VPWR.n0 | ? | 0.1229 | - | - | - | ambiguous: li1/met1 |
| R31 | VPWR - VPWR.n8 | met1 | 0.06172 | 0.08507 | 0.01063 | 5.80 | end on mcon cut (contact R may be included) |
| R32 | VPB - VPB.t0 | nwell | 357.5 | 0.2776 | 263.7 | 1.36 |  |
| R33 | VPB.t3 - VPB.t1 | nwell | 314.1 | 0.3306 | 314.1 | 1.00 |  |
| R34 | VPB.t1 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R35 | VPB.t0 - VPB.t3 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R36 | VNB - VNB.t0 | ? | 1617 | - | - | - | pwell/substrate resistor: not modelled |
| R37 | VNB.t3 - VNB.t1 | ? | 1420 | - | - | - | pwell/substrate resistor: not modelled |
| R38 | VNB.t1 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
| R39 | VNB.t0 - VNB.t3 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
