OTA1 noise in its integrating phase (phi2) at 70 C, input-referred, for the model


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

* static phase levels of phi2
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

* DAC bit 1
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

* second integrator sampling the OTA1 outputs, OTA2 levels from the bench
xint2 outp outn vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb
+ vg2p vg2n o2p o2n vdd 0 reslume_int2
vvg2 vg2_source 0 0.3
rvg2p vg2_source vg2p 200
rvg2n vg2_source vg2n 200
vo2 o2_source 0 0.55
ro2p o2_source o2p 200
ro2n o2_source o2n 200

* loop break, Middlebrook voltage and current injection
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

* Noise is sized at 70 C in every corner. ngspice has no periodic noise
* analysis, so this is the stationary .noise of the loop held in its
* integrating phase, an estimate of what the clocked circuit samples.
.temp 70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let vg_cm = 0.5*(v(vgp)+v(vgn))
let out_cm = 0.5*(v(outp)+v(outn))
print vg_cm out_cm

* closed-loop transfer from a differential source in series with the OTA inputs
alter vtp acmag = 0.5
alter vtn acmag = -0.5
ac dec 10 1 1g
let transfer = mag(v(outp)-v(outn))

* output noise, referred to the OTA inputs by that transfer in the script
noise v(outp,outn) vtp dec 10 1 1g
setplot noise1
let transfer = ac1.transfer
wrdata model_ota1_noise.txt onoise_spectrum transfer
rusage totaltime
echo model deck done
quit
.endc
.end
