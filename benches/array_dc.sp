power array current against code, all 128 codes from power-up

* the limiter gate line slews at the replica current, so codes start at tstart
.param tstart=12m
.param edge=2n
.param hold=10u

* supply and bias
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 20
xref vin 0 bias_lo bias_hi bias_latch bias_array iref
vsense bias_lo diode_lo 0
xdiode_lo diode_lo diode_lo 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi bias_hi bias_hi 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch bias_latch bias_latch 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* array with vout held at vref
xarray vin 0 vout bias_array code6 code5 code4 code3 code2 code1 code0 parray
vout vout 0 {vref}

* counter, one code per hold, then code 127 held for 3 ms
vcode0 source0 0 pwl(
+ 0 0  {tstart+1*hold} 0  {tstart+1*hold+edge} {vdd}  {tstart+2*hold} {vdd}
+ {tstart+2*hold+edge} 0  {tstart+3*hold} 0  {tstart+3*hold+edge} {vdd}  {tstart+4*hold} {vdd}
+ {tstart+4*hold+edge} 0  {tstart+5*hold} 0  {tstart+5*hold+edge} {vdd}  {tstart+6*hold} {vdd}
+ {tstart+6*hold+edge} 0  {tstart+7*hold} 0  {tstart+7*hold+edge} {vdd}  {tstart+8*hold} {vdd}
+ {tstart+8*hold+edge} 0  {tstart+9*hold} 0  {tstart+9*hold+edge} {vdd}  {tstart+10*hold} {vdd}
+ {tstart+10*hold+edge} 0  {tstart+11*hold} 0  {tstart+11*hold+edge} {vdd}  {tstart+12*hold} {vdd}
+ {tstart+12*hold+edge} 0  {tstart+13*hold} 0  {tstart+13*hold+edge} {vdd}  {tstart+14*hold} {vdd}
+ {tstart+14*hold+edge} 0  {tstart+15*hold} 0  {tstart+15*hold+edge} {vdd}  {tstart+16*hold} {vdd}
+ {tstart+16*hold+edge} 0  {tstart+17*hold} 0  {tstart+17*hold+edge} {vdd}  {tstart+18*hold} {vdd}
+ {tstart+18*hold+edge} 0  {tstart+19*hold} 0  {tstart+19*hold+edge} {vdd}  {tstart+20*hold} {vdd}
+ {tstart+20*hold+edge} 0  {tstart+21*hold} 0  {tstart+21*hold+edge} {vdd}  {tstart+22*hold} {vdd}
+ {tstart+22*hold+edge} 0  {tstart+23*hold} 0  {tstart+23*hold+edge} {vdd}  {tstart+24*hold} {vdd}
+ {tstart+24*hold+edge} 0  {tstart+25*hold} 0  {tstart+25*hold+edge} {vdd}  {tstart+26*hold} {vdd}
+ {tstart+26*hold+edge} 0  {tstart+27*hold} 0  {tstart+27*hold+edge} {vdd}  {tstart+28*hold} {vdd}
+ {tstart+28*hold+edge} 0  {tstart+29*hold} 0  {tstart+29*hold+edge} {vdd}  {tstart+30*hold} {vdd}
+ {tstart+30*hold+edge} 0  {tstart+31*hold} 0  {tstart+31*hold+edge} {vdd}  {tstart+32*hold} {vdd}
+ {tstart+32*hold+edge} 0  {tstart+33*hold} 0  {tstart+33*hold+edge} {vdd}  {tstart+34*hold} {vdd}
+ {tstart+34*hold+edge} 0  {tstart+35*hold} 0  {tstart+35*hold+edge} {vdd}  {tstart+36*hold} {vdd}
+ {tstart+36*hold+edge} 0  {tstart+37*hold} 0  {tstart+37*hold+edge} {vdd}  {tstart+38*hold} {vdd}
+ {tstart+38*hold+edge} 0  {tstart+39*hold} 0  {tstart+39*hold+edge} {vdd}  {tstart+40*hold} {vdd}
+ {tstart+40*hold+edge} 0  {tstart+41*hold} 0  {tstart+41*hold+edge} {vdd}  {tstart+42*hold} {vdd}
+ {tstart+42*hold+edge} 0  {tstart+43*hold} 0  {tstart+43*hold+edge} {vdd}  {tstart+44*hold} {vdd}
+ {tstart+44*hold+edge} 0  {tstart+45*hold} 0  {tstart+45*hold+edge} {vdd}  {tstart+46*hold} {vdd}
+ {tstart+46*hold+edge} 0  {tstart+47*hold} 0  {tstart+47*hold+edge} {vdd}  {tstart+48*hold} {vdd}
+ {tstart+48*hold+edge} 0  {tstart+49*hold} 0  {tstart+49*hold+edge} {vdd}  {tstart+50*hold} {vdd}
+ {tstart+50*hold+edge} 0  {tstart+51*hold} 0  {tstart+51*hold+edge} {vdd}  {tstart+52*hold} {vdd}
+ {tstart+52*hold+edge} 0  {tstart+53*hold} 0  {tstart+53*hold+edge} {vdd}  {tstart+54*hold} {vdd}
+ {tstart+54*hold+edge} 0  {tstart+55*hold} 0  {tstart+55*hold+edge} {vdd}  {tstart+56*hold} {vdd}
+ {tstart+56*hold+edge} 0  {tstart+57*hold} 0  {tstart+57*hold+edge} {vdd}  {tstart+58*hold} {vdd}
+ {tstart+58*hold+edge} 0  {tstart+59*hold} 0  {tstart+59*hold+edge} {vdd}  {tstart+60*hold} {vdd}
+ {tstart+60*hold+edge} 0  {tstart+61*hold} 0  {tstart+61*hold+edge} {vdd}  {tstart+62*hold} {vdd}
+ {tstart+62*hold+edge} 0  {tstart+63*hold} 0  {tstart+63*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+65*hold} 0  {tstart+65*hold+edge} {vdd}  {tstart+66*hold} {vdd}
+ {tstart+66*hold+edge} 0  {tstart+67*hold} 0  {tstart+67*hold+edge} {vdd}  {tstart+68*hold} {vdd}
+ {tstart+68*hold+edge} 0  {tstart+69*hold} 0  {tstart+69*hold+edge} {vdd}  {tstart+70*hold} {vdd}
+ {tstart+70*hold+edge} 0  {tstart+71*hold} 0  {tstart+71*hold+edge} {vdd}  {tstart+72*hold} {vdd}
+ {tstart+72*hold+edge} 0  {tstart+73*hold} 0  {tstart+73*hold+edge} {vdd}  {tstart+74*hold} {vdd}
+ {tstart+74*hold+edge} 0  {tstart+75*hold} 0  {tstart+75*hold+edge} {vdd}  {tstart+76*hold} {vdd}
+ {tstart+76*hold+edge} 0  {tstart+77*hold} 0  {tstart+77*hold+edge} {vdd}  {tstart+78*hold} {vdd}
+ {tstart+78*hold+edge} 0  {tstart+79*hold} 0  {tstart+79*hold+edge} {vdd}  {tstart+80*hold} {vdd}
+ {tstart+80*hold+edge} 0  {tstart+81*hold} 0  {tstart+81*hold+edge} {vdd}  {tstart+82*hold} {vdd}
+ {tstart+82*hold+edge} 0  {tstart+83*hold} 0  {tstart+83*hold+edge} {vdd}  {tstart+84*hold} {vdd}
+ {tstart+84*hold+edge} 0  {tstart+85*hold} 0  {tstart+85*hold+edge} {vdd}  {tstart+86*hold} {vdd}
+ {tstart+86*hold+edge} 0  {tstart+87*hold} 0  {tstart+87*hold+edge} {vdd}  {tstart+88*hold} {vdd}
+ {tstart+88*hold+edge} 0  {tstart+89*hold} 0  {tstart+89*hold+edge} {vdd}  {tstart+90*hold} {vdd}
+ {tstart+90*hold+edge} 0  {tstart+91*hold} 0  {tstart+91*hold+edge} {vdd}  {tstart+92*hold} {vdd}
+ {tstart+92*hold+edge} 0  {tstart+93*hold} 0  {tstart+93*hold+edge} {vdd}  {tstart+94*hold} {vdd}
+ {tstart+94*hold+edge} 0  {tstart+95*hold} 0  {tstart+95*hold+edge} {vdd}  {tstart+96*hold} {vdd}
+ {tstart+96*hold+edge} 0  {tstart+97*hold} 0  {tstart+97*hold+edge} {vdd}  {tstart+98*hold} {vdd}
+ {tstart+98*hold+edge} 0  {tstart+99*hold} 0  {tstart+99*hold+edge} {vdd}  {tstart+100*hold} {vdd}
+ {tstart+100*hold+edge} 0  {tstart+101*hold} 0  {tstart+101*hold+edge} {vdd}  {tstart+102*hold} {vdd}
+ {tstart+102*hold+edge} 0  {tstart+103*hold} 0  {tstart+103*hold+edge} {vdd}  {tstart+104*hold} {vdd}
+ {tstart+104*hold+edge} 0  {tstart+105*hold} 0  {tstart+105*hold+edge} {vdd}  {tstart+106*hold} {vdd}
+ {tstart+106*hold+edge} 0  {tstart+107*hold} 0  {tstart+107*hold+edge} {vdd}  {tstart+108*hold} {vdd}
+ {tstart+108*hold+edge} 0  {tstart+109*hold} 0  {tstart+109*hold+edge} {vdd}  {tstart+110*hold} {vdd}
+ {tstart+110*hold+edge} 0  {tstart+111*hold} 0  {tstart+111*hold+edge} {vdd}  {tstart+112*hold} {vdd}
+ {tstart+112*hold+edge} 0  {tstart+113*hold} 0  {tstart+113*hold+edge} {vdd}  {tstart+114*hold} {vdd}
+ {tstart+114*hold+edge} 0  {tstart+115*hold} 0  {tstart+115*hold+edge} {vdd}  {tstart+116*hold} {vdd}
+ {tstart+116*hold+edge} 0  {tstart+117*hold} 0  {tstart+117*hold+edge} {vdd}  {tstart+118*hold} {vdd}
+ {tstart+118*hold+edge} 0  {tstart+119*hold} 0  {tstart+119*hold+edge} {vdd}  {tstart+120*hold} {vdd}
+ {tstart+120*hold+edge} 0  {tstart+121*hold} 0  {tstart+121*hold+edge} {vdd}  {tstart+122*hold} {vdd}
+ {tstart+122*hold+edge} 0  {tstart+123*hold} 0  {tstart+123*hold+edge} {vdd}  {tstart+124*hold} {vdd}
+ {tstart+124*hold+edge} 0  {tstart+125*hold} 0  {tstart+125*hold+edge} {vdd}  {tstart+126*hold} {vdd}
+ {tstart+126*hold+edge} 0  {tstart+127*hold} 0  {tstart+127*hold+edge} {vdd})
rcode0 source0 code0 1k
vcode1 source1 0 pwl(
+ 0 0  {tstart+2*hold} 0  {tstart+2*hold+edge} {vdd}  {tstart+4*hold} {vdd}
+ {tstart+4*hold+edge} 0  {tstart+6*hold} 0  {tstart+6*hold+edge} {vdd}  {tstart+8*hold} {vdd}
+ {tstart+8*hold+edge} 0  {tstart+10*hold} 0  {tstart+10*hold+edge} {vdd}  {tstart+12*hold} {vdd}
+ {tstart+12*hold+edge} 0  {tstart+14*hold} 0  {tstart+14*hold+edge} {vdd}  {tstart+16*hold} {vdd}
+ {tstart+16*hold+edge} 0  {tstart+18*hold} 0  {tstart+18*hold+edge} {vdd}  {tstart+20*hold} {vdd}
+ {tstart+20*hold+edge} 0  {tstart+22*hold} 0  {tstart+22*hold+edge} {vdd}  {tstart+24*hold} {vdd}
+ {tstart+24*hold+edge} 0  {tstart+26*hold} 0  {tstart+26*hold+edge} {vdd}  {tstart+28*hold} {vdd}
+ {tstart+28*hold+edge} 0  {tstart+30*hold} 0  {tstart+30*hold+edge} {vdd}  {tstart+32*hold} {vdd}
+ {tstart+32*hold+edge} 0  {tstart+34*hold} 0  {tstart+34*hold+edge} {vdd}  {tstart+36*hold} {vdd}
+ {tstart+36*hold+edge} 0  {tstart+38*hold} 0  {tstart+38*hold+edge} {vdd}  {tstart+40*hold} {vdd}
+ {tstart+40*hold+edge} 0  {tstart+42*hold} 0  {tstart+42*hold+edge} {vdd}  {tstart+44*hold} {vdd}
+ {tstart+44*hold+edge} 0  {tstart+46*hold} 0  {tstart+46*hold+edge} {vdd}  {tstart+48*hold} {vdd}
+ {tstart+48*hold+edge} 0  {tstart+50*hold} 0  {tstart+50*hold+edge} {vdd}  {tstart+52*hold} {vdd}
+ {tstart+52*hold+edge} 0  {tstart+54*hold} 0  {tstart+54*hold+edge} {vdd}  {tstart+56*hold} {vdd}
+ {tstart+56*hold+edge} 0  {tstart+58*hold} 0  {tstart+58*hold+edge} {vdd}  {tstart+60*hold} {vdd}
+ {tstart+60*hold+edge} 0  {tstart+62*hold} 0  {tstart+62*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+66*hold} 0  {tstart+66*hold+edge} {vdd}  {tstart+68*hold} {vdd}
+ {tstart+68*hold+edge} 0  {tstart+70*hold} 0  {tstart+70*hold+edge} {vdd}  {tstart+72*hold} {vdd}
+ {tstart+72*hold+edge} 0  {tstart+74*hold} 0  {tstart+74*hold+edge} {vdd}  {tstart+76*hold} {vdd}
+ {tstart+76*hold+edge} 0  {tstart+78*hold} 0  {tstart+78*hold+edge} {vdd}  {tstart+80*hold} {vdd}
+ {tstart+80*hold+edge} 0  {tstart+82*hold} 0  {tstart+82*hold+edge} {vdd}  {tstart+84*hold} {vdd}
+ {tstart+84*hold+edge} 0  {tstart+86*hold} 0  {tstart+86*hold+edge} {vdd}  {tstart+88*hold} {vdd}
+ {tstart+88*hold+edge} 0  {tstart+90*hold} 0  {tstart+90*hold+edge} {vdd}  {tstart+92*hold} {vdd}
+ {tstart+92*hold+edge} 0  {tstart+94*hold} 0  {tstart+94*hold+edge} {vdd}  {tstart+96*hold} {vdd}
+ {tstart+96*hold+edge} 0  {tstart+98*hold} 0  {tstart+98*hold+edge} {vdd}  {tstart+100*hold} {vdd}
+ {tstart+100*hold+edge} 0  {tstart+102*hold} 0  {tstart+102*hold+edge} {vdd}  {tstart+104*hold} {vdd}
+ {tstart+104*hold+edge} 0  {tstart+106*hold} 0  {tstart+106*hold+edge} {vdd}  {tstart+108*hold} {vdd}
+ {tstart+108*hold+edge} 0  {tstart+110*hold} 0  {tstart+110*hold+edge} {vdd}  {tstart+112*hold} {vdd}
+ {tstart+112*hold+edge} 0  {tstart+114*hold} 0  {tstart+114*hold+edge} {vdd}  {tstart+116*hold} {vdd}
+ {tstart+116*hold+edge} 0  {tstart+118*hold} 0  {tstart+118*hold+edge} {vdd}  {tstart+120*hold} {vdd}
+ {tstart+120*hold+edge} 0  {tstart+122*hold} 0  {tstart+122*hold+edge} {vdd}  {tstart+124*hold} {vdd}
+ {tstart+124*hold+edge} 0  {tstart+126*hold} 0  {tstart+126*hold+edge} {vdd})
rcode1 source1 code1 1k
vcode2 source2 0 pwl(
+ 0 0  {tstart+4*hold} 0  {tstart+4*hold+edge} {vdd}  {tstart+8*hold} {vdd}
+ {tstart+8*hold+edge} 0  {tstart+12*hold} 0  {tstart+12*hold+edge} {vdd}  {tstart+16*hold} {vdd}
+ {tstart+16*hold+edge} 0  {tstart+20*hold} 0  {tstart+20*hold+edge} {vdd}  {tstart+24*hold} {vdd}
+ {tstart+24*hold+edge} 0  {tstart+28*hold} 0  {tstart+28*hold+edge} {vdd}  {tstart+32*hold} {vdd}
+ {tstart+32*hold+edge} 0  {tstart+36*hold} 0  {tstart+36*hold+edge} {vdd}  {tstart+40*hold} {vdd}
+ {tstart+40*hold+edge} 0  {tstart+44*hold} 0  {tstart+44*hold+edge} {vdd}  {tstart+48*hold} {vdd}
+ {tstart+48*hold+edge} 0  {tstart+52*hold} 0  {tstart+52*hold+edge} {vdd}  {tstart+56*hold} {vdd}
+ {tstart+56*hold+edge} 0  {tstart+60*hold} 0  {tstart+60*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+68*hold} 0  {tstart+68*hold+edge} {vdd}  {tstart+72*hold} {vdd}
+ {tstart+72*hold+edge} 0  {tstart+76*hold} 0  {tstart+76*hold+edge} {vdd}  {tstart+80*hold} {vdd}
+ {tstart+80*hold+edge} 0  {tstart+84*hold} 0  {tstart+84*hold+edge} {vdd}  {tstart+88*hold} {vdd}
+ {tstart+88*hold+edge} 0  {tstart+92*hold} 0  {tstart+92*hold+edge} {vdd}  {tstart+96*hold} {vdd}
+ {tstart+96*hold+edge} 0  {tstart+100*hold} 0  {tstart+100*hold+edge} {vdd}  {tstart+104*hold} {vdd}
+ {tstart+104*hold+edge} 0  {tstart+108*hold} 0  {tstart+108*hold+edge} {vdd}  {tstart+112*hold} {vdd}
+ {tstart+112*hold+edge} 0  {tstart+116*hold} 0  {tstart+116*hold+edge} {vdd}  {tstart+120*hold} {vdd}
+ {tstart+120*hold+edge} 0  {tstart+124*hold} 0  {tstart+124*hold+edge} {vdd})
rcode2 source2 code2 1k
vcode3 source3 0 pwl(
+ 0 0  {tstart+8*hold} 0  {tstart+8*hold+edge} {vdd}  {tstart+16*hold} {vdd}
+ {tstart+16*hold+edge} 0  {tstart+24*hold} 0  {tstart+24*hold+edge} {vdd}  {tstart+32*hold} {vdd}
+ {tstart+32*hold+edge} 0  {tstart+40*hold} 0  {tstart+40*hold+edge} {vdd}  {tstart+48*hold} {vdd}
+ {tstart+48*hold+edge} 0  {tstart+56*hold} 0  {tstart+56*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+72*hold} 0  {tstart+72*hold+edge} {vdd}  {tstart+80*hold} {vdd}
+ {tstart+80*hold+edge} 0  {tstart+88*hold} 0  {tstart+88*hold+edge} {vdd}  {tstart+96*hold} {vdd}
+ {tstart+96*hold+edge} 0  {tstart+104*hold} 0  {tstart+104*hold+edge} {vdd}  {tstart+112*hold} {vdd}
+ {tstart+112*hold+edge} 0  {tstart+120*hold} 0  {tstart+120*hold+edge} {vdd})
rcode3 source3 code3 1k
vcode4 source4 0 pwl(
+ 0 0  {tstart+16*hold} 0  {tstart+16*hold+edge} {vdd}  {tstart+32*hold} {vdd}
+ {tstart+32*hold+edge} 0  {tstart+48*hold} 0  {tstart+48*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+80*hold} 0  {tstart+80*hold+edge} {vdd}  {tstart+96*hold} {vdd}
+ {tstart+96*hold+edge} 0  {tstart+112*hold} 0  {tstart+112*hold+edge} {vdd})
rcode4 source4 code4 1k
vcode5 source5 0 pwl(
+ 0 0  {tstart+32*hold} 0  {tstart+32*hold+edge} {vdd}  {tstart+64*hold} {vdd}
+ {tstart+64*hold+edge} 0  {tstart+96*hold} 0  {tstart+96*hold+edge} {vdd})
rcode5 source5 code5 1k
vcode6 source6 0 pwl(0 0  {tstart+64*hold} 0  {tstart+64*hold+edge} {vdd})
rcode6 source6 code6 1k

.control
set num_threads=1

* gear integration, because trapezoidal steps ring on the current of the held vout
option method=gear
save i(vout) i(vsense)
tran 2u 16.28m 0 20u

* each code just before the next edge
let current = vector(128)
let n = 0
while n < 128
  let sample_time = 12m + (n + 1) * 10u - 1u
  let sample = -1
  meas tran sample find i(vout) at=$&sample_time
  if sample = -1
    echo "sample failed at code $&n"
  end
  let current[n] = sample
  let n = n + 1
end

* figures
let steps = current[1,127] - current[0,126]
let smallest_step_na = vecmin(steps) * 1e9
let monotonic = 0
if smallest_step_na > 0
  let monotonic = 1
end
meas tran full_scale find i(vout) at=16.279m
meas tran bias find i(vsense) at=11.999m
let full_scale_ua = full_scale * 1e6
let unit_current_na = full_scale / 127 * 1e9
let leakage_na = current[0] * 1e9
let iref_na = bias * 1e9
echo "monotonic = $&monotonic"
echo "smallest_step_na = $&smallest_step_na"
echo "unit_current_na = $&unit_current_na"
echo "full_scale_ua = $&full_scale_ua"
echo "leakage_na = $&leakage_na"
echo "iref_na = $&iref_na"
.endc

.end
