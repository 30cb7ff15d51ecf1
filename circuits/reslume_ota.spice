* Integrator OTA with switched-capacitor common-mode feedback
.subckt reslume_ota inp inn outp outn ib vrefp vrefn phi1 phi1b phi2 phi2b preset zero en vdd vss

* bias input, 1 um fingers that every PMOS mirror repeats
xmref ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=2
* pulls the mirror gates to VDD in power-down, L of 0.5 um for low leakage
xmpu ib en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* tail at 3x the bias input, L of 1 um cuts the pair in power-down
xmtail tail ib vdd vdd sg13_lv_pmos w=6u l=1u ng=6
* input pair in weak inversion at 0.30 V, 80 um2 each for flicker noise
xm1 x1 inp tail vdd sg13_lv_pmos w=40u l=2u ng=8
xm2 x2 inn tail vdd sg13_lv_pmos w=40u l=2u ng=8

* first-stage loads, 6 fingers of 0.3 um, L of 8 um for gain and flicker noise
xm3 x1 nb vss vss sg13_lv_nmos w=1.8u l=8u ng=6
xm4 x2 nb vss vss sg13_lv_nmos w=1.8u l=8u ng=6

* load bias, 2 uA from a copy of the bias input
xm8 nb ib vdd vdd sg13_lv_pmos w=2u l=1u ng=2
* md sets nb for the loads and mc steers current away from it. Both are
* 2 fingers of the load's geometry and share the current at balance, so
* the working control voltage equals nb, which serves as the CMFB replica.
xmd nb nb vss vss sg13_lv_nmos w=0.6u l=8u ng=2
xmc nb vctrl vss vss sg13_lv_nmos w=0.6u l=8u ng=2

* second stage at 3x the bias input, M6 at L of 3 um for gain
xm6p outp x1 vss vss sg13_lv_nmos w=3u l=3u ng=2
xm6n outn x2 vss vss sg13_lv_nmos w=3u l=3u ng=2
xm7p outp ib vdd vdd sg13_lv_pmos w=6u l=1u ng=6
xm7n outn ib vdd vdd sg13_lv_pmos w=6u l=1u ng=6

* Miller capacitors of 2.5 pF for a 2.2 MHz loop crossover in the phi2 loop
xccp x1 zp cap_cmim w=8.11u l=202.8u
xccn x2 zn cap_cmim w=8.11u l=202.8u
* nulling resistors of 25 kohm, about 1.5/gm of M6, which moves the zero
* into the left half plane at every corner
xrzp zp outp vss rsil w=0.5u l=1800u b=0
xrzn zn outn vss rsil w=0.5u l=1800u b=0

* CMFB hold capacitors, 100 fF each
xchp vctrl outp cap_cmim w=8.11u l=8.11u
xchn vctrl outn cap_cmim w=8.11u l=8.11u

* CMFB sample capacitors, 100 fF each on a shared bottom plate, so a
* refresh moves half of the CM error
xcsp bcm tsp cap_cmim w=8.11u l=8.11u
xcsn bcm tsn cap_cmim w=8.11u l=8.11u

* phi1: sample capacitors across the outputs and the control node
* mid-rail TGs, 65 kohm at ss_cold, far below what 100 fF needs in a phase
xsop tsp phi1 outp vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xsopp tsp phi1b outp vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xson tsn phi1 outn vss sg13_lv_nmos w=0.3u l=0.3u ng=1
xsonp tsn phi1b outn vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
* control node near 0.5 V, L of 1 um for a low threshold, 67 kohm at ss_cold
xsbc bcm phi1 vctrl vss sg13_lv_nmos w=0.3u l=1u ng=1

* phi1 low, also in power-down and preset: sample capacitors on VREFP,
* VREFN and nb, which is their working charge
* PMOS at 0.80 V and NMOS at 0.30 V, minimum size
xsrp tsp phi1 vrefp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsrn tsn phi1b vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbb bcm phi1b nb vss sg13_lv_nmos w=0.3u l=1u ng=1

* preset, from PD falling until the phases start: control node on nb, and the
* first-stage outputs on a replica of the second stage's gate, so that M6
* carries the current of M7 while the integrator's preset switches hold the
* outputs on VREFP and VREFN. The switches then carry almost no current, the
* hold capacitors take their working charge, and the second stage starts at
* its working point. With the first-stage outputs pulled to VSS instead, the
* output common mode ran 0.22 V high for half a period after the preset.
xpc vctrl preset nb vss sg13_lv_nmos w=0.3u l=1u ng=1
xpxp x1 preset xr vss sg13_lv_nmos w=0.3u l=1u ng=1
xpxn x2 preset xr vss sg13_lv_nmos w=0.3u l=1u ng=1
* replica at a third of M6 and M7, the current density of M6
xm6r xr xr vss vss sg13_lv_nmos w=1u l=3u ng=1
xm7r xr ib vdd vdd sg13_lv_pmos w=2u l=1u ng=2

* reset with the phases running: the integrator shorts the outputs and this
* switch shorts the first-stage outputs, so the differential path is held
* and the CMFB alone sets the common mode, with no diode-connected stage
xzx x1 zero x2 vss sg13_lv_nmos w=0.3u l=1u ng=1

* estimated wire loads, removed once drawn
cwx1 x1 vss 10f
cwx2 x2 vss 10f
cwnb nb vss 5f
cwctl vctrl vss 5f
.ends
