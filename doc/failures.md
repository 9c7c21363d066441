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

**Firings after the load step.** With the first cut's rules the search ended within about 100 us
of the 1 to 20 uA step, but a 16-unit step could leave the base several units off inside the
deadzone, each halving of the step waited for a deadzone crossing, and the integrator corrected a
sixteenth of a unit per clock period. The sign-off run of the first cut gave 777 us of recovery at
tt and 960 us at fast_hot, with 2 and 4 late firings. A trace at tt showed a second cause: the
unit current was still falling as the array's bias line settled, and a slow drift into the low
threshold after 16 quiet periods restarted a 16-unit search, which overshot to the high threshold.
The rules were changed in the loop model and tried on transistors (d_cosim control, extracted
comparators and reference, load step at 2 ms unless noted):

| Attempt | Rules and array | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| first cut | event-driven halving, sixteenth-unit integrator, old array | 777 us, 2 late | 0 us, 0 late | 960 us, 4 late |
| second | doubling while a comparator stays high, hand-over after 3 quiet periods, quarter-unit integrator for 16 periods, old array | 0 us, 0 late | 0 us, 1 late | 167 us, 0 late |
| third | as the second, with a 4-unit late start and a halving high start, flat-current array, step at 3.2 ms | 65 us, 0 late | 0 us, 0 late | 35 us, 0 late |

The second attempt's late firing at slow_cold came from a search that hunted between the
thresholds for 340 us with the 1.5 uA unit of the old array. The third attempt meets both rows at
every corner on nominal devices.

**Open: the array bias settles in milliseconds.** Released from ground, the limiter gate line
approaches its final voltage with a time constant of C over the replica's transconductance. The
replica in the limiters' width bin halves the settling, but the unit current is within 2 % only
2.4, 1.9 and 3.0 ms after power-up at tt, slow_cold and fast_hot (bias_settle). A replica cannot
settle faster than about C n UT over its current, 0.2 ms per time constant for 25 pF on 4 nA, so 2 %
within 300 us needs about 50 nA on the line for a window that the array cannot time by itself. A
five-transistor amplifier copying the replica onto the limiter gates reached 2 % at 391 us at tt,
but only while it stayed on, and it was not kept. The load step, the heavy-load steady runs and the
full-load ramp are taken after the line has settled.

**Gate-level state lost to long time steps.** The gate-level efficiency run at fast_hot took 30
minutes with ngspice's default solver and 3 minutes with KLU, but under KLU it gave 1.9 %: the base
jumped to 65 units while the high comparator was high and VOUT went to VIN. A 200 us trace showed
the comparator edge, the latch clock, ready and the base registers resolved inside one time step of
several hundred nanoseconds, so their order was lost. The same run with reltol of 1e-4 also failed.
With KLU and a 200 ns step limit the run gives 95.6 % (95.7 % with the old solver and default
steps), so the two gate-level testbenches now limit the step to 200 ns and every configuration
uses KLU.

**Reference probe lost in the extraction.** Every closed-loop testbench printed the reference
current from a named device inside iref. The extraction renumbers devices, so with the drawn
reference all of them failed on that measure. They now read the current of the latch's bias
diode, which the reference feeds through an output of the same size.

**Quiescent run did not finish.** With the drawn reference and comparator, the gate-level
quiescent testbench at tt did not reach 30 us of its 800 us run in 200 s, while the 1 uA efficiency
testbench reaches it in 56 s. The difference was the 0 V source that metered the logic's supply
between VIN and the logic's supply pin: with it the run to 30 us did not end in 5 minutes, and with
the logic fed by a source of its own (same ramp, 2 Ohm) it took 74 s. The full 800 us run then
took 8 minutes and gave 32.5 nA, of which the logic drew 2.1 nA.

**Latch fired every re-arm at no load.** The array cannot sink, so at no load the power-up search
leaves VOUT above the high threshold and the base at zero. The re-fire after each re-arm delay kept
the latch deciding every 20 us, 1.4 to 1.5 decisions per clock period in the loop model's no-load
case, with nothing left to step. A comparator held alone at the end of the base's range (high at
zero, low at full scale) no longer asks for a re-fire, which gives no decisions in that case. A first
version rested whenever either comparator was at its end, which would stop the latch with both high. The locked
and other model cases are unchanged.

**Base wrapped on a large step near full scale.** The saturating adder clamped a rise only by the
base bits of its sum, so a 32-unit step from above 95 units overflowed bit 11 and wrapped the base to
a low value instead of holding it at 127 units. A rise now clamps when bit 11 is set too. In the loop
model this turned the 1 to 70 uA step at fast_hot with the smallest unit from 1000 us without
recovery to 170 us, and the steady 90 uA case at fast_hot from a 885 mV mean error to 12 mV.

**Slow fall from beyond full scale.** The logic testbench's case of 130 uA at a 0.93 uA unit,
then 20 uA, took longer than 2 ms to settle with VOUT at VIN. The base had climbed to full scale
with a step shrunk to one unit, the latch rested there, and the quiet-period counter does not advance
during a rest, so the fall continued the old search one unit per re-arm delay. A rest at full scale
now ends that search, and the first event after it starts a fresh one with a whole step. VOUT is
last outside 40 mV of 1.0 V 117 us after the fall. The same for a rest at zero made the 0.1 to 20 uA step
at tt recover in 537 us with two late firings in the loop model (48 us before), so the rule is kept
to full scale.

**Gate-level control lost its state in the closed loop.** Traces of the gate-level quiescent run at
tt (control registers, latch and handshake saved) show register bits that change between two time
points while ready stays low, mostly in the first microseconds after reset release and when the
re-arm delay trips. It happened with trapezoidal and Gear integration, with and without KLU, with
chgtol of 1e-16 and 1e-18, with trtol of 1, with 2 fF on every logic net, and with step limits of
200, 50 and 10 ns. The same gate netlist alone, with ideal sources and a 200 ns step limit, keeps
the fresh flag through reset release and raises the latch clock. In the clean-clone CI run of
4178305 the efficiency runs at tt and slow_cold ended with VOUT at VIN and the quiescent run with
VOUT at VIN, so their figures (90.9, 96.0 and 92.0 %, 37.2 nA) were not those of a regulating loop.
The loop of both current testbenches now runs on the logic in d_cosim, fed apart from the meters,
and the gate-level netlist follows the same inputs on the metered logic supply, so the logic's own
current is still that of its transistors. The ready edge also rises in about 1.5 ns (10 to 90 %)
into the clock pins of 31 flip-flops from a 0.84/0.42 um inverter, at the end of the cell
library's input transition range. The gate-level behaviour in the loop stays open on the pending
list.

With the sampled logic the gate-level loop was run again (efficiency testbench at tt, bias_ready tied
to VIN, outside CI). With ngspice's default step it ended with VOUT at VIN after 375 us, and traces
showed base and fraction flip-flops changing while their clock was low and node voltages that
alternate in sign at every time point, the trapezoidal rule ringing. With Gear integration, at the
default step and with a 200 ns limit, the registers still changed with their clocks low, and the
run at the default step drew 1.3 uA once VOUT had gone to VIN. A reduced run shows the simulator at fault: the same deck for its first 48 us with a
2 ns step limit takes the reset release's fire, the resolve, the commit and the clear in order, fires
twice and commits twice, while with a 200 ns limit it fires three times and commits twice, and a
kit flip-flop alone with its clock held low keeps its output while its data toggles. The 2 ns run
took 22 minutes of one core for 48 us, about four and a half hours for the 600 us of the efficiency
testbench, and with a truncation tolerance of 1 instead of 7 the same 48 us did not finish in
8 minutes. The current testbenches
therefore keep the loop on the logic in d_cosim with the gate-level netlist metered beside it, and
`make gatestep` records the gate-level step outside CI.

**Open: logic current in regulation unchanged.** Clock gates on the base, the search state, the
re-arm state and the quiet-period count, and a CLK32K that only selects between two codes, were
meant to bring the logic's current in regulation from 39.8 nA to its budget of 11 nA. The activity
testbench at tt (VOUT held 5 mV either side of VREF, one decision a clock period, the gate-level
netlist metered beside the d_cosim loop, signoff sim on the logic of commit ccee56a) gave 41.7 nA, against 4.9 nA at
rest in the quiescent testbench, so each decision still draws about 1.1 pC. The seven delay cells
of that logic accounted for about 0.16 pC of it by their Liberty energy. Where the rest goes was not traced, and the
metered copy's own handshake does not drive the latch, so its state may drift from the loop's.

**Logic larger than its budget.** The first synthesis gave 341 cells against a budget of 150. One
shared saturating adder now serves the search step and the integrator, and the array code is a
single add of the dither and clock phase, which gives 243 cells. The rules of the corners work
brought it to 290, and the rests at the ends of the range and the rise clamp to 309. The sampled,
self-timed control added a settling chain, four clock gates, three set latches and a one-hot step
adder, 447 cells in all with the nine delay buffers of the chain. The count is still over budget.

**Ready reached the base registers before their data.** The stock flow's timing (make flow) gave
-17.96 ns of setup slack at the slow corner. The adder from the decision, the comparators and the
search registers to the base takes about 19 ns at ss, -40 C and 1.40 V, while the latch returned
ready 1.5 ns after a changed decision. The latch's margin delay now uses 5 and 10 um channels, so
ready follows a changed decision by 52.9, 104.1 and 23.0 ns at tt, slow_cold and fast_hot
(salatch_check). The latch then draws 9.5 nA at 32 kHz at tt instead of 7.8. An unchanged decision
still returns ready one resolve after the clock, so the paths from a comparator edge to the base stay
short of their settling time, and the setup row stays open. A margin on each side's set instead
(a pull-down of 0.42/20 um into 50 fF, then a 0.42/5 um pull-up) held ready 76 and 44 ns behind every
clock at tt and fast_hot, but raised the latch's current at 32 kHz to 14.3 and 17.4 nA, and the
latch testbench's operating point no longer converged at slow_cold. It was not kept.

A third attempt, on commit 84509ac and not committed, put a settling delay of ten
sky130_fd_sc_hd__dlygate4sd3_1 cells (3.85 ns at tt)
in front of clk_sa for every firing, with a flip-flop set on ready that holds off the next firing
until the delay has drained. Timed relative to the delay's output in separate OpenSTA sessions on the
routed layout, the paths from ready and from the firing edges to the base registers closed with 1.6
to 3.9 ns to spare at both corners. The flow's SDC could not hold those checks, because every
exception that removes the 3.2 ns ready-to-ready check removes the relative checks too, so the stock
flow still gave -20.25 ns. A comparator that falls fires nothing and can still reach the adder just
ahead of a ready already under way, which no delay in the firing path covers (-17.4 ns at the slow
corner). The delay cost 9 cells, about 4 nA of hot leakage and 7.2 nA of switching at 32 kHz at tt,
and gave the loop model three more late firings in the locked step at slow_cold. It was not kept.
Closing the row needs the comparators sampled at each firing, so that the base logic never reads
them live, together with a ready held back past the adder on every evaluation.

**Control clocked by ready raced its own latch.** The request flip-flops were held clear while ready
was high, so a comparator that rose during a clock decision's ready was lost, and the base
registers read the comparators live through an adder that settles in about 19 ns at the slow
library corner while ready followed an unchanged decision by 2.7 ns. The control now fires the
latch from request levels through one firing latch, samples every asynchronous input at the fire,
and commits through seven kit delay cells after ready. The edge sweep of the logic testbench fails
2 of 84 cases on the previous logic and none on this one, and the stock flow meets setup at both
corners.

**Settling delay removed by the flow.** The first stock flow run of the new logic gave a commit
clock only 2.3 ns behind ready: the floorplan and placement steps remove buffers, and the kit's
delay cells are buffers to the resizer. The settling chain is now marked dont_touch before the
floorplan (`flow/keep.tcl`). Marking the clock gates as well stopped the clock tree builder, which
must reconnect their clock pins.

**Datapath longer than the settling delay.** With sampled comparators the path from a sample
register to the base still took 18.3 ns at ss, -40 C and 1.40 V, against 13.9 ns of resolve and six
delay cells. The search step is a power of two, so the step's carries are now wide ANDs of base bits
that settle before the fire, and the chain has seven cells. The routed block meets setup by 0.67 ns
at the slow corner (make flow).

**Restart latch failed recovery at the fast corner.** The first version held the re-arm delay's
input low after a step with a set latch clocked by the search commit and cleared by delay_out. The
stock flow gave -8.65 ns of recovery slack at the fast corner against the latch's closing edge,
because the clear's release was timed against the falling commit. A flip-flop set on the rising
commit and cleared while delay_out is low does the same, and its recovery is timed against the
commit that the delay's end causes (0.82 ns worst setup slack in the flow of the clean-clone CI of
5ae73eb).

**Routing stalled with CLK32K as a clock.** Once CLK32K clocked the tick flag, the stock flow built
a tree on it, buffered it into the code multiplexer with non-default rules, and the detailed router
ran stubborn-tile iterations with 2 violations left after 9 minutes. At a core utilisation of 30 %
instead of 40 % global routing stopped on congestion. CLK32K now has no clock in the constraints,
the flag's crossing into the fire is declared untimed in the constraints' comments, and the flow
routes with no violation in under 6 minutes at 40 %.

**Current testbenches grew slower.** The metered gate-level copy of the larger logic made each
efficiency run take 28 to 36 CPU minutes in the clean-clone CI of 5ae73eb, against about 11 before,
and the quiescent run 16.5 against 5.1. With the ground-current row at tt the run-time table summed
to 453.3 CPU minutes. It stays open on the pending list.

**Rest rule changed by the first sampled logic.** A fresh review of the new logic showed that
blocking a comparator at the end of the range on its first rise, and flagging a rest at the next
fire, changed two cases of the rule it replaced: a fall from beyond full scale halved the base to 127
instead of stepping to 222, and a saturated step whose low comparator fell before the re-arm delay
ended was taken for a rest. The end of the range now blocks only a comparator held since the last
step, and the rest is a latch set while that comparator is withheld at full scale, cleared by the
next event. The reviewer's testbenches agree with the previous logic in both cases.

**Step in the last microseconds of a re-arm delay repeated.** A high step 14 us into a 15 us delay
was followed 22 ns after the delay's end by a second high step, because the comparator had not yet
answered the first. The delay's end now fires the latch and every step restarts the delay, so the
second step waits a whole delay.

**Tick register released by the edge that fires it.** The first sampled logic cleared its tick
register while CLK32K was low, so each rising edge released that clear and fired the latch at
once. In a gate-level closed-loop run at tt the register sometimes missed the fire and the latch
fired twice per clock period. Each CLK32K edge now toggles a flag that the fire samples.

**Settling chain leaked at slow transistors and high supply.** The seven sky130_fd_sc_hd__dlygate4sd3_1
cells of the settling chain each hold the pfet_01v8_hvt size of 0.42 by 0.5 um, whose ss model
fails the simulator's parameter check and, with the check off as sign-off loads the kit, conducts
about 0.8 uA when off at 1.8 V and 70 C. The efficiency testbench at ss, 1.8 V and 70 C (signoff sim
on the logic of commit a3237fe, row efficiency_1ua_slow_hot_high) gave 15.31 % at 1 uA and
5483.7 nA beyond a 100 nA load. The locked corners pair ss with 1.4 V and 0 C only, where the chain
drew about 42 nA. The chain is now nine sky130_fd_sc_hd__clkdlybuf4s50_1 buffers, whose models pass
the check at tt, ss, ff, sf and fs. They rise in 14.9 ns and fall in 12.5 ns at the slow Liberty
corner, so the fire period of the constraints now adds the two edges instead of doubling one. The
same efficiency run on the new chain gave 91.73 % and 34.04 nA.
Static current of the whole gate-level logic (nA), reset held low and ready low, each an operating
point followed by 300 ns with the inputs held, typical resistors and capacitors, outside CI:

| Transistors, VIN | 0 C, seven dlygate4sd3_1 | 70 C, seven dlygate4sd3_1 | 0 C, nine clkdlybuf4s50_1 | 70 C, nine clkdlybuf4s50_1 |
|---|---|---|---|---|
| tt, 1.4 V | 2.20 | 2.81 | 2.21 | 2.82 |
| tt, 1.8 V | 3.68 | 4.50 | 3.70 | 4.52 |
| ss, 1.4 V | 44.2 | 393.7 | 2.18 | 2.37 |
| ss, 1.8 V | 2137 | 5453 | 3.60 | 3.83 |
| ff, 1.4 V | 2.27 | 8.04 | 2.28 | 8.07 |
| ff, 1.8 V | 3.85 | 13.06 | 3.86 | 13.12 |

A plain operating point left some latches between states in a first pass, with currents up to
41 uA, so each figure is taken after the transient.

**Metered logic current moved with the time steps.** With the nine-buffer settling chain the
quiescent testbench gave 41.46 nA at tt (8.84 nA of it the logic's) against 37.54 nA (4.93) on the
previous logic, although ready did not move in the measured window and the extra charge came at the
CLK32K edges (about 100 fC per edge against 45). The gate-level logic alone, driven as in that
window, draws the same charge per clock period with either chain: 92.5 and 92.8 fC with the
trapezoidal rule and 126.3 and 126.5 fC with Gear through the 2 Ohm meter. The trapezoidal rule
rang on the cells' edge currents, so the window's average depended on the time steps. Through
1 kOhm into 100 pF the four cases give 92.7 to 95.0 fC, and the quiescent testbench gives 4.90 nA
on the previous logic and 4.74 nA on the new one (signoff sim at tt, outside CI). The current
testbenches now meter the logic that way.

**Dropout measured on a ramp.** The full-load row took the load at the first sample after the ramp
crossed 80 uA and returned 80.07 uA, a figure of the loop's tracking. It now holds loads in steps and
takes the largest whose judged clock-period means all stay at 0.95 V or more: 140 uA at slow_cold
(dropout testbench, signoff sim at commit 9daaa25), with 145 uA failing. In a longer trial staircase
the 140 uA step ran 0.8 ms later and failed, because the unit current was still falling by about
0.5 %, so the settled full load lies between 135 and 140 uA.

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

**Open: delay above 1.5 us.** Delay and release are 2.2 to 2.7 us over the corners on the
schematic, because the first stage slews about 0.5 V on about 5.7 fF with 1 to 3 nA of difference
current at 19 mV/us. The drawn comparator fires in 3.3 to 3.5 us (dzcomp_delay, extracted). A first
layout with a dummy finger and long wiring on the first-stage node gave 7.1 us; the node now carries
about 3.2 fF of wiring.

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

**Open: reference current.** The reference core draws about 8.7 nA against a budget of 6 nA on
the first schematic. Narrower or longer stacks went back to the fold.

**Reference current rose in the drawing.** MPAIR was one 96 um finger in the schematic and is
twelve 8 um fingers in the layout, matched to the 8 um diode. The kit's model gives the narrower
fingers more current per micron, so the extraction gave 1.29 nA against 0.98 nA. The schematic now
describes the twelve fingers (1.27 nA at tt), and schematic and extraction agree.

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
pair runs in strong inversion and barely shrinks the latch's own mismatch. Measured again on the
latch with its margin delay (salatch_check at commit 8b154e2, 8 mismatch samples at tt, 1 mV ramp
steps), it is
2.87 mV, from -2.25 to 6.75 mV, and three of the eight samples decide 2 mV wrongly. The latch testbench
row holds the nominal latch only, and the closed-loop rows with mismatch stay met.

**Open: supply current.** The latch draws 7.8 nA at 32 kHz against a budget of 3 nA, because the
tail falls to ground at each evaluation and refills the pair's channels from VIN. A current-limited
tail, switched off once a side resolves, should help both open entries.

## Model

**Corners of the model record wiped each other.** `make model` first ran model_check at the three
corners as three `signoff sim` commands at once. signoff empties a bench's run folder before it
starts, so each corner deleted the others' runs and only one finished. Each corner now has a run
folder of its own (`build/model/model_check_CORNER`).

**Model efficiency above the transistors'.** The model's supply current was first the array's current
plus the blocks' standby current, the sum of their own testbenches (39.6, 41.4 and 51.7 nA at tt,
slow_cold and fast_hot). With a 1 uA load the efficiency testbench gave 92.1 % at tt against the
model's 96.2 % (make model at commit 959af4c). The sum leaves out the switching in regulation: the latch decides every clock period,
the array drivers follow the dither and the logic switches with them. The activity testbench now
holds VOUT 5 mV either side of VREF in turn with the logic as kit transistors, and `make model` at
commit 738e7de measured 85.0,
77.1 and 118.5 nA beyond the array, of which the logic draws 39.8, 29.4 and 69.1 nA. With that
figure the model gives 92.2, 92.8 and 89.4 % at 1 uA against 92.1, 93.5 and 90.5 % on transistors.

**Model comparators and re-arm too slow.** The model took its comparator and re-arm figures from
testbenches fed an ideal 1 nA of bias, while the reference gives each block 1.17 to 1.46 nA. At
slow_cold the model's kick ran about 0.6 us too long and its re-arm was 6.6 us slow, and the 1 to
5 uA step looped between the comparators for 709 us, which the transistors never did. model_check now
takes both figures at the reference's own current, measured by array_dc, and the model's 1 to 5 uA
step recovers at once as on transistors (make model at commit 6642521).
