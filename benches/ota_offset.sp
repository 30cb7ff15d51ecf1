OTA input-referred offset at the OTA1 and OTA2 bias currents, CMFB at its steady state

* added_offset_mv is a known offset in series with each non-inverting input,
* for the test of the measurement; it is 0 in every sweep
.param added_offset_mv = 0

* supplies and references
vvdd vdd 0 {vdd}
vvrp vrefp_source 0 0.8
rvrp vrefp_source vrefp 50
vvrn vrefn_source 0 0.3
rvrn vrefn_source vrefn 50

* bias currents, standing for the bias block
iib1 ib1 0 2u
iib2 ib2 0 1u

* static phase levels of phi2, reset and preset inactive, bias enabled
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 200
vphi1b phi1b_source 0 {vdd}
rphi1b phi1b_source phi1b 200
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 200
vphi2b phi2b_source 0 0
rphi2b phi2b_source phi2b 200
vpreset preset_source 0 0
rpreset preset_source preset 200
vzero zero_source 0 0
rzero zero_source zero 200
ven en_source 0 {vdd}
ren en_source en 200

xota1 inp1 inn1 outp1 outn1 ib1 vrefp vrefn phi1 phi1b phi2 phi2b preset zero en vdd 0 reslume_ota
xota2 inp2 inn2 outp2 outn2 ib2 vrefp vrefn phi1 phi1b phi2 phi2b preset zero en vdd 0 reslume_ota

* DC servo: the input difference is -1000 times the output difference, about
* a common mode of 0.30 V. The outputs then sit at balance, and the input
* difference is the offset to within 1/(1000 A).
efbp1 fbp1 0 value = {0.3 - 500*(v(outp1)-v(outn1))}
efbn1 inn1 0 value = {0.3 + 500*(v(outp1)-v(outn1))}
vadd1 inp1 fbp1 dc {added_offset_mv*1e-3}
efbp2 fbp2 0 value = {0.3 - 500*(v(outp2)-v(outn2))}
efbn2 inn2 0 value = {0.3 + 500*(v(outp2)-v(outn2))}
vadd2 inp2 fbp2 dc {added_offset_mv*1e-3}

* CMFB control nodes at the steady state of the switching sample capacitors,
* nb plus the output CM error, clamped at 50 mV as in the loop benches
bcm1 xota1.vctrl 0 v = max(0.05, v(xota1.nb) + 0.5*(v(outp1)+v(outn1)) - 0.55)
bcm2 xota2.vctrl 0 v = max(0.05, v(xota2.nb) + 0.5*(v(outp2)+v(outn2)) - 0.55)

.nodeset v(xota1.nb)=0.45 v(outp1)=0.55 v(outn1)=0.55
.nodeset v(xota2.nb)=0.45 v(outp2)=0.55 v(outn2)=0.55

.control
set num_threads=1
op

* offset as a source in series with the non-inverting input
let vg1_cm = 0.5*(v(inp1)+v(inn1))
let out1_cm = 0.5*(v(outp1)+v(outn1))
let out1_diff_mv = 1000*(v(outp1)-v(outn1))
let ota1_offset_mv = -1000*(v(fbp1)-v(inn1))
let vg2_cm = 0.5*(v(inp2)+v(inn2))
let out2_cm = 0.5*(v(outp2)+v(outn2))
let out2_diff_mv = 1000*(v(outp2)-v(outn2))
let ota2_offset_mv = -1000*(v(fbp2)-v(inn2))
print vg1_cm out1_cm out1_diff_mv vg2_cm out2_cm out2_diff_mv

* Both outputs must sit at the working common mode, or the offset is that of
* another operating point. A failed check prints an offset that fails every row.
if abs(vg1_cm - 0.3) > 0.02 or abs(out1_cm - 0.55) > 0.03
  echo "OTA1 operating point outside 0.30 V +/- 20 mV or 0.55 V +/- 30 mV, offset forced to fail"
  let ota1_offset_mv = 1000
end
if abs(vg2_cm - 0.3) > 0.02 or abs(out2_cm - 0.55) > 0.03
  echo "OTA2 operating point outside 0.30 V +/- 20 mV or 0.55 V +/- 30 mV, offset forced to fail"
  let ota2_offset_mv = 1000
end
print ota1_offset_mv ota2_offset_mv
quit
.endc
.end
