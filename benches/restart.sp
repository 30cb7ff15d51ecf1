Reslume power-on with PD high, then a 1 us PD pulse after READY

.include circuits/reslume_top.spice

* supplies and inputs at mid-scale ramp up together over 10 us, with the bench
* clock running through the ramp
.param supply_ramp=10u input_fs=0
.include benches/reslume_pins.inc

* PD follows VDD up, as the controller that drives it holds it in reset, and
* falls 10 ns after the CLK rising edge at 10.77 us, 0.78 us after the ramp
* PD pulse of 1 us between the CLK rising edges at 24.44 us and 26.39 us,
* fully low 5 ns before the second, so the restart races that edge
vpd pd_source 0 pwl(0 0 10u {vdd} 10.775625u {vdd} 10.776125u {0.9*vdd} 10.776625u {0.8*vdd}
+ 10.777125u {0.7*vdd} 10.777625u {0.6*vdd} 10.778125u {0.5*vdd} 10.778625u {0.4*vdd}
+ 10.779125u {0.3*vdd} 10.779625u {0.2*vdd} 10.780125u {0.1*vdd} 10.780625u 0
+ 25.385625u 0 25.386125u {0.1*vdd} 25.386625u {0.2*vdd} 25.387125u {0.3*vdd}
+ 25.387625u {0.4*vdd} 25.388125u {0.5*vdd} 25.388625u {0.6*vdd} 25.389125u {0.7*vdd}
+ 25.389625u {0.8*vdd} 25.390125u {0.9*vdd} 25.390625u {vdd} 26.380625u {vdd} 26.381125u {0.9*vdd}
+ 26.381625u {0.8*vdd} 26.382125u {0.7*vdd} 26.382625u {0.6*vdd} 26.383125u {0.5*vdd}
+ 26.383625u {0.4*vdd} 26.384125u {0.3*vdd} 26.384625u {0.2*vdd} 26.385125u {0.1*vdd} 26.385625u 0)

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
