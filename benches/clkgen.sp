Clock generator phases, supply current and power-down leakage at 512 kHz

vdd vdd 0 {vdd}

* 512 kHz clock, rising edges at 1 us + k * 1953.125 ns, falling 976.5625 ns later
vclk clk_src 0 pulse(0 {vdd} 997.5n 5n 5n 971.5625n 1953.125n)
rclk clk_src clk 200

* power-down until 4.5 us, run from just after rising edge 5, power-down again at 34 us
* run falls with pd, as the sequencer is reset by it
vpd pd_src 0 pwl(0 {vdd} 4.5u {vdd} 4.505u 0 34u 0 34.005u {vdd})
rpd pd_src pd 200
vrun run_src 0 pwl(0 0 10.77u 0 10.775u {vdd} 34.02u {vdd} 34.025u 0)
rrun run_src run 200

xdut clk pd run clk_seq phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cmp_clk vdd 0 reslume_clkgen

* switch gate loads: 60 fF on the phase lines, 120 fF on the delayed lines
xcl1 phi1 0 cap_cmim w=6.3u l=6.3u
xcl1b phi1b 0 cap_cmim w=6.3u l=6.3u
xcl2 phi2 0 cap_cmim w=6.3u l=6.3u
xcl2b phi2b 0 cap_cmim w=6.3u l=6.3u
xcl1d phi1d 0 cap_cmim w=8.9u l=8.9u
xcl1db phi1db 0 cap_cmim w=8.9u l=8.9u
xcl2d phi2d 0 cap_cmim w=8.9u l=8.9u
xcl2db phi2db 0 cap_cmim w=8.9u l=8.9u
* comparator clock 20 fF, sequencer clock 10 fF
xclk cmp_clk 0 cap_cmim w=3.6u l=3.6u
xcls clk_seq 0 cap_cmim w=2.5u l=2.5u

.tran 1n 95u 0 2n

.control
set num_threads=1
run
let vh = 0.5 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]

* gaps at vdd/2 after rising edges 8 and 12 (phi1 to phi2) and falling edges 8 and 12
meas tran g12a trig v(phi1) val=$&vh fall=1 td=17.1u targ v(phi2) val=$&vh rise=1 td=17.1u
meas tran g12b trig v(phi1) val=$&vh fall=1 td=24.9u targ v(phi2) val=$&vh rise=1 td=24.9u
meas tran g21a trig v(phi2) val=$&vh fall=1 td=18.1u targ v(phi1) val=$&vh rise=1 td=18.1u
meas tran g21b trig v(phi2) val=$&vh fall=1 td=25.9u targ v(phi1) val=$&vh rise=1 td=25.9u
meas tran d12a trig v(phi1d) val=$&vh fall=1 td=17.1u targ v(phi2d) val=$&vh rise=1 td=17.1u
meas tran d12b trig v(phi1d) val=$&vh fall=1 td=24.9u targ v(phi2d) val=$&vh rise=1 td=24.9u
meas tran d21a trig v(phi2d) val=$&vh fall=1 td=18.1u targ v(phi1d) val=$&vh rise=1 td=18.1u
meas tran d21b trig v(phi2d) val=$&vh fall=1 td=25.9u targ v(phi1d) val=$&vh rise=1 td=25.9u
let gaps = vector(8)
let gaps[0] = g12a
let gaps[1] = g12b
let gaps[2] = g21a
let gaps[3] = g21b
let gaps[4] = d12a
let gaps[5] = d12b
let gaps[6] = d21a
let gaps[7] = d21b
let nonoverlap_ns = 1e9 * minimum(gaps)
let deadtime_ns = 1e9 * maximum(gaps)

* bottom plates open after top plates, and the next phase waits for both
meas tran lag1 trig v(phi1) val=$&vh fall=1 td=17.1u targ v(phi1d) val=$&vh fall=1 td=17.1u
meas tran lag2 trig v(phi2) val=$&vh fall=1 td=18.1u targ v(phi2d) val=$&vh fall=1 td=18.1u
meas tran next2 trig v(phi1d) val=$&vh fall=1 td=17.1u targ v(phi2) val=$&vh rise=1 td=17.1u
meas tran next1 trig v(phi2d) val=$&vh fall=1 td=18.1u targ v(phi1) val=$&vh rise=1 td=18.1u
let bottom_plate_lag_ns = 1e9 * ((lag1 lt lag2) * lag1 + (lag1 ge lag2) * lag2)
let next_phase_wait_ns = 1e9 * ((next1 lt next2) * next1 + (next1 ge next2) * next2)

* comparator clock rises after CLK falls and falls before phi1 rises
meas tran kdelay trig v(clk) val=$&vh fall=1 td=17.1u targ v(cmp_clk) val=$&vh rise=1 td=17.1u
meas tran klead trig v(cmp_clk) val=$&vh fall=1 td=18.1u targ v(phi1) val=$&vh rise=1 td=18.1u
let cmp_clk_delay_ns = 1e9 * kdelay
let cmp_clk_lead_ns = 1e9 * klead

* supply current over eight cycles running, and over twenty in power-down
meas tran irun avg i(vdd) from=16625n to=32250n
meas tran ipd avg i(vdd) from=55687.5n to=94750n
let run_current_ua = -1e6 * irun
let pd_leak_na = -1e9 * ipd

* every line at its off level, with the clock running
* idle is pd low and run low, where clk_seq must still toggle
meas tran idle_clk_seq max v(clk_seq) from=5.5u to=10.7u
let idle_wrong_lines = (idle_clk_seq lt v90)
meas tran pd_clk_seq max v(clk_seq) from=35u to=95u
let pd_wrong_lines = (pd_clk_seq gt v10)
meas tran pd_cmp_clk max v(cmp_clk) from=35u to=95u
let pd_wrong_lines = pd_wrong_lines + (pd_cmp_clk gt v10)
meas tran idle_cmp_clk max v(cmp_clk) from=5.5u to=10.7u
let idle_wrong_lines = idle_wrong_lines + (idle_cmp_clk gt v10)
foreach line phi1 phi2 phi1d phi2d
  meas tran high_pd max v($line) from=35u to=95u
  meas tran high_idle max v($line) from=5.5u to=10.7u
  let pd_wrong_lines = pd_wrong_lines + (high_pd gt v10)
  let idle_wrong_lines = idle_wrong_lines + (high_idle gt v10)
end
foreach line phi1b phi2b phi1db phi2db
  meas tran low_pd min v($line) from=35u to=95u
  meas tran low_idle min v($line) from=5.5u to=10.7u
  let pd_wrong_lines = pd_wrong_lines + (low_pd lt v90)
  let idle_wrong_lines = idle_wrong_lines + (low_idle lt v90)
end

print nonoverlap_ns
print deadtime_ns
print bottom_plate_lag_ns
print next_phase_wait_ns
print cmp_clk_delay_ns
print cmp_clk_lead_ns
print run_current_ua
print pd_leak_na
print pd_wrong_lines
print idle_wrong_lines
quit
.endc
.end
