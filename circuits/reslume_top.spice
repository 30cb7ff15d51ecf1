* Reslume modulator, top level
.subckt reslume_top VDD VSS CLK PD VINP VINN VREFP VREFN DOUT READY

* sequencer and clocks
xseq clk_seq PD bias_en preset presetb run int_rst zero zerob READY VDD VSS reslume_sequencer
xclk CLK PD run clk_seq phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db cmp_clk VDD VSS reslume_clkgen
xbias bias_en ib1 ib2 VDD VSS reslume_bias

* first integrator, p-side virtual ground on the OTA's inverting input
xint1 VINP VINN VREFP VREFN DOUT db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db int_rst zero zerob preset presetb vg1p vg1n o1p o1n VDD VSS reslume_int1
xota1 vg1n vg1p o1p o1n ib1 VREFP VREFN phi1 phi1b phi2 phi2b preset zero bias_en VDD VSS reslume_ota

* second integrator
xint2 o1p o1n VREFP VREFN DOUT db phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db int_rst zero zerob preset presetb vg2p vg2n o2p o2n VDD VSS reslume_int2
xota2 vg2n vg2p o2p o2n ib2 VREFP VREFN phi1 phi1b phi2 phi2b preset zero bias_en VDD VSS reslume_ota

* quantizer, DOUT is its latch output
xcmp o2p o2n cmp_clk int_rst DOUT db VDD VSS reslume_comparator

* reference decoupling, 20 pF each, for the DAC charge drawn every cycle
xdrp VREFP VSS cap_cmim w=115u l=115u
xdrn VREFN VSS cap_cmim w=115u l=115u
.ends
