* sources and load shared by the closed-loop testbenches
* expects .param load_before, load_after, step_at, load_edge, reset_at

* supply from 0 V, as from the harvester
vsupply supply 0 pwl 0 0 20u {vdd}
rsupply supply vin 2

* reference from the chip
vvref vref_source 0 pwl 0 0 20u {vref}
rvref vref_source vref 10k

* 32.768 kHz clock, 50 % duty, 10 ns edges
vclock clock_source 0 pulse 0 {vdd} 0 10n 10n {0.5/32768-10n} {1/32768}
rclock clock_source clk32k 1k

* power-on reset
vreset reset_source 0 pwl 0 0 {reset_at} 0 {reset_at+20n} {vdd}
rreset reset_source reset_n 1k

* test pins held low
vtest test_source 0 0
rtest_mode test_source test_mode 1k
rtest_clk test_source test_clk 1k
rtest_data test_source test_data 1k

* external capacitor and load; the load current fades below 0.2 V as a logic load's would
cload vout 0 1n
vload_demand demand 0 pwl 0 {load_before} {step_at} {load_before} {step_at+load_edge} {load_after}
vload_sense vout load 0
bload load 0 i = v(demand) * min(1, max(v(load), 0) / 0.2)
