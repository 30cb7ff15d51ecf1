OTA2 in its integrating phase (phi1): gain, crossover, swing and offset for the model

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

* static phase levels of phi1, DAC bit 1, comparator in reset
vphi1 phi1_source 0 {vdd}
rphi1 phi1_source phi1 200
vphi1b phi1b_source 0 0
rphi1b phi1b_source phi1b 200
vphi1d phi1d_source 0 {vdd}
rphi1d phi1d_source phi1d 200
vphi1db phi1db_source 0 0
rphi1db phi1db_source phi1db 200
vphi2 phi2_source 0 0
rphi2 phi2_source phi2 200
vphi2b phi2b_source 0 {vdd}
rphi2b phi2b_source phi2b 200
vphi2d phi2d_source 0 0
rphi2d phi2d_source phi2d 200
vphi2db phi2db_source 0 {vdd}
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

* OTA1 holds its outputs in phi1, so a bench level stands for it
vo1 o1_source 0 0.55
ro1p o1_source o1p 200
ro1n o1_source o1n 200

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

* DC servo through 1e12 H chokes, open above 1 Hz, as in the loop-gain bench.
* The servo holds the output difference at v(vset), which the swing search
* steps. Its clamp at 0.25 V keeps the virtual grounds inside the rails once
* the OTA can no longer follow.
vvset vset 0 0
bvgp vgp_source 0 v = 0.3 + max(-0.25, min(0.25, 0.5*(v(outp)-v(outn)-v(vset))))
bvgn vgn_source 0 v = 0.3 - max(-0.25, min(0.25, 0.5*(v(outp)-v(outn)-v(vset))))
lvgp vgp_source vgp 1e12
lvgn vgn_source vgn 1e12
bcm cm_source 0 v = max(0.05, v(xdut.nb) + 0.5*(v(outp)+v(outn)) - 0.55)
lcm cm_source xdut.vctrl 1e12

.nodeset v(xdut.vctrl)=0.45 v(xdut.nb)=0.45 v(outp)=0.55 v(outn)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option noinit

* operating point at balance
op
let vg_cm = 0.5*(v(vgp)+v(vgn))
let out_cm = 0.5*(v(outp)+v(outn))
let out_diff = v(outp)-v(outn)
let in_diff = v(inp)-v(inn)
let vrefp_level = v(vrefp)
let vrefn_level = v(vrefn)
print vg_cm out_cm out_diff in_diff vrefp_level vrefn_level

* differential gain and voltage loop gain (ac1)
alter vtp acmag = 0.5
alter vtn acmag = -0.5
ac dec 20 1 1g
let tv = -(v(vgp)-v(vgn))/(v(inn)-v(inp))
let gain_1hz = mag((v(outp)-v(outn))[0]/(v(inp)-v(inn))[0])
print gain_1hz

* current loop gain (ac2), Middlebrook combination
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 0.5
alter itn acmag = -0.5
ac dec 20 1 1g
let ti = (i(vmp)-i(vmn))/(-(i(vtp)-i(vtn)))
let loop_mag = mag((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
wrdata model_ota2_loop_gain.txt loop_mag
alter itp acmag = 0
alter itn acmag = 0

* incremental gain against the output difference
alter vtp acmag = 0.5
alter vtn acmag = -0.5
foreach target -1.20 -1.15 -1.10 -1.05 -1.00 -0.95 -0.90 -0.85 -0.80 -0.75 -0.70 -0.65 -0.60 -0.55 -0.50 -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20
  alter vvset dc = $target
  op
  let point_out = v(outp)-v(outn)
  set point_out = "$&point_out"
  ac lin 1 1 1
  let point_gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo swing_point $point_out $&point_gain
end
alter vvset dc = 0
alter vtp acmag = 0
alter vtn acmag = 0

rusage totaltime
echo model deck done
quit
.endc
.end
