# Extracted resistors: ugdc__fill_vddl

From build/fill_vddl/ugdc__fill_vddl.pex.spice (values), ext/ugdc__fill_vddl.res.ext (end positions) and ugdc__fill_vddl.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

Sheet resistance (ohm/sq): met1 0.125.

| resistor | nodes | layer | extracted ohm | squares | expected ohm | ratio | note |
|---|---|---|---:|---:|---:|---:|---|
| R0 | VGND.n0 - VGND.t0 | ? | 185 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R1 | VGND.n0 - VGND.t1 | ? | 184.6 | - | - | - | no single layer: ends on li1/met1 and ndiff/poly |
| R2 | VGND - VGND.n0 | met1 | 0.9263 | 2.255 | 0.2819 | 3.29 |  |
| R3 | VDDL - VDDL.t0 | ? | 259.9 | - | - | - | no single layer: ends on met2 and poly |
| R4 | VNB - VNB.t0 | ? | 1813 | - | - | - | pwell/substrate resistor: not modelled |
