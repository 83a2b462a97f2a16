# GUNSAR results

The figures below come from the schematic with estimated wire loads. The sign-off figures are from
the whole sign-off run that CI made on a clean clone on 24 December 2026 (`signoff run
signoff/gunsar.toml`, inside `.ci/run`), and the review figures from the single-bench runs
named in each table. Only the capacitor DAC is drawn. Its own figures, and the single runs made on
its extracted netlist, are in Capacitor DAC layout. No figure comes from the model, which does not
exist yet.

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

## Capacitor DAC layout

`make layout` runs `layout/gunsar_cdac.tcl` in Magic and writes `build/gds/gunsar_cdac.gds` in about
4 s. The break-before-make gates and the phase buffers are in their own schematic leaf,
`gunsar_cdac_drive`, and the drawn `gunsar_cdac` holds only the capacitors and the switches.

Each side is a grid of 32 by 16 units at a pitch of 5.5 by 4.2 µm inside a ring of dummy units whose
plates are both on VSS. Every bit takes point-symmetric pairs of cells, spread by the trailing zeros
of the pair's index in the scan, and the LSB and the dummy unit share the pair nearest the centre.
Side N is the mirror image of side P. Every unit's bottom plate drops through via2 to one of ten met2
tracks that run under its own column of met3 plates, so the met4 top-plate straps see only met3.
The tracks join met1 buses below the array, and the switches stand in one row under the buses, with
the top-plate switches between the two sides under the two met4 collectors.

![Capacitor DAC layout](img/cdac_layout.png)

Figures of `signoff run signoff/gunsar_cdac.toml` (SIGNOFF PASS, 82 s):

| Item | Typical | Slow | Fast |
|---|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | | |
| LVS | matched | | |
| Area | 45,544 µm² | | |
| dac_levels, at most 2 LSB | 0.22 LSB | 0.17 LSB | 0.27 LSB |
| Top-plate attenuation | 0.942 | 0.956 | 0.922 |
| Planted fault, dummy track missing | caught by LVS | | |

The `cdac_levels` bench drives the drawn DAC through `gunsar_cdac_drive`, with the inputs behind
100 Ω and VREF behind 20 Ω, and loads the top plates with `gunsar_comparator` held in reset. The
attenuation is measured in the same run as the change of the top-plate difference when bits 9 to 1
of both sides swing together by 1022 LSB, and every residue is divided by it before it is compared
with the ideal half LSB below zero.

Single runs on the extracted DAC, with every other block still a schematic:

| Run | Corner | Extracted DAC | Schematic DAC |
|---|---|---|---|
| `converter` | slow | codes 60 190 320 450 580 710 840 964, 0 LSB, 30 clocks, 150.4 µA | codes 60 190 320 450 580 711 841 965, 1 LSB, 30 clocks, 148.8 µA |
| `make tracking` | slow | spread 0.306 ns, delay 1.92 to 2.22 ns | spread 0.288 ns |
| `make cdac_settle` | slow | τ(DAC) 1.39 ns, 0.0004 LSB left after 27 ns, transfer error 0.13 LSB after one gain | τ(DAC) 1.03 ns, 0.0026 LSB, 0.0013 LSB |

The converter run took 331 s on the extracted DAC and 260 s on the schematic.
