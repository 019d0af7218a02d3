v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D1}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=LIN}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD1}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6
L=0.15
W=140
nf=28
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=LINB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {about 27 ohm on, 57 % of the shunt, so its process shift offsets the resistor's; drain on D1, so only its 58 fF off loads the tank} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=Rlin W=5.73 L=0.9 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 250 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 250 30 0 0 {name=l6 lab=VDD1}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=VDD}
T {six gain-switch units in parallel, about 21 ohm, set the cut with M6; body on VDD (n-well)} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mlinp
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=LIN}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=LINB}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=VDD}
T {drives M6's gate, a static load} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=Mlinn
L=0.15
W=1
nf=1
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
C {lab_pin.sym} 270 270 0 0 {name=l15 lab=LINB}
C {lab_pin.sym} 230 300 0 0 {name=l16 lab=LIN}
C {lab_pin.sym} 270 330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 270 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=Mlind
L=0.15
W=2
nf=1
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
C {lab_pin.sym} 520 270 0 0 {name=l19 lab=LIN}
C {lab_pin.sym} 480 300 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 520 330 0 0 {name=l21 lab=LIN}
C {lab_pin.sym} 520 300 0 0 {name=l22 lab=VSS}
T {held off, its diffusion is the antenna diode of LIN's long line, which reaches only the inverter's gates} 540 340 0 0 0.2 0.2 {}
