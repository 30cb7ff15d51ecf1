* Second integrator: Cs2, Cd2, Ci2 and switches
.subckt reslume_int2 inp inn vrefp vrefn d db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst zero zerob preset presetb vgp vgn outp outn vdd vss

* Cs2 = 0.4 pF (4 units), a2 = 0.25
xcsp tp bp cap_cmim w=8.11u l=32.44u
xcsn tn bn cap_cmim w=8.11u l=32.44u

* Cd2 = 0.2 pF a side as two 100 fF units, b2 = a1 a2 = 0.125
* unit a rests on VREFP and unit b on VREFN, so the DAC step has no common mode
xcap tp ap cap_cmim w=8.11u l=8.11u
xcbp tp bbp cap_cmim w=8.11u l=8.11u
xcan tn an cap_cmim w=8.11u l=8.11u
xcbn tn bbn cap_cmim w=8.11u l=8.11u

* Ci2 = 1.6 pF (16 units)
xcip vgp outp cap_cmim w=8.11u l=129.76u
xcin vgn outn cap_cmim w=8.11u l=129.76u

* OTA1 output sampled on phi2d, 0.55 V +/- swing, long-channel TG
xssnp inp phi2d bp vss sg13_lv_nmos w=1u l=0.3u ng=1
xsspp inp phi2db bp vdd sg13_lv_pmos w=2u l=0.3u ng=1
xssnn inn phi2d bn vss sg13_lv_nmos w=1u l=0.3u ng=1
xsspn inn phi2db bn vdd sg13_lv_pmos w=2u l=0.3u ng=1

* Cs2 bottom plates shorted on phi1d, which moves only the differential charge
xshn bp phi1d bn vss sg13_lv_nmos w=1u l=0.3u ng=1
xshp bp phi1db bn vdd sg13_lv_pmos w=2u l=0.3u ng=1

* top plates to VREFN on phi2, to the virtual grounds on phi1
xstp tp phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstn tn phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsgp tp phi1 vgp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsgn tn phi1 vgn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Cd2 units, each driven in both phases
* phi2d: a on VREFP, b on VREFN. phi1d: D = 1 puts both p units on VREFP and
* both n units on VREFN, D = 0 the reverse. Every unit is on a reference in
* both phases, so the units tie the virtual-ground common mode to VREFN.
xrap ap ap_hb vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdap ap dacl_db vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrbp bbp bp_l vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdbp bbp dach_d vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xran an an_hb vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xdan an dacl_d vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xrbn bbn bn_l vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdbn bbn dach_db vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* DAC gating, minimum gates
* dach_d = nand(phi1d, d), dacl_d its inverse
xg1n1 dach_d phi1d g1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1n2 g1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1p1 dach_d phi1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1p2 dach_d d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1in dacl_d dach_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1ip dacl_d dach_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* dach_db = nand(phi1d, db), dacl_db its inverse
xg2n1 dach_db phi1d g2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2n2 g2 db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2p1 dach_db phi1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2p2 dach_db db vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2in dacl_db dach_db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2ip dacl_db dach_db vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* rest gating, minimum gates: ap_hb = nor(phi2d, dacl_d), bn_l its inverse, and
* an_hb = nor(phi2d, dacl_db), bp_l its inverse
xg3n1 ap_hb phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg3n2 ap_hb dacl_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg3p1 g3 phi2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg3p2 ap_hb dacl_d g3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg3in bn_l ap_hb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg3ip bn_l ap_hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg4n1 an_hb phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg4n2 an_hb dacl_db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg4p1 g4 phi2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg4p2 an_hb dacl_db g4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xg4in bp_l an_hb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg4ip bp_l an_hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* reset: virtual grounds to VREFN, and with the phases running, outputs shorted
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
cwbp bp vss 20f
cwbn bn vss 20f
cwtp tp vss 10f
cwtn tn vss 10f
cwgp vgp vss 10f
cwgn vgn vss 10f
cwop outp vss 40f
cwon outn vss 40f
.ends
