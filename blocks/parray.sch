v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vout}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=bias_array}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=code6}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code5}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=code2}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=code1}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=code0}
T {limiter replica} 0 -560 0 0 0.4 0.4 {}
T {70 fingers in series, each a limiter finger, so replica and unit share one model bin and current density} 0 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MREPLICAT
W=1
L=6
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
C {devices/lab_pin.sym} 20 -370 0 0 {name=l12 sig_type=std_logic lab=replica[68]}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l13 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l15 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MREPLICA[68:1]
W=1
L=6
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
C {devices/lab_pin.sym} 20 -270 0 0 {name=l16 sig_type=std_logic lab=replica[67:0]}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l18 sig_type=std_logic lab=replica[68:1]}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l19 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MREPLICAB
W=1
L=6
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l20 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l21 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l22 sig_type=std_logic lab=replica[0]}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l23 sig_type=std_logic lab=vin}
T {wire estimates} 200 -560 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 -400 0 0 {name=CLINE
m=1
value=200f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l24 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 -400 0 0 {name=COUT
m=1
value=200f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l26 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
T {gate drivers, switch lines with wire estimates} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDRIVEP0A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l28 sig_type=std_logic lab=drive0_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l29 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l30 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l31 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MDRIVEN0A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 20 70 0 0 {name=l32 sig_type=std_logic lab=drive0_a}
C {devices/lab_pin.sym} -20 100 0 0 {name=l33 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MDRIVEP0B
W=4
L=0.35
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l36 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l37 sig_type=std_logic lab=drive0_a}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l38 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 0 0 0 {name=l39 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MDRIVEN0B
W=2
L=0.35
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
C {devices/lab_pin.sym} 220 70 0 0 {name=l40 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l41 sig_type=std_logic lab=drive0_a}
C {devices/lab_pin.sym} 220 130 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MDRIVEP0C
W=3
L=0.35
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l44 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l45 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l46 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 0 0 0 {name=l47 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MDRIVEN0C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 420 70 0 0 {name=l48 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l49 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 300 0 0 {name=CSWITCH0
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l52 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} 500 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MDRIVEP1A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 620 30 0 0 {name=l54 sig_type=std_logic lab=drive1_a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l55 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l56 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 620 0 0 0 {name=l57 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MDRIVEN1A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 620 70 0 0 {name=l58 sig_type=std_logic lab=drive1_a}
C {devices/lab_pin.sym} 580 100 0 0 {name=l59 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MDRIVEP1B
W=4
L=0.35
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l62 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l63 sig_type=std_logic lab=drive1_a}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l64 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 0 0 0 {name=l65 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MDRIVEN1B
W=2
L=0.35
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
C {devices/lab_pin.sym} 820 70 0 0 {name=l66 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l67 sig_type=std_logic lab=drive1_a}
C {devices/lab_pin.sym} 820 130 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MDRIVEP1C
W=3
L=0.35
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
C {devices/lab_pin.sym} 1020 30 0 0 {name=l70 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l71 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l72 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l73 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MDRIVEN1C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 1020 70 0 0 {name=l74 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l75 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 300 0 0 {name=CSWITCH1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l78 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDRIVEP2A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1220 30 0 0 {name=l80 sig_type=std_logic lab=drive2_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l81 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l82 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l83 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MDRIVEN2A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1220 70 0 0 {name=l84 sig_type=std_logic lab=drive2_a}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l85 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MDRIVEP2B
W=4
L=0.35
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
C {devices/lab_pin.sym} 1420 30 0 0 {name=l88 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l89 sig_type=std_logic lab=drive2_a}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l90 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l91 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MDRIVEN2B
W=2
L=0.35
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
C {devices/lab_pin.sym} 1420 70 0 0 {name=l92 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l93 sig_type=std_logic lab=drive2_a}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MDRIVEP2C
W=3
L=0.35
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
C {devices/lab_pin.sym} 1620 30 0 0 {name=l96 sig_type=std_logic lab=switch2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l97 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l98 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l99 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MDRIVEN2C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 1620 70 0 0 {name=l100 sig_type=std_logic lab=switch2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l101 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 300 0 0 {name=CSWITCH2
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l104 sig_type=std_logic lab=switch2}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDRIVEP3A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1820 30 0 0 {name=l106 sig_type=std_logic lab=drive3_a}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l107 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l108 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l109 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MDRIVEN3A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1820 70 0 0 {name=l110 sig_type=std_logic lab=drive3_a}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l111 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MDRIVEP3B
W=4
L=0.35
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
C {devices/lab_pin.sym} 2020 30 0 0 {name=l114 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l115 sig_type=std_logic lab=drive3_a}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l116 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l117 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MDRIVEN3B
W=2
L=0.35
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
C {devices/lab_pin.sym} 2020 70 0 0 {name=l118 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l119 sig_type=std_logic lab=drive3_a}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MDRIVEP3C
W=3
L=0.35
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
C {devices/lab_pin.sym} 2220 30 0 0 {name=l122 sig_type=std_logic lab=switch3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l123 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l124 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l125 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MDRIVEN3C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 2220 70 0 0 {name=l126 sig_type=std_logic lab=switch3}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l127 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 300 0 0 {name=CSWITCH3
m=1
value=80f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l130 sig_type=std_logic lab=switch3}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MDRIVEP4A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 2420 30 0 0 {name=l132 sig_type=std_logic lab=drive4_a}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l133 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l134 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l135 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MDRIVEN4A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 2420 70 0 0 {name=l136 sig_type=std_logic lab=drive4_a}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l137 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MDRIVEP4B
W=4
L=0.35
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
C {devices/lab_pin.sym} 2620 30 0 0 {name=l140 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l141 sig_type=std_logic lab=drive4_a}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l142 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l143 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MDRIVEN4B
W=2
L=0.35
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
C {devices/lab_pin.sym} 2620 70 0 0 {name=l144 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l145 sig_type=std_logic lab=drive4_a}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MDRIVEP4C
W=3
L=0.35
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
C {devices/lab_pin.sym} 2820 30 0 0 {name=l148 sig_type=std_logic lab=switch4}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l149 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l150 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l151 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MDRIVEN4C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 2820 70 0 0 {name=l152 sig_type=std_logic lab=switch4}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l153 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2900 300 0 0 {name=CSWITCH4
m=1
value=160f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l156 sig_type=std_logic lab=switch4}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MDRIVEP5A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 3020 30 0 0 {name=l158 sig_type=std_logic lab=drive5_a}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l159 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l160 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l161 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MDRIVEN5A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 3020 70 0 0 {name=l162 sig_type=std_logic lab=drive5_a}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l163 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MDRIVEP5B
W=4
L=0.35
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
C {devices/lab_pin.sym} 3220 30 0 0 {name=l166 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l167 sig_type=std_logic lab=drive5_a}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l168 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l169 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MDRIVEN5B
W=2
L=0.35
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
C {devices/lab_pin.sym} 3220 70 0 0 {name=l170 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l171 sig_type=std_logic lab=drive5_a}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MDRIVEP5C
W=3
L=0.35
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
C {devices/lab_pin.sym} 3420 30 0 0 {name=l174 sig_type=std_logic lab=switch5}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l175 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l176 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l177 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MDRIVEN5C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 3420 70 0 0 {name=l178 sig_type=std_logic lab=switch5}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l179 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 300 0 0 {name=CSWITCH5
m=1
value=320f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 270 0 0 {name=l182 sig_type=std_logic lab=switch5}
C {devices/lab_pin.sym} 3500 330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MDRIVEP6A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 3620 30 0 0 {name=l184 sig_type=std_logic lab=drive6_a}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l185 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l186 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l187 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MDRIVEN6A
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 3620 70 0 0 {name=l188 sig_type=std_logic lab=drive6_a}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l189 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MDRIVEP6B
W=4
L=0.35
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
C {devices/lab_pin.sym} 3820 30 0 0 {name=l192 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l193 sig_type=std_logic lab=drive6_a}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l194 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l195 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MDRIVEN6B
W=2
L=0.35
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
C {devices/lab_pin.sym} 3820 70 0 0 {name=l196 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l197 sig_type=std_logic lab=drive6_a}
C {devices/lab_pin.sym} 3820 130 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 100 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MDRIVEP6C
W=3
L=0.35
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
C {devices/lab_pin.sym} 4020 30 0 0 {name=l200 sig_type=std_logic lab=switch6}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l201 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l202 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l203 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MDRIVEN6C
W=1.5
L=0.35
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
C {devices/lab_pin.sym} 4020 70 0 0 {name=l204 sig_type=std_logic lab=switch6}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l205 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 100 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4100 300 0 0 {name=CSWITCH6
m=1
value=640f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4100 270 0 0 {name=l208 sig_type=std_logic lab=switch6}
C {devices/lab_pin.sym} 4100 330 0 0 {name=l209 sig_type=std_logic lab=vss}
T {units, code k switches 2^k of them} 0 440 0 0 0.4 0.4 {}
T {each dummy takes back the channel charge its limiter gives the line when the switch turns} 0 470 0 0 0.4 0.4 {}
T {limiter of three 1 by 6 um fingers, 18 um2 for a unit mismatch near 1.1 %, and a dummy of half its gate area} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLIMIT0
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l210 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l211 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 20 570 0 0 {name=l212 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 600 0 0 {name=l213 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MSWITCH0
W=4
L=0.35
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
C {devices/lab_pin.sym} 220 630 0 0 {name=l214 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 180 600 0 0 {name=l215 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} 220 570 0 0 {name=l216 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l217 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MDUMMY0
W=0.78
L=6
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
C {devices/lab_pin.sym} 420 630 0 0 {name=l218 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l219 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 420 570 0 0 {name=l220 sig_type=std_logic lab=drive0_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l221 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MLIMIT1[1:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 620 630 0 0 {name=l222 sig_type=std_logic lab=mid1[1:0]}
C {devices/lab_pin.sym} 580 600 0 0 {name=l223 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 620 570 0 0 {name=l224 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 620 600 0 0 {name=l225 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MSWITCH1[1:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 820 630 0 0 {name=l226 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 780 600 0 0 {name=l227 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l228 sig_type=std_logic lab=mid1[1:0]}
C {devices/lab_pin.sym} 820 600 0 0 {name=l229 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MDUMMY1[1:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 1020 630 0 0 {name=l230 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l231 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l232 sig_type=std_logic lab=drive1_b}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l233 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MLIMIT2[3:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 1220 630 0 0 {name=l234 sig_type=std_logic lab=mid2[3:0]}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l235 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l236 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l237 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MSWITCH2[3:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 1420 630 0 0 {name=l238 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l239 sig_type=std_logic lab=switch2}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l240 sig_type=std_logic lab=mid2[3:0]}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l241 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MDUMMY2[3:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 1620 630 0 0 {name=l242 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l243 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l244 sig_type=std_logic lab=drive2_b}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l245 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MLIMIT3[7:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 1820 630 0 0 {name=l246 sig_type=std_logic lab=mid3[7:0]}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l247 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l248 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l249 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MSWITCH3[7:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 2020 630 0 0 {name=l250 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l251 sig_type=std_logic lab=switch3}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l252 sig_type=std_logic lab=mid3[7:0]}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l253 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MDUMMY3[7:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 2220 630 0 0 {name=l254 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l255 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l256 sig_type=std_logic lab=drive3_b}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l257 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MLIMIT4[15:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 2420 630 0 0 {name=l258 sig_type=std_logic lab=mid4[15:0]}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l259 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l260 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l261 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MSWITCH4[15:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 2620 630 0 0 {name=l262 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l263 sig_type=std_logic lab=switch4}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l264 sig_type=std_logic lab=mid4[15:0]}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l265 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MDUMMY4[15:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 2820 630 0 0 {name=l266 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l267 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l268 sig_type=std_logic lab=drive4_b}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l269 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MLIMIT5[31:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 3020 630 0 0 {name=l270 sig_type=std_logic lab=mid5[31:0]}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l271 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l272 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l273 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MSWITCH5[31:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 3220 630 0 0 {name=l274 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l275 sig_type=std_logic lab=switch5}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l276 sig_type=std_logic lab=mid5[31:0]}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l277 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MDUMMY5[31:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 3420 630 0 0 {name=l278 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l279 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l280 sig_type=std_logic lab=drive5_b}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l281 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MLIMIT6[63:0]
W=3
L=6
nf=3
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
C {devices/lab_pin.sym} 3620 630 0 0 {name=l282 sig_type=std_logic lab=mid6[63:0]}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l283 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l284 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l285 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=MSWITCH6[63:0]
W=4
L=0.35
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
C {devices/lab_pin.sym} 3820 630 0 0 {name=l286 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l287 sig_type=std_logic lab=switch6}
C {devices/lab_pin.sym} 3820 570 0 0 {name=l288 sig_type=std_logic lab=mid6[63:0]}
C {devices/lab_pin.sym} 3820 600 0 0 {name=l289 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MDUMMY6[63:0]
W=0.78
L=6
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
C {devices/lab_pin.sym} 4020 630 0 0 {name=l290 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l291 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l292 sig_type=std_logic lab=drive6_b}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l293 sig_type=std_logic lab=vin}
