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

* bench clock, 512 kHz, 5 ns edges, through 200 ohm
vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 971.5625n 1953.125n)
rclk clk_source clk 200
* pin wiring
cclk clk 0 50f

* PD falls 10 ns after a CLK rising edge
vpd pd_source 0 pwl(0 0 0.5u {vdd} 1.01u {vdd} 1.015u 0)
rpd pd_source pd 200
cpd pd 0 50f

xdut vdd 0 clk pd vinp vinn vrefp vrefn dout ready reslume_top

* next stage: a flip-flop input and its wiring
cdout dout 0 10f
cready ready 0 10f

* a 100 Tohm shunt on every node for the floating switch nodes, about 10 fA a node
.option rshunt=1e14

* READY within about 15 us, then 256 cycles
* 25 ns steps at most; with 100 ns the run stopped more often (timestep too small)
.tran 5n 517u 0 25n uic

.control
save v(clk) v(pd) v(ready) v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.vg2p) v(xdut.vg2n)
run
set wr_singlescale
set wr_vecnames
wrdata density.txt v(clk) v(pd) v(ready) v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.vg2p) v(xdut.vg2n)
quit
.endc
.end
