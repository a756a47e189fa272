# Extracted resistors: ugdc__isoand_1

From build/isoand_1/ugdc__isoand_1.pex.spice (values), ext/ugdc__isoand_1.res.ext (end positions) and ugdc__isoand_1.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): met1 0.125, ndiff 120, nwell 950, pdiff 197, poly 48.2.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND - VGND.n0 | ? | 157.6 | - | - | - | no single layer: ends on met1 and li1/ndiff |
| R1 | VGND.n0 - VGND.t0 | ndiff | 81.91 | 0.6771 | 81.25 | 1.01 | end on licon cut (contact R may be included) |
| R2 | VGND.n0 - VGND.t1 | ndiff | 22.48 | 0.1892 | 22.7 | 0.99 | end on licon cut (contact R may be included) |
| R3 | X.n0 - X.t0 | ? | 322.9 | - | - | - | no single layer: ends on ndiff/poly and nwell/pdiff/poly |
| R4 | X.n0 - X.t1 | ? | 124.9 | - | - | - | zero length |
| R5 | X - X.n0 | ? | 24.73 | - | - | - | no single layer: ends on li1/ndiff and ndiff/poly |
| R6 | SLEEP_B.t0 - SLEEP_B.t1 | poly | 343.8 | 7.133 | 343.8 | 1.00 |  |
| R7 | SLEEP_B - SLEEP_B.t0 | ? | 306.3 | - | - | - | no single layer: ends on li1/poly and poly |
| R8 | A.t0 - A.t1 | poly | 343.8 | 7.133 | 343.8 | 1.00 |  |
| R9 | A - A.t0 | ? | 301.7 | - | - | - | no single layer: ends on li1/poly and poly |
| R10 | VPWR.n1 - VPWR.t0 | ? | 752.4 | - | - | - | no single layer: ends on li1/met1/nwell and nwell/pdiff/poly |
| R11 | VPWR.n1 - VPWR.n0 | ? | 258.8 | - | - | - | no single layer: ends on li1/met1/nwell and li1/nwell/pdiff |
| R12 | VPWR.n0 - VPWR.t2 | pdiff | 154 | 0.7738 | 152.4 | 1.01 | end on licon cut (contact R may be included) |
| R13 | VPWR.n0 - VPWR.t1 | pdiff | 24.49 | 0.125 | 24.63 | 0.99 | end on licon cut (contact R may be included) |
| R14 | VPWR - VPWR.n1 | met1 | 0.4437 | 0.9286 | 0.1161 | 3.82 |  |
| R15 | VPB - VPB.t0 | nwell | 342.2 | 0.3651 | 346.9 | 0.99 |  |
| R16 | VPB.t2 - VPB.t1 | nwell | 314.1 | 0.3306 | 314.1 | 1.00 |  |
| R17 | VPB.t0 - VPB.t2 | nwell | 219.6 | 0.2312 | 219.6 | 1.00 |  |
| R18 | VNB - VNB.t0 | ? | 1548 | - | - | - | pwell/substrate resistor: not modelled |
| R19 | VNB.t2 - VNB.t1 | ? | 1420 | - | - | - | pwell/substrate resistor: not modelled |
| R20 | VNB.t0 - VNB.t2 | ? | 993.2 | - | - | - | pwell/substrate resistor: not modelled |
