Comparator offset, decision time, supply current and clear at 512 kHz

vdd vdd 0 {vdd}

* 512 kHz clock, decisions on the rising edges at 1 us + k * 1953.125 ns
vclk clk_src 0 pulse(0 {vdd} 997.5n 5n 5n 971.5625n 1953.125n)
rclk clk_src clk 200

* clear, held low in the offset run
vclr clr_src 0 pwl(0 0)
rclr clr_src clr 200

* differential input around 0.55 V, half of it on each side, in three parts:
* a ramp for the offset run, the decision steps, and the offset trim
vcm cm 0 0.55
vrp ramp_p cm pwl(0 -4m 0.5u -4m 63u 4m 125.5u -4m)
vsp step_p ramp_p pwl(0 0)
vtp src_p step_p dc 0
vrn cm ramp_n pwl(0 -4m 0.5u -4m 63u 4m 125.5u -4m)
vsn ramp_n step_n pwl(0 0)
vtn step_n src_n dc 0
rinp src_p inp 1k
rinn src_n inn 1k

xdut inp inn clk clr d db vdd 0 reslume_comparator

* DAC gating gates and DOUT buffer, about 30 fF a side
xcd d 0 cap_cmim w=4.4u l=4.4u
xcdb db 0 cap_cmim w=4.4u l=4.4u

.tran 1n 125.5u 0 2n

.control
set num_threads=1

* offset: 0.5 mV a cycle from -8 mV to +8 mV and back
* each threshold is known to within one step, their mean to within half a step
run
let vsupply = v(vdd)[0]
set vsup = "$&vsupply"
let vh = 0.5 * v(vdd)[0]
let vdiff = v(src_p) - v(src_n)
meas tran tup when v(d)=$&vh rise=1 td=2.5u
meas tran vup find vdiff at=$&tup
meas tran tdown when v(d)=$&vh fall=1 td=63.2u
meas tran vdown find vdiff at=$&tdown
let offset_mv = 500 * (vup + vdown)
print offset_mv

* decisions of +1 mV and -1 mV about the measured offset
* +1 mV while clr is high for three decisions, then -1 mV and +1 mV in turn
let trim = 0.5e-3 * offset_mv
alter vtp dc = $&trim
alter vtn dc = $&trim
alter @vrp[pwl] = [ 0 0 1 0 ]
alter @vrn[pwl] = [ 0 0 1 0 ]
alter @vsp[pwl] = [ 0 0.5m 8312.5n 0.5m 8317.5n -0.5m 10265.625n -0.5m 10270.625n 0.5m 12218.75n 0.5m 12223.75n -0.5m 14171.875n -0.5m 14176.875n 0.5m 16125n 0.5m 16130n -0.5m 18078.125n -0.5m 18083.125n 0.5m 20031.25n 0.5m 20036.25n -0.5m ]
alter @vsn[pwl] = [ 0 0.5m 8312.5n 0.5m 8317.5n -0.5m 10265.625n -0.5m 10270.625n 0.5m 12218.75n 0.5m 12223.75n -0.5m 14171.875n -0.5m 14176.875n 0.5m 16125n 0.5m 16130n -0.5m 18078.125n -0.5m 18083.125n 0.5m 20031.25n 0.5m 20036.25n -0.5m ]
alter @vclr[pwl] = [ 0 $vsup 6200n $vsup 6205n 0 ]
tran 1n 22.5u 0 2n
let vh = 0.5 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]

* clock edge to d within 10 % of its final level, both polarities
meas tran rise3 trig v(clk) val=$&vh rise=1 td=6.5u targ v(d) val=$&v90 rise=1 td=6.5u
meas tran fall4 trig v(clk) val=$&vh rise=1 td=8.5u targ v(d) val=$&v10 fall=1 td=8.5u
meas tran rise9 trig v(clk) val=$&vh rise=1 td=18.2u targ v(d) val=$&v90 rise=1 td=18.2u
meas tran fall10 trig v(clk) val=$&vh rise=1 td=20.2u targ v(d) val=$&v10 fall=1 td=20.2u
let rise_max = (rise3 gt rise9) * rise3 + (rise3 le rise9) * rise9
let fall_max = (fall4 gt fall10) * fall4 + (fall4 le fall10) * fall10
let decision_ns = 1e9 * ((rise_max gt fall_max) * rise_max + (rise_max le fall_max) * fall_max)

* eight whole cycles of alternating decisions
meas tran isupply avg i(vdd) from=6359.375n to=21984.375n
let avg_current_ua = -1e6 * isupply

* clear holds d low and db high against +1 mV with the clock running
let d_abs = abs(v(d))
meas tran d_clear max d_abs from=0.5u to=6.1u
meas tran db_clear min v(db) from=0.5u to=6.1u
let d_after_clr = d_clear
let db_min_clr = db_clear
print decision_ns
print avg_current_ua
print d_after_clr
print db_min_clr

* d at the end of each decision and just before the next one, db with it
linearize v(d) v(db) v(vdd)
let vh = 0.5 * v(vdd)[0]
let wrong_decisions = 0
let k = 3
while k < 11
  let expect = k - 2 * floor(k / 2)
  let at_end = floor(1000 + k * 1953.125 + 900)
  let at_hold = floor(1000 + k * 1953.125 + 1850)
  let wrong_decisions = wrong_decisions + ((v(d)[at_end] gt vh) ne expect)
  let wrong_decisions = wrong_decisions + ((v(d)[at_hold] gt vh) ne expect)
  let wrong_decisions = wrong_decisions + ((v(db)[at_hold] gt vh) eq expect)
  let k = k + 1
end
print wrong_decisions

* static current with clr high and the clock stopped low, as in power-down
alter @vclk[pulse] = [ 0 0 0 5n 5n 1u 2u ]
alter @vclr[pwl] = [ 0 $vsup 1 $vsup ]
tran 1n 10u
meas tran iclear avg i(vdd) from=5u to=10u
let clr_leak_na = -1e9 * iclear
print clr_leak_na
quit
.endc
.end
