power array unit current after power-up from 0 V, code 127 held

* supply and bias
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 20
xref vin 0 bias_lo bias_hi bias_latch bias_array iref
vsense bias_lo diode_lo 0
xdiode_lo diode_lo diode_lo 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi bias_hi bias_hi 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch bias_latch bias_latch 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* array with vout held at vref, every unit on
xarray vin 0 vout bias_array code6 code5 code4 code3 code2 code1 code0 parray
vout vout 0 {vref}
vcode source 0 pwl(0 0 1u {vdd})
rcode0 source code0 1k
rcode1 source code1 1k
rcode2 source code2 1k
rcode3 source code3 1k
rcode4 source code4 1k
rcode5 source code5 1k
rcode6 source code6 1k

.control
set num_threads=1

* gear integration, because trapezoidal steps ring on the current of the held vout
option method=gear
save i(vout) i(vsense)
tran 1u 8m 0 5u
let tend = 8m

* reference start, within 10 % of its final current
meas tran reference_final find i(vsense) at=$&tend
let reference_error = abs(i(vsense) / reference_final - 1)
let reference_last = -1
meas tran reference_last when reference_error=0.1 cross=last
let start_us = reference_last * 1e6

* unit current within 2 % of its final value
let unit = i(vout) / 127
meas tran unit_final find unit at=$&tend
let unit_error = abs(unit / unit_final - 1)
let unit_last = -1
meas tran unit_last when unit_error=0.02 cross=last
let settle_us = unit_last * 1e6

* no crossing scores the whole run
if reference_last < 0
  let start_us = tend * 1e6
end
if unit_last < 0
  let settle_us = tend * 1e6
end
let after_start_us = settle_us - start_us
let unit_na = unit_final * 1e9
let iref_na = reference_final * 1e9
echo "settle_us = $&settle_us"
echo "start_us = $&start_us"
echo "after_start_us = $&after_start_us"
echo "unit_na = $&unit_na"
echo "iref_na = $&iref_na"
.endc

.end
