v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D2}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=HG}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5
L=0.15
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=HG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {on-resistance is part of the shunt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=Rsh W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 250 30 0 0 {name=l6 lab=D2}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=Rsh2 W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l8 lab=X}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=D2}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=VDD}
T {shunt pair across L2, body on VDD (n-well)} 290 40 0 0 0.2 0.2 {}
