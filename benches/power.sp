Reslume active power and power-down current
.include circuits/reslume_top.spice

* supplies, inputs at mid-scale, bench clock and the macro, ramped up in power-down
.param supply_ramp=0.5u input_fs=0
.include benches/reslume_pins.inc

* wake, run, enter power-down from a running modulator, wake again
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.0105u {0.9*vdd} 1.011u {0.8*vdd} 1.0115u {0.7*vdd}
+ 1.012u {0.6*vdd} 1.0125u {0.5*vdd} 1.013u {0.4*vdd} 1.0135u {0.3*vdd} 1.014u {0.2*vdd}
+ 1.0145u {0.1*vdd} 1.015u 0 55.7u 0 55.7005u {0.1*vdd} 55.701u {0.2*vdd} 55.7015u {0.3*vdd}
+ 55.702u {0.4*vdd} 55.7025u {0.5*vdd} 55.703u {0.6*vdd} 55.7035u {0.7*vdd} 55.704u {0.8*vdd}
+ 55.7045u {0.9*vdd} 55.705u {vdd} 90.854u {vdd} 90.8545u {0.9*vdd} 90.855u {0.8*vdd}
+ 90.8555u {0.7*vdd} 90.856u {0.6*vdd} 90.8565u {0.5*vdd} 90.857u {0.4*vdd} 90.8575u {0.3*vdd}
+ 90.858u {0.2*vdd} 90.8585u {0.1*vdd} 90.859u 0)

* a 100 Tohm shunt on every node for the floating switch nodes, about 10 fA a node
.option rshunt=1e14

* 25 ns steps at most, as in the density deck: with 100 ns the ss_cold run
* stopped at the end of the first CLK period (timestep too small at vrefp)
.tran 50n 148u 0 25n uic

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
