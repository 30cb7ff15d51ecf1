Integrator capacitors at the corner, sized from the netlist, for the model

* sizes come as parameters from the integrator cells of the netlist
vcs1 ncs1 0 dc 0 ac 1
xcs1 ncs1 0 cap_cmim w={cs1_w} l={cs1_l}
vci1 nci1 0 dc 0 ac 1
xci1 nci1 0 cap_cmim w={ci1_w} l={ci1_l}
vcs2 ncs2 0 dc 0 ac 1
xcs2 ncs2 0 cap_cmim w={cs2_w} l={cs2_l}
vci2 nci2 0 dc 0 ac 1
xci2 nci2 0 cap_cmim w={ci2_w} l={ci2_l}

* Cd2 of one side is two units
vcd2 ncd2 0 dc 0 ac 1
xcd2a ncd2 0 cap_cmim w={cd2a_w} l={cd2a_l}
xcd2b ncd2 0 cap_cmim w={cd2b_w} l={cd2b_l}

.control
set num_threads=1
option numdgt=10
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs1 = imag(-i(vcs1))/omega
let ci1 = imag(-i(vci1))/omega
let cs2 = imag(-i(vcs2))/omega
let ci2 = imag(-i(vci2))/omega
let cd2 = imag(-i(vcd2))/omega
print cs1 ci1 cs2 ci2 cd2
echo model deck done
quit
.endc
.end
