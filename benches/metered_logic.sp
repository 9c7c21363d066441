* control and metered logic of the current testbenches
* expects dldo_core, the d_cosim control (dldo_ctrl) and its gate-level netlist (dldo_ctrl_gates)

* The loop runs on the logic in d_cosim, fed apart from the meters, because ngspice does not keep
* the gate-level flip-flops' order in the closed loop at a step that runs in time. The gate-level
* netlist follows the same inputs on the metered supply vin_logic, so the logic's own current is
* that of its transistors.
vcontrol control_source 0 pwl 0 0 20u {vdd}
rcontrol control_source vin_control 2
xdut vin vin_control 0 vout vref clk32k reset_n test_mode test_clk test_data cmp_lo_pin cmp_hi_pin dldo_core

* The logic's supply is metered through 1 kOhm into 100 pF, so that each edge's charge reaches the
* source as a pulse of about 100 ns, and the supply dips by about 10 mV at a decision. Through 2 Ohm
* the trapezoidal rule rang on the cells' edge currents, and the window's average moved by several
* nanoamperes with the time steps that the rest of the circuit set.
vlogic logic_source 0 pwl 0 0 20u {vdd}
rlogic logic_source vin_logic 1k
clogic vin_logic 0 100p
xlogic vin_logic 0 clk32k reset_n vin_logic test_mode test_clk test_data xdut.below xdut.above xdut.decision
+ xdut.ready xdut.delay_out logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1
+ logic_code0 logic_clk_sa logic_delay_in logic_lo_pin logic_hi_pin dldo_ctrl_gates

* loads of the outputs in the core: one array driver each, latch clock, re-arm delay, test pins
cload_code6 logic_code6 0 5f
cload_code5 logic_code5 0 5f
cload_code4 logic_code4 0 5f
cload_code3 logic_code3 0 5f
cload_code2 logic_code2 0 5f
cload_code1 logic_code1 0 5f
cload_code0 logic_code0 0 5f
cload_clk_sa logic_clk_sa 0 15f
cload_delay_in logic_delay_in 0 5f
cload_lo_pin logic_lo_pin 0 5f
cload_hi_pin logic_hi_pin 0 5f
