* First integrator: Cs1, Ci1, switches and DAC gating
.subckt reslume_int1 vinp vinn vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb vgp vgn outp outn vdd vss

* Cs1 = 2 pF (20 units of 8.11 um, one strip), kT/C at 70 C
* top plate (PLUS) on the virtual-ground side, bottom plate driven
xcsp tp bp cap_cmim w=8.11u l=162.2u
xcsn tn bn cap_cmim w=8.11u l=162.2u

* Ci1 = 4 pF (40 units), a1 = b1 = 0.5
xcip vgp outp cap_cmim w=8.11u l=324.4u
xcin vgn outn cap_cmim w=8.11u l=324.4u

* input sampling on phi1d, 0.30 to 0.80 V, so a long-channel TG
* about 3 kohm at 0.55 V on ss_cold, 6 ns with Cs1
xsinp vinp phi1d bp vss sg13_lv_nmos w=2u l=0.3u ng=1
xsipp vinp phi1db bp vdd sg13_lv_pmos w=4u l=0.3u ng=2
xsinn vinn phi1d bn vss sg13_lv_nmos w=2u l=0.3u ng=1
xsipn vinn phi1db bn vdd sg13_lv_pmos w=4u l=0.3u ng=2

* top plates to VREFN on phi1, opened first
* small NMOS at 0.30 V keeps the injected charge low
xstp tp phi1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xstn tn phi1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1

* top plates to the virtual grounds on phi2
xsgp tp phi2 vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xsgn tn phi2 vgn vss sg13_lv_nmos w=1u l=0.13u ng=1

* DAC on phi2d: D = 1 puts VREFP on the p side
* PMOS at 0.80 V, about 2 kohm on ss_cold
xdhp bp dacp_hb vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdhn bn dacn_hb vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=2
* NMOS at 0.30 V, about 1.5 kohm on ss_cold
xdlp bp dacp_l vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xdln bn dacn_l vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1

* DAC gating, minimum gates
* dacp_hb = nand(phi2d, d), dacn_l its inverse
xg1n1 dacp_hb phi2d g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1n2 g1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1p1 dacp_hb phi2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1p2 dacp_hb d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1in dacn_l dacp_hb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1ip dacn_l dacp_hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* dacn_hb = nand(phi2d, db), dacp_l its inverse
xg2n1 dacn_hb phi2d g2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2n2 g2 db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2p1 dacn_hb phi2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2p2 dacn_hb db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2in dacp_l dacn_hb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2ip dacp_l dacn_hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* reset: virtual grounds to VREFN, and with the phases running, outputs shorted
* Ci1 then holds no differential charge and the working common-mode charge
xrgp vgp rst vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrgn vgn rst vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xron outp zero outn vss sg13_lv_nmos w=1u l=0.3u ng=1
xrop outp zerob outn vdd sg13_lv_pmos w=2u l=0.3u ng=1

* preset: outputs on VREFP and VREFN, which gives the CMFB hold capacitors
* their working charge. With the OTA's replica preset they carry almost no
* current. At ss_cold the outputs reach within 10 mV of the references about
* 1 us after PD falls, inside the shortest preset of one period.
xpop outp presetb vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=2
xpon outn preset vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire loads with the MIM bottom-plate parasitic, removed once drawn
cwbp bp vss 60f
cwbn bn vss 60f
cwop outp vss 80f
cwon outn vss 80f
cwtp tp vss 10f
cwtn tn vss 10f
cwgp vgp vss 10f
cwgn vgn vss 10f
.ends
