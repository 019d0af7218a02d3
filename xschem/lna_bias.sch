v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IREF_I}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=HG}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VB1M}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VB2M}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VB3M}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VCASM}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref
L=1
W=8
nf=2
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF_I}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF_I}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode, 50 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msink
L=1
W=4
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF_I}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {25 uA into the PMOS diode} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpd
L=0.35
W=10
nf=4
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {2.5 um fingers} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mp1
L=0.35
W=20
nf=8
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VB1M}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {stage one leg, 50 uA} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mp2
L=0.35
W=35
nf=14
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VB2M}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {stage two leg, 84 uA at tt} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mp3
L=0.35
W=20
nf=8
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VB3M}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {stage three leg, 50 uA} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mpc
L=0.35
W=50
nf=20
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
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=VCASM}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {cascode leg, 107 uA at tt} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mb1
L=0.15
W=5
nf=1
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
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=X1R}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=VB1M}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=VSS}
T {one M1 finger, 1/48} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mcr
L=0.15
W=2.5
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
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=VB1M}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=VCASM}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=X1R}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {M2 density, copies M1 drain} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mb3
L=0.15
W=2.5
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
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=VB3M}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=VB3M}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=R3}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
T {one M4 finger, 1/16} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mr3
L=0.15
W=3.75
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
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=R3}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=VSS}
T {one Mf3 finger, 1/16} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=Mc2
L=0.15
W=12
nf=2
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
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=NC}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=NC}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VSS}
T {lower diode, near M1 density} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mc1
L=0.15
W=6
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
C {lab_pin.sym} 1520 370 0 0 {name=l49 lab=VCASM}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=VCASM}
C {lab_pin.sym} 1520 430 0 0 {name=l51 lab=NC}
C {lab_pin.sym} 1520 400 0 0 {name=l52 lab=VSS}
T {upper diode, near M2 density} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mb2a
L=0.15
W=1.25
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
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VB2M}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=VB2M}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=R2A}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {one M3 finger, 1/8} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mr2a
L=0.15
W=5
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
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=R2A}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=VSS}
T {one Mf2 finger, 1/8} 240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Msb
L=0.15
W=5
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
C {lab_pin.sym} 620 770 0 0 {name=l73 lab=VB2M}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=HGB}
C {lab_pin.sym} 620 830 0 0 {name=l75 lab=N2B}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
T {adds a unit in low gain} 540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Mb2b
L=0.15
W=1.25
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
C {lab_pin.sym} 920 770 0 0 {name=l77 lab=N2B}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=VB2M}
C {lab_pin.sym} 920 830 0 0 {name=l79 lab=R2B}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mr2b
L=0.15
W=5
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
C {lab_pin.sym} 1220 770 0 0 {name=l81 lab=R2B}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Msc
L=0.15
W=5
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
C {lab_pin.sym} 1520 770 0 0 {name=l85 lab=VB2M}
C {lab_pin.sym} 1480 800 0 0 {name=l86 lab=HGB}
C {lab_pin.sym} 1520 830 0 0 {name=l87 lab=N2C}
C {lab_pin.sym} 1520 800 0 0 {name=l88 lab=VSS}
T {adds a unit in low gain} 1440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Mb2c
L=0.15
W=1.25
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
C {lab_pin.sym} 1820 770 0 0 {name=l89 lab=N2C}
C {lab_pin.sym} 1780 800 0 0 {name=l90 lab=VB2M}
C {lab_pin.sym} 1820 830 0 0 {name=l91 lab=R2C}
C {lab_pin.sym} 1820 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=Mr2c
L=0.15
W=5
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
C {lab_pin.sym} 2120 770 0 0 {name=l93 lab=R2C}
C {lab_pin.sym} 2080 800 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2120 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=Mhgp
L=0.15
W=0.84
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
C {lab_pin.sym} 2420 770 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 800 0 0 {name=l98 lab=HG}
C {lab_pin.sym} 2420 830 0 0 {name=l99 lab=HGB}
C {lab_pin.sym} 2420 800 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=Mhgn
L=0.15
W=0.42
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
C {lab_pin.sym} 2720 770 0 0 {name=l101 lab=HGB}
C {lab_pin.sym} 2680 800 0 0 {name=l102 lab=HG}
C {lab_pin.sym} 2720 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2720 800 0 0 {name=l104 lab=VSS}
T {HG inverter} 2640 860 0 0 0.2 0.2 {}
