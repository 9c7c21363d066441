power array current against code, one operating point per code

* guesses near the running state for the first operating point, whose own values then seed every code
.param seed_line={vdd-1.19} seed_sink=0.44 seed_mirror={vdd-0.81} seed_cascode={vdd-1.2} seed_middle={vdd-0.09} seed_start={vdd}
.nodeset v(bias_array)={seed_line} v(xref.sink_gate)={seed_sink} v(xref.mirror_gate)={seed_mirror}
.nodeset v(xref.scm_gate)={seed_cascode} v(xref.scm_mid)={seed_middle} v(xref.start)={seed_start}

* the line voltage sets every unit, and the default reltol leaves a tenth of a unit of error at high codes
* gmin stepping crawls on the reference's nanoampere nodes, so Newton gets more iterations first
.options klu reltol=1e-5 itl1=400 itl2=400

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vin 20
xref vin 0 bias_lo bias_hi bias_latch bias_array iref
vsense bias_lo diode_lo 0
xdiode_lo diode_lo diode_lo 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_hi bias_hi bias_hi 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_latch bias_latch bias_latch 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* array with vout held at vref
xarray vin 0 vout bias_array code6 code5 code4 code3 code2 code1 code0 parray
vout vout 0 {vref}

* code bits decoded from a swept index
vindex index 0 0
bcode0 source0 0 v = {vdd} * (floor((v(index) + 0.5) / 1) - 2 * floor((v(index) + 0.5) / 2))
bcode1 source1 0 v = {vdd} * (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4))
bcode2 source2 0 v = {vdd} * (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8))
bcode3 source3 0 v = {vdd} * (floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16))
bcode4 source4 0 v = {vdd} * (floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32))
bcode5 source5 0 v = {vdd} * (floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64))
bcode6 source6 0 v = {vdd} * (floor((v(index) + 0.5) / 64) - 2 * floor((v(index) + 0.5) / 128))
rcode0 source0 code0 1k
rcode1 source1 code1 1k
rcode2 source2 code2 1k
rcode3 source3 code3 1k
rcode4 source4 code4 1k
rcode5 source5 code5 1k
rcode6 source6 code6 1k

.control
set num_threads=1

* first operating point at code 0
op
let reference_first = i(vsense)
set first_reference = "$&reference_first"
let line = v(bias_array)
let sink = v(xref.sink_gate)
let mirror = v(xref.mirror_gate)
let cascode = v(xref.scm_gate)
let middle = v(xref.scm_mid)
let start = v(xref.start)

* under the kit's HSPICE compatibility every sweep point starts cold, and the reference alone
* needs about a hundred iterations from a cold start, so its own nodes seed each point
alterparam seed_line = $&line
alterparam seed_sink = $&sink
alterparam seed_mirror = $&mirror
alterparam seed_cascode = $&cascode
alterparam seed_middle = $&middle
alterparam seed_start = $&start
reset
save i(vout) i(vsense)
dc vindex 0 127 1

* figures
let current = i(vout)
let reference = i(vsense)
let steps = current[1,127] - current[0,126]
let smallest_step_na = vecmin(steps) * 1e9
let full_scale_ua = current[127] * 1e6
let unit_current_na = current[127] / 127 * 1e9
let leakage_na = current[0] * 1e9
let iref_na = reference[0] * 1e9
let weakest_na = vecmin(reference) * 1e9
let redraw = abs(reference[0] / $first_reference - 1)
let monotonic = 0
if smallest_step_na > 0
  let monotonic = 1
end

* the reference has a zero-current state, and a dead reference clamps the line to ground
if weakest_na < 0.1
  echo "reference below 0.1 nA, counted as dead"
  let monotonic = 0
end

* the sweep must see the draw of the first operating point
if redraw > 1e-3
  echo "reference current changed across the reset"
  let monotonic = 0
end
echo "monotonic = $&monotonic"
echo "smallest_step_na = $&smallest_step_na"
echo "unit_current_na = $&unit_current_na"
echo "full_scale_ua = $&full_scale_ua"
echo "leakage_na = $&leakage_na"
echo "iref_na = $&iref_na"
.endc

.end
