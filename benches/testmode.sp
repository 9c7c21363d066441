tester procedure: codes shifted in over the test pins, array current and comparator pins, loop resumed
.param load_before=20u load_after=20u step_at=1 load_edge=100n reset_at=40u
.include $ROOT/sim/dldo.sp
.include $ROOT/sim/dldo_ctrl_cosim.sp
.model dldo_logic d_cosim simulation="$ROOT/build/cosim/dldo_ctrl_cosim.so"
.include $ROOT/benches/closed_loop.sp

* the tester's pins replace the test pins held low
xdut vin 0 vout vref clk32k reset_n tester_mode tester_clk tester_data cmp_lo_pin cmp_hi_pin dldo

* tester pattern
apattern [p_mode p_clk p_data p_force p_low p_high] tester
.model tester d_source(input_file="$ROOT/tests/cases/testmode_pattern.txt")
adrive [p_mode p_clk p_data p_force p_low p_high] [d_mode d_clk d_data force_on force_low force_high] tester_levels
.model tester_levels dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
rtester_mode d_mode tester_mode 1k
rtester_clk d_clk tester_clk 1k
rtester_data d_data tester_data 1k

* VOUT forced at 1.0, 0.9 or 1.1 V while force_on is high
bforce force_level 0 v = 1.0 + 0.1 * (v(force_high) - v(force_low)) / {vdd}
vforce_meter force_node force_level 0
sforce vout force_node force_on 0 force_switch
.model force_switch sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save vout vin clk32k tester_mode cmp_lo_pin cmp_hi_pin vforce_meter#branch vload_sense#branch
+ xdut.xcore.code6 xdut.xcore.code5 xdut.xcore.code4 xdut.xcore.code3 xdut.xcore.code2 xdut.xcore.code1 xdut.xcore.code0
tran 1u 3.4m 0 1u uic
let i_force = i(vforce_meter)
let i_load = i(vload_sense)
set wr_singlescale
set wr_vecnames
let code6 = v(xdut.xcore.code6)
let code5 = v(xdut.xcore.code5)
let code4 = v(xdut.xcore.code4)
let code3 = v(xdut.xcore.code3)
let code2 = v(xdut.xcore.code2)
let code1 = v(xdut.xcore.code1)
let code0 = v(xdut.xcore.code0)
wrdata waves.txt vout vin clk32k tester_mode cmp_lo_pin cmp_hi_pin i_force i_load code6 code5 code4 code3 code2 code1 code0
.endc
.end
