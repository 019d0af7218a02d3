v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=IREF}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IREF_I}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VB1M}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VB2M}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VB3M}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VCASM}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VB1}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VB2}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VB3}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VCAS}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=VCASH}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=S2}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=S3}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Menp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Menn
L=0.15
W=0.5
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {EN inverter} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Mirefn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=IREF_I}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {IREF series switch, lvt for 1.62 V} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mirefp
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=IREF_I}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mirefpd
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {sinks IREF before EN} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mf2
L=0.15
W=40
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {S2 footer, 21 mV at 0.8 mA} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mf3
L=0.15
W=60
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
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=S3}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {S3 footer} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mh1n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=VB1M}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=VB1}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=VSS}
T {VB1 hold, lvt for 1.62 V} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mh1p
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
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=VB1}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=VB1M}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=Mh2n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=VB2M}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=VB2}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
T {VB2 hold, PMOS 24 um: VB2 follows an HG step in 100 ns at ss, -40 C} 540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mh2p
L=0.15
W=24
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
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=VB2}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=VB2M}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=Mh3n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=VB3M}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=VB3}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VSS}
T {VB3 hold, PMOS 24 um: VB3 settles from the supply ramp's lift at ss, -40 C} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mh3p
L=0.15
W=24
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
C {lab_pin.sym} 1520 370 0 0 {name=l49 lab=VB3}
C {lab_pin.sym} 1480 400 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1520 430 0 0 {name=l51 lab=VB3M}
C {lab_pin.sym} 1520 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mhcn
L=0.15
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
C {lab_pin.sym} 1820 370 0 0 {name=l53 lab=VCASM}
C {lab_pin.sym} 1780 400 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1820 430 0 0 {name=l55 lab=VCASH}
C {lab_pin.sym} 1820 400 0 0 {name=l56 lab=VSS}
T {VCASH hold, 100 ohm} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=Mhcp
L=0.15
W=10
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
C {lab_pin.sym} 2120 370 0 0 {name=l57 lab=VCASH}
C {lab_pin.sym} 2080 400 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 2120 430 0 0 {name=l59 lab=VCASM}
C {lab_pin.sym} 2120 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mcas
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=VCASH}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=VCAS}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=VDD}
T {joins VCASH to M2 gate} -60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mcaspd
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
C {lab_pin.sym} 320 770 0 0 {name=l65 lab=VCAS}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 320 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l68 lab=VSS}
T {cuts M2 in sleep} 240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l69 lab=VB1}
C {lab_pin.sym} 600 830 0 0 {name=l70 lab=VSS}
T {about 1 pF} 540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l71 lab=VB2}
C {lab_pin.sym} 900 830 0 0 {name=l72 lab=VSS}
T {about 0.5 pF} 840 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l73 lab=VB3}
C {lab_pin.sym} 1200 830 0 0 {name=l74 lab=VSS}
T {about 0.5 pF} 1140 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=Ch1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l81 lab=VCASH}
C {lab_pin.sym} 0 1230 0 0 {name=l82 lab=VSS}
T {VCASH reservoir, 29 pF} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=Ch2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l83 lab=VCASH}
C {lab_pin.sym} 300 1230 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=Ch3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l85 lab=VCASH}
C {lab_pin.sym} 600 1230 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=Ch4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l87 lab=VCASH}
C {lab_pin.sym} 900 1230 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=Ch5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l89 lab=VCASH}
C {lab_pin.sym} 1200 1230 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=Ch6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l91 lab=VCASH}
C {lab_pin.sym} 1500 1230 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=Ch7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l93 lab=VCASH}
C {lab_pin.sym} 1800 1230 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=Ch8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l95 lab=VCASH}
C {lab_pin.sym} 2100 1230 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=Ch9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l97 lab=VCASH}
C {lab_pin.sym} 2400 1230 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1200 0 0 {name=Ch10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l99 lab=VCASH}
C {lab_pin.sym} 2700 1230 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=Ch11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l101 lab=VCASH}
C {lab_pin.sym} 3000 1230 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1200 0 0 {name=Ch12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 1170 0 0 {name=l103 lab=VCASH}
C {lab_pin.sym} 3300 1230 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1200 0 0 {name=Ch13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l105 lab=VCASH}
C {lab_pin.sym} 3600 1230 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1200 0 0 {name=Ch14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 1170 0 0 {name=l107 lab=VCASH}
C {lab_pin.sym} 3900 1230 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1200 0 0 {name=Ch15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 1170 0 0 {name=l109 lab=VCASH}
C {lab_pin.sym} 4200 1230 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 1200 0 0 {name=Ch16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 1170 0 0 {name=l111 lab=VCASH}
C {lab_pin.sym} 4500 1230 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=Cs2a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l113 lab=S2}
C {lab_pin.sym} 0 1630 0 0 {name=l114 lab=VSS}
T {S2 bypass} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=Cs2b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l115 lab=S2}
C {lab_pin.sym} 300 1630 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=Cs3a model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l117 lab=S3}
C {lab_pin.sym} 600 1630 0 0 {name=l118 lab=VSS}
T {S3 bypass} 540 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=Cs3b model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l119 lab=S3}
C {lab_pin.sym} 900 1630 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=Cd1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1200 1630 0 0 {name=l122 lab=VSS}
T {supply bypass} 1140 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=Cd2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1500 1630 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Ce1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 0 2030 0 0 {name=l126 lab=DAMP}
T {damped bypass} -60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 0 0 {name=Ce2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 300 2030 0 0 {name=l128 lab=DAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=Ce3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 600 2030 0 0 {name=l130 lab=DAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2000 0 0 {name=Ce4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 900 2030 0 0 {name=l132 lab=DAMP}
C {sky130_fd_pr/res_high_po.sym} 1200 2000 0 0 {name=Rd1 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l133 lab=DAMP}
C {lab_pin.sym} 1200 2030 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1180 2000 0 0 {name=l135 lab=VSS}
T {8 in parallel, 13 ohm} 1140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2000 0 0 {name=Rd2 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1970 0 0 {name=l136 lab=DAMP}
C {lab_pin.sym} 1500 2030 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1480 2000 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 2000 0 0 {name=Rd3 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l139 lab=DAMP}
C {lab_pin.sym} 1800 2030 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1780 2000 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2000 0 0 {name=Rd4 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l142 lab=DAMP}
C {lab_pin.sym} 2100 2030 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2080 2000 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 2000 0 0 {name=Rd5 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1970 0 0 {name=l145 lab=DAMP}
C {lab_pin.sym} 2400 2030 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 2380 2000 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 2000 0 0 {name=Rd6 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1970 0 0 {name=l148 lab=DAMP}
C {lab_pin.sym} 2700 2030 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 2680 2000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 2000 0 0 {name=Rd7 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1970 0 0 {name=l151 lab=DAMP}
C {lab_pin.sym} 3000 2030 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 2980 2000 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 2000 0 0 {name=Rd8 W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1970 0 0 {name=l154 lab=DAMP}
C {lab_pin.sym} 3300 2030 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3280 2000 0 0 {name=l156 lab=VSS}
