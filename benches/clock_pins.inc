* bench clock, 512 kHz, through 200 ohm, rising edges at 1 us + k * 1953.125 ns
* Each 5 ns edge is a linear ramp with a breakpoint every 0.5 ns, which bounds
* the solver's step across it; with pulse edges the whole-circuit runs stopped
* (timestep too small). It keeps running in power-down.
vclk clk_source 0 pwl(0 0 1u 0 1.0005u {0.1*vdd} 1.001u {0.2*vdd} 1.0015u {0.3*vdd} 1.002u {0.4*vdd}
+ 1.0025u {0.5*vdd} 1.003u {0.6*vdd} 1.0035u {0.7*vdd} 1.004u {0.8*vdd} 1.0045u {0.9*vdd} 1.005u {vdd}
+ 1.9765625u {vdd} 1.9770625u {0.9*vdd} 1.9775625u {0.8*vdd} 1.9780625u {0.7*vdd} 1.9785625u {0.6*vdd}
+ 1.9790625u {0.5*vdd} 1.9795625u {0.4*vdd} 1.9800625u {0.3*vdd} 1.9805625u {0.2*vdd} 1.9810625u {0.1*vdd}
+ 1.9815625u 0 2.953125u 0) r=1u
rclk clk_source clk 200
* pin wiring
cclk clk 0 50f

* PD pin through 200 ohm; each deck drives pd_source with its own edges
rpd pd_source pd 200
cpd pd 0 50f
