# Whole regulator at the sign-off corners

Written by `make corners` (tools/corners.py) from commit dc5126a on 2026-12-20. Below is what `signoff sim` printed for the loadstep testbench at each corner, nominal devices and 2 fixed-seed mismatch samples of every device, comparators and array included. The comparators and the reference are their extracted layouts and the other blocks schematics. A run that failed is kept with its exit status.

`signoff sim signoff/dldo.toml loadstep --corner tt,slow_cold,fast_hot --samples 2 -j 3 --out build/corners` exited with status 0.

```
loadstep tt: iref_a=1.285e-09, iref_na=1.285, undershoot_mv=105.02, recovery_us=65.336, late_deadzone_events=0, overshoot_mv=87.58, recovered=1
loadstep slow_cold: iref_a=1.4581e-09, iref_na=1.4581, undershoot_mv=102.27, recovery_us=0, late_deadzone_events=0, overshoot_mv=92.149, recovered=1
loadstep fast_hot: iref_a=1.1684e-09, iref_na=1.1684, undershoot_mv=126.99, recovery_us=34.818, late_deadzone_events=0, overshoot_mv=91.421, recovered=1
loadstep tt mismatch: iref_a=1.2384e-09..1.3777e-09(sigma 9.84e-11), iref_na=1.2384..1.3777(sigma 0.0985), undershoot_mv=97.37..104.07(sigma 4.74), recovery_us=0, late_deadzone_events=0, overshoot_mv=82.271..87.625(sigma 3.79), recovered=1
loadstep slow_cold mismatch: iref_a=1.4157e-09..1.5614e-09(sigma 1.03e-10), iref_na=1.4157..1.5614(sigma 0.103), undershoot_mv=91.398..100.43(sigma 6.38), recovery_us=0, late_deadzone_events=0, overshoot_mv=25.856..86.606(sigma 43), recovered=1
loadstep fast_hot mismatch: iref_a=1.1251e-09..1.2456e-09(sigma 8.52e-11), iref_na=1.1251..1.2456(sigma 0.0852), undershoot_mv=116.7..119.93(sigma 2.28), recovery_us=0..126.37(sigma 89.4), late_deadzone_events=0, overshoot_mv=88.137..89.493(sigma 0.959), recovered=1
row undershoot, met on the schematic: 126.991 mV (at most 200) at fast_hot; 3 values from 102.27 to 126.99
row recovery, met on the schematic: 65.3359 us (at most 500) at tt; 3 values from 0 to 65.336
row loadstep_quiet, met on the schematic: 0 (at most 0) at tt; 3 values from 0 to 0
Not a sign-off. Schematic of salatch, parray, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2; runs in build/corners/spec
```
