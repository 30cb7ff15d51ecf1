OTA2 slew in its integrating phase (phi1), Cs2 charge and DAC step in the closed loop, for the model

* supplies and references
vvdd vdd 0 {vdd}
vvrp vrefp_source 0 0.8
rvrp vrefp_source vrefp 50
xcvrp vrefp 0 cap_cmim w=115u l=115u
vvrn vrefn_source 0 0.3
rvrn vrefn_source vrefn 50
xcvrn vrefn 0 cap_cmim w=115u l=115u

* bias current, standing for the bias block
iib ib 0 1u

* phi1 at the operating point, then one phi2 in which Cs2 samples the OTA1
* outputs, then phi1 again, in which the charge is integrated: the step
* that the slew is measured on. Non-overlap of 5 ns, bottom plates 10 ns late.
vphi1 phi1_source 0 pwl(0 {vdd} 100n {vdd} 105n 0 1120n 0 1125n {vdd})
rphi1 phi1_source phi1 200
vphi1b phi1b_source 0 pwl(0 0 100n 0 105n {vdd} 1120n {vdd} 1125n 0)
rphi1b phi1b_source phi1b 200
vphi1d phi1d_source 0 pwl(0 {vdd} 110n {vdd} 115n 0 1130n 0 1135n {vdd})
rphi1d phi1d_source phi1d 200
vphi1db phi1db_source 0 pwl(0 0 110n 0 115n {vdd} 1130n {vdd} 1135n 0)
rphi1db phi1db_source phi1db 200
vphi2 phi2_source 0 pwl(0 0 120n 0 125n {vdd} 1100n {vdd} 1105n 0)
rphi2 phi2_source phi2 200
vphi2b phi2b_source 0 pwl(0 {vdd} 120n {vdd} 125n 0 1100n 0 1105n {vdd})
rphi2b phi2b_source phi2b 200
vphi2d phi2d_source 0 pwl(0 0 130n 0 135n {vdd} 1110n {vdd} 1115n 0)
rphi2d phi2d_source phi2d 200
vphi2db phi2db_source 0 pwl(0 {vdd} 130n {vdd} 135n 0 1110n 0 1115n {vdd})
rphi2db phi2db_source phi2db 200
vcmpclk cmp_clk_source 0 0
rcmpclk cmp_clk_source cmp_clk 200
vd d_source 0 {vdd}
rd d_source d 200
vdb db_source 0 0
rdb db_source db 200

* reset, zero and preset inactive, bias enabled
vrst rst_source 0 0
rrst rst_source rst 200
vzero zero_source 0 0
rzero zero_source zero 200
vzerob zerob_source 0 {vdd}
rzerob zerob_source zerob 200
vpreset preset_source 0 0
rpreset preset_source preset 200
vpresetb presetb_source 0 {vdd}
rpresetb presetb_source presetb 200
ven en_source 0 {vdd}
ren en_source en 200

* OTA1 outputs 0.6 V apart, near the OTA1 swing, which Cs2 samples in phi2
* With D = 1 the Cd2 step adds to it.
vo1p o1p_source 0 0.25
ro1p o1p_source o1p 200
vo1n o1n_source 0 0.85
ro1n o1n_source o1n 200

* second integrator and its OTA, p-side virtual ground on the inverting input
xint2 o1p o1n vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb
+ vgp vgn outp outn vdd 0 reslume_int2
xdut inp inn outp outn ib vrefp vrefn phi1 phi1b phi2 phi2b preset zero en vdd 0 reslume_ota

* quantizer on the outputs as load, its latch on nodes of its own
xcmp outp outn cmp_clk rst dcmp dbcmp vdd 0 reslume_comparator

* loop break between the virtual-ground ports and the OTA inputs,
* Middlebrook voltage and current injection
vtp inn jp dc 0 ac 0
vmp jp vgp dc 0 ac 0
itp 0 jp dc 0 ac 0
vtn inp jn dc 0 ac 0
vmn jn vgn dc 0 ac 0
itn 0 jn dc 0 ac 0

* DC servo as transconductors, held at their operating-point currents from
* 1 ns on. Chokes cannot be used here because the transient turns their
* operating-point current error, at the solver's current tolerance, into
* volts across 1e12 H. Once held, each virtual ground and the CMFB control
* node carry only the gate current they had at the operating point.
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
vheldp heldp 0 0
vheldn heldn 0 0
vheldc heldc 0 0
bvgp 0 vgp i = v(hold)*1e-3*(0.3 + 0.5*(v(outp)-v(outn)) - v(vgp)) + (1-v(hold))*v(heldp)
bvgn 0 vgn i = v(hold)*1e-3*(0.3 - 0.5*(v(outp)-v(outn)) - v(vgn)) + (1-v(hold))*v(heldn)
bcm 0 xdut.vctrl i = v(hold)*1e-3*(max(0.05, v(xdut.nb) + 0.5*(v(outp)+v(outn)) - 0.55) - v(xdut.vctrl))
+ + (1-v(hold))*v(heldc)

.nodeset v(xdut.vctrl)=0.45 v(xdut.nb)=0.45 v(outp)=0.55 v(outn)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option noinit

* servo currents at the operating point
op
let out_diff = v(outp)-v(outn)
print out_diff
let current_p = 1e-3*(0.3 + 0.5*(v(outp)-v(outn)) - v(vgp))
let current_n = 1e-3*(0.3 - 0.5*(v(outp)-v(outn)) - v(vgn))
let current_c = 1e-3*(max(0.05, v(xdut.nb) + 0.5*(v(outp)+v(outn)) - 0.55) - v(xdut.vctrl))
print current_p current_n current_c
alter vheldp dc = $&current_p
alter vheldn dc = $&current_n
alter vheldc dc = $&current_c

* one phi2 sample, then the integrating step
tran 0.2n 2.5u 0 0.5n
let out_diff = v(outp)-v(outn)
wrdata model_ota2_step.txt out_diff
rusage totaltime
echo model deck done
quit
.endc
.end
