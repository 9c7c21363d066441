# Tester procedure

Written by `make testmode` (tools/record.py) from commit 962d777-dirty on 2026-12-20. Below is what `signoff sim` printed for the testmode testbench at tt, with the load at 20 uA, 0 mismatch samples. The comparators and the reference are their extracted layouts and the other blocks schematics. A run that failed is kept with its exit status.

`signoff sim signoff/dldo.toml testmode --corner tt --samples 0 -j 1 --out build/record_testmode` exited with status 0.

```
testmode tt: array_ua_0=6.6028e-05, cmp_pins_at_1v0_0=0, cmp_lo_at_0v9_0=1, cmp_hi_at_1v1_0=1, array_ua_1=0.94425, cmp_pins_at_1v0_1=0, cmp_lo_at_0v9_1=1, cmp_hi_at_1v1_1=1, array_ua_127=124.02, cmp_pins_at_1v0_127=0, cmp_lo_at_0v9_127=1, cmp_hi_at_1v1_127=1, array_ua_63=60.861, cmp_pins_at_1v0_63=0, cmp_lo_at_0v9_63=1, cmp_hi_at_1v1_63=1, array_ua_64=62.04, cmp_pins_at_1v0_64=0, cmp_lo_at_0v9_64=1, cmp_hi_at_1v1_64=1, array_ua_21=20.088, cmp_pins_at_1v0_21=0, cmp_lo_at_0v9_21=1, cmp_hi_at_1v1_21=1, code_after_exit=22, resume_us=0
Not a sign-off. Schematic of salatch, parray, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2; runs in build/record_testmode/spec
```
