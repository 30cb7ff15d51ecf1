Loop case of the datasheet table tests: the drawn cell and an included integrator
.include tests/cases/datasheet_int.spice
xint a b vdd 0 int
xdut b c vdd 0
+ amp
.end
