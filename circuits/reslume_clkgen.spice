* Clock gate and non-overlapping phase generator
.subckt reslume_clkgen clk pd run clk_seq phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cmp_clk vdd vss

* Every gate sits on VDD and every node is forced by pd or run, so no switched
* rail exists that a clamp or a drain-well diode could feed. PMOS that are off
* in power-down use L = 0.2 um, which leaks a quarter of L = 0.13 um at ff_hot.

* clock gate, clkn = nor(clk, pd)
* pd PMOS at the VDD end keeps the running clock from charging the stack
xgn1 clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgn2 clkn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgp1 gs1 pd vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xgp2 clkn clk gs1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* clock enable latch, en = aoi21(enb, clkhi, pd), minimum gates
* PD sets it off, and it releases only while CLK is low (clkhi low), so the
* release of PD never makes a sequencer clock edge of its own. clkn is held
* low in power-down, so no gate below toggles with the bench clock.
xhn clkhi clkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhp clkhi clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xln1 en pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xln2 en enb l1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xln3 l1 clkhi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlp1 l2 pd vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xlp2 en enb l2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlp3 en clkhi l2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xep enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* clk_seq = and(clkhi, en), buffered for four flip-flop clock pins
* The first edge after PD falls is the next CLK rising edge.
xqn1 clk_seqn clkhi q1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqn2 q1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqp1 clk_seqn clkhi vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1
xqp2 clk_seqn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn clk_seq clk_seqn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbp clk_seq clk_seqn vdd vdd sg13_lv_pmos w=1.2u l=0.2u ng=1

* phase requests, req1b = nand(clk_seq, run), req2b = nand(clkn, run)
xr1n1 req1b clk_seq r1s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr1n2 r1s run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr1p1 req1b clk_seq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr1p2 req1b run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr2n1 req2b clkn r2s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr2n2 r2s run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr2p1 req2b clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xr2p2 req2b run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* non-overlap, each phase waits for the other delayed phase to fall
* p1 = nor(req1b, phi2d), p2 = nor(req2b, phi1d)
xc1n1 p1 req1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc1n2 p1 phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc1p1 c1s req1b vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1
xc1p2 p1 phi2d c1s vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xc2n1 p2 req2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc2n2 p2 phi1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc2p1 c2s req2b vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1
xc2p2 p2 phi1d c2s vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* phase drivers, 60 fF each
xd1bn phi1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1bp phi1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd1n phi1 phi1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1p phi1 phi1b vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
xd2bn phi2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2bp phi2b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2n phi2 phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p phi2 phi2b vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1

* bottom-plate delay, one RC stage from each phase line
* 10 kohm and 0.7 pF, about 8 ns from phase to delayed phase at tt
xrd1 phi1 rc1 vss rsil w=0.5u l=714u
xcd1 rc1 vss cap_cmim w=21.6u l=21.6u
xrd2 phi2 rc2 vss rsil w=0.5u l=714u
xcd2 rc2 vss cap_cmim w=21.6u l=21.6u

* delayed-phase drivers, 120 fF each
xe1bn phi1db rc1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xe1bp phi1db rc1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xe1n phi1d phi1db vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xe1p phi1d phi1db vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2
xe2bn phi2db rc2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xe2bp phi2db rc2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xe2n phi2d phi2db vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xe2p phi2d phi2db vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2

* comparator clock, high while CLK is low and run is high
xkn cmp_clk req2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkp cmp_clk req2b vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1

* estimated wire loads, removed once drawn
cwphi1 phi1 vss 5f
cwphi2 phi2 vss 5f
cwphi1b phi1b vss 5f
cwphi2b phi2b vss 5f
cwphi1d phi1d vss 10f
cwphi2d phi2d vss 10f
cwphi1db phi1db vss 10f
cwphi2db phi2db vss 10f
.ends
