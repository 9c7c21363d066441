Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the
specification and the plan. Each fault below was shown with a concrete failing case. The second part
of the table holds cases found later by reading the plan, which are checked by the shortest
simulation that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A search signed by VOUT - VREF (the integral of the current error) cycled every 38 us between
       the comparators after the 1 to 20 uA step at tt.
     - blocker
     - The search steps only on deadzone events and halves its step when the side reverses, down to
       half an LSB.
     - row loadstep_quiet; model step sweep 5 to 90 uA
     - loadstep yes, model no
   * - 2
     - A search started only by a rising comparator edge reached 63 units at most. A 60 uA step, or
       power-up into 30 uA with CMP_LO high at reset release, left VOUT at 0 V.
     - blocker
     - The latch re-fires every 20 us while a comparator stays high. A comparator already high at
       reset release or test-mode exit counts as an event.
     - logic bench cases; ``make typ STEP=60u``
     - no
   * - 3
     - A run-length rule in the linear search gave a clock-period mean of -46 mV at 0.88 uA units
       for some load fractions, whatever the run length.
     - blocker
     - Half-LSB dither and an integrator of one eighth of a half LSB per period.
     - rows mean_1ua and stable_1ua
     - yes
   * - 4
     - A unit-current window of 0.79 to 1.0 uA is narrower than an untrimmed reference's spread, and
       1.48 uA units gave a 56 mV clock-period mean.
     - blocker
     - The half unit is applied in the high phase of CLK32K only. The window is 0.79 to 1.5 uA.
     - array_dc prints the unit current at each corner; steady at fast_hot
     - yes
   * - 5
     - An unclamped base wound to -131 (or wrapped to 127) after 30 ms at 1 nA, so a 20 uA wake-up
       collapsed VOUT.
     - serious
     - The base saturates at 0 and 254 half units.
     - logic bench, 1 nA for 30 ms then 20 uA
     - no
   * - 6
     - With a unit sigma of 3 % the 63 to 64 carry had a margin of 2.96 sigma.
     - serious
     - Unit sigma at most 1.5 %, 5 sigma at the carry.
     - row array_monotonic, 30 samples a corner
     - yes
   * - 7
     - A current-starved comparator output took 3 to 5 us to reach mid-rail on 15 to 20 fF of logic
       inputs, adding to the undershoot and drawing crowbar current.
     - serious
     - A restoring output stage with edges under 10 ns that draws current only while it switches.
     - dzcomp_delay testbench, loaded by the logic's input cells
     - yes
   * - 8
     - Fifteen flip-flops clocked at 32 kHz draw 10.5 nA, not the 7 nA budgeted.
     - serious
     - Logic budget of 11 nA and clock gating.
     - quiescent testbench prints the logic's current apart
     - yes
   * - 9
     - A testbench starting from the reference's zero-current operating point would pass the current
       rows on a dead circuit.
     - serious
     - Every closed-loop testbench powers up from VIN at 0 V. iref_start uses 1 us, 1 ms and 100 ms
       ramps.
     - row iref_startup; a planted fault that removes the start-up
     - row yes, fault no
   * - 10
     - With the switch on the VIN side, turning on 48 units injects about 0.9 pC into the limiter
       gate line held by a 4 nA replica, a 75 mV error for hundreds of microseconds.
     - serious
     - The switch sits on the VOUT side of the limiter.
     - array_step testbench, code 1 to 49 settled within 1 us
     - yes
   * - 11
     - The CI time budget rested on an untimed 1 ms gate-level transient.
     - minor
     - One gate-level efficiency run at fast_hot is timed first.
     - timing of the efficiency run (10.5 CPU minutes at fast_hot)
     - yes
   * - 12
     - At slow_cold with a 40 uA load, a 25 uA kick held for a 4 us comparator delay carries VOUT
       from one threshold past the other, and the two comparators take turns for ever while the
       alternating half-LSB steps cancel.
     - serious
     - Comparator firing and release delays kept short enough that kick current times delay over
       1 nF stays well inside the deadzone at every corner.
     - rows stable_40ua and stable_70ua (steady_40ua and steady_70ua testbenches)
     - yes, unmet

   * - 13
     - The event-driven search learns the sign of the current error only when VOUT reaches the
       other threshold, so each halving costs a deadzone crossing. After the 1 to 20 uA step the
       first cut recovered in 777 us at tt and 960 us at fast_hot, with late firings.
     - blocker
     - New rules, chosen in the loop model (``model/``) at each corner's block figures: the step
       doubles while a comparator stays high, a start within 16 quiet periods steps 4 units, a
       high start halves the base, and the integrator moves a quarter unit per period for 16
       periods after an event.
     - rows recovery and loadstep_quiet at every corner; loop model case table
     - yes
   * - 14
     - The unit current followed the reference to a power of about 1.45 (0.75 to 1.26 uA
       nominal), because the limiters and the replica sat in different width bins of the kit's
       model.
     - serious
     - Limiters of three 1 um fingers, in the replica's bin. The unit now follows the reference one
       to one: 934, 1086 and 807 nA at tt, slow_cold and fast_hot (array_dc, extracted reference).
       The reference's own mismatch (about 10 %, 1 sigma) remains.
     - array_dc unit current at each corner with 30 samples; pending item unit_current_spread
     - yes, spread open
   * - 15
     - A slow droop after the step at tt, and heavy-load firings in the third millisecond.
     - serious
     - Traced with the code, decisions and array line saved: the bias line was still rising (0.287
       to 0.295 V from 2.4 to 3.0 ms at tt), so the unit current kept falling faster than the
       sixteenth-unit integrator follows. At 70 uA the code climbed from 25 to 62 units over 3 ms,
       with 39 low firings. A slow drift into a threshold also restarted a 16-unit search. The
       array's replica now settles twice as fast (1.9 to 3.0 ms to 2 %), rows that depend on the
       unit current are taken after it, and the new rules start late searches with 4 units.
     - rows stable_40ua, stable_70ua, loadstep_quiet; bias_settle testbench
     - yes, settling open
   * - 16
     - Closed-loop runs keep the default tolerance, at which the latch testbench itself decides
       wrongly below about 10 mV.
     - serious
     - None needed. In the traced tt load-step run (first-cut rules, default tolerance) the latch
       took 110 decisions, and none had the wrong sign where VOUT was more than 3 mV from VREF at
       the clock edge.
     - the traced tt load-step run
     - yes
   * - 17
     - A clean-clone CI of the first cut took 113 minutes, and the gate-level efficiency run at
       fast_hot passed the 30-minute run limit with eight runs sharing the cores.
     - blocker
     - KLU in every configuration (the gate-level run at fast_hot fell from 30 to under 5 minutes),
       one operating point per code in array_dc (65 s to 6 s a run), one steady testbench for all
       loads, and no array in the reference's start-up testbench.
     - the CI time in the closing note
     - yes
   * - 18
     - With KLU and 1 us steps the gate-level efficiency run at fast_hot gave 1.9 %: the
       comparator edge, the latch clock, ready and the base registers resolved within one step, and
       the base jumped to 65 units with the high comparator firing.
     - serious
     - The gate-level testbenches limit the step to 200 ns (95.6 % at fast_hot, against 95.7 % with
       the old solver).
     - row efficiency_1ua at every corner
     - yes
   * - 19
     - Drawn as twelve 8 um fingers, the reference's MPAIR gave 1.29 nA in the extraction against
       0.98 nA on a schematic that described one 96 um finger, and the closed-loop testbenches
       probed a reference device that the extraction renumbers.
     - serious
     - The schematic describes the twelve fingers (1.27 nA, so schematic and extraction agree), and
       the testbenches read the reference current at the latch's bias diode.
     - iref_start on schematic and extraction at tt; every closed-loop testbench prints iref_na
     - yes

   * - 20
     - Fresh review of the changed rules. The kick, held for the release delay, moves VOUT 108 to
       122 mV at slow_cold (147 mV with a 1.31 uA unit), more than the 94 mV deadzone, so a low
       event can draw a high event that counts as a reversal. The reviewer's model showed 10 to 20
       late firings after the 1 to 20 uA step at slow_cold.
     - blocker
     - Not changed. The transistor run at slow_cold shows the mechanism (a high firing 5 us after a
       low one) but converges by 107 us with no late firing. The loop model at the drawn blocks'
       figures shows late firings with the 1.31 uA unit of the worst slow_cold sample. A kick of 16
       units, tried in the loop model, raised the undershoot at fast_hot to 352 mV and was dropped.
       ``make corners`` ran the load step with two mismatch samples at each corner: no late
       firing, recovery within 126 us.
     - row loadstep_quiet; results of ``make corners``
     - open for larger units
   * - 21
     - A high start halves the base whatever the load, so a fall from 100 to 90 uA at tt takes
       the base to 54 units and VOUT to 0.72 V in the reviewer's model.
     - serious
     - Not changed yet. Taking at most 16 units at a high start was tried in the loop model
       together with other changes and is left for the next rule revision.
     - loop model step sweep
     - open
   * - 22
     - A late start steps 4 units, more than the residual a search leaves; 0.1 to 20 uA hunted
       between the thresholds until 560 us in the reviewer's model.
     - serious
     - Not changed. The loop model at the drawn figures recovers 0.1 to 20 uA within 79 us at every
       corner with no late firing.
     - loop model case 0.1 to 20 uA
     - yes
   * - 23
     - Load steps beyond the kick's reach: 1 to 100 uA takes VOUT to 0 V for about 55 us, and a fall
       from 100 to 1 uA at 1.8 V overshoots to 1.79 V.
     - serious
     - None in the rules. Recorded as a known limit of the macro (steps above about 40 uA).
     - README known limits
     - yes
   * - 24
     - At power-up with the low comparator high, the re-fire doubles the step and VOUT overshoots to
       about 1.25 V at light load.
     - minor
     - None for the overshoot, which stays at no load because the array cannot sink. The latch no
       longer fires every re-arm delay in that state (finding 27), and the quiescent row is taken
       in it. The efficiency testbench at 1 uA regulates.
     - rows iq and efficiency_1ua
     - open
   * - 25
     - Test-mode exit keeps the search state of before the entry, so an exit with code 127 at
       1 uA can hold VOUT at VIN for milliseconds.
     - minor
     - Clearing the search state at test-mode entry is left to the test-mode work, where the tester
       procedure is simulated.
     - make testmode (not built yet)
     - no
   * - 26
     - The dither adds a whole unit for a whole clock period, 40 mV of swing with a 1.31 uA unit.
     - minor
     - None. The worst clock-period mean at 1 uA is within 40 mV at every corner with mismatch.
     - rows mean_1ua and stable_1ua
     - yes
   * - 27
     - At no load the high comparator stays high with the base at zero, and the re-fire after each
       re-arm delay kept the latch deciding 1.4 to 1.5 times a clock period with nothing to step.
     - minor
     - A comparator held at the end of the base's range on its own side asks for no re-fire.
     - loop model no-load case (no decisions); row iq
     - yes
   * - 28
     - Fresh review of the rule of finding 27. With both comparators high at once and the base at
       an end, the rest condition would stop the latch although the other comparator asks for a
       step. In the reviewer's model, with the high comparator held for 25 us after reset release
       at 0 V and 30 uA, VOUT stayed at 0 V for 2 ms.
     - serious
     - The latch rests only while one comparator alone is high at its end. The loop model's case
       table is unchanged by it.
     - reviewer's model; loop model case table
     - yes
   * - 29
     - Fresh review of the rule of finding 27, outside the change. With 1.3 uA units and thresholds
       60 mV or more from 1.0 V, a 1 to 20 uA step ends in a lasting cycle between the comparators in
       the reviewer's model, because the kick held for the release delay crosses the deadzone.
     - serious
     - The same mechanism as finding 20, and open with it.
     - loop model, slow_cold with the largest sample unit
     - open
   * - 30
     - The rise path of the saturating adder clamped only on the base bits of its sum, so a 32-unit
       step from above 95 units wrapped the base to a low value.
     - serious
     - A rise clamps when the sum's carry bit is set too. An exhaustive check of all 73,440 input
       combinations of the adder found no other change.
     - loop model, 1 to 70 uA and steady 90 uA at fast_hot with the smallest sample unit
     - yes
   * - 31
     - A fall from beyond full scale continued the old search, whose step had shrunk to one unit on
       the way up, because the quiet-period counter does not advance while the latch rests. From
       130 to 20 uA at a 0.93 uA unit VOUT stayed at VIN for more than 2 ms in the logic testbench.
     - serious
     - A rest at full scale ends the search, and the first event after it starts a fresh one.
     - logic testbench, 130 uA then 20 uA
     - yes
   * - 32
     - Fresh review of the rule of finding 31. A search that only touches full scale on its way up
       also rests, and the first high event then halved the base. A 1 to 95 uA step at a 0.8 uA
       unit fell back to 0.43 V in 4 of 8 clock phases in the reviewer's model.
     - serious
     - A start after a rest takes the first step of a search without halving, and doubles while the
       comparator stays high.
     - reviewer's model; logic testbench; loop model case table unchanged
     - yes
   * - 33
     - Fresh review of the rule of finding 31. A clock tick between the low comparator's release and
       the high comparator's firing cleared the rest, and the fall took 1034 us again.
     - minor
     - Only an event clears the rest.
     - reviewer's model
     - yes
   * - 34
     - Fresh review of the rule of finding 31. The rest is set on delay_out and read by registers
       clocked by ready, with no synchroniser.
     - minor
     - None. It is set only as the re-fire is withheld, when no ready can follow until a comparator
       changes, and a late capture changes the step size alone, since the base saturates.
     - none
     - no
   * - 35
     - The latch returned ready 1.5 ns after a changed decision, while the adder into the base
       registers takes about 19 ns at the slow library corner, so ready clocked the base before its
       data settled (setup slack -17.96 ns in the stock flow).
     - blocker
     - The latch's margin delay holds ready 23 ns or more behind a changed decision. A comparator
       event that leaves the decision unchanged still returns ready one resolve after the clock.
     - make flow (row flow_setup); salatch_check (decision_margin_ns)
     - open
   * - 36
     - A comparator that rose while a clock decision's ready was high was lost. Its request
       flip-flop was held clear by ready, a tick needs both comparators low, and the re-arm delay
       starts only on an event's ready, so the kick held the array 32 units off with nothing firing
       again. With the base at 162 half units and a behavioural latch (ready 3 ns after its clock),
       a rise 4 ns after the tick's clock edge gave no firing in the next 20 us.
     - blocker
     - Requests are levels: a comparator that is high and not blocked asks for a fire until a fire
       has sampled it, and a request that lands while the latch is busy fires once the commit has
       fallen.
     - logic testbench, edge sweep (each comparator's rise in 1 ns steps across a clock decision's
       ready and an event's ready; 2 of 84 cases fail on the previous logic, 0 on this one)
     - yes
   * - 37
     - The comparator outputs reached the base registers through the adder in about 19 ns at the
       slow library corner, while ready followed the latch's clock by one resolve (2.7 ns) when the
       decision did not change, so silicon could store a half-settled sum.
     - blocker
     - The comparators and every other asynchronous input are sampled when the latch fires, and
       ready reaches the state registers through nine kit delay buffers, so the commit follows the
       datapath at every corner. The adder's carries are wide ANDs of base bits that settle before
       the fire. The stock flow times the samples against the commit as a clock generated from the
       fire, with no false path or bound on those paths.
     - make flow (row flow_setup, and the fast corner again at its own commit period)
     - yes
   * - 38
     - The array code was driven from reset release, 20 us after VIN, while the reference holds the
       limiter gate line at ground until it runs 107 to 210 us after VIN, so the first search ran
       with about 2.7 times the unit current and VOUT peaked about 155 mV high (startup testbench at
       tt with 10 uA).
     - serious
     - A detector in the array raises bias_ready once the line is valid. It sets a latch in the
       logic that only reset clears, and until then the code is zero and nothing fires. The model
       does the same.
     - startup testbench (peak_mv, peak_supply_ua; project row startup_peak)
     - yes
   * - 39
     - The logic drew about 40 nA in regulation at 1 uA (31 flip-flops clocked on every ready and
       CLK32K rippling through the code adder), against a budget of 11 nA.
     - serious
     - Clock gates keep the base, the search state, the re-arm state and the quiet-period count off
       the commit unless they change, and CLK32K only selects between two codes that move at a
       commit. The efficiency testbench prints the supply current beyond the load
       (ground_current_na). The metered gate-level logic still draws 41.7 nA in regulation at tt
       (activity testbench), so the budget is not met.
     - efficiency testbench at 100 nA (project row ground_current); activity testbench
     - open
   * - 40
     - The full-load row measured a ramp from its midpoint crossing, so 80.07 uA was the first
       sample after 80 uA and the figure was the loop's tracking, not a load held.
     - serious
     - The dropout testbench holds loads in steps from 100 to 145 uA after the bias has settled, and
       the figure is the largest load whose judged clock-period means all stay at 0.95 V or more.
     - measurement test with a staircase that dips past 60 uA (returns 60, the old measurement 80);
       dropout testbench at slow_cold
     - yes
   * - 41
     - The datasheet marked closed-loop and comparator rows schematic while the comparator and the
       reference were extracted in them.
     - minor
     - Each row names its netlists, read from its testbench deck and the configuration's layouts.
     - datasheet tests
     - yes

The case of finding 12 was run at tt (schematic, nominal devices). The comparators fire in 2.2 us
and release in 2.0 us at tt (2.2 and 2.4 us at slow_cold, dzcomp_delay testbench), so a 30 uA kick
moves VOUT about 70 mV before it ends. At tt no low-high-low cycle was seen at 40 or 70 uA, but both
runs fired the low comparator every 30 to 60 us in their last eight clock periods (5 and 9
firings), because the array's bias line was still settling 1 ms after power-up and the unit current
kept falling. A tt load-step run with the first clamp inverter showed one low firing followed at once by
two high firings 950 us after the step, which is the mechanism of this case. Both rows stay on the pending list.

Rows 36 to 41 come from a reading of the built regulator. The logic that answers rows 36, 37, 38
and 39 was then given to a fresh reviewer with the specification alone, whose findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 42
     - The first version blocked the low comparator at full scale on its first rise and flagged a
       rest without the low comparator being high. A load beyond full scale after clock decisions
       had carried the base to 254 then halved the base to 127 when it fell, where the previous
       logic took a whole step to 222.
     - serious
     - The end of the range blocks a comparator only when it has been high since the last step, and
       a rest is a latch set while the low comparator is withheld at full scale with the re-arm delay
       over, cleared by the next event and sampled at the fire.
     - reviewer's testbenches of the rest (both cases agree with the previous logic)
     - yes
   * - 43
     - A step taken while the re-arm delay ran got no re-arm of its own, so a high step 14 us into a
       15 us delay was followed 22 ns after the delay's end by a second high step on stale
       information. A fire in flight as the delay ended committed with its recent flag held clear.
     - serious
     - The delay's end fires the latch and clears the recent flag at its commit, and every step
       restarts the delay: its input falls for the commit, and until the delay's output has fallen.
     - reviewer's re-arm testbench (two high steps where the previous logic took three)
     - yes
   * - 44
     - At a fresh start the ends of the range were tested against the base before test mode, not the
       code shifted in.
     - minor
     - The ends of the range are tested on the starting base.
     - reviewer's testbench
     - yes
   * - 45
     - The event samples are not cleared after a commit, so a commit without a fire edge (a runt
       clk_sa from a request withdrawn exactly as the commit falls) repeats the last event.
     - minor
     - None yet. It needs a request withdrawn inside the firing latch's resolving window.
     - none
     - no
   * - 46
     - The fire period of the constraints is the slow corner's, optimistic at the fast corner; the
       fall of the request within the commit's high time is not timed; the asynchronous inputs are
       timed as changing at the fire's edge, which reports slack for crossings that silicon takes at
       any instant.
     - minor
     - The flow script times the routed block again at the fast corner with its own period. The
       request's fall and the asynchronous crossings are argued in the constraints' comments and
       covered by the edge sweep; no check of their own.
     - make flow (setup_slack_fast_loop_ns)
     - partly
   * - 47
     - The settling chain's dlygate4sd3_1 cells each leak 0.8 uA at ss, 1.8 V and 70 C, giving
       15 % efficiency at 1 uA.
     - blocker
     - Nine clkdlybuf4s50_1 buffers, which leak picoamperes at every crossing.
     - row efficiency_1ua_slow_hot_high; make flow
     - yes
