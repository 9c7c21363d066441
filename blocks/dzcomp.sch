v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and tail} -20 -120 0 0 0.4 0.4 {}
T {input pair, 3 and 13 fingers of 1 um} 380 120 0 0 0.4 0.4 {}
T {identical fingers keep the offset a pure n UT ln k,
free of narrow-width threshold shifts} 380 520 0 0 0.4 0.4 {}
T {mirror load} 780 -120 0 0 0.4 0.4 {}
T {the mirror is short and wide to keep its gate high, because at ss, 0 C
and 1.1 V common mode a 2 um long mirror left the pair no drain voltage} 780 320 0 0 0.4 0.4 {}
T {second stage} 1180 -120 0 0 0.4 0.4 {}
T {Mfoot lifts the source of Mdown, which then turns off while first
rests low, and the second stage draws no static current in either state.
Mdown is a low-threshold device because with two regular thresholds
in the stack the release at ss and 0 C waited until first was near vin.} 1180 520 0 0 0.4 0.4 {}
T {schmitt trigger} 1580 -120 0 0 0.4 0.4 {}
T {Mphigh and Mpout are 0.25 um long to cut leakage at ff and 70 C,
where a minimum-length Mpout drew 15 nA} 1580 720 0 0 0.4 0.4 {}
T {output inverter} 2280 80 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=bias}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias
L=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtail
L=4
W=4.5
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mplus
L=2
W=3
nf=3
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mminus
L=2
W=13
nf=13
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 430 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mdiode
L=0.5
W=4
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=Mload
L=0.5
W=4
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 780 200 0 0 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mup
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=Mdown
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l30 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mfoot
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l35 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mphigh
L=0.25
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l38 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l39 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Mplow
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
C {devices/lab_pin.sym} 1620 170 0 1 {name=l41 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l42 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l43 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l44 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=Mnhigh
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
C {devices/lab_pin.sym} 1620 370 0 1 {name=l45 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l46 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l47 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mnlow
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
C {devices/lab_pin.sym} 1620 570 0 1 {name=l49 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l51 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=Mpfeedback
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l53 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l55 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l56 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=Mnfeedback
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
C {devices/lab_pin.sym} 1920 470 0 1 {name=l57 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l58 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l59 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=Mpout
L=0.25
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
C {devices/lab_pin.sym} 2320 170 0 1 {name=l61 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l62 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l63 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l64 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=Mnout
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
C {devices/lab_pin.sym} 2320 370 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l67 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l68 sig_type=std_logic lab=vss}
