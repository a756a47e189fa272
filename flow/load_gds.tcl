# Shared by the Magic batch scripts: read $UGDC_GDS read-only and load $UGDC_TOP.
gds readonly true
gds read $::env(UGDC_GDS)
load $::env(UGDC_TOP)
select top cell
