* Constant-gm bias generator with start-up and power-down
.subckt reslume_bias en ib1 ib2 vdd vss
* enable complement
* enb falls in a few ns into 45 fF of gates and kick capacitor to start the core.
* The long PMOS slows its rise, so that xmpu holds kick to about 0.1 V above VDD
* on power-down entry instead of the capacitor lifting it 0.5 V over the supply.
xmpi enb en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* minimum NMOS, fast fall into the kick capacitor
xmni enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* header, L = 0.5u keeps its off leakage near 0.2 nA at ff_hot
xmph core enb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* beta-multiplier core, about 1 uA a branch at tt
* PMOS mirror, 5u channel for matching and supply rejection
xmp3 vbn vbp core vdd sg13_lv_pmos w=1u l=5u ng=1
xmp4 vbp vbp core vdd sg13_lv_pmos w=1u l=5u ng=1
* Unit NMOS 0.5u/5u in moderate inversion. A wider weak-inversion unit would
* make the output sinks leak tens of nA at ff_hot in power-down.
xmn1 vbn vbn vss vss sg13_lv_nmos w=0.5u l=5u ng=1
* four units, so the resistor carries about 0.12 V
xmn2 vbp vbn src vss sg13_lv_nmos w=2u l=5u ng=4
* rsil, about 125 kohm at tt, 179 strips of 50 um
xr src vss vss rsil w=0.5e-6 l=50e-6 b=178

* output sinks, saturated down to 0.3 V on the pin
* two units for 2 uA
xmn5 ib1 vbn vss vss sg13_lv_nmos w=1u l=5u ng=2
* one unit for 1 uA
xmn6 ib2 vbn vss vss sg13_lv_nmos w=0.5u l=5u ng=1

* power-down, mirror gates to the off rail, minimum size
xmnd vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* start-up
* The falling enb edge kicks the kick node low, so xmsu pulls current from
* vbp into vbn until xmpk, a copy of the PMOS mirror, recharges kick to VDD.
* Once started, kick sits at VDD and the start-up carries no current.
* weak precharge, so it barely fights the kick
xmpu kick en vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* recharges kick in about 100 ns once the mirror conducts
xmpk kick vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
* narrow and long to limit the start-up surge into vbn
xmsu vbn kick vbp vdd sg13_lv_pmos w=0.15u l=2u ng=1
* 38 fF against a few fF on the kick node, so the kick is nearly a full swing
xck enb kick cap_cmim w=5u l=5u
.ends
