# kohnanoregulator

kohnanoregulator is a digital low-dropout regulator hard macro for SKY130. It turns a harvested
1.4 to 1.8 V rail (VIN) into 1.0 V (VOUT) for the always-on logic of a self-powered sensor node,
from 0 to 70 C, with a 1 nF capacitor outside the macro, and draws tens of nanoamperes.

The control is hybrid. Two continuous-time deadzone comparators with built-in offsets watch VOUT
against VREF. When either fires, a kick of 32 units is applied at once and an asynchronous binary
search moves the base code, paced by the ready signal of a self-timed StrongARM latch. In steady
state the same latch is clocked at 32.768 kHz and a linear search dithers the code by one unit
with an integrator behind it. Nothing is trimmed.

```
 VIN ──┬──────────┬──────────────┬─────────────────────────────┐
       │          │              │                             │
     iref ──bias──┼──► dzcomp lo ─┐                 parray (7 bit, 127 units)
       │          │   dzcomp hi ─┤ below, above         limiter + switch per unit
       │          └──► salatch ──┤ decision, ready            │
       │               ▲ clk_sa  ▼                            ▼
       │               └──── dldo_ctrl (sky130_fd_sc_hd) ─code[6:0]── VOUT ── 1 nF, load
 VREF ─┴── dzcomp, salatch inputs             CLK32K, RESET_N, TEST_*
```

## Results

Every figure below is from one clean-clone `.ci/run` of commit 5ae73eb (`signoff run` on
`signoff/dldo.toml`, `signoff/dzcomp.toml` and `signoff/iref.toml`, 66 minutes on 8 cores with other
runs sharing the machine, 453.3 CPU minutes in CI's run-time table, exit status 0). The regulator
ended SIGNOFF OPEN with 28 of 29 rows met and its three planted faults caught; dzcomp and iref ended
SIGNOFF PASS. The comparator and the reference are their extracted layouts in every testbench; the
latch, the array and the logic's kit cells are schematics. The closed-loop testbenches run the logic
in d_cosim. In the quiescent and efficiency testbenches the synthesised netlist as kit transistors
follows the same inputs on a metered supply, so their current figures hold the logic's own current.
The corners are tt (1.5 V, 27 C), slow_cold (ss, 1.4 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.8 V, 70 C, low). Rows with samples give the worst sample. "not stated" marks a
corner at which the specification does not state the row.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Quiescent current, no load (nA) | at most 80 (40 stretch) | 37.54 | not stated | not stated |
| Supply current beyond a 100 nA load (nA) | at most 40 | 37.76 | not stated | not stated |
| Current efficiency at 1 uA (%) | at least 80 | 91.90 | 89.58 | 90.17 |
| Worst clock-period mean at 1 uA, 8 samples (mV) | within 40 | 24.63 | 26.62 | 23.53 |
| Deadzone firings at 1 uA, 8 samples | 0 | 0 | 0 | 0 |
| Undershoot, 1 to 20 uA step (mV) | at most 200 | 105.1 | 101.8 | 123.1 |
| Recovery after the step (us) | at most 500 | 65.34 | 217.9 | 34.82 |
| Firings from 300 us after the step | 0 | 0 | 0 | 0 |
| Clock-period mean at 10 uA, 2 ms from power-up (mV) | within 40 | 2.36 | 5.92 | 10.77 |
| VOUT's peak after reset release, 10 uA (mV) | at most 150 | 154.4, unmet | 156.9, unmet | 152.8, unmet |
| Firings at 40 uA | 0 | 0 | 0 | 0 |
| Firings at 70 uA | 0 | 0 | 0 | 0 |
| Full load held at 0.95 V (uA) | at least 100 (stretch) | not stated | 140 | not stated |
| Array monotonic, nominal and 30 samples | 1 | 1 | 1 | 1 |
| Unit current, nominal (nA) | 790 to 1500 | 934.1 | 1086 | 807 |
| Array settling, code 1 to 49 (us) | at most 1 | 0.02 | 0.02 | 0.01 |
| Reference start-up, worst ramp, extracted (us) | at most 500 | 163.7 | 106.9 | 209.8 |
| Comparator delay at 19 mV/us, extracted (us) | at most 4 | 3.297 | 3.508 | 3.544 |
| Comparator edge, extracted (ns) | at most 10 | 1.858 | 4.725 | 1.032 |
| Latch decides 2 mV | 1 | 1 | 1 | 1 |
| Latch re-arm delay (us) | 15 to 30 | 19.89 | 21.93 | 21.96 |
| Model against transistors, undershoot (%) | at most 25 | 0.32 | 1.39 | 0.99 |
| Logic testbench failures, reset test unknown outputs | 0 | 0, 0 | | |
| Flow setup slack, slow and fast Liberty (ns) | at least 0 | 0.82 | | |
| Flow hold slack (ns), route violations | at least 0, 0 | 0.29, 0 | | |

The logic and flow rows run once, at no process corner of their own; the flow times the slow and
fast Liberty itself and the fast corner again at its own commit period (0.91 ns in the same run's
flow log). The start-up peak row is missed, for the reasons given under Known limits, and stands on
the pending list (`signoff/pending`).

At no load the logic draws 4.93 nA of the 37.54 nA. In regulation with VOUT held 5 mV either side of
VREF, one decision a clock period, the metered gate-level logic draws 41.7 nA at tt (activity
testbench, signoff sim on the logic of commit ccee56a, outside CI), against its budget of 11 nA, which is also on
the pending list. The comparator's own configuration gives its threshold as 53.0, 47.5 and 63.5 mV,
inside its 42 to 68 mV window, and the reference's own configuration its start-up as 105.6 to
210.3 us. Both blocks are DRC-clean and match LVS. Four planted faults were caught: in the
regulator's configuration the latch's filter capacitor left out, a search step up that clamps on
the base bits of its sum alone, and the array's bias replica drawn at half length, and in the
comparator's an input finger on the wrong side.

The model's 1 to 20 uA undershoot agrees with the transistors within 0.32, 1.39 and 0.99 % (model_check
in this run), with the comparator and re-arm figures taken at the reference's own bias current.
Its long record (`results/model.md`, `make model` at commit 6642521) was made before the logic was
changed to the sampled, self-timed control and has not been made again. `results/gates.md` records
the gate-level step (make gatestep at commit 67e04ba), which does not regulate in ngspice at a step
that runs in time. The closed-loop testbenches power up from VIN at 0 V with RESET_N low, feed VREF,
CLK32K and RESET_N through source resistances with real edges, load VOUT with 1 nF, and print the
reference current.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.4 to 1.8 V, supplies every block and the logic |
| VSS | supply | ground |
| VOUT | output | 1.0 V, 0 to 100 uA, 1 nF outside |
| VREF | input | 1.0 V reference |
| CLK32K | input | 32.768 kHz clock at VIN levels |
| RESET_N | input | active-low reset from the chip's power-on reset |
| TEST_MODE, TEST_CLK, TEST_DATA | input | test mode, shift clock and data |
| CMP_LO, CMP_HI | output | comparator outputs, driven only in test mode |

## Blocks

| Block | Source | Function |
|---|---|---|
| iref | `blocks/iref.sch`, `layout/iref.tcl` | resistor-less self-cascode reference with start-up, about 1.3 nA, holds the array bias line low until it runs |
| dzcomp | `blocks/dzcomp.sch`, `layout/dzcomp.tcl` | two-stage comparator, 3:13 NMOS input pair for a PTAT offset of about 50 mV, Schmitt output |
| salatch | `blocks/salatch.sch` | StrongARM latch with ready output and a current-starved re-arm delay of about 20 us |
| parray | `blocks/parray.sch` | 127 units of limiter and switch in binary groups, replica bias in the limiters' own width bin, gate drivers |
| dldo_ctrl | `rtl/dldo_ctrl.sv` | kick, search, dither, integrator and test access in sky130_fd_sc_hd |
| dldo | `sim/dldo.sp` | top netlist |

The reference and the comparator are drawn in Magic (`make layout`). Their extractions, with wiring
capacitance, replace the schematics in every closed-loop testbench. Each also has its own
configuration of kind analog (`signoff/iref.toml`, `signoff/dzcomp.toml`) with DRC, LVS and one row
on the block alone.

| dzcomp | iref |
|---|---|
| ![dzcomp layout](doc/dzcomp.png) | ![iref layout](doc/iref.png) |

The logic runs in two views. The closed-loop testbenches that judge regulation run it as Verilator
code in `d_cosim` (`sim/dldo_ctrl_cosim.sp`), between kit cells that give the analog blocks their
real loads and edges. In the quiescent and efficiency testbenches the synthesised netlist as kit
transistors (`build/logic/dldo_ctrl_gates.spice`) follows the same inputs on a metered supply of its
own (`benches/metered_logic.sp`), so the logic's own current is in every current figure, while the
loop runs on the logic in d_cosim. In ngspice the gate-level netlist keeps the order of its
handshake in the closed loop only at a step limit of a few nanoseconds, which would make each
current testbench run for hours (`doc/failures.md`), so it does not run the loop in sign-off.
`make gatestep` runs the 1 to 20 uA step at tt with the gate-level netlist in the loop beside the
same step with the logic in d_cosim, and records both in `results/gates.md`.

## Control

The base code is held in half units (0 to 254) with three fraction bits. The array code is the base
in half units, whose odd half unit is applied during the high phase of CLK32K only, plus one unit
while the dither bit is set, plus the kick. It saturates at 0 and 127.

| Part | Rule |
|---|---|
| kick | +32 units while the low comparator is high, -32 while the high comparator is high |
| latch | a comparator that is high fires the latch, unless it is the side of the last step and the re-arm delay (about 20 us) still runs, or it has stayed high since the last step with the base at the end of its range on its side (zero for the high comparator, full scale for the low one); the end of the re-arm delay fires the latch, and every step restarts the delay; with neither comparator high each rising CLK32K edge fires the latch once |
| search start | the first event after reset, an event after 3 or more quiet clock periods, or the first event after a rest at full scale, steps 16 units; an event 3 to 15 quiet periods after the last one steps 4 units; a high-side start that is neither such a late start nor the first event after a rest halves the base instead |
| search | an event on the other side halves the step, down to half a unit, and ends the doubling; an event on the same side with the comparator high since the last step doubles the step, up to 32 units, or halves the base on the high side |
| dither | with neither comparator high, the dither bit is the latch's decision at the clock edge (VOUT below VREF gives 1) |
| integrator | each clock decision moves the base a quarter unit toward it during the first 16 quiet periods after an event, and a sixteenth of a unit after that |
| reset | the array is off and the state is cleared while RESET_N is low; the array stays off until the array's bias detector has signalled a valid bias line since the last reset; the latch fires once at that point and at test-mode exit, so a comparator already high counts as an event |
| test mode | TEST_MODE high stops the loop, TEST_CLK shifts TEST_DATA into the code register MSB first, the register drives the array and CMP_LO and CMP_HI are driven out |

The logic is self-timed around the latch. A request (a comparator, a CLK32K edge, the end of the
re-arm delay or a fresh start) sets a firing latch that drives the latch's clock. The fire samples
the comparators and every other asynchronous input into registers, and ready reaches the state
registers through nine kit delay buffers, so the state is committed only after the datapath has
settled from the samples at every corner. The commit clears the firing latch, and a request that
arrived meanwhile fires once the commit has fallen, so no comparator rise is lost. Clock gates give
the commit only to the registers that change, and CLK32K selects between two codes that move only at
a commit. The stock flow times the samples against the commit as a clock generated from the fire
(`flow/dldo_ctrl.sdc`).

The plant is an integrator, so the sign of VOUT - VREF follows the integral of the current error. The
search therefore steps only on comparator events, and learns the sign of the error when VOUT reaches
a threshold. A step that leaves the comparator high doubles, so a large load is reached in a few
re-arm delays, and the first reversal starts the halving. The quarter-unit integrator after a
search removes a residual of a unit or two within a few clock periods, which the sixteenth-unit
integrator of steady state cannot, and a late start with a 4-unit step catches what remains. The
rules were chosen in the loop model (`model/`), which runs the very `rtl/dldo_ctrl.sv` against the
measured figures of the blocks at each corner.

## Use

`make typ` simulates the whole regulator at tt with d_cosim control and prints its figures. `LOAD`
is the load before the step and `STEP` the load after it (`make typ LOAD=1u STEP=20u`); `STEP=0`
holds the load and prints the steady-state figures.

`make logic` runs the control logic's Icarus testbenches: a self-checking testbench around the loop
model (`tb/logic_bench.sv`, power-up, reset release with the high comparator high, loads beyond the
kick's reach and beyond full scale, a step during a search, 30 ms at 1 nA, test-mode entry and exit
during a search, every code bit shifted in), an edge sweep around a behavioural latch
(`tb/edge_sweep.sv`, each comparator's rise in 1 ns steps across the ready of a clock decision and
of an event on the other side, each of which must bring a firing and a step of the base within one
re-arm delay) and a reset test that fails on any unknown output (`tb/reset_test.sv`). They print
`failures`, the sum of the first two, and `unknown_outputs`.

`make testmode` runs the tester procedure on transistors at tt with a 20 uA load
(`benches/testmode.sp`, pattern `tests/cases/testmode_pattern.txt` from
`tools/testmode_pattern.py`): test mode is entered, the codes 0, 1, 127, 63, 64 and 21 are shifted
in over TEST_CLK and TEST_DATA, the array current of each is measured with VOUT forced at 1.0 V, the
comparator pins are read with VOUT forced at 0.9 and 1.1 V, and test mode is left with code 21 in
place. It records the figures in `results/testmode.md`.

`make flow` runs the stock OpenROAD flow on the control logic for sky130hd at the slow and fast
Liberty corners with 5 % derates (`flow/`, `tools/flow.py`) and prints the worst setup and hold slack
and the routing violations. The logic's handshake is self-timed, so its shortest commit period
follows the settling delay of the corner: the stock flow times both corners with the slow corner's
period, and the script times the routed block again with OpenSTA at the fast corner with the fast
corner's period (`setup_slack_fast_loop_ns`).

`make model` builds the real-number model (`model/dldo_model.sv`, described in `model/README.md`)
and runs its long record. The model's figures come from the model_check testbench at tt, slow_cold
and fast_hot, which runs the blocks' testbenches through the corner's models, the model's 1 to 20 uA
load step and the same step on transistors, and from the activity testbench, which measures the
blocks' and the logic's current in regulation with VOUT held. The record holds efficiency from
100 nA to 100 uA of load and steps from 1 uA to 5, 10, 20, 40, 70 and 90 uA and back, in
`results/model.md`, `results/model_efficiency.csv` and `results/model_steps.csv`.

`make datasheet` writes `doc/datasheet.md` and its plots from the sign-off run in `build/signoff`
(or under `SIGNOFF_RUN`, another tree's root), whose load-step and start-up waves it plots, and from
the model record. It needs ImageMagick's `convert`, and CI does not run it.

`make corners` runs the load step at tt, slow_cold and fast_hot with `SAMPLES` fixed-seed mismatch
samples each, and records what it printed, failures included, in `results/corners.md`.
`make crossed` runs the block testbenches at crossings of the supply, temperature and process ranges
(`corners/crossed.toml`) and records them in `results/crossed.txt`, summarised in
`doc/crossed_corners.md`. `make layout` draws the comparator and the reference, renders their
pictures and runs their extraction, DRC, LVS and analog configurations.

`make test` builds everything from source (xschem netlists, layouts, the Verilator library, the
gate-level netlist), runs the unit tests of the measurement and netlist scripts, and runs `signoff
run` on every configuration in `signoff/`. It is what CI runs, through `.ci/run`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff
help`). It runs the testbenches at every corner, with mismatch where a row asks for it, and holds
each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which
holds every row not met yet with its best figure and reason, and every part not built yet. CI
prints that list.

## Known limits

The array cannot sink current, so a fall in load recovers at the rate the load discharges the
1 nF capacitor. At no load the power-up search leaves VOUT above the high threshold, where the
latch rests with the base at zero until a load pulls VOUT back into the deadzone.

The array's bias detector is not built, so the logic's bias-ready input is tied high. With VIN
rising in 20 us and RESET_N released at 40 us, the array turns on while the reference still holds
the limiter gate line at ground, and VOUT overshoots by 152.8 to 156.9 mV into 10 uA (startup
testbench, clean-clone CI of 5ae73eb). A 1 ms supply ramp also overshoots by more than 150 mV at
tt and fast_hot, although the reference is then within 10 % of its final current by the ramp's end
at tt and slow_cold and 23.1 us after it at fast_hot (iref_start testbench, signoff sim on commit
0445149). With RESET_N released 20 us after VIN is up and 1 uA, VOUT peaks 340.1, 111.7 and
350.0 mV above 1.0 V at tt, slow_cold and fast_hot (startup testbench with VIN and VREF ramped over
1 ms, signoff sim outside CI on commit a3237fe). That overshoot comes from the power-up search
itself, which the bias detector does not change. While VOUT climbs from 0 V the kick and the doubling
search carry the array far above the load (VOUT crosses 1.0 V at about 35 mV/us into 1 nF at tt),
and VOUT goes on rising for about 35 us after the high comparator fires.

Load steps beyond the kick's reach (above about 40 uA) undershoot by more than 200 mV, and a fall
from a heavy load overshoots until the load has discharged the capacitor. After power-up the array's
unit current is within 2 % of its final value only 1.9 to 3.0 ms later (bias_settle testbench), so
the load step, the heavy-load steady rows and the full-load steps are taken after 3.2, 3.5 and 1.92
ms. The full list of open items, with figures, is `signoff/pending`, and the design failures met so
far are in `doc/failures.md`.

## Tools

ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout (its Python module draws the layout
pictures), Yosys with its built-in `read_slang`, Verilator, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), Python 3 with NumPy and
pytest, ImageMagick for the datasheet's plots, and the sky130A PDK under `$PDK_ROOT`. `.ci/run`
checks each that CI uses and installs what is missing.
