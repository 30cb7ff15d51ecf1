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

* bench clock, 512 kHz, 5 ns edges, through 200 ohm; it keeps running in power-down
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 971.5625n 1953.125n)
rclk clk_source clk 200
* pin wiring
cclk clk 0 50f

* wake, run, enter power-down from a running modulator, wake again
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.015u 0 55.7u 0 55.705u {vdd} 90.854u {vdd} 90.859u 0)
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
save v(clk) v(pd) v(ready) v(dout) v(vdd) i(vsup) v(vrefp) i(vrp) v(vrefn) i(vrn) v(vinp) i(vip) v(vinn) i(vin)
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) v(pd) v(ready) v(dout) v(vdd) i(vsup) v(vrefp) i(vrp) v(vrefn) i(vrn) v(vinp) i(vip) v(vinn) i(vin)
quit
.endc
.end
