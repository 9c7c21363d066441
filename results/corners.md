# Whole regulator at the sign-off corners

Written by `make corners` (tools/record.py) from commit fbfabbf on 2026-12-20. Below is what `signoff sim` printed for the loadstep testbench at tt, slow_cold, fast_hot, nominal devices and fixed-seed mismatch samples of every device, comparators and array included, 2 mismatch samples. The comparators and the reference are their extracted layouts and the other blocks schematics. A run that failed is kept with its exit status.

`signoff sim signoff/dldo.toml loadstep --corner tt,slow_cold,fast_hot --samples 2 -j 4 --out build/record_loadstep` exited with status 0.

```
loadstep tt: iref_a=1.285e-09, iref_na=1.285, undershoot_mv=105.53, recovery_us=65.336, late_deadzone_events=0, overshoot_mv=86.862, recovered=1
loadstep slow_cold: iref_a=1.4581e-09, iref_na=1.4581, undershoot_mv=102.32, recovery_us=0, late_deadzone_events=0, overshoot_mv=92.897, recovered=1
loadstep fast_hot: iref_a=1.1684e-09, iref_na=1.1684, undershoot_mv=122.13, recovery_us=34.818, late_deadzone_events=0, overshoot_mv=92.338, recovered=1
loadstep tt mismatch: iref_a=1.2384e-09..1.3777e-09(sigma 9.85e-11), iref_na=1.2384..1.3777(sigma 0.0985), undershoot_mv=98.644..102.93(sigma 3.03), recovery_us=0, late_deadzone_events=0, overshoot_mv=82.504..87.074(sigma 3.23), recovered=1
loadstep slow_cold mismatch: iref_a=1.4157e-09..1.5614e-09(sigma 1.03e-10), iref_na=1.4157..1.5614(sigma 0.103), undershoot_mv=90.712..97.94(sigma 5.11), recovery_us=0, late_deadzone_events=0, overshoot_mv=41.132..88.099(sigma 33.2), recovered=1
loadstep fast_hot mismatch: iref_a=1.1251e-09..1.2456e-09(sigma 8.52e-11), iref_na=1.1251..1.2456(sigma 0.0852), undershoot_mv=113.92..119.57(sigma 4), recovery_us=0..126.37(sigma 89.4), late_deadzone_events=0, overshoot_mv=86.48..90.988(sigma 3.19), recovered=1
row undershoot, met on the schematic: 122.13 mV (at most 200) at fast_hot; 3 values from 102.32 to 122.13
row recovery, met on the schematic: 65.3359 us (at most 500) at tt; 3 values from 0 to 65.336
row loadstep_quiet, met on the schematic: 0 (at most 0) at tt; 3 values from 0 to 0
Not a sign-off. Schematic of salatch, parray, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2; runs in build/record_loadstep/spec
```
