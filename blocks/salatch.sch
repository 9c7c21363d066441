v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=bias}
C {devices/opin.sym} -200 -360 0 0 {name=p7 lab=decision}
C {devices/opin.sym} -200 -320 0 0 {name=p8 lab=ready}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=delay_in}
C {devices/opin.sym} -200 -240 0 0 {name=p10 lab=delay_out}
T {input filters} -40 -680 0 0 0.4 0.4 {}
T {each input settles through its own rc to keep the kickback of the pair
common mode, whatever the impedance behind vref or vout} 920 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=Rfiltp L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 2 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 -570 2 0 {name=l2 lab=gate_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -600 0 0 {name=Cfiltp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 2 0 {name=l4 lab=gate_p}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -600 0 0 {name=Rfiltn L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -630 2 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 440 -570 2 0 {name=l7 lab=gate_n}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -600 0 0 {name=Cfiltn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -630 2 0 {name=l9 lab=gate_n}
C {devices/lab_pin.sym} 660 -570 2 0 {name=l10 lab=vss}
T {strongarm core} -40 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mtail
W=1
L=0.18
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 -300 0 0 {name=Minp
W=4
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
C {devices/lab_pin.sym} 200 -300 0 0 {name=l15 lab=gate_p}
C {devices/lab_pin.sym} 240 -330 2 0 {name=l16 lab=x_p}
C {devices/lab_pin.sym} 240 -270 2 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 240 -300 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=Minn
W=4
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
C {devices/lab_pin.sym} 420 -300 0 0 {name=l19 lab=gate_n}
C {devices/lab_pin.sym} 460 -330 2 0 {name=l20 lab=x_n}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -300 0 0 {name=Mnp
W=1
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
C {devices/lab_pin.sym} 640 -300 0 0 {name=l23 lab=latch_n}
C {devices/lab_pin.sym} 680 -330 2 0 {name=l24 lab=latch_p}
C {devices/lab_pin.sym} 680 -270 2 0 {name=l25 lab=x_p}
C {devices/lab_pin.sym} 680 -300 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=Mnn
W=1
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
C {devices/lab_pin.sym} -20 -140 0 0 {name=l27 lab=latch_p}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l28 lab=latch_n}
C {devices/lab_pin.sym} 20 -110 2 0 {name=l29 lab=x_n}
C {devices/lab_pin.sym} 20 -140 2 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -140 0 0 {name=Mpp
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l31 lab=latch_n}
C {devices/lab_pin.sym} 240 -110 2 0 {name=l32 lab=latch_p}
C {devices/lab_pin.sym} 240 -170 2 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 240 -140 2 0 {name=l34 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -140 0 0 {name=Mpn
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l35 lab=latch_p}
C {devices/lab_pin.sym} 460 -110 2 0 {name=l36 lab=latch_n}
C {devices/lab_pin.sym} 460 -170 2 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 460 -140 2 0 {name=l38 lab=vin}
T {precharge} -40 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 160 0 0 {name=Mprelp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 160 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 20 190 2 0 {name=l40 lab=latch_p}
C {devices/lab_pin.sym} 20 130 2 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 20 160 2 0 {name=l42 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 160 0 0 {name=Mpreln
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 160 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 240 190 2 0 {name=l44 lab=latch_n}
C {devices/lab_pin.sym} 240 130 2 0 {name=l45 lab=vin}
C {devices/lab_pin.sym} 240 160 2 0 {name=l46 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 160 0 0 {name=Mprexp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 160 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 460 190 2 0 {name=l48 lab=x_p}
C {devices/lab_pin.sym} 460 130 2 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 460 160 2 0 {name=l50 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 160 0 0 {name=Mprexn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 160 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 680 190 2 0 {name=l52 lab=x_n}
C {devices/lab_pin.sym} 680 130 2 0 {name=l53 lab=vin}
C {devices/lab_pin.sym} 680 160 2 0 {name=l54 lab=vin}
T {resolve detect} -40 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 460 0 0 {name=Mdetpp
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 460 0 0 {name=l55 lab=latch_p}
C {devices/lab_pin.sym} 20 490 2 0 {name=l56 lab=set_p}
C {devices/lab_pin.sym} 20 430 2 0 {name=l57 lab=vin}
C {devices/lab_pin.sym} 20 460 2 0 {name=l58 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 220 460 0 0 {name=Mdetpn
W=0.84
L=0.18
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
C {devices/lab_pin.sym} 200 460 0 0 {name=l59 lab=latch_p}
C {devices/lab_pin.sym} 240 430 2 0 {name=l60 lab=set_p}
C {devices/lab_pin.sym} 240 490 2 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 240 460 2 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 460 0 0 {name=Mdetnp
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 460 0 0 {name=l63 lab=latch_n}
C {devices/lab_pin.sym} 460 490 2 0 {name=l64 lab=set_n}
C {devices/lab_pin.sym} 460 430 2 0 {name=l65 lab=vin}
C {devices/lab_pin.sym} 460 460 2 0 {name=l66 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 660 460 0 0 {name=Mdetnn
W=0.84
L=0.18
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
C {devices/lab_pin.sym} 640 460 0 0 {name=l67 lab=latch_n}
C {devices/lab_pin.sym} 680 430 2 0 {name=l68 lab=set_n}
C {devices/lab_pin.sym} 680 490 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 680 460 2 0 {name=l70 lab=vss}
T {decision latch} -40 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 760 0 0 {name=Mhp1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 760 0 0 {name=l71 lab=set_n}
C {devices/lab_pin.sym} 20 790 2 0 {name=l72 lab=hold_p_mid}
C {devices/lab_pin.sym} 20 730 2 0 {name=l73 lab=vin}
C {devices/lab_pin.sym} 20 760 2 0 {name=l74 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 760 0 0 {name=Mhp2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 760 0 0 {name=l75 lab=hold_n}
C {devices/lab_pin.sym} 240 790 2 0 {name=l76 lab=hold_p}
C {devices/lab_pin.sym} 240 730 2 0 {name=l77 lab=hold_p_mid}
C {devices/lab_pin.sym} 240 760 2 0 {name=l78 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 440 760 0 0 {name=Mhp3
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 760 0 0 {name=l79 lab=set_n}
C {devices/lab_pin.sym} 460 730 2 0 {name=l80 lab=hold_p}
C {devices/lab_pin.sym} 460 790 2 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 460 760 2 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 760 0 0 {name=Mhp4
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 640 760 0 0 {name=l83 lab=hold_n}
C {devices/lab_pin.sym} 680 730 2 0 {name=l84 lab=hold_p}
C {devices/lab_pin.sym} 680 790 2 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 680 760 2 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 920 0 0 {name=Mhn1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 920 0 0 {name=l87 lab=set_p}
C {devices/lab_pin.sym} 20 950 2 0 {name=l88 lab=hold_n_mid}
C {devices/lab_pin.sym} 20 890 2 0 {name=l89 lab=vin}
C {devices/lab_pin.sym} 20 920 2 0 {name=l90 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 920 0 0 {name=Mhn2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 920 0 0 {name=l91 lab=hold_p}
C {devices/lab_pin.sym} 240 950 2 0 {name=l92 lab=hold_n}
C {devices/lab_pin.sym} 240 890 2 0 {name=l93 lab=hold_n_mid}
C {devices/lab_pin.sym} 240 920 2 0 {name=l94 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 440 920 0 0 {name=Mhn3
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 920 0 0 {name=l95 lab=set_p}
C {devices/lab_pin.sym} 460 890 2 0 {name=l96 lab=hold_n}
C {devices/lab_pin.sym} 460 950 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 460 920 2 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 920 0 0 {name=Mhn4
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 640 920 0 0 {name=l99 lab=hold_p}
C {devices/lab_pin.sym} 680 890 2 0 {name=l100 lab=hold_n}
C {devices/lab_pin.sym} 680 950 2 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 680 920 2 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1080 0 0 {name=Mdecp
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l103 lab=hold_n}
C {devices/lab_pin.sym} 20 1110 2 0 {name=l104 lab=decision}
C {devices/lab_pin.sym} 20 1050 2 0 {name=l105 lab=vin}
C {devices/lab_pin.sym} 20 1080 2 0 {name=l106 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 220 1080 0 0 {name=Mdecn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 200 1080 0 0 {name=l107 lab=hold_n}
C {devices/lab_pin.sym} 240 1050 2 0 {name=l108 lab=decision}
C {devices/lab_pin.sym} 240 1110 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 240 1080 2 0 {name=l110 lab=vss}
T {ready margin delay} -40 1300 0 0 0.4 0.4 {}
T {long channels hold ready back until decision and the next state of the logic have settled} 920 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1380 0 0 {name=Mlate1p
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l111 lab=decision}
C {devices/lab_pin.sym} 20 1410 2 0 {name=l112 lab=late_b}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l113 lab=vin}
C {devices/lab_pin.sym} 20 1380 2 0 {name=l114 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 220 1380 0 0 {name=Mlate1n
W=0.42
L=10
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
C {devices/lab_pin.sym} 200 1380 0 0 {name=l115 lab=decision}
C {devices/lab_pin.sym} 240 1350 2 0 {name=l116 lab=late_b}
C {devices/lab_pin.sym} 240 1410 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 240 1380 2 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1380 0 0 {name=Mlate2p
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l119 lab=late_b}
C {devices/lab_pin.sym} 460 1410 2 0 {name=l120 lab=late}
C {devices/lab_pin.sym} 460 1350 2 0 {name=l121 lab=vin}
C {devices/lab_pin.sym} 460 1380 2 0 {name=l122 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 660 1380 0 0 {name=Mlate2n
W=0.42
L=10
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
C {devices/lab_pin.sym} 640 1380 0 0 {name=l123 lab=late_b}
C {devices/lab_pin.sym} 680 1350 2 0 {name=l124 lab=late}
C {devices/lab_pin.sym} 680 1410 2 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 680 1380 2 0 {name=l126 lab=vss}
T {ready} -40 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1680 0 0 {name=Mrdy1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l127 lab=set_p}
C {devices/lab_pin.sym} 20 1710 2 0 {name=l128 lab=ready_mid}
C {devices/lab_pin.sym} 20 1650 2 0 {name=l129 lab=vin}
C {devices/lab_pin.sym} 20 1680 2 0 {name=l130 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 1680 0 0 {name=Mrdy2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 1680 0 0 {name=l131 lab=late}
C {devices/lab_pin.sym} 240 1710 2 0 {name=l132 lab=ready_mid}
C {devices/lab_pin.sym} 240 1650 2 0 {name=l133 lab=vin}
C {devices/lab_pin.sym} 240 1680 2 0 {name=l134 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1680 0 0 {name=Mrdy3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l135 lab=set_n}
C {devices/lab_pin.sym} 460 1710 2 0 {name=l136 lab=ready_b}
C {devices/lab_pin.sym} 460 1650 2 0 {name=l137 lab=ready_mid}
C {devices/lab_pin.sym} 460 1680 2 0 {name=l138 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 1680 0 0 {name=Mrdy4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1680 0 0 {name=l139 lab=late_b}
C {devices/lab_pin.sym} 680 1710 2 0 {name=l140 lab=ready_b}
C {devices/lab_pin.sym} 680 1650 2 0 {name=l141 lab=ready_mid}
C {devices/lab_pin.sym} 680 1680 2 0 {name=l142 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=Mrdy5
W=0.42
L=0.18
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
C {devices/lab_pin.sym} -20 1840 0 0 {name=l143 lab=set_p}
C {devices/lab_pin.sym} 20 1810 2 0 {name=l144 lab=ready_b}
C {devices/lab_pin.sym} 20 1870 2 0 {name=l145 lab=ready_pn}
C {devices/lab_pin.sym} 20 1840 2 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1840 0 0 {name=Mrdy6
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 200 1840 0 0 {name=l147 lab=late}
C {devices/lab_pin.sym} 240 1810 2 0 {name=l148 lab=ready_pn}
C {devices/lab_pin.sym} 240 1870 2 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 240 1840 2 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1840 0 0 {name=Mrdy7
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 1840 0 0 {name=l151 lab=set_n}
C {devices/lab_pin.sym} 460 1810 2 0 {name=l152 lab=ready_b}
C {devices/lab_pin.sym} 460 1870 2 0 {name=l153 lab=ready_nn}
C {devices/lab_pin.sym} 460 1840 2 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1840 0 0 {name=Mrdy8
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 640 1840 0 0 {name=l155 lab=late_b}
C {devices/lab_pin.sym} 680 1810 2 0 {name=l156 lab=ready_nn}
C {devices/lab_pin.sym} 680 1870 2 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 680 1840 2 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2000 0 0 {name=Mrdyp
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l159 lab=ready_b}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l160 lab=ready}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l161 lab=vin}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l162 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 220 2000 0 0 {name=Mrdyn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 200 2000 0 0 {name=l163 lab=ready_b}
C {devices/lab_pin.sym} 240 1970 2 0 {name=l164 lab=ready}
C {devices/lab_pin.sym} 240 2030 2 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 240 2000 2 0 {name=l166 lab=vss}
T {bias mirror} -40 2220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=Mbias
W=2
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
C {devices/lab_pin.sym} -20 2300 0 0 {name=l167 lab=bias}
C {devices/lab_pin.sym} 20 2270 2 0 {name=l168 lab=bias}
C {devices/lab_pin.sym} 20 2330 2 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 2300 2 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 2300 0 0 {name=Msink
W=2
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
C {devices/lab_pin.sym} 200 2300 0 0 {name=l171 lab=bias}
C {devices/lab_pin.sym} 240 2270 2 0 {name=l172 lab=sink}
C {devices/lab_pin.sym} 240 2330 2 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 240 2300 2 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2300 0 0 {name=Mstart
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 2300 0 0 {name=l175 lab=delay_in}
C {devices/lab_pin.sym} 460 2270 2 0 {name=l176 lab=ramp}
C {devices/lab_pin.sym} 460 2330 2 0 {name=l177 lab=sink}
C {devices/lab_pin.sym} 460 2300 2 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 2300 0 0 {name=Mfeed
W=2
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
C {devices/lab_pin.sym} 640 2300 0 0 {name=l179 lab=bias}
C {devices/lab_pin.sym} 680 2270 2 0 {name=l180 lab=feed}
C {devices/lab_pin.sym} 680 2330 2 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 680 2300 2 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=Mfeeden
W=0.42
L=0.18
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
C {devices/lab_pin.sym} -20 2460 0 0 {name=l183 lab=delay_in}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l184 lab=source_bias}
C {devices/lab_pin.sym} 20 2490 2 0 {name=l185 lab=feed}
C {devices/lab_pin.sym} 20 2460 2 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 2460 0 0 {name=Msourcediode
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 2460 0 0 {name=l187 lab=source_bias}
C {devices/lab_pin.sym} 240 2490 2 0 {name=l188 lab=source_bias}
C {devices/lab_pin.sym} 240 2430 2 0 {name=l189 lab=vin}
C {devices/lab_pin.sym} 240 2460 2 0 {name=l190 lab=vin}
T {ramp and detector} -40 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2760 0 0 {name=Mreset
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l191 lab=delay_in}
C {devices/lab_pin.sym} 20 2790 2 0 {name=l192 lab=ramp}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l193 lab=vin}
C {devices/lab_pin.sym} 20 2760 2 0 {name=l194 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 2760 0 0 {name=Cramp model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 2730 2 0 {name=l195 lab=ramp}
C {devices/lab_pin.sym} 220 2790 2 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2760 0 0 {name=Mdetect
W=0.5
L=1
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
C {devices/lab_pin.sym} 420 2760 0 0 {name=l197 lab=ramp}
C {devices/lab_pin.sym} 460 2730 2 0 {name=l198 lab=trip}
C {devices/lab_pin.sym} 460 2790 2 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 460 2760 2 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 2760 0 0 {name=Msource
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2760 0 0 {name=l201 lab=source_bias}
C {devices/lab_pin.sym} 680 2790 2 0 {name=l202 lab=trip}
C {devices/lab_pin.sym} 680 2730 2 0 {name=l203 lab=vin}
C {devices/lab_pin.sym} 680 2760 2 0 {name=l204 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 2920 0 0 {name=Mclear
W=0.42
L=0.18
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
C {devices/lab_pin.sym} -20 2920 0 0 {name=l205 lab=delay_in_b}
C {devices/lab_pin.sym} 20 2890 2 0 {name=l206 lab=trip}
C {devices/lab_pin.sym} 20 2950 2 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 20 2920 2 0 {name=l208 lab=vss}
T {restoring stage} -40 3140 0 0 0.4 0.4 {}
T {the first stage pulls up with the mirror current only, which keeps crowbar
current off the slow ramp. msnap and mpullout make the edge} 920 3180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3220 0 0 {name=Msnap
W=0.84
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
C {devices/lab_pin.sym} -20 3220 0 0 {name=l209 lab=trip_b}
C {devices/lab_pin.sym} 20 3250 2 0 {name=l210 lab=trip}
C {devices/lab_pin.sym} 20 3190 2 0 {name=l211 lab=vin}
C {devices/lab_pin.sym} 20 3220 2 0 {name=l212 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 3220 0 0 {name=Mtripbp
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 3220 0 0 {name=l213 lab=source_bias}
C {devices/lab_pin.sym} 240 3250 2 0 {name=l214 lab=trip_b}
C {devices/lab_pin.sym} 240 3190 2 0 {name=l215 lab=vin}
C {devices/lab_pin.sym} 240 3220 2 0 {name=l216 lab=vin}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 3220 0 0 {name=Mtripbreset
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3220 0 0 {name=l217 lab=delay_in}
C {devices/lab_pin.sym} 460 3250 2 0 {name=l218 lab=trip_b}
C {devices/lab_pin.sym} 460 3190 2 0 {name=l219 lab=vin}
C {devices/lab_pin.sym} 460 3220 2 0 {name=l220 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 660 3220 0 0 {name=Mtripbn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 640 3220 0 0 {name=l221 lab=trip}
C {devices/lab_pin.sym} 680 3190 2 0 {name=l222 lab=trip_b}
C {devices/lab_pin.sym} 680 3250 2 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 680 3220 2 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=Mpullout
W=0.42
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
C {devices/lab_pin.sym} -20 3380 0 0 {name=l225 lab=rise}
C {devices/lab_pin.sym} 20 3350 2 0 {name=l226 lab=trip_b}
C {devices/lab_pin.sym} 20 3410 2 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 20 3380 2 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 3380 0 0 {name=Mrisep
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 3380 0 0 {name=l229 lab=trip_b}
C {devices/lab_pin.sym} 240 3410 2 0 {name=l230 lab=rise}
C {devices/lab_pin.sym} 240 3350 2 0 {name=l231 lab=vin}
C {devices/lab_pin.sym} 240 3380 2 0 {name=l232 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 440 3380 0 0 {name=Mrisen
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 3380 0 0 {name=l233 lab=trip_b}
C {devices/lab_pin.sym} 460 3350 2 0 {name=l234 lab=rise}
C {devices/lab_pin.sym} 460 3410 2 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 460 3380 2 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 3380 0 0 {name=Mrisebp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3380 0 0 {name=l237 lab=rise}
C {devices/lab_pin.sym} 680 3410 2 0 {name=l238 lab=rise_b}
C {devices/lab_pin.sym} 680 3350 2 0 {name=l239 lab=vin}
C {devices/lab_pin.sym} 680 3380 2 0 {name=l240 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 3540 0 0 {name=Mrisebn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} -20 3540 0 0 {name=l241 lab=rise}
C {devices/lab_pin.sym} 20 3510 2 0 {name=l242 lab=rise_b}
C {devices/lab_pin.sym} 20 3570 2 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 20 3540 2 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 3540 0 0 {name=Moutp
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 3540 0 0 {name=l245 lab=rise_b}
C {devices/lab_pin.sym} 240 3570 2 0 {name=l246 lab=delay_out}
C {devices/lab_pin.sym} 240 3510 2 0 {name=l247 lab=vin}
C {devices/lab_pin.sym} 240 3540 2 0 {name=l248 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 440 3540 0 0 {name=Moutn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} 420 3540 0 0 {name=l249 lab=rise_b}
C {devices/lab_pin.sym} 460 3510 2 0 {name=l250 lab=delay_out}
C {devices/lab_pin.sym} 460 3570 2 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 460 3540 2 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 3540 0 0 {name=Minbp
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 3540 0 0 {name=l253 lab=delay_in}
C {devices/lab_pin.sym} 680 3570 2 0 {name=l254 lab=delay_in_b}
C {devices/lab_pin.sym} 680 3510 2 0 {name=l255 lab=vin}
C {devices/lab_pin.sym} 680 3540 2 0 {name=l256 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=Minbn
W=0.42
L=0.18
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
C {devices/lab_pin.sym} -20 3700 0 0 {name=l257 lab=delay_in}
C {devices/lab_pin.sym} 20 3670 2 0 {name=l258 lab=delay_in_b}
C {devices/lab_pin.sym} 20 3730 2 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 20 3700 2 0 {name=l260 lab=vss}
T {wire estimates} -40 3920 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 4000 0 0 {name=Cwclk m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 3970 2 0 {name=l261 lab=clk}
C {devices/lab_pin.sym} 0 4030 2 0 {name=l262 lab=vss}
C {devices/capa.sym} 220 4000 0 0 {name=Cwdec m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 3970 2 0 {name=l263 lab=decision}
C {devices/lab_pin.sym} 220 4030 2 0 {name=l264 lab=vss}
C {devices/capa.sym} 440 4000 0 0 {name=Cwrdy m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 3970 2 0 {name=l265 lab=ready}
C {devices/lab_pin.sym} 440 4030 2 0 {name=l266 lab=vss}
C {devices/capa.sym} 660 4000 0 0 {name=Cwdout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 3970 2 0 {name=l267 lab=delay_out}
C {devices/lab_pin.sym} 660 4030 2 0 {name=l268 lab=vss}
