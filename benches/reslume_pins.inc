* supply, references and inputs ramp up together over the deck's supply_ramp
* Every run starts from zero, since the operating point of the whole circuit
* with its floating switch nodes does not converge.
vsup vdd 0 pwl(0 0 {supply_ramp} {vdd})
vrp refp_source 0 pwl(0 0 {supply_ramp} 0.8)
rrp refp_source vrefp 50
vrn refn_source 0 pwl(0 0 {supply_ramp} 0.3)
rrn refn_source vrefn 50

* TIA model: DC level at input_fs with 1 kohm source impedance on each side
vip inp_source 0 pwl(0 0 {supply_ramp} {0.55 + 0.25*input_fs})
rip inp_source vinp 1k
vin inn_source 0 pwl(0 0 {supply_ramp} {0.55 - 0.25*input_fs})
rin inn_source vinn 1k

* bench clock and the PD pin
* Keep the elements of this file in their order. ngspice numbers the nodes as
* they first appear, and another order moves the density run in its last digits.
.include clock_pins.inc

xdut vdd 0 clk pd vinp vinn vrefp vrefn dout ready reslume_top

* next stage: a flip-flop input and its wiring
cdout dout 0 10f
cready ready 0 10f
