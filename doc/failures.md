# Design failures

Each entry is a failure met while designing, with its cause and the fix. Open entries are on the
pending list too.

## Whole regulator

**Comparator outputs shorted to the test pins.** The first top netlist named the comparator outputs
`cmp_lo` and `cmp_hi` inside a subcircuit whose pins are `CMP_LO` and `CMP_HI`. SPICE names are case
blind, so each comparator output was tied to the logic's test-mode output driver. The internal nets
are now `below` and `above`.

**Closed-loop runs took hours.** With `tran 50n` the maximum time step defaults to 50 ns, so a 1 ms
run of the regulator needed at least 20,000 steps, and a gate-level run had not reached 300 us
after 20 minutes. The testbenches now give a 1 us step and let the clock and logic edges set
breakpoints.

**Array dead for milliseconds after power-up.** The limiter gate line (about 50 pF) rose with VIN
through its gate capacitance and was pulled down only by the replica's 3.7 nA, so the array gave
0.9 uA at 1 ms and VOUT stayed at 0 V in the first steady run at tt. The reference now holds the line
at ground until its own start-up node shows that it runs, and the replica then pulls the line up
with its large-signal current.

**No convergence at slow_cold.** The first inverter that drives the line clamp used 0.42 by 20 um
devices. At ss, 0 C and high resistors and capacitors every testbench with the reference stopped
with a time step too small (trouble at the inverter's output), and the closed-loop runs failed at
their first time point. The inverter is now 1 by 4 um, and every slow_cold testbench runs. With the first inverter the
gate-level efficiency run at fast_hot also lost regulation after 700 us, VOUT climbing to VIN
(33.8 %). That run was not analysed further. With the 1 by 4 um inverter it gives 95.7 %.

**Boosted bias settling broke the reference start-up.** A settle window with a replica and a sink
twenty times larger on the array line was tried, timed by a capacitor charged from the reference.
The twenty-fold sink mirror put about 3 pF on the reference's sink gate, which slowed its start-up
from 241 us to 1229 us on the 1 ms ramp, and the start-up kick charged the timer in microseconds.
It was taken out again, and the line is held low until the reference runs.

**Open: the array bias settles in milliseconds.** Released from ground, the line rises on the
replica's large-signal current (about 25 nA into 25 pF) and then approaches its final voltage with
a time constant of C/gm, about 0.6 ms. With the limiters halved in area the unit current reaches
2 % of its final value 2.4, 1.9 and 3.0 ms after a 1 us supply ramp (bias_settle at tt, slow_cold
and fast_hot, extracted reference), against 4.7, 3.5 and 6.4 ms with the former array. The reference
itself is within 2 % at 0.33, 0.23 and 0.39 ms. Any replica settles no faster than C nUT/I, 0.2 ms
per time constant for 25 pF on 4 nA, so 2 % within 300 us of the reference's start needs about
50 nA on the line for a few hundred microseconds. A follower was tried in a simulation of the
array alone: the replica kept alone on bias_array (about 4 pF) and a five-transistor amplifier
with a 0.3 uA tail copying it onto the limiter gates gave 2 % at 391 us at tt, but only while the
amplifier stayed on. Its window could not be closed from inside the array, which sees neither the
reference's start nor its settling: on a 1 us ramp the clamp lets go of bias_array within 3 us,
at slow_cold the released line sits at only 0.14 V, and the quiescent and efficiency windows
begin about 650 us after power-up, so a timer tracking the reference to 20 % cannot both cover the
settling and end in time. A window from the reference's own start node is the likely fix.

**Open: firings after the load step.** With the step 2 ms after power-up, the search ends within
about 100 us, but a 16-unit step can leave the base several units off inside the deadzone, and the
integrator corrects a sixteenth of a unit per clock period. In the CI run of the sign-off, recovery
takes 777 us at tt and 960 us at fast_hot, and the low comparator fires 2 and 4 times from 300 us
after the step (slow_cold recovers at once and stays quiet). In a tt run with the first clamp
inverter, one low firing was followed at once by two high firings, as the 30 uA kick, held for the
comparator's release delay, carried VOUT across the deadzone.

**Gate-level state lost to long time steps.** The gate-level efficiency run at fast_hot took 30
minutes with ngspice's default solver and 3 minutes with KLU, but under KLU it gave 1.9 %: the base
jumped to 65 units while the high comparator was high and VOUT went to VIN. A 200 us trace showed
the comparator edge, the latch clock, ready and the base registers resolved inside one time step of
several hundred nanoseconds, so their order was lost. The same run with reltol of 1e-4 also failed.
With KLU and a 200 ns step limit the run gives 95.6 % (95.7 % with the old solver and default
steps), so the two gate-level testbenches now limit the step to 200 ns and every configuration
uses KLU.

**Logic larger than its budget.** The first synthesis gave 341 cells against a budget of 150. One
shared saturating adder now serves the search step and the integrator, and the array code is a
single add of the dither and clock phase, which gives 243 cells. The count is still over budget.

## Deadzone comparator

**Slow first cut.** Delay 2.3 us and release 3.1 us at tt, because the first stage swung 0.7 V on
about 6 fF and the second stage released through a fixed 3 nA sink. A two-sided second stage over
a diode foot and more tail current fixed the tt figures.

**Threshold not PTAT.** Unequal single widths in the input pair added a narrow-width threshold shift
(57 mV at 27 C, 55 mV at 0 C). The pair is now 3 and 13 identical 1 um fingers.

**Leakage at fast_hot.** The minimum-length output PMOS leaked 15 nA at ff and 70 C. The devices at
VIN in the output stages are 0.25 um long.

**Weak Schmitt pull-up.** 0.5 um Schmitt PMOS gave a 4.7 us release and 12 ns edges at slow_cold.
They are back at 0.15 um, and only the device at VIN is longer.

**Clamp moved the threshold.** A PMOS clamp on the first-stage output conducted at the trip point
and moved it to 63 mV. It was removed.

**Output stuck high at 1.1 V common mode.** A 2 um long mirror needed 0.88 V of Vsg at slow_cold and
left the pair no drain voltage. The mirror is now 4/0.5 um with the same area.

**Release at slow_cold.** Two regular thresholds stacked in the pull-down gave a 3.1 us release at
slow_cold. An LVT pull-down brought it to 2.42 us.

**Open: delay above 1.5 us.** Delay and release are 2.2 to 2.7 us over the corners, because the
first stage slews about 0.5 V on about 5.7 fF with 1 to 3 nA of difference current at 19 mV/us.

## Current reference and power array

**Second operating state.** A density ratio of 8 gave a 20 pA state on the slow_cold 100 ms ramp,
start-up of 1 to 2.6 ms and a 26 % sample spread, because the point sat near a fold of the
self-cascode equations. Ratio 12 with the present stacks removed it.

**Kick ended early on slow ramps.** On the 1 ms ramp the start-up kick ended at about 1 V of VIN with
the reference at 0.2 nA, because the start node was 50 fF. A 1.15 pF MIM capacitor on the node
fixed it.

**Code step disturbed the limiter line.** Turning on 48 limiters pulled the gate line down 27 mV and
the first array_step run settled in 2.9 ms with 29 % overshoot. A dummy PMOS per unit, driven by
the code, returns the channel charge, and the step now settles in 0.05 us.

**Integration ringing.** Trapezoidal integration rang on the held VOUT and on diode currents, and an
array_dc run reported a false non-monotonic step. The array testbenches use Gear integration.

**Open: reference current.** The reference core draws about 8.7 nA against a budget of 6 nA.
Narrower or longer stacks went back to the fold.

**Unit current followed the reference to a power of 1.45.** The limiter was one 6 um finger and
each replica device a 1 um finger, which fall in different width bins of the kit's model, so a unit
drew about twice the replica's current density at the same gate voltage and the ratio moved with
corner and bias. The limiter is now three 1 um by 6 um fingers and the replica 70 such fingers in
series, so both share one bin and one current density. The unit current follows the reference
one to one: 934, 1086 and 807 nA at tt, slow_cold and fast_hot (array_dc, extracted reference),
against 1373, 1688 and 1128 nA before. The limiter's 18 um2 keeps its mismatch at about 1.1 %
(1 sigma, from the model's threshold mismatch and the unit's gm/I of 7 to 8).

**Open: unit current spread over samples.** In 30 samples per corner the unit current spans 773 to
1152 nA at tt, 918 to 1310 nA at slow_cold and 679 to 980 nA at fast_hot. The spread is the
reference's own (iref_na sigma about 10 %). A sensitivity run of the schematic reference puts most
of it on the sink mirror pair and the pfet diode (MSINK2, MDIODE and MSINK1, about 7 % each for
one sigma of their threshold mismatch), which the array cannot correct.

## StrongARM latch

**Wrong decisions from time steps.** Decisions were wrong at 10 mV, and below about 3 mV at
slow_cold they were noise, because ngspice's default tolerance (and even reltol of 1e-4) takes steps
longer than the regeneration. The latch testbench runs with reltol of 1e-5. The closed-loop
testbenches keep the default tolerance for run time, so their latch decisions are coarser than the
latch itself.

**Kickback turned differential.** With VREF fed through 1 kOhm against VOUT's 1 nF, the kickback
of the large input pair gave about 39 mV of differential error and wrong decisions at 2 mV. Each
input now has its own high-resistance poly and MIM filter, so the kickback arrives as common mode.

**Grounded-source core.** A core with the pair's sources grounded and clocked switches above the
drains cut the current to 3.6 nA, but its offset with mismatch was over 100 mV, because the
switches set the current while the input devices sat in triode. The clocked-tail core was kept.

**Leakage at fast_hot.** Standard PMOS leaked about 15 nA per 0.84 um at ff and 70 C, 46 nA in all.
High-threshold PMOS and 0.18 um logic NMOS bring the static current to about 1.1 nA with the bias.

**A leaky high-threshold size.** pfet_01v8_hvt at W 0.42 um and L 0.5 um draws 6 nA when off at ss in
the kit's models (1.4 pA at L 0.35 or 0.6 um), which gave 9.4 nA at slow_cold. No device uses that
size.

**Short re-arm delay at fast_hot.** A PMOS-threshold detector gave 14 us at fast_hot, because its
swing shrinks at ff and hot while the MIM capacitance is low. An NMOS detector gives 19.9, 21.9 and
22.0 us at tt, slow_cold and fast_hot.

**Crowbar charge in the delay.** One delay event took 3.45 pC at fast_hot from crowbar current in
the restoring inverter. A 1 nA pull-up with snap feedback brought it to 306 fC, and a weak
feedback pull-down brought the delay_out edge at slow_cold from 23 ns to 0.36 ns.

**Open: offset.** The offset is about 2.9 mV (1 sigma, 8 samples at tt) against 2 mV, because the
pair runs in strong inversion and barely shrinks the latch's own mismatch.

**Open: supply current.** The latch draws 7.8 nA at 32 kHz against a budget of 3 nA, because the
tail falls to ground at each evaluation and refills the pair's channels from VIN. A current-limited
tail, switched off once a side resolves, should help both open entries.
