OTA1 loop gain in its integrating phase (phi2), differential and common mode

* The integrator cells are the OTA's feedback network and load. The OTA1
* configuration draws only the OTA, so there these includes bring them in as
* schematics, and where they are listed cells signoff supplies them instead.
.include circuits/reslume_int1.spice
.include circuits/reslume_int2.spice

* supplies and references
vvdd vdd 0 {vdd}
vvrp vrefp_source 0 0.8
rvrp vrefp_source vrefp 50
xcvrp vrefp 0 cap_cmim w=115u l=115u
vvrn vrefn_source 0 0.3
rvrn vrefn_source vrefn 50
xcvrn vrefn 0 cap_cmim w=115u l=115u

* TIA model at the input common mode
vvin vin_source 0 0.55
rvinp vin_source vinp 1k
rvinn vin_source vinn 1k

* bias current, standing for the bias block
iib ib 0 2u

* static phase levels of phi2, DAC bit 1
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 200
vphi1b phi1b_source 0 {vdd}
rphi1b phi1b_source phi1b 200
vphi1d phi1d_source 0 0
rphi1d phi1d_source phi1d 200
vphi1db phi1db_source 0 {vdd}
rphi1db phi1db_source phi1db 200
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 200
vphi2b phi2b_source 0 0
rphi2b phi2b_source phi2b 200
vphi2d phi2d_source 0 {vdd}
rphi2d phi2d_source phi2d 200
vphi2db phi2db_source 0 0
rphi2db phi2db_source phi2db 200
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

* first integrator and its OTA, p-side virtual ground on the inverting input
xint1 vinp vinn vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb
+ vgp vgn outp outn vdd 0 reslume_int1
xdut inp inn outp outn ib vrefp vrefn phi1 phi1b phi2 phi2b preset zero en vdd 0 reslume_ota

* second integrator sampling the OTA1 outputs
* OTA2 holds its own virtual grounds and outputs in phi2, so bench levels stand for it
xint2 outp outn vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb
+ vg2p vg2n o2p o2n vdd 0 reslume_int2
vvg2 vg2_source 0 0.3
rvg2p vg2_source vg2p 200
rvg2n vg2_source vg2n 200
vo2 o2_source 0 0.55
ro2p o2_source o2p 200
ro2n o2_source o2n 200

* loop break between the virtual-ground ports and the OTA inputs,
* Middlebrook voltage and current injection
vtp inn jp dc 0 ac 0
vmp jp vgp dc 0 ac 0
itp 0 jp dc 0 ac 0
vtn inp jn dc 0 ac 0
vmn jn vgn dc 0 ac 0
itn 0 jn dc 0 ac 0

* DC operating point through 1e12 H chokes, which are open above 1 Hz.
* Chokes are used instead of 1 Tohm resistors because the gate tunnelling
* current at each virtual ground (40 pA at tt, 160 pA at ff_hot) would move
* it by volts.
* The virtual grounds follow the output difference at DC, as the modulator
* loop makes them do. Under mismatch the outputs then sit at balance instead
* of at the offset times the DC gain.
* The CMFB control node gets the DC that the switching sample capacitors
* give it, nb plus the output CM error. The clamp at 50 mV keeps the DC
* solver from pulling it below VSS through the preset switch.
bvgp vgp_source 0 v = 0.3 + 0.5*(v(outp)-v(outn))
bvgn vgn_source 0 v = 0.3 - 0.5*(v(outp)-v(outn))
lvgp vgp_source vgp 1e12
lvgn vgn_source vgn 1e12
bcm cm_source 0 v = max(0.05, v(xdut.nb) + 0.5*(v(outp)+v(outn)) - 0.55)
lcm cm_source xdut.vctrl 1e12

* common-mode test current into both outputs, and the capacitor that holds
* nb for the open-loop output impedance (Blackman)
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0
cnb xdut.nb 0 1e-18

* Start the operating point near the working one. The CMFB choke and the
* preset switch also allow a latched solution with the outputs at VSS.
.nodeset v(xdut.vctrl)=0.45 v(xdut.nb)=0.45 v(outp)=0.55 v(outn)=0.55

.control
set num_threads=1
op
let vg_cm = 0.5*(v(vgp)+v(vgn))
let out_cm = 0.5*(v(outp)+v(outn))
let supply_ua = -i(vvdd)*1e6
print vg_cm out_cm supply_ua
set op_ok = 1
if abs(vg_cm - 0.3) > 0.02
  set op_ok = 0
end
if abs(out_cm - 0.55) > 0.03
  set op_ok = 0
end

* differential, voltage injection (ac1)
alter vtp acmag = 0.5
alter vtn acmag = -0.5
ac dec 20 1 1g
let tv = -(v(vgp)-v(vgn))/(v(inn)-v(inp))
let adm_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_1hz find adm_db at=1

* differential, current injection (ac2)
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 0.5
alter itn acmag = -0.5
ac dec 20 1 1g
let ti = (i(vmp)-i(vmn))/(-(i(vtp)-i(vtn)))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*ph(tdm)
meas ac fc_dm when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph at=fc_dm

* common mode, closed (ac3) and with nb held (ac4)
alter itp acmag = 0
alter itn acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac dec 20 1 1g
let zc = v(outp)
alter cnb capacitance = 1
ac dec 20 1 1g
let tcm = v(outp)/ac3.zc - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*ph(tcm)
meas ac fc_cm when tcm_db=0 fall=last
meas ac ph_cm find tcm_ph at=fc_cm

let dc_gain_db = ac1.gain_1hz
let phase_margin_deg = 180 + ac2.ph_dm
if phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg - 360
end
let cm_phase_margin_deg = 180 + ph_cm
if cm_phase_margin_deg > 180
  let cm_phase_margin_deg = cm_phase_margin_deg - 360
end
let crossover_mhz = ac2.fc_dm/1e6
let cm_crossover_mhz = fc_cm/1e6
if $op_ok = 0
  echo "operating point outside 0.30 V +/- 20 mV or 0.55 V +/- 30 mV, figures forced to fail"
  let dc_gain_db = 0
  let phase_margin_deg = 0
  let cm_phase_margin_deg = 0
end
print crossover_mhz cm_crossover_mhz
print dc_gain_db phase_margin_deg cm_phase_margin_deg
quit
.endc
.end
