# Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and capacitors,
and fast transistors with the opposite. The block testbenches were also run, once each and with
nominal devices, at crossings that the specification's ranges allow (`make crossed`, configuration
`corners/crossed.toml`, output in `results/crossed.txt`). The comparator and the reference are their
extractions, the latch and the array schematics. The locked corners are unchanged.

| Corner | Process | VIN | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high_rclow | ss | 1.8 V | 0 C | low |
| ff_hot_low_rchigh | ff | 1.4 V | 70 C | high |
| sf_cold_low | sf | 1.4 V | 0 C | typical |
| sf_hot_high | sf | 1.8 V | 70 C | typical |
| fs_cold_low | fs | 1.4 V | 0 C | typical |
| fs_hot_high | fs | 1.8 V | 70 C | typical |

## Results

| Figure | Limit | ss_cold_high_rclow | ff_hot_low_rchigh | sf_cold_low | sf_hot_high | fs_cold_low | fs_hot_high |
|---|---|---|---|---|---|---|---|
| Reference start-up, worst ramp (us) | at most 500 | 112.8 | 227.1 | 83.0 | 220.4 | 100.9 | 227.3 |
| Comparator threshold (mV) | about 50 | 49.3 | 61.0 | 48.2 | 63.6 | 46.8 | 62.0 |
| Comparator delay at 19 mV/us (us) | at most 4 | 3.50 | 3.18 | 3.54 | 3.77 | 3.18 | 3.28 |
| Comparator edge (ns) | at most 10 | 1.16 | 1.77 | 5.40 | 1.03 | 1.70 | 1.09 |
| Latch decides 2 mV | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Latch re-arm delay (us) | 15 to 30 | 20.9 | 21.9 | 21.6 | 25.9 | 19.0 | 24.7 |
| Latch ready after a changed decision (ns) |  | 32.1 | 54.1 | 96.8 | 27.7 | 66.5 | 25.4 |
| Latch supply current at 32 kHz (nA) |  | 10.3 | 9.8 | 9.0 | 11.3 | 8.8 | 11.3 |
| Array unit current (nA) | 790 to 1500 | 1240 | 713 | 1168 | 791 | 1139 | 738 |
| Array settling, code 1 to 49 (us) | at most 1 | 0.01 | 0.02 | 0.02 | 20.37 | 0.02 | 0.01 |

The latch rows are from the run of f734c05, with the margin delay that holds ready back until the
logic's next state has settled. Its shortest margin, 25.4 ns at fs_hot_high, stays above the
23.0 ns of fast_hot that the flow's constraints take. The other rows are unchanged from the run
before it.

Every block works at every crossing. Two figures miss and stand on the pending list. The array's
settling after a code step from 1 to 49 takes 20.4 us at sf_hot_high, where it is under 0.03 us
everywhere else. The unit current falls to 713 and 738 nA at the fast and hot crossings, so 127
units give 91 and 94 uA there. The full-load row is stated at 1.4 V, slow process and 0 C only,
where the unit is 1086 nA.
