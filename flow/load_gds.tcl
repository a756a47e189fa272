# Shared by the Magic batch scripts: read $UGDC_GDS and load $UGDC_TOP. Read-only (the
# GDS is kept verbatim) unless the caller sets ugdc_writable, as extraction does to
# rename the cell before flattening a copy.
if {![info exists ugdc_writable]} { set ugdc_writable 0 }
gds readonly [expr {$ugdc_writable ? "false" : "true"}]
gds read $::env(UGDC_GDS)
load $::env(UGDC_TOP)
select top cell
