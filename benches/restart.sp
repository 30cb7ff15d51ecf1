Reslume power-on with PD low, then a 1 us PD pulse after READY

.include circuits/reslume_top.spice

* supply, references and inputs ramp up together over 10 us with PD low
vsup vdd 0 pwl(0 0 10u {vdd})
vrp refp_source 0 pwl(0 0 10u 0.8)
rrp refp_source vrefp 50
vrn refn_source 0 pwl(0 0 10u 0.3)
rrn refn_source vrefn 50

* TIA model at mid-scale, 1 kohm source impedance on each side
vip inp_source 0 pwl(0 0 10u 0.55)
rip inp_source vinp 1k
vin inn_source 0 pwl(0 0 10u 0.55)
rin inn_source vinn 1k

* bench clock, 512 kHz, through 200 ohm, running through the supply ramp
* Each 5 ns edge is a linear ramp with a breakpoint every 0.5 ns, which bounds
* the solver's step across it.
vclk clk_source 0 pwl(0 0 1u 0 1.0005u {0.1*vdd} 1.001u {0.2*vdd} 1.0015u {0.3*vdd} 1.002u {0.4*vdd}
+ 1.0025u {0.5*vdd} 1.003u {0.6*vdd} 1.0035u {0.7*vdd} 1.004u {0.8*vdd} 1.0045u {0.9*vdd} 1.005u {vdd}
+ 1.9765625u {vdd} 1.9770625u {0.9*vdd} 1.9775625u {0.8*vdd} 1.9780625u {0.7*vdd} 1.9785625u {0.6*vdd}
+ 1.9790625u {0.5*vdd} 1.9795625u {0.4*vdd} 1.9800625u {0.3*vdd} 1.9805625u {0.2*vdd} 1.9810625u {0.1*vdd}
+ 1.9815625u 0 2.953125u 0) r=1u
rclk clk_source clk 200
cclk clk 0 50f

* PD pulse of 1 us between the CLK rising edges at 24.44 us and 26.39 us,
* fully low 5 ns before the second, so the restart races that edge
vpd pd_source 0 pwl(0 0 25.385625u 0 25.386125u {0.1*vdd} 25.386625u {0.2*vdd} 25.387125u {0.3*vdd}
+ 25.387625u {0.4*vdd} 25.388125u {0.5*vdd} 25.388625u {0.6*vdd} 25.389125u {0.7*vdd}
+ 25.389625u {0.8*vdd} 25.390125u {0.9*vdd} 25.390625u {vdd} 26.380625u {vdd} 26.381125u {0.9*vdd}
+ 26.381625u {0.8*vdd} 26.382125u {0.7*vdd} 26.382625u {0.6*vdd} 26.383125u {0.5*vdd}
+ 26.383625u {0.4*vdd} 26.384125u {0.3*vdd} 26.384625u {0.2*vdd} 26.385125u {0.1*vdd} 26.385625u 0)
rpd pd_source pd 200
cpd pd 0 50f

xdut vdd 0 clk pd vinp vinn vrefp vrefn dout ready reslume_top

* next stage: a flip-flop input and its wiring
cdout dout 0 10f
cready ready 0 10f

* a 100 Tohm shunt on every node for the floating switch nodes, about 10 fA a node
.option rshunt=1e14

.tran 5n 40u 0 25n uic

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(ready) v(xdut.run) v(xdut.int_rst) v(xdut.o1p) v(xdut.o1n)
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(vdd) v(clk) v(pd) v(ready) v(xdut.run) v(xdut.int_rst) v(xdut.o1p) v(xdut.o1n)
quit
.endc
.end
