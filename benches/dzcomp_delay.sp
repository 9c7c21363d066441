dzcomp delay, threshold and supply current with the logic's input cells as load

* supplies, comparator apart from the load cells
vdut supply 0 pwl 0 0 10u {vdd}
rdut supply vin 10
vlogic logic_supply 0 pwl 0 0 10u {vdd}
rlogic logic_supply vlogic 10

* reference, vout and bias
* vout starts at 0 V, visits vin, then ramps at 0.2 mV/us and at 19 mV/us
vref ref_source 0 {vref}
rref ref_source inp 10k
vout vout_source 0 pwl
+ 0 0  30u 0  60u {vdd}  70u {vdd}  80u {vref}
+ 180u {vref}  200u {vref-0.02}  500u {vref-0.08}  520u {vref-0.08}  820u {vref-0.02}  840u {vref}
+ 900u {vref}  907.895u {vref-0.15}  950u {vref-0.15}  957.895u {vref}  1000u {vref}
rout vout_source inn 1k
ibias vin bias 1n

xdut vin 0 inp inn bias out dzcomp

* load: logic input cells and wire estimate
xinv out 0 0 vlogic vlogic inv_y sky130_fd_sc_hd__inv_1
xnor out 0 0 0 vlogic vlogic nor_y sky130_fd_sc_hd__nor2_1
xflop out 0 vlogic 0 0 vlogic vlogic flop_q sky130_fd_sc_hd__dfrtp_1
cwire out 0 5f

* gear integration and a tight truncation limit, because the trapezoidal
* rule rings on the output edge and the default step jumps over it
.option method=gear trtol=1

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vin) i(vdut)
tran 1n 1000u 0 10n

let diff = v(inp)-v(inn)
meas tran supply_level find v(vin) at=100u
let half = supply_level/2
let low10 = supply_level*0.1
let high90 = supply_level*0.9

* output with vout at 0 V and at vin
meas tran out_at_zero find v(out) at=28u
meas tran out_at_full find v(out) at=68u
let out_zero_pct = 100*out_at_zero/supply_level
let out_full_pct = 100*out_at_full/supply_level
echo "out_zero_pct = $&out_zero_pct"
echo "out_full_pct = $&out_full_pct"

* settled supply current, output low and high
let idut = -i(vdut)
meas tran iq_low avg idut from=150u to=180u
meas tran iq_high avg idut from=930u to=950u
let iq_na = iq_low*1e9
let iq_fired_na = iq_high*1e9
echo "iq_na = $&iq_na"
echo "iq_fired_na = $&iq_fired_na"

* static threshold from the slow ramps
meas tran t_trip when v(out)=$&half rise=1 from=200u to=520u
meas tran diff_trip find diff at=$&t_trip
meas tran t_back when v(out)=$&half fall=1 from=520u to=840u
meas tran diff_back find diff at=$&t_back
let threshold_mv = diff_trip*1e3
let hysteresis_mv = (diff_trip-diff_back)*1e3
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* delay at 19 mV/us
meas tran t_cross_fall when diff=$&diff_trip rise=1 from=900u to=950u
meas tran t_fire when v(out)=$&half rise=1 from=900u to=950u
meas tran t_cross_rise when diff=$&diff_trip fall=1 from=950u to=1000u
meas tran t_release when v(out)=$&half fall=1 from=950u to=1000u
let delay_us = (t_fire-t_cross_fall)*1e6
let release_us = (t_release-t_cross_rise)*1e6
echo "delay_us = $&delay_us"
echo "release_us = $&release_us"

* edges
meas tran rise_slow trig v(out) val=$&low10 rise=1 td=200u targ v(out) val=$&high90 rise=1 td=200u
meas tran fall_slow trig v(out) val=$&high90 fall=1 td=520u targ v(out) val=$&low10 fall=1 td=520u
meas tran rise_fast trig v(out) val=$&low10 rise=1 td=900u targ v(out) val=$&high90 rise=1 td=900u
meas tran fall_fast trig v(out) val=$&high90 fall=1 td=950u targ v(out) val=$&low10 fall=1 td=950u
let edges = vector(4)
let edges[0] = rise_slow
let edges[1] = fall_slow
let edges[2] = rise_fast
let edges[3] = fall_fast
let edge_ns = vecmax(edges)*1e9
echo "edge_ns = $&edge_ns"

* current and charge around the fast edges
let fire_start = t_fire-1u
let fire_stop = t_fire+1u
let release_start = t_release-1u
let release_stop = t_release+1u
meas tran peak_fire max idut from=$&fire_start to=$&fire_stop
meas tran peak_release max idut from=$&release_start to=$&release_stop
meas tran charge_fire integ idut from=$&fire_start to=$&fire_stop
meas tran charge_release integ idut from=$&release_start to=$&release_stop
let peaks = vector(2)
let peaks[0] = peak_fire
let peaks[1] = peak_release
let charges = vector(2)
let charges[0] = charge_fire
let charges[1] = charge_release
let edge_current_ua = vecmax(peaks)*1e6
let edge_charge_pc = vecmax(charges)*1e12
echo "edge_current_ua = $&edge_current_ua"
echo "edge_charge_pc = $&edge_charge_pc"
.endc
.end
