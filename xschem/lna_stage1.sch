v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=G1}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=S1}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=D1}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VB1}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=240
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {gm for low noise at 2.5 mA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2
L=0.15
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=D1}
C {lab_pin.sym} 270 30 0 0 {name=l6 lab=X}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=VCAS}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
T {cascode, isolates the input} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=Cin1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=GATE}
T {DC block, series part of the match} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=Cin2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l11 lab=G1}
C {lab_pin.sym} 750 30 0 0 {name=l12 lab=GATE}
T {Cin, second of three 30 um squares} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cin3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=G1}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=GATE}
T {Cin, third square, 5.4 pF in all} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=Cex1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l15 lab=GATE}
C {lab_pin.sym} 1250 30 0 0 {name=l16 lab=S1}
T {adds to Cgs, sets the real part} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=Rb1 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=VB1}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=VSS}
T {gate bias feed} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=Ccas1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l20 lab=VCAS}
C {lab_pin.sym} 250 330 0 0 {name=l21 lab=VSS}
T {cascode gate bypass} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=Ccas2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l22 lab=VCAS}
C {lab_pin.sym} 500 330 0 0 {name=l23 lab=VSS}
T {cascode bypass, second half} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=Ct11 model=cap_mim_m3_1 W=12.8 L=12.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 750 330 0 0 {name=l25 lab=VDD}
T {tunes L1 to 2.44 GHz} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=Rq1 W=2.85 L=5.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1000 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l28 lab=VSS}
T {de-Q, loaded Q near 4} 1040 340 0 0 0.2 0.2 {}
