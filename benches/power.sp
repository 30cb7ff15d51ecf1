Reslume active power and power-down current
.include circuits/reslume_top.spice

* supply and references ramp up in power-down, since the operating point of the
* whole circuit with its floating switch nodes does not converge
vsup vdd 0 pwl(0 0 0.5u {vdd})
vrp refp_source 0 pwl(0 0 0.5u 0.8)
rrp refp_source vrefp 50
vrn refn_source 0 pwl(0 0 0.5u 0.3)
rrn refn_source vrefn 50

* TIA model at mid-scale, 1 kohm source impedance on each side
vip inp_source 0 pwl(0 0 0.5u 0.55)
rip inp_source vinp 1k
vin inn_source 0 pwl(0 0 0.5u 0.55)
rin inn_source vinn 1k

* bench clock, 512 kHz, through 200 ohm
* Each 5 ns edge is a linear ramp with a breakpoint every 0.5 ns, which bounds
* the solver's step across it; with pulse edges the run stopped (timestep too small).
* It keeps running in power-down.
vclk clk_source 0 pwl(0 0 1u 0 1.0005u {0.1*vdd} 1.001u {0.2*vdd} 1.0015u {0.3*vdd} 1.002u {0.4*vdd}
+ 1.0025u {0.5*vdd} 1.003u {0.6*vdd} 1.0035u {0.7*vdd} 1.004u {0.8*vdd} 1.0045u {0.9*vdd} 1.005u {vdd}
+ 1.9765625u {vdd} 1.9770625u {0.9*vdd} 1.9775625u {0.8*vdd} 1.9780625u {0.7*vdd} 1.9785625u {0.6*vdd}
+ 1.9790625u {0.5*vdd} 1.9795625u {0.4*vdd} 1.9800625u {0.3*vdd} 1.9805625u {0.2*vdd} 1.9810625u {0.1*vdd}
+ 1.9815625u 0 2.953125u 0) r=1u
rclk clk_source clk 200
* pin wiring
cclk clk 0 50f

* wake, run, enter power-down from a running modulator, wake again
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.0105u {0.9*vdd} 1.011u {0.8*vdd} 1.0115u {0.7*vdd}
+ 1.012u {0.6*vdd} 1.0125u {0.5*vdd} 1.013u {0.4*vdd} 1.0135u {0.3*vdd} 1.014u {0.2*vdd}
+ 1.0145u {0.1*vdd} 1.015u 0 55.7u 0 55.7005u {0.1*vdd} 55.701u {0.2*vdd} 55.7015u {0.3*vdd}
+ 55.702u {0.4*vdd} 55.7025u {0.5*vdd} 55.703u {0.6*vdd} 55.7035u {0.7*vdd} 55.704u {0.8*vdd}
+ 55.7045u {0.9*vdd} 55.705u {vdd} 90.854u {vdd} 90.8545u {0.9*vdd} 90.855u {0.8*vdd}
+ 90.8555u {0.7*vdd} 90.856u {0.6*vdd} 90.8565u {0.5*vdd} 90.857u {0.4*vdd} 90.8575u {0.3*vdd}
+ 90.858u {0.2*vdd} 90.8585u {0.1*vdd} 90.859u 0)
rpd pd_source pd 200
cpd pd 0 50f

xdut vdd 0 clk pd vinp vinn vrefp vrefn dout ready reslume_top

* next stage: a flip-flop input and its wiring
cdout dout 0 10f
cready ready 0 10f

* a 100 Tohm shunt on every node for the floating switch nodes, about 10 fA a node
.option rshunt=1e14

.tran 50n 148u 0 100n uic

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(dout) v(vdd) i(vsup) v(vrefp) i(vrp) v(vrefn) i(vrn) v(vinp) i(vip) v(vinn) i(vin)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) v(pd) v(ready) v(dout) v(vdd) i(vsup) v(vrefp) i(vrp) v(vrefn) i(vrn) v(vinp) i(vip) v(vinn) i(vin)
quit
.endc
.end
