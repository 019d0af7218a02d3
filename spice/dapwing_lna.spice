* Dapwing LNA: the drawn core, its bond wires and its five off-chip coils
.include spice/lna_coil.spice
.include spice/lna_core.spice

* Bond wires: 0.3 nH each (about 0.3 mm of 25 um gold), with 0.2 ohm per nH for the skin loss at
* 2.44 GHz. The ground bonds have their own parameter for the return sweeps. Neighbouring wires
* along one edge couple with k = 0.4.
.param lbond=0.3n lvss=0.3n kbond=0.4

* VDD and GND are the board's supply and ground at the die. Each tank coil runs from its drain
* pad to its own VDD pad, and its value includes the bond wires at both ends. Ls returns to GND
* on its own path, because sharing a ground bond with the output current closes a loop through
* the input.
.subckt dapwing_lna RFIN RFOUT EN HG IREF VDD GND LIN
xcore G1 S1 D1 VDD1 D2 VDD2 D3 VDD3 RFOUT_PAD EN HG IREF VDD_PAD VSS VSSI LIN lna_core

* coils, less the bond wires written out below
xlg RFIN G1_BOND lna_coil l=5.9n bond={lbond}
xls S1_BOND GND lna_coil l=0.95n bond={lbond}
xl1 D1_BOND VDD1_BOND lna_coil l=7.0n bond={2*lbond}
xl2 D2_BOND VDD2_BOND lna_coil l=4.0n bond={2*lbond}
xl3 D3_BOND VDD3_BOND lna_coil l=10.0n bond={2*lbond}

* left edge, top to bottom
lb_vssi VSSI VSSI_WIRE {lvss}
rb_vssi VSSI_WIRE GND {0.2e9*lvss}
lb_g1 G1_BOND G1_WIRE {lbond}
rb_g1 G1_WIRE G1 {0.2e9*lbond}
lb_s1 S1 S1_WIRE {lbond}
rb_s1 S1_WIRE S1_BOND {0.2e9*lbond}

* bottom edge, left to right
lb_d1 D1 D1_WIRE {lbond}
rb_d1 D1_WIRE D1_BOND {0.2e9*lbond}
lb_vdd1 VDD1 VDD1_WIRE {lbond}
rb_vdd1 VDD1_WIRE VDD1_BOND {0.2e9*lbond}
lb_d2 D2 D2_WIRE {lbond}
rb_d2 D2_WIRE D2_BOND {0.2e9*lbond}
lb_vdd2 VDD2 VDD2_WIRE {lbond}
rb_vdd2 VDD2_WIRE VDD2_BOND {0.2e9*lbond}
lb_vdd3 VDD3 VDD3_WIRE {lbond}
rb_vdd3 VDD3_WIRE VDD3_BOND {0.2e9*lbond}
lb_d3 D3 D3_WIRE {lbond}
rb_d3 D3_WIRE D3_BOND {0.2e9*lbond}

* right edge, bottom to top
lb_rfout RFOUT_PAD RFOUT_WIRE {lbond}
rb_rfout RFOUT_WIRE RFOUT {0.2e9*lbond}
lb_vss VSS VSS_WIRE {lvss}
rb_vss VSS_WIRE GND {0.2e9*lvss}
lb_vdd VDD_PAD VDD_WIRE {lbond}
rb_vdd VDD_WIRE VDD {0.2e9*lbond}

* neighbours, in the order of the pads on each edge
k_vssi_g1 lb_vssi lb_g1 {kbond}
k_g1_s1 lb_g1 lb_s1 {kbond}
k_d1_vdd1 lb_d1 lb_vdd1 {kbond}
k_vdd1_d2 lb_vdd1 lb_d2 {kbond}
k_d2_vdd2 lb_d2 lb_vdd2 {kbond}
k_vdd2_vdd3 lb_vdd2 lb_vdd3 {kbond}
k_vdd3_d3 lb_vdd3 lb_d3 {kbond}
k_rfout_vss lb_rfout lb_vss {kbond}
k_vss_vdd lb_vss lb_vdd {kbond}
.ends dapwing_lna
