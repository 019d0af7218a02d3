v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=D3}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=RFOUT}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=S3}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VB3}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc31 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GATE}
T {coupling, large against Cgs} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=Rb3 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=VB3}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=GATE}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=VSS}
T {gate bias feed} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4
L=0.15
W=40
nf=16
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
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=D3}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=S3}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 520 0 0 0 {name=l9 lab=VSS}
T {gm for 1.2 mA} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=Rq3 W=1.41 L=9.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 750 30 0 0 {name=l11 lab=D3}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=VSS}
T {de-Q, about 2.5 kohm, widens the match} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cout1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 lab=D3}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=RFOUT}
T {series arm of the output L-match} 1040 40 0 0 0.2 0.2 {}
