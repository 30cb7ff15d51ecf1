* Double-tail latch comparator with static SR output latch
.subckt reslume_comparator inp inn clk clr d db vdd vss

* first stage, clocked tail and precharge
* input pair of 16 um2 a side keeps the threshold mismatch near 1.4 mV sigma
* L = 1 um lowers the threshold, so the pair conducts at 0.55 V on ss_cold
xmt1 tail1 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmi1 dn inp tail1 vss sg13_lv_nmos w=16u l=1u ng=8
xmi2 dp inn tail1 vss sg13_lv_nmos w=16u l=1u ng=8
xmpc1 dn clk vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmpc2 dp clk vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* clock inverter for the second-stage tail
xmcn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* second stage latch with its own clocked tail
* long channels keep its mismatch small against the first-stage gain of about 8
* tail L = 0.2 um cuts its power-down leakage at ff_hot
xmt2 tail2 clkb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xmlp1 outp outn tail2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmlp2 outn outp tail2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmln1 outp outn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xmln2 outn outp vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* first-stage outputs hold the latch outputs low until they fall
* Their gates sit at VDD in power-down, so their area is a trade between
* mismatch and gate tunnelling (about 4.5 nA each at ff_hot).
xmr1 outp dn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmr2 outn dp vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* SR latch, set by outp, cleared by outn or clr
* The PMOS driven by outp and outn sit at the VDD end of their stacks. Their
* gate load then does not depend on the stored bit, which would otherwise
* favour one decision by about 1 mV.
* d = nor(outn, clr, hold)
xms1 d outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms2 d clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms3 d hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xms4 s1 outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xms5 s2 clr s1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xms6 d hold s2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* hold = nor(outp, d)
xmh1 hold outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmh2 hold d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmh3 h1 outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmh4 hold d h1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* db from d, so clr sets both outputs
xmbn db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbp db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* estimated wire loads, removed once drawn
cwdn dn vss 2f
cwdp dp vss 2f
cwop outp vss 2f
cwon outn vss 2f
.ends
