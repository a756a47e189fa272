# Extracted resistors: ugdc__tap_vddl

From build/tap_vddl/ugdc__tap_vddl.pex.spice (values), ext/ugdc__tap_vddl.res.ext (end positions) and ugdc__tap_vddl.gds (layers). Expected = squares x sheet resistance of the default extract style of sky130A.tech. Report only; layer '?' means it could not be told from the geometry (see the note).

No extracted resistors.
