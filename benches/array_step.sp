power array settling for a code step from 1 to 49

* the limiter gate line slews at the replica current, so the step comes at tstart
.param tstart=12m
.param edge=2n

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

* code 1 from power-up, bits 4 and 5 rise at tstart
vcode0 source0 0 {vdd}
rcode0 source0 code0 1k
vcode1 source1 0 0
rcode1 source1 code1 1k
vcode2 source2 0 0
rcode2 source2 code2 1k
vcode3 source3 0 0
rcode3 source3 code3 1k
vcode4 source4 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
rcode4 source4 code4 1k
vcode5 source5 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
rcode5 source5 code5 1k
vcode6 source6 0 0
rcode6 source6 code6 1k

.control
set num_threads=1

* gear integration, because trapezoidal steps ring on the current of the held vout
option method=gear
save i(vout) i(vsense)
tran 1u 14m 0 10u

meas tran before find i(vout) at=11.999m
meas tran after find i(vout) at=14m
let error = abs(i(vout) / after - 1)
let last = -1
meas tran last when error=0.02 cross=last
let settle_us = (last - 12m) * 1e6
if settle_us < 0
  let settle_us = 0
end
* no crossing at all scores the whole window after the step
if last < 0
  let settle_us = 8000
end
meas tran bias find i(vsense) at=14m
let before_ua = before * 1e6
let after_ua = after * 1e6
let iref_na = bias * 1e9
echo "settle_us = $&settle_us"
echo "before_ua = $&before_ua"
echo "after_ua = $&after_ua"
echo "iref_na = $&iref_na"
.endc

.end
