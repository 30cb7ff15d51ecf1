Comparator offset and first-stage integration time at the corner, for the model

vdd vdd 0 {vdd}

* 512 kHz clock, decisions on the rising edges at 1 us + k * 1953.125 ns
vclk clk_src 0 pulse(0 {vdd} 997.5n 5n 5n 971.5625n 1953.125n)
rclk clk_src clk 200
vclr clr_src 0 0
rclr clr_src clr 200

* differential ramp of 0.25 mV a cycle from -8 mV to +8 mV and back, wide enough
* for a 4-sigma comparator offset
* about 0.55 V, half of it on each side
vcm cm 0 0.55
vrp src_p cm pwl(0 -4m 0.5u -4m 125.5u 4m 250.5u -4m)
vrn cm src_n pwl(0 -4m 0.5u -4m 125.5u 4m 250.5u -4m)
rinp src_p inp 1k
rinn src_n inn 1k

xdut inp inn clk clr d db vdd 0 reslume_comparator

* DAC gating gates and DOUT buffer, about 30 fF a side
xcd d 0 cap_cmim w=4.4u l=4.4u
xcdb db 0 cap_cmim w=4.4u l=4.4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1n 250.5u 0 2n

* each threshold is known to within one step, their mean to within half a step
let vh = 0.5 * v(vdd)[0]
let vdiff = v(src_p) - v(src_n)
meas tran tup when v(d)=$&vh rise=1 td=2.5u
meas tran vup find vdiff at=$&tup
meas tran tdown when v(d)=$&vh fall=1 td=126u
meas tran vdown find vdiff at=$&tdown
print vup vdown

* the first stage of the first decisions, for its integration time
linearize v(clk) v(xdut.dn) v(xdut.dp)
wrdata model_comparator_stage.txt v(clk) v(xdut.dn) v(xdut.dp)
echo model deck done
quit
.endc
.end
