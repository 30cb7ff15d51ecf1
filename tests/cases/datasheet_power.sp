Power case of the datasheet table tests: the top level
.include tests/cases/datasheet_top.spice
xdut in out vdd 0 top
.end
