Reslume ones density from power-down at a DC input
.include circuits/reslume_top.spice

* supplies, inputs, bench clock and the macro, ramped up in power-down
.param supply_ramp=0.5u
.include benches/reslume_pins.inc

* PD falls 10 ns after a CLK rising edge, the slowest phase for READY, since the
* clock enable then waits for CLK to fall and the first edge for the next rise
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.0105u {0.9*vdd} 1.011u {0.8*vdd} 1.0115u {0.7*vdd}
+ 1.012u {0.6*vdd} 1.0125u {0.5*vdd} 1.013u {0.4*vdd} 1.0135u {0.3*vdd} 1.014u {0.2*vdd}
+ 1.0145u {0.1*vdd} 1.015u 0)

* a 100 Tohm shunt on every node for the floating switch nodes, about 10 fA a node
.option rshunt=1e14

* READY within about 10 us, then 256 cycles
* 25 ns steps at most; with 100 ns the run stopped more often (timestep too small)
.tran 5n 517u 0 25n uic

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(dout) v(xdut.run) v(xdut.int_rst) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vg2p) v(xdut.vg2n)
run
set wr_singlescale
set wr_vecnames
wrdata density.txt v(clk) v(pd) v(ready) v(dout) v(xdut.run) v(xdut.int_rst) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vg2p) v(xdut.vg2n)
rusage all
quit
.endc
.end
