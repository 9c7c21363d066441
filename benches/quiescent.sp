quiescent current, gate-level logic
.param load_before=0 load_after=0 step_at=1 load_edge=100n reset_at=40u
.include $ROOT/sim/dldo.sp
.include $ROOT/build/logic/dldo_ctrl.spice
.include $ROOT/benches/closed_loop.sp

* The logic's supply is metered by a source of its own with the same ramp and source resistance.
* A 0 V meter between VIN and the logic's supply pin slows the solver several times over.
vlogic logic_source 0 pwl 0 0 20u {vdd}
rlogic logic_source vin_logic 2
xdut vin vin_logic 0 vout vref clk32k reset_n test_mode test_clk test_data cmp_lo_pin cmp_hi_pin dldo_core

.control
set num_threads=1
save vout vin clk32k xdut.below xdut.above vsupply#branch vload_sense#branch vlogic#branch demand @m.xdut.xlatch.xmbias.msky130_fd_pr__nfet_01v8[id]
* the gate-level handshake settles in nanoseconds, and longer steps let it land in a wrong state
tran 1u 800u 0 200n uic
let iref_current = abs(@m.xdut.xlatch.xmbias.msky130_fd_pr__nfet_01v8[id])
meas tran iref_a avg iref_current from=720u to=800u
let iref_na = iref_a * 1e9
echo "iref_na = $&iref_na"
let i_logic = -i(vlogic)
let cmp_lo = v(xdut.below)
let cmp_hi = v(xdut.above)
let i_supply = -i(vsupply)
let i_load = i(vload_sense)
let load_demand = v(demand)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vin clk32k cmp_lo cmp_hi i_supply i_load load_demand i_logic
.endc
.end
