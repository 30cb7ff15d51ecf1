* top level of the datasheet table tests: it instantiates both library cells, so it is no block
.subckt top in out vdd vss
xa in mid vdd vss amp
xb mid vdd vss bias
* a comment that names the cell int is not read
.ends
