# GUNSAR results

The figures below come from the schematic with estimated wire loads. The sign-off figures are from
the whole sign-off run that CI made on a clean clone on 24 December 2026 (`signoff run
signoff/gunsar.toml`, inside `.ci/run`), and the review figures from the single-bench runs
named in each table. No figure comes from an extracted layout or from the model, since neither
exists yet.

## Sign-off rows

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| offset_after_trim, 20 seeds a corner | comparator_trim | at most 1 LSB | 0 to 0.29 LSB | 0 to 0.37 LSB | 0 to 0.51 LSB |
| offset_before_trim, 20 seeds a corner | comparator_trim | reported | -9.1 to 3.9 mV | -7.1 to 2.9 mV | -14.1 to 8.9 mV |
| calibration_clocks | converter | at most 64 clocks | 30 | 30 | 30 |
| dc_levels | converter | at most 2 LSB | 0 LSB | 1 LSB | 0 LSB |
| supply_current | converter | at most 400 µA | 158.4 µA | | |
| logic_reset | logic | at most 0 | 0 unknown output bits | | |
| convert_typical | sine | at most 2 LSB | 1 LSB | | |
| convert | sine | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB |
| supply_ripple | ripple | at most 1 LSB | | 0.125 LSB | 0 LSB |
| supply_ripple_edges | ripple_edges | at most 1 LSB | | 0.25 LSB | 0 LSB |

The `sine` bench fitted a tracking delay of 0.45, 0.45 and 0.43 ns at typical, slow and fast. The
final trim codes of the `converter` runs were 63, 64 and 63.

## Review runs

| Run | Corner | Figures |
|---|---|---|
| `make tracking` | slow | delay 1.81 to 2.09 ns over 0 to 1.2 V, spread 0.288 ns |
| `make tracking` | typical, fast | spread 0.203 ns and 0.178 ns |
| `make cdac_settle` | slow | τ(DAC) 1.03 ns, 0.0026 LSB left after 27 ns, transfer error 0.0013 LSB after one gain |
| `make comparator_step` | slow | gain 5.88, τ(preamp) 0.85 ns with 40 fF of trim load (the top level adds 10 fF more wire, about 0.12 ns), decision 1.46 ns after the clock, 0.6 mV after a 0.6 V opposite step decided correctly |
| `make comparator_step` | typical, fast | gain 5.01 and 4.17, τ(preamp) 0.75 and 0.63 ns |
| `comparator_trim --at vcm_in=0.5,0.7` | slow | calibrated at 0.6 V common mode, offset 0.32 and 0.35 LSB at 0.5 and 0.7 V, no mismatch |
| `converter` at AVDD 1.62 V | fast | 0 LSB, 30 clocks, with DVDD left at 1.98 V and the preamplifier pair before its four-finger change; the supply current read -20 µA and is not meaningful there |
| `make trim_steps` | typical | Iu 381 nA, one-code steps 1.166 to 1.173 mV |
| `make trim_steps` | slow | steps 1.021 to 1.042 mV |
| `make trim_steps` | fast | steps 1.289 to 1.295 mV |

## Run times

The times below are the wall-clock time of each run in that sign-off, with eight runs sharing eight
cores and two single-bench runs beside them, so they are close to CPU time and somewhat above it. The
plan caps a whole-circuit run at 6 CPU minutes and a comparator run at 20 s.

| Bench | Simulated time | Typical | Slow | Fast |
|---|---|---|---|---|
| comparator_trim, one seed | 16.7 µs | 105 s | 81 s | 103 s |
| converter | 10.2 µs | 215 s | 252 s | 280 s |
| sine | 18.2 µs | 469 s | 468 s | 490 s |
| ripple | 26.1 µs | | 679 s | 642 s |
| ripple_edges | 42.1 µs | | 1071 s | 1065 s |

The spec check of that sign-off took 33 minutes on eight cores.
