* two leaves as signoff writes them, values chosen for the MIM overlap tests
.subckt leaf_a D VDD IN gate VSS
X0 D VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 IN gate sky130_fd_pr__cap_mim_m3_1 l=20 w=5
X2 gate IN sky130_fd_pr__cap_mim_m3_1 l=20 w=5
X3 D gate VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
Cw0 D VDD 1.0e-14
Cw1 IN gate 20f
Cw2 D VSS 3e-15
.ends leaf_a
.subckt leaf_b A VDD VSS
X0 A VSS sky130_fd_pr__res_high_po_0p35 l=2
Cw0 VDD VSS 4e-14
.ends leaf_b
