iref start-up from supply ramps of 1 us, 1 ms and 100 ms

* every ramp ends at tend, so one transient serves all three copies
* a diode-connected unit of the array replica stands in for the array on bias_array
.param tend=100m

* 1 us ramp
vsupply1 supply1 0 pwl(0 0 {tend-1u} 0 {tend} {vdd})
rsource1 supply1 vin1 20
xref1 vin1 0 bias_lo1 bias_hi1 bias_latch1 bias_array1 iref
vsense1 bias_lo1 diode_lo1 0
xdiode_lo1 diode_lo1 diode_lo1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi1 bias_hi1 bias_hi1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch1 bias_latch1 bias_latch1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xreplica1 bias_array1 bias_array1 vin1 vin1 sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* 1 ms ramp
vsupply2 supply2 0 pwl(0 0 {tend-1m} 0 {tend} {vdd})
rsource2 supply2 vin2 20
xref2 vin2 0 bias_lo2 bias_hi2 bias_latch2 bias_array2 iref
vsense2 bias_lo2 diode_lo2 0
xdiode_lo2 diode_lo2 diode_lo2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi2 bias_hi2 bias_hi2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch2 bias_latch2 bias_latch2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xreplica2 bias_array2 bias_array2 vin2 vin2 sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* 100 ms ramp
vsupply3 supply3 0 pwl(0 0 1u 0 {tend} {vdd})
rsource3 supply3 vin3 20
xref3 vin3 0 bias_lo3 bias_hi3 bias_latch3 bias_array3 iref
vsense3 bias_lo3 diode_lo3 0
xdiode_lo3 diode_lo3 diode_lo3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi3 bias_hi3 bias_hi3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch3 bias_latch3 bias_latch3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xreplica3 bias_array3 bias_array3 vin3 vin3 sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* gear integration, because trapezoidal steps ring on the diode currents once the step grows
option method=gear
save i(vsense1) i(vsense2) i(vsense3)
tran 2u 103m 0 20u

let worst = 0
let tend = 100m

* 1 us ramp
meas tran final1 find i(vsense1) at=103m
let error1 = abs(i(vsense1) / final1 - 1)
let last1 = -1
meas tran last1 when error1=0.1 cross=last
let start1 = (last1 - tend) * 1e6
if start1 < 0
  let start1 = 0
end
* a dead reference has no crossing, so it scores the whole 3 ms window
if last1 < 0
  let start1 = 3000
end
if start1 > worst
  let worst = start1
end
echo "start_1us_us = $&start1"

* 1 ms ramp
meas tran final2 find i(vsense2) at=103m
let error2 = abs(i(vsense2) / final2 - 1)
let last2 = -1
meas tran last2 when error2=0.1 cross=last
let start2 = (last2 - tend) * 1e6
if start2 < 0
  let start2 = 0
end
* a dead reference has no crossing, so it scores the whole 3 ms window
if last2 < 0
  let start2 = 3000
end
if start2 > worst
  let worst = start2
end
echo "start_1ms_us = $&start2"

* 100 ms ramp
meas tran final3 find i(vsense3) at=103m
let error3 = abs(i(vsense3) / final3 - 1)
let last3 = -1
meas tran last3 when error3=0.1 cross=last
let start3 = (last3 - tend) * 1e6
if start3 < 0
  let start3 = 0
end
* a dead reference has no crossing, so it scores the whole 3 ms window
if last3 < 0
  let start3 = 3000
end
if start3 > worst
  let worst = start3
end
echo "start_100ms_us = $&start3"

let iref_na = final1 * 1e9
echo "start_us = $&worst"
echo "iref_na = $&iref_na"
.endc

.end
