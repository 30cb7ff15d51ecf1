Clock generator phases, supply current and power-down leakage at 512 kHz

vdd vdd 0 {vdd}

* bench clock and the PD pin
.include benches/clock_pins.inc

* PD releases, each followed by run and a PD entry
* low: PD falls at 4.5 us while CLK is low, first clk_seq edge at rising edge 2
* high: PD falls 10 ns after rising edge 49, while CLK is high
* early: PD is fully low 3 ns before rising edge 57 starts
vpd pd_source 0 pwl(0 {vdd} 4.5u {vdd} 4.5005u {0.9*vdd} 4.501u {0.8*vdd} 4.5015u {0.7*vdd}
+ 4.502u {0.6*vdd} 4.5025u {0.5*vdd} 4.503u {0.4*vdd} 4.5035u {0.3*vdd} 4.504u {0.2*vdd}
+ 4.5045u {0.1*vdd} 4.505u 0 34u 0 34.0005u {0.1*vdd} 34.001u {0.2*vdd} 34.0015u {0.3*vdd}
+ 34.002u {0.4*vdd} 34.0025u {0.5*vdd} 34.003u {0.6*vdd} 34.0035u {0.7*vdd} 34.004u {0.8*vdd}
+ 34.0045u {0.9*vdd} 34.005u {vdd} 96.713125u {vdd} 96.713625u {0.9*vdd} 96.714125u {0.8*vdd}
+ 96.714625u {0.7*vdd} 96.715125u {0.6*vdd} 96.715625u {0.5*vdd} 96.716125u {0.4*vdd}
+ 96.716625u {0.3*vdd} 96.717125u {0.2*vdd} 96.717625u {0.1*vdd} 96.718125u 0 108.431875u 0
+ 108.432375u {0.1*vdd} 108.432875u {0.2*vdd} 108.433375u {0.3*vdd} 108.433875u {0.4*vdd}
+ 108.434375u {0.5*vdd} 108.434875u {0.6*vdd} 108.435375u {0.7*vdd} 108.435875u {0.8*vdd}
+ 108.436375u {0.9*vdd} 108.436875u {vdd} 112.320125u {vdd} 112.320625u {0.9*vdd}
+ 112.321125u {0.8*vdd} 112.321625u {0.7*vdd} 112.322125u {0.6*vdd} 112.322625u {0.5*vdd}
+ 112.323125u {0.4*vdd} 112.323625u {0.3*vdd} 112.324125u {0.2*vdd} 112.324625u {0.1*vdd}
+ 112.325125u 0 121.5u 0 121.5005u {0.1*vdd} 121.501u {0.2*vdd} 121.5015u {0.3*vdd}
+ 121.502u {0.4*vdd} 121.5025u {0.5*vdd} 121.503u {0.6*vdd} 121.5035u {0.7*vdd} 121.504u {0.8*vdd}
+ 121.5045u {0.9*vdd} 121.505u {vdd})

* run rises 10 ns after rising edges 5, 52 and 59 and falls with PD, as the
* sequencer's run is reset by it
vrun run_source 0 pwl(0 0 10.775625u 0 10.776125u {0.1*vdd} 10.776625u {0.2*vdd}
+ 10.777125u {0.3*vdd} 10.777625u {0.4*vdd} 10.778125u {0.5*vdd} 10.778625u {0.6*vdd}
+ 10.779125u {0.7*vdd} 10.779625u {0.8*vdd} 10.780125u {0.9*vdd} 10.780625u {vdd} 34u {vdd}
+ 34.0005u {0.9*vdd} 34.001u {0.8*vdd} 34.0015u {0.7*vdd} 34.002u {0.6*vdd} 34.0025u {0.5*vdd}
+ 34.003u {0.4*vdd} 34.0035u {0.3*vdd} 34.004u {0.2*vdd} 34.0045u {0.1*vdd} 34.005u 0 102.5725u 0
+ 102.573u {0.1*vdd} 102.5735u {0.2*vdd} 102.574u {0.3*vdd} 102.5745u {0.4*vdd} 102.575u {0.5*vdd}
+ 102.5755u {0.6*vdd} 102.576u {0.7*vdd} 102.5765u {0.8*vdd} 102.577u {0.9*vdd} 102.5775u {vdd}
+ 108.431875u {vdd} 108.432375u {0.9*vdd} 108.432875u {0.8*vdd} 108.433375u {0.7*vdd}
+ 108.433875u {0.6*vdd} 108.434375u {0.5*vdd} 108.434875u {0.4*vdd} 108.435375u {0.3*vdd}
+ 108.435875u {0.2*vdd} 108.436375u {0.1*vdd} 108.436875u 0 116.244375u 0 116.244875u {0.1*vdd}
+ 116.245375u {0.2*vdd} 116.245875u {0.3*vdd} 116.246375u {0.4*vdd} 116.246875u {0.5*vdd}
+ 116.247375u {0.6*vdd} 116.247875u {0.7*vdd} 116.248375u {0.8*vdd} 116.248875u {0.9*vdd}
+ 116.249375u {vdd} 121.5u {vdd} 121.5005u {0.9*vdd} 121.501u {0.8*vdd} 121.5015u {0.7*vdd}
+ 121.502u {0.6*vdd} 121.5025u {0.5*vdd} 121.503u {0.4*vdd} 121.5035u {0.3*vdd} 121.504u {0.2*vdd}
+ 121.5045u {0.1*vdd} 121.505u 0)
rrun run_source run 200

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

.tran 1n 122u 0 2n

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

* PD release to the first clk_seq edge and to the next CLK rising edge
meas tran pd_low when v(pd)=$&vh fall=1 td=4.5u
meas tran seq_low when v(clk_seq)=$&vh rise=1 td=$&pd_low
meas tran clk_low when v(clk)=$&vh rise=1 td=$&pd_low
let release_low_clk_seq_ns = 1e9 * (seq_low - pd_low)
let release_low_clk_ns = 1e9 * (clk_low - pd_low)
meas tran pd_high when v(pd)=$&vh fall=1 td=96.71u
meas tran seq_high when v(clk_seq)=$&vh rise=1 td=$&pd_high
meas tran clk_high when v(clk)=$&vh rise=1 td=$&pd_high
let release_high_clk_seq_ns = 1e9 * (seq_high - pd_high)
let release_high_clk_ns = 1e9 * (clk_high - pd_high)
meas tran pd_early when v(pd)=$&vh fall=1 td=112.32u
meas tran seq_early when v(clk_seq)=$&vh rise=1 td=$&pd_early
meas tran clk_early when v(clk)=$&vh rise=1 td=$&pd_early
let release_early_clk_seq_ns = 1e9 * (seq_early - pd_early)
let release_early_clk_ns = 1e9 * (clk_early - pd_early)

* a first clk_seq edge more than 3 ns away from the next CLK edge is a miss
let release_edge_misses = (abs(release_low_clk_seq_ns - release_low_clk_ns) gt 3)
let release_edge_misses = release_edge_misses + (abs(release_high_clk_seq_ns - release_high_clk_ns) gt 3)
let release_edge_misses = release_edge_misses + (abs(release_early_clk_seq_ns - release_early_clk_ns) gt 3)

* clk_seq rises through 10 % of VDD in power-down or before the start of the
* first CLK rising ramp after PD falls; the low threshold also counts runts
let seq_up = v(clk_seq) gt v10
let seq_step = seq_up[1,length(seq_up)-1] * (1 - seq_up[0,length(seq_up)-2])
let step_time = time[1,length(seq_up)-1]
let in_release = step_time lt 4.90625e-6
let in_release = in_release + (step_time ge 34.005e-6) * (step_time lt 98.65625e-6)
let in_release = in_release + (step_time ge 108.436875e-6) * (step_time lt 112.328125e-6)
let pd_release_edges = floor(mean(seq_step * in_release) * length(seq_step) + 0.5)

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
print release_low_clk_seq_ns
print release_low_clk_ns
print release_high_clk_seq_ns
print release_high_clk_ns
print release_early_clk_seq_ns
print release_early_clk_ns
print release_edge_misses
print pd_release_edges
quit
.endc
.end
