salatch check: decision, ready, re-arm delay and supply current from power-up

.param period = {1/32768}
.param t0 = 20u
.param span = 40m
.param steps = 40
.param ramp_start = {t0 + 14.75*period}
.param ramp_end = {ramp_start + steps*period}
.param tstop = {ramp_end + 1.5*period}

* supply from 0 V
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vin 10
Vsense vin vin_block 0

Xdut vin_block 0 inp inn clk bias decision ready delay_in delay_out salatch

* reference current
Ibias vin_block bias 1n

* inputs
Vref vref_source 0 {vref}
Rref vref_source inp 10k
Vout vout_source 0 PWL(
+ 0 0
+ {t0 + 0.75*period} 0
+ {t0 + 0.75*period + 100n} {vdd}
+ {t0 + 1.75*period} {vdd}
+ {t0 + 1.75*period + 100n} {vref - 1m}
+ {t0 + 2.75*period} {vref - 1m}
+ {t0 + 2.75*period + 100n} {vref + 1m}
+ {t0 + 3.75*period} {vref + 1m}
+ {t0 + 3.75*period + 100n} {vref - 10m}
+ {t0 + 4.75*period} {vref - 10m}
+ {t0 + 4.75*period + 100n} {vref + 10m}
+ {t0 + 5.75*period} {vref + 10m}
+ {t0 + 5.75*period + 100n} {vref - 2m}
+ {t0 + 6.75*period} {vref - 2m}
+ {t0 + 6.75*period + 100n} {vref + 2m}
+ {t0 + 7.75*period} {vref + 2m}
+ {t0 + 7.75*period + 100n} {vref - 2m}
+ {t0 + 8.75*period} {vref - 2m}
+ {t0 + 8.75*period + 100n} {vref + 2m}
+ {t0 + 9.75*period} {vref + 2m}
+ {t0 + 9.75*period + 100n} {vref - 2m}
+ {t0 + 10.75*period} {vref - 2m}
+ {t0 + 10.75*period + 100n} {vref + 2m}
+ {t0 + 11.75*period} {vref + 2m}
+ {t0 + 11.75*period + 100n} {vref - span/2}
+ {ramp_start} {vref - span/2}
+ {ramp_end} {vref + span/2})
Rout vout_source inn 100
Cload inn 0 1n

* clock through the logic's buffer
Vclock clock_source 0 PULSE(0 {vdd} {t0} 5n 5n {period/2 - 5n} {period})
Rclock clock_source clock_in 1k
Xclock clock_in 0 0 vin vin clk sky130_fd_sc_hd__buf_1

* re-arm request, held longer than the slowest delay
Vdelay delay_source 0 PULSE(0 {vdd} {t0 + 12*period + 1u} 5n 5n 40u 1)
Rdelay delay_source delay_request 1k
Xdelay delay_request 0 0 vin vin delay_in sky130_fd_sc_hd__buf_1

* logic pins as loads
Xsample ready decision vin 0 0 vin vin sampled sky130_fd_sc_hd__dfrtp_1
Xrearm delay_out 0 0 vin vin rearm_b sky130_fd_sc_hd__inv_1

* a looser reltol steps over the regeneration and turns decisions below 3 mV into noise
.option reltol=1e-5
.tran 10n {tstop}

.control
set num_threads=1
save vin clk ready decision sampled delay_in delay_out vref_source vout_source i(vsense)
run

let half = 0.5*v(vin)[length(v(vin)) - 1]
let period = 1/32768
let t0 = 20e-6
let edge = t0 - 1e-6 + period*vector(16)

* power-up inputs, VOUT at 0 V then at VIN
let td = edge[0]
meas tran ready_zero trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let td = edge[1]
meas tran ready_full trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let at = edge[1] - 0.1*period
meas tran decision_zero find v(decision) at=$&at
let at = edge[2] - 0.1*period
meas tran decision_full find v(decision) at=$&at
let powerup_ok = (decision_zero gt half) & (decision_full lt half)
let ready_powerup_ns = 1e9*max(ready_zero, ready_full)
echo "powerup_ok = $&powerup_ok"
echo "ready_powerup_ns = $&ready_powerup_ns"

* resolution time at 1 mV and 10 mV
let td = edge[2]
meas tran ready_below1 trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let td = edge[3]
meas tran ready_above1 trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let td = edge[4]
meas tran ready_below10 trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let td = edge[5]
meas tran ready_above10 trig v(clk) val=$&half rise=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
let ready_ns = 1e9*max(ready_below1, ready_above1)
let ready_10mv_ns = 1e9*max(ready_below10, ready_above10)
echo "ready_ns = $&ready_ns"
echo "ready_10mv_ns = $&ready_10mv_ns"

* decision at 2 mV either side, held through precharge and taken by the flip-flop
let at = edge[7] - 0.1*period
meas tran decision_below find v(decision) at=$&at
meas tran sampled_below find v(sampled) at=$&at
let at = edge[8] - 0.1*period
meas tran decision_above find v(decision) at=$&at
meas tran sampled_above find v(sampled) at=$&at
let decision_ok = (decision_below gt half) & (decision_above lt half) & (sampled_below gt half) & (sampled_above lt half)
echo "decision_ok = $&decision_ok"

* decision to ready where VOUT steps 10 mV above VREF, beyond any offset in range
* a latch that decides wrongly gives no edge here, so the figure is printed only when found
let td = edge[5]
let margin = -1
meas tran margin trig v(decision) val=$&half fall=1 td=$&td targ v(ready) val=$&half rise=1 td=$&td
if margin > 0
  let decision_margin_ns = 1e9*margin
  echo "decision_margin_ns = $&decision_margin_ns"
end

* supply current over four dithering periods, delay idle
let from = t0 + 7.75*period
let to = t0 + 11.75*period
meas tran supply_average avg i(vsense) from=$&from to=$&to
let iq_na = 1e9*supply_average
echo "iq_na = $&iq_na"

* re-arm delay
let td = t0 + 12*period
meas tran rearm trig v(delay_in) val=$&half rise=1 td=$&td targ v(delay_out) val=$&half rise=1 td=$&td
meas tran reset trig v(delay_in) val=$&half fall=1 td=$&td targ v(delay_out) val=$&half fall=1 td=$&td
let rearm_us = 1e6*rearm
let reset_us = 1e6*reset
echo "rearm_us = $&rearm_us"
echo "reset_us = $&reset_us"

* charge of one delay event, against two quiet periods with the same decisions
let from = t0 + 12*period
let to = t0 + 14*period
meas tran charge_event integ i(vsense) from=$&from to=$&to
let from = t0 + 15*period
let to = t0 + 17*period
meas tran charge_quiet integ i(vsense) from=$&from to=$&to
let rearm_charge_fc = 1e15*(charge_event - charge_quiet)
echo "rearm_charge_fc = $&rearm_charge_fc"

* offset from the decision flip on a slow VOUT ramp
let td = t0 + 14.75*period
let flip = -1
meas tran flip when v(decision)=$&half fall=1 td=$&td
if flip > 0
  let at = flip - period
  meas tran vout_last find v(vout_source) at=$&at
  meas tran vout_first find v(vout_source) at=$&flip
  meas tran vref_level find v(vref_source) at=$&at
  let offset_mv = 1000*(0.5*(vout_last + vout_first) - vref_level)
  echo "offset_mv = $&offset_mv"
end
.endc

.end
