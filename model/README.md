# Model

The model is a real-number SystemVerilog description of the whole regulator (`model/dldo_model.sv`)
for chip-level simulation. It runs the control logic of `rtl/dldo_ctrl.sv`, unchanged, against
models of the analog blocks, in Icarus. Its figures come from block runs at the same corner
(model_check), and it is the place where control rules are tried before they go to transistors.

## Equations

| Part | Model |
|---|---|
| VOUT | C dVOUT/dt = I_unit x code - I_load, with C = 1 nF outside the model and a 10 ns step |
| array | I_unit x code while VOUT is below VIN, zero until the reference has started, with an optional decay of the unit current after start-up |
| comparator | two integrating stages on the overdrive past the threshold; the output flips when the double integral reaches the value that a 19 mV/us ramp gives in the measured firing (or release) delay; low until the reference has started |
| latch | decision = sign(VREF - VOUT + offset) at the rising clock, ready after the resolve time, ready low 5 ns after the clock falls; no evaluation until the reference has started |
| re-arm delay | delay_out rises a re-arm delay after delay_in rises, and falls with it |
| reference | starts its start-up time after VIN first reaches 1.0 V |
| supply | I_VIN = array current + the blocks' own current once the reference runs (in the record, their current in regulation) |

## Figures and agreement

model_check (`tools/model_check.py`, testbench model_check of `signoff/dldo.toml`) runs at each
corner through the corner's header and the blocks' netlists (comparator and reference extracted):

| Model figure | Testbench | Figure printed |
|---|---|---|
| unit current | array_dc | unit_current_na |
| threshold, firing and release delay | dzcomp_delay | threshold_mv, delay_us, release_us |
| latch offset, resolve time, re-arm delay | salatch_check | offset_mv, ready_ns, rearm_us |
| reference start-up | iref_start | start_us |
| standby current | dzcomp_delay, salatch_check, array_dc, standby | sum of the blocks' supply currents |
| current in regulation, record only | activity | overhead_na |

It then runs the model's 1 to 20 uA step, 3.2 ms after power-up as on transistors, and the
transistor load step of the loadstep testbench up to 100 us after the step, and prints
`undershoot_error_pct`, the difference of the two undershoots over the transistor one. It also
prints the blocks' standby current at rest, the sum of the reference and the logic at rest
(`benches/standby.sp`), both comparators, the clocked latch and the array's leakage, less the 1 nA of
bias that the comparator and latch testbenches feed from VIN.

In regulation the latch decides every clock period, the array drivers switch with the dither and the
logic switches with them, which the sum at rest leaves out. The activity testbench
(`benches/activity.sp`) holds VOUT 5 mV either side of VREF in turn, one clock period each, with the
logic as kit transistors on a metered supply, and measures the supply current beyond the array's
output. The model's record takes that figure as the blocks' current.

`make model` runs model_check and the activity testbench at each corner, then the long record on the
model: efficiency from 100 nA to 100 uA of steady load, and steps from 1 uA to 5, 10, 20, 40, 70 and
90 uA and back. It writes `results/model.md`, `results/model_efficiency.csv` and `results/model_steps.csv`.

## Loop model

The loop testbench (`model/loop_bench.sv`) takes every figure as a plusarg and prints the same
figures as the transistor testbenches (clock-period means between rising CLK32K edges, recovery,
undershoot, firings of either comparator, current efficiency over the last 8 clock periods).
`make loopmodel` (`model/run_cases.py`) runs the case table at each corner and at latch offsets of 0
and plus and minus 6 mV, with the reference started at power-up, and fails only when a run does not
complete. Cases that miss a row are listed, not failed.

## Corner figures

The default set (`--corners drawn`) holds the figures of the drawn comparator and reference with the
flat-current array: unit current from array_dc, threshold and firing delay from dzcomp_delay on the
extraction, re-arm delay from salatch_check. `slow_cold_big` and `fast_hot_small` are the slow_cold
and fast_hot corners with the largest and smallest unit current of the array_dc mismatch samples.
`--corners measured` holds the first cut's schematic figures.

## Results

The rules of `rtl/dldo_ctrl.sv` at the drawn figures (`make loopmodel` at commit 16613ab), worst over
the three latch offsets, load step 440 us after power-up, 1 ms after the step. The column dec gives
the latch decisions per clock period in the last 8 periods:

```
case            corner        under    over  recovery  late  steady   mean   dec  runs  missed
1 to 20 uA      tt            116.2    59.4     292.4     0       0   16.6  1.00     3       0
1 to 20 uA      slow_cold     116.5    74.9     383.9     6       0   17.9  1.00     3       2
1 to 20 uA      fast_hot      131.4    77.5     231.3     0       0   21.3  1.00     3       0
1 to 20 uA      slow_cold_big   113.6    82.5       0.0    46      16   21.4  2.38     3       2
1 to 20 uA      fast_hot_small   130.3    68.6     261.9     0       0   13.3  1.00     3       0
1 to 5 uA       tt             74.3    24.4       0.0     0       0   15.2  1.00     3       0
1 to 5 uA       slow_cold      74.9    74.0     963.8    14       4   44.7  1.50     3       1
1 to 5 uA       fast_hot       85.0    25.6       0.0     0       0   23.1  1.00     3       0
1 to 5 uA       slow_cold_big    74.9    73.7       0.0    28      11   29.7  2.12     3       2
1 to 5 uA       fast_hot_small    83.0    35.7       0.0     0       0   13.8  1.00     3       0
1 to 40 uA      tt            264.8    74.9     353.4     3       0   26.1  1.00     3       3
1 to 40 uA      slow_cold     169.8    66.8     353.4     7       0   23.8  1.00     3       2
1 to 40 uA      fast_hot      479.9   107.6      78.8     0       0   13.3  1.00     3       3
1 to 40 uA      slow_cold_big   154.8    86.3      78.8    99      36    7.6  5.88     3       3
1 to 40 uA      fast_hot_small   668.4   142.6     414.4     0       0   20.9  1.00     3       3
1 to 70 uA      tt            879.9   111.2     506.0     0       0   18.5  1.00     3       3
1 to 70 uA      slow_cold     863.4   154.4     109.3     2       0   14.4  1.00     3       3
1 to 70 uA      fast_hot      907.4   159.1     750.1     7       2   21.0  1.25     3       3
1 to 70 uA      slow_cold_big   831.0   105.5      78.8   103      37    8.1  5.88     3       3
1 to 70 uA      fast_hot_small   919.2   124.7     170.3     0       0   13.5  1.00     3       3
0.1 to 20 uA    tt            118.2   130.5      48.2     0       0   16.5  1.00     3       0
0.1 to 20 uA    slow_cold     116.6    82.3       0.0     0       0   15.2  1.00     3       0
0.1 to 20 uA    fast_hot      133.3   136.2      78.8     0       0   21.7  1.00     3       0
0.1 to 20 uA    slow_cold_big   116.6    98.3     170.3     0       0   26.4  1.00     3       0
0.1 to 20 uA    fast_hot_small   133.3   124.6      78.8     0       0   12.4  1.00     3       0
20 to 1 uA      tt             21.5   115.2     109.3     0       0   15.0  1.00     3       0
20 to 1 uA      slow_cold      35.3   118.2     261.9     0       0   17.3  1.00     3       0
20 to 1 uA      fast_hot       23.6   131.5     139.8     0       0   18.4  1.00     3       0
20 to 1 uA      slow_cold_big    34.7   110.2     567.0     5       0   34.5  1.00     3       3
20 to 1 uA      fast_hot_small    54.6   132.0     628.1     1       0   25.8  1.00     3       2
40 to 1 uA      tt             25.4   273.5     261.9     0       0   12.4  1.00     3       0
40 to 1 uA      slow_cold      21.5   167.6     170.3     0       0   22.1  1.00     3       0
40 to 1 uA      fast_hot       41.2   390.1     383.9     0       0   19.6  1.00     3       0
40 to 1 uA      slow_cold_big   -38.1   158.6    1000.0     8       3   84.4  1.38     3       3
40 to 1 uA      fast_hot_small    48.7   800.3    1000.0     0       0  585.8  1.38     3       3
70 to 1 uA      tt             30.2   500.7     506.0     0       0   28.1  1.00     3       3
70 to 1 uA      slow_cold      20.5   400.6     383.9     0       0   22.1  1.00     3       0
70 to 1 uA      fast_hot       21.1   800.8     811.2     0       0   82.3  0.75     3       3
70 to 1 uA      slow_cold_big   -29.6   400.5    1000.0     0       0  400.0  1.38     3       3
70 to 1 uA      fast_hot_small    31.3   800.9     811.2     0       0   82.5  0.75     3       3
steady 0 uA     tt                             1000.0     0       0  168.0  0.00     3       3
steady 0 uA     slow_cold                      1000.0     0       0  120.4  0.00     3       3
steady 0 uA     fast_hot                       1000.0     0       0  173.6  0.00     3       3
steady 0 uA     slow_cold_big                    1000.0     0       0  136.2  0.00     3       3
steady 0 uA     fast_hot_small                    1000.0     0       0  161.5  0.00     3       3
steady 0.3 uA   tt                               48.2     0       0   17.5  1.00     3       0
steady 0.3 uA   slow_cold                         0.0     0       0   23.6  1.00     3       0
steady 0.3 uA   fast_hot                         78.8     0       0   14.1  1.00     3       0
steady 0.3 uA   slow_cold_big                       0.0     0       0   31.6  1.00     3       0
steady 0.3 uA   fast_hot_small                      48.2     0       0   12.6  1.00     3       0
steady 1 uA     tt                                0.0     0       0   17.1  1.00     3       0
steady 1 uA     slow_cold                         0.0     0       0   20.5  1.00     3       0
steady 1 uA     fast_hot                          0.0     0       0   21.4  1.00     3       0
steady 1 uA     slow_cold_big                       0.0     0       0   31.9  1.00     3       0
steady 1 uA     fast_hot_small                       0.0     0       0    8.8  1.00     3       0
steady 10 uA    tt                              139.8     0       0   22.0  1.00     3       0
steady 10 uA    slow_cold                         0.0     0       0   25.7  1.00     3       0
steady 10 uA    fast_hot                          0.0     0       0   14.3  1.00     3       0
steady 10 uA    slow_cold_big                       0.0     0       0   18.8  1.00     3       0
steady 10 uA    fast_hot_small                       0.0     0       0   16.2  1.00     3       0
steady 40 uA    tt                              170.3     0       0   26.6  1.00     3       0
steady 40 uA    slow_cold                         0.0     0       0   22.3  1.00     3       0
steady 40 uA    fast_hot                          0.0     0       0   17.1  1.00     3       0
steady 40 uA    slow_cold_big                       0.0   101      36    5.9  5.62     3       3
steady 40 uA    fast_hot_small                     475.5     0       0   17.9  1.00     3       0
steady 70 uA    tt                                0.0     0       0   15.1  1.00     3       0
steady 70 uA    slow_cold                         0.0     0       0   15.1  1.00     3       0
steady 70 uA    fast_hot                          0.0     0       0   20.9  1.00     3       0
steady 70 uA    slow_cold_big                       0.0   102      36    8.2  5.88     3       3
steady 70 uA    fast_hot_small                       0.0     0       0   13.6  1.00     3       0
steady 90 uA    tt                                0.0     0       0   15.6  1.00     3       0
steady 90 uA    slow_cold                         0.0     0       0   24.6  1.00     3       0
steady 90 uA    fast_hot                          0.0     0       0   12.3  1.00     3       0
steady 90 uA    slow_cold_big                       0.0   101      36    8.1  5.75     3       3
steady 90 uA    fast_hot_small                    1000.0     0       0  808.1  0.00     3       3
225 runs, 86 with misses, 0 failed to complete
```

The locked 1 to 20 uA step meets its rows at the nominal corners except slow_cold, where two of
three offsets leave late firings, and the largest slow_cold unit gives late firings in every run.
On transistors at the nominal corners the same rules give no late firing (see the README's results).
Steps to 40 and 70 uA are beyond the kick's reach, and falls from 40 and 70 uA recover at the rate
the load discharges the capacitor. Steady loads up to 40 uA are quiet at every corner but the largest
slow_cold unit, and 90 uA exceeds the smallest fast_hot array.
