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

**Open: unit current spread.** The unit current follows the replica current to a power of about
1.45, from 0.75 uA (fast_hot) to 1.26 uA (slow_cold), and up to 1.43 uA in tt mismatch samples.
The replica stack runs at another inversion level than a unit.
