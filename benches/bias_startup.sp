Bias generator start-up from power-down

vdd vdd 0 {vdd}

* enable, low for power-down, then high
ven source 0 pwl(0 0 10u 0 10.005u {vdd})
ren source en 200
xdut en ib1 ib2 vdd 0 reslume_bias

* OTA bias inputs, PMOS diodes
xload1 load1 load1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xload2 load2 load2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
vsense1 load1 ib1 0
vsense2 load2 ib2 0

.tran 5n 30u

.control
set num_threads=1
run

let supply = -i(vdd)
let core = supply - i(vsense1) - i(vsense2)
meas tran ib1_final avg i(vsense1) from=28u to=30u
meas tran ib2_final avg i(vsense2) from=28u to=30u
meas tran core_final avg core from=28u to=30u
meas tran supply_final avg supply from=28u to=30u
meas tran leak avg supply from=7u to=9.9u

* start-up, last entry into a 5 % band of each final current
let error1 = abs(i(vsense1) / ib1_final - 1)
let error2 = abs(i(vsense2) / ib2_final - 1)
let error_core = abs(core / core_final - 1)
meas tran enable_time when v(en)={vdd/2} rise=1
meas tran settle1 when error1=0.05 cross=last
meas tran settle2 when error2=0.05 cross=last
meas tran settle_core when error_core=0.05 cross=last

let startup_us = (max(max(settle1, settle2), settle_core) - enable_time) * 1e6
let ib1_ua = ib1_final * 1e6
let ib2_ua = ib2_final * 1e6
let supply_ua = supply_final * 1e6
let pd_leak_na = leak * 1e9
print startup_us ib1_ua ib2_ua supply_ua pd_leak_na
quit
.endc
.end
