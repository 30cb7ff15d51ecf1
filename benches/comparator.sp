Comparator decision time, supply current, clear and offset at 512 kHz

vdd vdd 0 {vdd}

* 512 kHz clock, decisions on the rising edges at 1 us + k * 1953.125 ns
vclk clk_src 0 pulse(0 {vdd} 997.5n 5n 5n 971.5625n 1953.125n)
rclk clk_src clk 200

* clear for the first three decisions, released while the latch is in reset
vclr clr_src 0 pwl(0 {vdd} 6200n {vdd} 6205n 0)
rclr clr_src clr 200

* differential input around 0.55 V, half of it on each side
* +1 mV during clear, then -1 mV and +1 mV in turn, then a ramp of 0.5 mV a cycle from -8 mV
vcm cm 0 0.55
vhp src_p cm pwl(0 0.5m 8312.5n 0.5m 8317.5n -0.5m 10265.625n -0.5m 10270.625n 0.5m
+ 12218.75n 0.5m 12223.75n -0.5m 14171.875n -0.5m 14176.875n 0.5m 16125n 0.5m 16130n -0.5m
+ 18078.125n -0.5m 18083.125n 0.5m 20031.25n 0.5m 20036.25n -0.5m 21984.375n -0.5m 21989.375n -4m
+ 84484.375n 4m)
vhn cm src_n pwl(0 0.5m 8312.5n 0.5m 8317.5n -0.5m 10265.625n -0.5m 10270.625n 0.5m
+ 12218.75n 0.5m 12223.75n -0.5m 14171.875n -0.5m 14176.875n 0.5m 16125n 0.5m 16130n -0.5m
+ 18078.125n -0.5m 18083.125n 0.5m 20031.25n 0.5m 20036.25n -0.5m 21984.375n -0.5m 21989.375n -4m
+ 84484.375n 4m)
rinp src_p inp 1k
rinn src_n inn 1k

xdut inp inn clk clr d db vdd 0 reslume_comparator

* DAC gating gates and DOUT buffer, about 30 fF a side
xcd d 0 cap_cmim w=4.4u l=4.4u
xcdb db 0 cap_cmim w=4.4u l=4.4u

.tran 1n 85.5u 0 2n

.control
set num_threads=1
run
let vh = 0.5 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]

* clear holds d low and db high against +1 mV
let dabs = abs(v(d))
meas tran d_after_clr max dabs from=0.5u to=6.1u
meas tran db_min_clr min v(db) from=0.5u to=6.1u

* d at the end of each decision and just before the next one
meas tran e3 find v(d) at=7.76u
meas tran h3 find v(d) at=8.70u
meas tran e4 find v(d) at=9.71u
meas tran h4 find v(d) at=10.65u
meas tran e5 find v(d) at=11.67u
meas tran h5 find v(d) at=12.60u
meas tran e6 find v(d) at=13.62u
meas tran h6 find v(d) at=14.56u
meas tran e7 find v(d) at=15.57u
meas tran h7 find v(d) at=16.51u
meas tran e8 find v(d) at=17.53u
meas tran h8 find v(d) at=18.46u
meas tran e9 find v(d) at=19.48u
meas tran h9 find v(d) at=20.42u
meas tran e10 find v(d) at=21.43u
meas tran h10 find v(d) at=22.37u
meas tran b7 find v(db) at=16.51u
meas tran b8 find v(db) at=18.46u
let wrong_decisions = (e3 lt vh) + (h3 lt vh) + (e4 gt vh) + (h4 gt vh)
let wrong_decisions = wrong_decisions + (e5 lt vh) + (h5 lt vh) + (e6 gt vh) + (h6 gt vh)
let wrong_decisions = wrong_decisions + (e7 lt vh) + (h7 lt vh) + (e8 gt vh) + (h8 gt vh)
let wrong_decisions = wrong_decisions + (e9 lt vh) + (h9 lt vh) + (e10 gt vh) + (h10 gt vh)
let wrong_decisions = wrong_decisions + (b7 gt vh) + (b8 lt vh)

* clock edge to d within 10 % of its final level, both polarities
meas tran tr3 trig v(clk) val=$&vh rise=1 td=6.5u targ v(d) val=$&v90 rise=1 td=6.5u
meas tran tf4 trig v(clk) val=$&vh rise=1 td=8.5u targ v(d) val=$&v10 fall=1 td=8.5u
meas tran tr9 trig v(clk) val=$&vh rise=1 td=18.2u targ v(d) val=$&v90 rise=1 td=18.2u
meas tran tf10 trig v(clk) val=$&vh rise=1 td=20.2u targ v(d) val=$&v10 fall=1 td=20.2u
let rise_ns = 1e9 * max(tr3, tr9)
let fall_ns = 1e9 * max(tf4, tf10)
let decision_ns = max(rise_ns, fall_ns)

* eight whole cycles of alternating decisions
meas tran isupply avg i(vdd) from=6359.375n to=21984.375n
let avg_current_ua = -1e6 * isupply

* ramp: the first high decision brackets the offset within one 0.5 mV step
meas tran tflip when v(d)=$&vh rise=1 td=22.6u
let vdiff = v(src_p) - v(src_n)
meas tran vflip find vdiff at=$&tflip
let offset_mv = 1e3 * vflip - 0.25

print rise_ns fall_ns
print decision_ns
print avg_current_ua
print d_after_clr
print db_min_clr
print wrong_decisions
print offset_mv
quit
.endc
.end
