v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=D2}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=S2}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VB2}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc21 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GATE}
T {coupling, large against Cgs} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=Rb2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=VB2}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=GATE}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=VSS}
T {gate bias feed} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
L=0.15
W=10
nf=8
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
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=D2}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 520 0 0 0 {name=l9 lab=VSS}
T {strong inversion at 0.27 mA} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=Ct21 model=cap_mim_m3_1 W=17.85 L=17.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 750 30 0 0 {name=l11 lab=VDD}
T {tunes L2 to 2.44 GHz} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rq2 W=2.85 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 lab=D2}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=VSS}
T {de-Q, sets high-gain load} 1040 40 0 0 0.2 0.2 {}
