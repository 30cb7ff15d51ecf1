Reslume ones density from power-down at a DC input
.include circuits/reslume_top.spice

* supply and references ramp up in power-down, since the operating point of the
* whole circuit with its floating switch nodes does not converge
vsup vdd 0 pwl(0 0 0.5u {vdd})
vrp refp_source 0 pwl(0 0 0.5u 0.8)
rrp refp_source vrefp 50
vrn refn_source 0 pwl(0 0 0.5u 0.3)
rrn refn_source vrefn 50

* TIA model: DC level with 1 kohm source impedance on each side
vip inp_source 0 pwl(0 0 0.5u {0.55 + 0.25*input_fs})
rip inp_source vinp 1k
vin inn_source 0 pwl(0 0 0.5u {0.55 - 0.25*input_fs})
rin inn_source vinn 1k

* bench clock, 512 kHz, through 200 ohm
* Each 5 ns edge is a linear ramp with a breakpoint every 0.5 ns, which bounds
* the solver's step across it; with pulse edges the run stopped (timestep too small).
vclk clk_source 0 pwl(0 0 1u 0 1.0005u {0.1*vdd} 1.001u {0.2*vdd} 1.0015u {0.3*vdd} 1.002u {0.4*vdd}
+ 1.0025u {0.5*vdd} 1.003u {0.6*vdd} 1.0035u {0.7*vdd} 1.004u {0.8*vdd} 1.0045u {0.9*vdd} 1.005u {vdd}
+ 1.9765625u {vdd} 1.9770625u {0.9*vdd} 1.9775625u {0.8*vdd} 1.9780625u {0.7*vdd} 1.9785625u {0.6*vdd}
+ 1.9790625u {0.5*vdd} 1.9795625u {0.4*vdd} 1.9800625u {0.3*vdd} 1.9805625u {0.2*vdd} 1.9810625u {0.1*vdd}
+ 1.9815625u 0 2.953125u 0) r=1u
rclk clk_source clk 200
* pin wiring
cclk clk 0 50f

* PD falls 10 ns after a CLK rising edge, the slowest phase for READY, since the
* clock enable then waits for CLK to fall and the first edge for the next rise
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.0105u {0.9*vdd} 1.011u {0.8*vdd} 1.0115u {0.7*vdd}
+ 1.012u {0.6*vdd} 1.0125u {0.5*vdd} 1.013u {0.4*vdd} 1.0135u {0.3*vdd} 1.014u {0.2*vdd}
+ 1.0145u {0.1*vdd} 1.015u 0)
rpd pd_source pd 200
cpd pd 0 50f

xdut vdd 0 clk pd vinp vinn vrefp vrefn dout ready reslume_top

* next stage: a flip-flop input and its wiring
cdout dout 0 10f
cready ready 0 10f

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
