v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=bias_lo}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=bias_hi}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=bias_latch}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=bias_array}
T {weak inversion pair} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MDIODE
W=8
L=4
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
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l8 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l10 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPAIR
W=96
L=4
nf=12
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
C {devices/lab_pin.sym} 220 -370 0 0 {name=l11 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l12 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 sig_type=std_logic lab=scm_mid}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l14 sig_type=std_logic lab=vin}
T {self-cascode pair} 400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MTRIODET
W=1
L=18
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
C {devices/lab_pin.sym} 420 -370 0 0 {name=l15 sig_type=std_logic lab=triode[5]}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l18 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MTRIODE[5:1]
W=1
L=18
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
C {devices/lab_pin.sym} 420 -270 0 0 {name=l19 sig_type=std_logic lab=triode[4:0]}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l20 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l21 sig_type=std_logic lab=triode[5:1]}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l22 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MTRIODEB
W=1
L=18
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
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 sig_type=std_logic lab=scm_mid}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l25 sig_type=std_logic lab=triode[0]}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l26 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MSATT
W=1
L=18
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
C {devices/lab_pin.sym} 620 -370 0 0 {name=l27 sig_type=std_logic lab=saturated[5]}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l28 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l29 sig_type=std_logic lab=scm_mid}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l30 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MSAT[5:1]
W=1
L=18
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
C {devices/lab_pin.sym} 620 -270 0 0 {name=l31 sig_type=std_logic lab=saturated[4:0]}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l32 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l33 sig_type=std_logic lab=saturated[5:1]}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l34 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MSATB
W=1
L=18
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
C {devices/lab_pin.sym} 620 -170 0 0 {name=l35 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l36 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l37 sig_type=std_logic lab=saturated[0]}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l38 sig_type=std_logic lab=vin}
T {nmos mirror} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSINK1
W=2
L=8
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l39 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l40 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSINK2
W=2
L=8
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l43 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 180 0 0 0 {name=l44 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 220 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSINK3
W=2
L=8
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l47 sig_type=std_logic lab=scm_gate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l48 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l50 sig_type=std_logic lab=vss}
T {outputs} 800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MLO
W=8
L=12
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
C {devices/lab_pin.sym} 820 -370 0 0 {name=l51 sig_type=std_logic lab=bias_lo}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l52 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l53 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l54 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MHI
W=8
L=12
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
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l55 sig_type=std_logic lab=bias_hi}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l56 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l57 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l58 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MLATCH
W=8
L=12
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
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l59 sig_type=std_logic lab=bias_latch}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l60 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l61 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l62 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MARRAY
W=2.24
L=8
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l63 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 780 0 0 0 {name=l64 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {start-up} 1000 -160 0 0 0.4 0.4 {}
T {start leaks low while no current flows and the sense mirror pulls it to vin} 1000 -130 0 0 0.4 0.4 {}
T {the large start capacitor keeps the kick on through slow supply ramps, which otherwise end it early} 1000 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MKICK
W=0.42
L=1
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
C {devices/lab_pin.sym} 1020 30 0 0 {name=l67 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l68 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l70 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSENSE
W=8
L=4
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
C {devices/lab_pin.sym} 1220 30 0 0 {name=l71 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l72 sig_type=std_logic lab=mirror_gate}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l73 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l74 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MLEAK
W=4
L=0.5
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l75 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CSTART model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l79 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l80 sig_type=std_logic lab=vss}
T {array line held low until the reference runs, because its replica alone takes milliseconds to pull it down from vin} 1800 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MHOLDP
W=1
L=4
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=lhold1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lhold2 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1820 30 0 0 {name=lhold3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 0 0 0 {name=lhold4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MHOLDN
W=1
L=4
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
C {devices/lab_pin.sym} 2020 -30 0 0 {name=lhold5 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lhold6 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 2020 30 0 0 {name=lhold7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=lhold8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MCLAMP
W=2
L=0.5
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
C {devices/lab_pin.sym} 2220 -30 0 0 {name=lhold9 sig_type=std_logic lab=bias_array}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lhold10 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 30 0 0 {name=lhold11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=lhold12 sig_type=std_logic lab=vss}
