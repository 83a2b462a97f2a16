# GUNSAR results

The sign-off figures below are from the whole sign-off run that `.ci/run` made on a clean clone on
25 December 2026 at 08:05 UTC, on commit 59ee2a2 (`signoff run` on `signoff/gunsar.toml` and
`signoff/gunsar_cdac.toml`). It ended `162 passed, 0 failed` with `SIGNOFF PASS` for both
configurations. In that run every bench that holds the capacitor DAC simulated its netlist
extracted by Magic from the drawn layout, and every other block was simulated as its schematic with
estimated wire loads. Note that `signoff` labels such a run "schematic" in its tables, because the
other blocks are schematics, while each run's `cells.spice` holds the DAC "extracted by Magic". The
model rows come from the real-number model, whose parameters the same run simulated at each corner
and sample. The review figures come from the single-bench runs named in each table.

## Sign-off rows

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| offset_after_trim, 20 seeds a corner | comparator_trim | at most 1 LSB | 0.013 to 0.333 LSB | 0.013 to 0.52 LSB | 0.013 to 0.413 LSB |
| offset_before_trim, 20 seeds a corner | comparator_trim | reported | -9.47 to 4.03 mV | -7.03 to 3.03 mV | -15.78 to 8.78 mV |
| calibration_clocks | converter | at most 64 clocks | 30 | 30 | 30 |
| dc_levels, extracted DAC | converter | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB |
| conversion_threshold, extracted DAC | converter | at most 0.5 LSB | 0 LSB | 0.25 LSB | 0.25 LSB |
| supply_current | converter | at most 400 µA | 161.5 µA | | |
| model_agreement, eight DC levels | converter | at most 1 LSB | 0 LSB | 0 LSB | 1 LSB |
| convert_typical, extracted DAC | sine | at most 2 LSB | 1 LSB | | |
| convert, extracted DAC | sine | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB |
| supply_ripple, extracted DAC | ripple | at most 1 LSB | | 0.125 LSB | 0 LSB |
| supply_ripple_edges, extracted DAC | ripple_edges | at most 1 LSB | | 0.25 LSB | 0.125 LSB |
| enob, 5 samples a corner | model | at least 9.0 bit | 9.906 to 9.930 | 9.911 to 9.936 | 9.876 to 9.904 |
| enob_stretch | model | at least 9.5 bit, stretch | met | met | met |
| dnl_stretch | model | at most 0.5 LSB, stretch | 0.19 to 0.31 LSB | 0.19 LSB | 0.25 to 0.31 LSB |
| logic_reset | logic | at most 0 | 0 unknown output bits | | |
| logic_bench | logic | at most 0 | 0 failures | | |
| flow_drc, flow_antenna | flow | at most 0 | 0 and 0 | | |
| setup and hold slack, 5 % derate | flow | at least 0 ns | | 0.018 and 1.080 ns | 1.934 and 0.212 ns |
| dac_levels, drawn DAC alone | cdac_levels | at most 2 LSB | 0.18 to 0.27 LSB over the three corners, worst at fast | | |

The drawn DAC passed DRC in the kit's KLayout deck and in Magic's full rules, and LVS, in the same
run, with an area of 46,761 µm². The four planted faults were all caught: the swapped trim outputs
by `dc_levels` (36 to 41 LSB), the engine's code register without reset by `logic_reset` (10
unknown bits), the side P bit 2 slice of the DAC drive wired to UPP3 by `enob` (6.73 to 6.74 bit
in all 15 samples), and the dummy unit's missing bottom-plate track by LVS. The flow rows are judged
at the typical corner only because the flow runs once and times its own slow and fast corners.

At fast the model read the level of code 190 as 189, which is why `model_agreement` there is
1 LSB, the limit. Its four steps put the transition into code 711 between +0.125 and +0.375 LSB
from ideal, where the transistors put it between -0.375 and -0.125 LSB. A noiseless evaluation of
the model's equations with the parameters of that run (`converter/fast/model.params`) places the
eight levels, which sit at code centres, between 0.06 and 0.64 LSB above their lower transitions
against the ideal 0.5 LSB, and the level of code 190 0.11 LSB above its own, which the model's noise
of 0.07 LSB rms can reach. The model and the transistors agree on the trim code (63), so the
difference of up to about 0.4 LSB lies in the DAC weights that the model measured or in an effect of
the conversion that it leaves out. Its cause was not found.

Against the CI run of 25 December 2026 on the first drawn DAC, `supply_ripple` at fast went from
0.125 LSB to 0, `supply_ripple_edges` at slow from 0.375 to 0.25 LSB, the supply current from
160.1 to 161.5 µA, `dac_levels` from at most 0.26 to 0.27 LSB and the DAC area from 45,544 to
46,761 µm². The runs differ in the widened NMOS of the input switches.

## Review runs

These runs were made on the first design with the schematic DAC. On the extracted DAC,
`make cdac_settle` at slow gives a τ(DAC) of 1.39 ns with 0.0004 LSB left after 27 ns. The crossing
runs below were made on the design before the input switches were widened.

The tracking delay spread of the extracted DAC took three layouts, each measured with
`make tracking` (slow) after `make layout` and a clean DRC and LVS
(`signoff run signoff/gunsar_cdac.toml --only drc,lvs`):

| Input switch per unit | Delay over 0 to 1.2 V at slow | Spread at slow | Area |
|---|---|---|---|
| NMOS 1.2 µm, PMOS 1.2 µm | 1.918 to 2.224 ns | 0.306 ns | 45,544 µm² |
| NMOS 1.2 µm, PMOS 1.8 µm | 1.937 to 2.257 ns | 0.320 ns | |
| NMOS 1.6 µm, PMOS 1.2 µm (drawn) | 1.994 to 2.284 ns | 0.290 ns | 46,761 µm² |

On the drawn switches the spread is 0.191 ns at typical and 0.168 ns at fast, and `make bottom_float`
at fast gives floats of 1.21 and 1.23 ns with the lowest bottom plate at -0.507 V for under 1 ns.

| Run | Corner | Figures |
|---|---|---|
| `make tracking` | slow | delay 1.81 to 2.09 ns over 0 to 1.2 V, spread 0.288 ns |
| `make tracking` | typical, fast | spread 0.203 ns and 0.178 ns |
| `make cdac_settle` | slow | τ(DAC) 1.03 ns, 0.0026 LSB left after 27 ns, transfer error 0.0013 LSB after one gain |
| `make comparator_step` | slow | gain 5.88, τ(preamp) 0.85 ns with 40 fF of trim load (the top level adds 10 fF more wire, about 0.12 ns), decision 1.46 ns after the clock, 0.6 mV after a 0.6 V opposite step decided correctly |
| `make comparator_step` | typical, fast | gain 5.01 and 4.17, τ(preamp) 0.75 and 0.63 ns |
| `comparator_trim --at vcm_in=0.5,0.7` | slow | calibrated at 0.6 V common mode, offset 0.32 and 0.35 LSB at 0.5 and 0.7 V, no mismatch |
| `make trim_steps` | typical | Iu 381 nA, one-code steps 1.166 to 1.173 mV |
| `make trim_steps` | slow | steps 1.021 to 1.042 mV |
| `make trim_steps` | fast | steps 1.289 to 1.295 mV |

## Crossing runs

The crossings were run once, outside CI, on the design that lands, with the extracted DAC in every
bench that holds it and the nominal part unless a table says otherwise. The locked limits file
holds only the three sign-off corners, so the runs used a scratch copy of the configuration with
the same cells, layout entry and bench entries and three more corners, each with the DVDD parameter
`dvdd` equal to AVDD:

| Corner | Process | AVDD, DVDD | Temperature | Passives |
|---|---|---|---|---|
| `typical_passives_high` | tt | 1.8 V | 27 °C | res and cap high |
| `typical_passives_low` | tt | 1.8 V | 27 °C | res and cap low |
| `fast_low_supply` | ff | 1.62 V | 105 °C | res and cap low |

With CONFIG for that scratch configuration, the block benches ran as
`signoff sim CONFIG bias_op tracking cdac_settle comparator_step trim_steps --corner typical_passives_high,typical_passives_low,fast_low_supply -j 2`
and the converter as `signoff sim CONFIG converter` at the same corners.

| Bench | Figure | tt, passives high | tt, passives low | ff, low supply |
|---|---|---|---|---|
| bias_op | VCM | 0.59987 V | 0.59983 V | 0.59984 V |
| bias_op | tail and trim reference currents | 10.30 and 4.96 µA | 10.30 and 4.96 µA | 10.30 and 4.95 µA |
| bias_op | VREF current | 12.63 µA | 16.85 µA | 15.58 µA |
| bias_op | IREF pin voltage | 0.629 V | 0.629 V | 0.574 V |
| bias_op | tail and trim mirror margins | 1098 and 386 mV | 1098 and 386 mV | 1101 and 282 mV |
| bias_op | VCM step from one reset charge | 388 µV | 486 µV | 488 µV |
| tracking | delay over 0 to 1.2 V | 1.747 to 1.964 ns | 1.319 to 1.521 ns | 1.652 to 1.854 ns |
| tracking | delay spread | 0.217 ns | 0.202 ns | 0.203 ns |
| cdac_settle | τ(DAC), worse side | 0.914 ns | 0.702 ns | 0.696 ns |
| cdac_settle | error 27 ns after a move | 0.0005 LSB | 0.0002 LSB | 0.0015 LSB |
| cdac_settle | transfer error after one gain | 0.149 LSB | 0.214 LSB | 0.192 LSB |
| cdac_settle | array gain | 0.9780 | 0.9686 | 0.9691 |
| cdac_settle | break before make, down and up | 0.158 and 0.182 ns | 0.158 and 0.182 ns | 0.156 and 0.178 ns |
| cdac_settle | top-plate shift after sampling, common mode and difference | 0.62 mV, 0.104 LSB | 0.63 mV, 0.147 LSB | 0.57 mV, 0.129 LSB |

After the NMOS of the input switches was widened, `tracking` and `cdac_settle` ran again at the
three crossings in the same scratch configuration
(`signoff sim CONFIG tracking cdac_settle --corner typical_passives_high,typical_passives_low,fast_low_supply -j 2`):

| Bench | Figure | tt, passives high | tt, passives low | ff, 105 °C, 1.62 V |
|---|---|---|---|---|
| tracking | delay over 0 to 1.2 V | 1.826 to 2.025 ns | 1.399 to 1.584 ns | 1.734 to 1.916 ns |
| tracking | delay spread | 0.199 ns | 0.185 ns | 0.181 ns |
| cdac_settle | τ(DAC) | 0.872 ns | 0.678 ns | 0.575 ns |
| cdac_settle | error 27 ns after a move | 0.0014 LSB | 0.0011 LSB | 0.0005 LSB |
| cdac_settle | transfer error after one gain | 0.153 LSB | 0.220 LSB | 0.197 LSB |

The other crossing runs were not repeated on the widened switches.
| comparator_step | preamplifier gain | 5.27 | 4.56 | 3.91 |
| comparator_step | τ(preamp) | 0.79 ns | 0.67 ns | 0.64 ns |
| comparator_step | input seen after a 0.6 V opposite step | +0.600 and -0.600 mV | +0.600 and -0.600 mV | +0.600 and -0.600 mV |
| comparator_step | decision after the clock, rise and fall | 0.83 and 0.79 ns | 0.78 and 0.74 ns | 0.87 and 0.83 ns |
| comparator_step | small after large, enable hold | both correct | both correct | both correct |
| trim_steps | Iu | 380.8 nA | 380.9 nA | 380.4 nA |
| trim_steps | one-code steps | 1.165 to 1.173 mV | 1.167 to 1.173 mV | 1.050 to 1.077 mV |
| trim_steps | steps in units of nominal | 0.995 to 1.001 | 0.995 to 1.001 | 0.980 to 1.005 |
| trim_steps | imbalance moved by 50 mVpp | 0.129 % of 18.85 µA | 0.126 % of 18.85 µA | 0.140 % of 18.82 µA |
| converter | codes of the eight levels | 60 190 320 450 580 710 840 964 | the same | the same |
| converter | dc_error_lsb, threshold_lsb | 0 LSB, 0 LSB | 0 LSB, 0 LSB | 0 LSB, 0 LSB |
| converter | cal_clocks, final trim | 30, 63 | 30, 63 | 30, 63 |
| converter | i_avdd_ua | 160.0 µA | 160.2 µA | 167.9 µA |

`trim_steps` and `bias_op` pick their stand-ins for the preamplifier from AVDD alone, so at ff and
1.62 V they use the slow corner's gm of 0.71 mS, and the step in mV in that column is not the real
one. The gain of 3.91 there puts gm near 0.56 mS and the step near 1.35 mV, inside 0.8 to 1.6 mV.
That is an estimate, not a run.

The preamplifier gain of 3.91 at ff, 1.62 V and 105 °C is under the plan's 4 to 8, and it is the
same on the first design. Nothing that was run there depends on it: the decision after a 0.6 V
opposite step is correct with the full 0.6 mV seen, the converter reads every level exactly with
the transition into code 711 on its ideal input, and `comparator_trim` with five mismatch samples
there (a scratch row of `samples = 5`) calibrates to the figures below.

| Sample | Final trim | offset_before_mv | offset_after_lsb |
|---|---|---|---|
| 1 | 53 | -13.91 | 0.013 |
| 2 | 64 | 0.47 | 0.013 |
| 3 | 61 | -3.78 | 0.013 |
| 4 | 69 | 6.22 | 0.040 |
| 5 | 63 | -1.78 | 0.093 |

On the first design, `comparator_step` was also run on scratch copies of the comparator with one
change each, to find what would restore the gain. Each cell gives the gain and τ(preamp) on the
bench's 40 fF of trim load.

| Comparator | ff, low supply | slow | fast | typical |
|---|---|---|---|---|
| as it is (L = 0.5 pair, l = 22 loads, eight tail units) | 3.91, 0.64 ns | 5.88, 0.85 ns | 4.17, 0.63 ns | 5.01, 0.75 ns |
| loads l = 23 | 3.84, 0.64 ns | 6.02, 0.87 ns | 4.18, 0.64 ns | 5.12, 0.76 ns |
| nine tail units | 3.83, 0.58 ns | 6.28, 0.82 ns | 4.26, 0.59 ns | 5.32, 0.72 ns |
| input pair L = 0.55 | 4.09, 0.68 ns | 6.04, 0.88 ns | 4.33, 0.66 ns | 5.15, 0.78 ns |
| input pair L = 0.6 | 4.22, 0.71 ns | 6.20, 0.91 ns | 4.44, 0.69 ns | 5.28, 0.80 ns |
| input pair L = 0.7 | 4.40, 0.75 ns | 6.48, 0.96 ns | 4.61, 0.72 ns | 5.49, 0.84 ns |

At 1.62 V and 105 °C the gain is held by the input pair's output resistance, so a longer pair
restores it, at the cost of τ(preamp) at slow, which reaches the plan's 1 ns with the top level's
wire at L = 0.55. Since nothing depends on the gain there, the pair is left as it is.

`comparator_trim` at slow with the comparator common mode moved to 0.5 V and 0.7 V after a
calibration at 0.6 V, 20 mismatch samples each (`signoff sim signoff/gunsar.toml comparator_trim
--corner slow --samples 20 --at vcm_in=0.5,0.7`), gave offsets after trim of 0.013 to 0.44 LSB at
0.5 V and 0.013 to 0.547 LSB at 0.7 V, against the limit of 1 LSB.

## Threshold during conversion

The `converter` bench places the transition into code 711 with four levels a quarter LSB apart
across it, after the eight DC levels, and prints its distance from the ideal input as
`threshold_lsb`. The runs below were made at slow on the nominal part with `signoff sim` on copies
of the converter deck that also saved the top plates, the preamplifier outputs and the latch nodes.
All but the last used the schematic DAC.

| Run | Codes of the eight levels | Step codes | Transition into 711 |
|---|---|---|---|
| first design | 60 190 320 450 580 711 840 965 | 710 711 711 711 | -0.25 LSB |
| VCM divider and decoupling both halved (0.23 µs), latch unchanged | 60 190 320 450 580 711 840 965 | not run | |
| inverters between the latch and the set-reset latch | 60 190 320 450 580 711 840 965 | not run | |
| first design, relative tolerance 3e-4 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 LSB |
| first design, relative tolerance 1e-4 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 LSB |
| latch tail reset | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 LSB |
| latch tail reset, relative tolerance 1e-4 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 LSB |

The first design's latch decided 0 in calibration with -1.5 mV across the preamplifier outputs and
1 in conversion with +1.4 mV, and its tail started each firing at 1.05 V after a calibration step but
at 1.10 V after a conversion decision. With the tail reset and the default tolerance the decisions
agree with the run at 1e-4. The design that lands has the tail reset and 11.5 pF of VCM decoupling,
so that VCM has settled before the trim search decides (it sat 40 to 110 mV low through the search
before).

The converter deck was also run with four mismatch samples at slow and at fast (`signoff sim` on a
scratch configuration with rows of `samples = 4` on `dc_error_lsb` and `threshold_lsb`), with the
latch tail reset, the schematic DAC and the first VCM decoupling, and again at slow with three
samples and the 11.5 pF decoupling. A set of step codes that all convert low puts the transition
beyond the steps, more than 0.5 LSB high, and gives no `threshold_lsb`.

| Corner, decoupling | Sample | Final trim | Codes of the eight levels | Step codes | threshold_lsb |
|---|---|---|---|---|---|
| slow, 44 pF | 1 | 62 | 59 190 319 450 580 710 840 964 | 710 710 710 710 | none |
| slow, 44 pF | 2 | 63 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 |
| slow, 44 pF | 3 | 61 | 60 190 320 450 580 710 840 964 | 710 710 710 710 | none |
| slow, 44 pF | 4 | 61 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 |
| fast, 44 pF | 1 | 60 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 |
| fast, 44 pF | 2 | 64 | 60 190 319 449 579 710 840 964 | 710 710 710 711 | 0.25 |
| fast, 44 pF | 3 | 61 | 60 190 320 450 580 710 840 964 | 710 711 711 711 | 0.25 |
| fast, 44 pF | 4 | 62 | 60 190 320 450 580 710 840 964 | 710 711 711 711 | 0.25 |
| slow, 11.5 pF | 1 | 63 | 60 190 320 450 580 710 840 964 | 711 710 711 711 | 0.25 |
| slow, 11.5 pF | 2 | 63 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 |
| slow, 11.5 pF | 3 | 61 | 60 190 320 450 580 710 840 964 | 710 710 710 711 | 0.25 |

With the 11.5 pF decoupling every level of the three slow samples converts to its ideal code. Note
that the first slow sample's step codes are not monotonic, so a decision within about 0.1 LSB of the
threshold still depends on the simulator's tolerance. The fast samples were not run again with the
11.5 pF decoupling.

The design that lands was run last with four mismatch samples at slow and at fast, on the extracted
DAC (`signoff sim` on the same scratch configuration with the DAC's layout entry added). The
extracted netlist changes the order of the devices, so the samples draw differently from those above.

| Corner | Sample | Final trim | Codes of the eight levels | Step codes | threshold_lsb |
|---|---|---|---|---|---|
| slow | 1 | 60 | 59 190 320 450 580 710 840 964 | 710 710 710 711 | 0.25 |
| slow | 2 | 63 | 59 190 320 450 580 710 840 964 | 710 710 710 711 | 0.25 |
| slow | 3 | 66 | 60 190 320 451 580 710 840 965 | 711 710 711 711 | 0.25 |
| slow | 4 | 66 | 59 190 320 450 580 710 840 964 | 710 710 711 710 | 0.25 |
| fast | 1 | 56 | 59 190 319 450 580 710 840 964 | 710 710 710 711 | 0.25 |
| fast | 2 | 64 | 60 190 320 450 580 710 840 964 | 710 711 711 711 | 0.25 |
| fast | 3 | 68 | 60 190 320 450 580 710 840 964 | 710 710 711 711 | 0 |
| fast | 4 | 67 | 59 189 320 450 580 710 840 964 | 710 710 710 711 | 0.25 |

Every sample places the transition into code 711 within a quarter LSB, and the worst DC error is
1 LSB against the limit of 2. The lowest level, the centre of code 60, reads 59 in five of the eight
samples, so with mismatch the transitions near negative full scale sit about half an LSB high. The
nominal part reads 60 there at every corner. The cause was not looked into further.

## Bottom plates while they float

The `bottom_float` bench calibrates the nominal part on the whole-circuit harness and then runs two
conversions, the first with VINP at 0 V and VINN at 1.2 V and the second with them swapped, with
every bottom plate saved (`v(xadc.xdac.botp8)` and so on, dummies included). It reports each plate's
lowest and highest voltage over the half clock after TRACK falls, and the float, from TRACK falling
to the DAC's own connect gate rising. `make bottom_float` runs it at fast.

In the first design the engine raised CONNECT on the rising edge after TRACK fell, so the plates
floated for half a clock. The DAC drive now holds CONNECT back until both NMOS input-switch gates are
low, and the engine raises it half a clock earlier, so the plates are driven to VSS or VREF as soon as
the input switches are off.

| Design | DAC | Input | Float | Side at 0 V, lowest | Side at 1.2 V, highest |
|---|---|---|---|---|---|
| half-clock float | schematic | VINP 0 V, VINN 1.2 V | 31.5 ns | P: -0.487 V (bit 5) | N: 1.511 V |
| half-clock float | schematic | VINP 1.2 V, VINN 0 V | 31.2 ns | N: -0.487 V (bit 5) | P: 1.511 V |
| CONNECT held back by the input switches | extracted | VINP 0 V, VINN 1.2 V | 1.16 ns | P: -0.482 V | N: 1.513 V |
| CONNECT held back by the input switches | extracted | VINP 1.2 V, VINN 0 V | 1.18 ns | N: -0.483 V | P: 1.512 V |

Every bit dips alike, because each input switch is scaled with its capacitor. The dip is the input
switches' own charge as they open, and it comes 0.7 ns after TRACK falls, so it is as deep with the
shorter float. In the half-clock float the plate was still at about -0.15 V when CONNECT rose, which
fits a junction that conducted for part of the float. Now the plate is driven within 1.2 ns. Note
that ngspice does not model the minority carriers that such a junction injects into the substrate,
so the effect of the 0.7 ns dip on the top-plate switches is not simulated.

## Trim codes under mismatch and supply ripple

The runs in this section were made on the first design, before the latch tail reset and the
11.5 pF VCM decoupling, with the schematic DAC, and were not repeated.

The calibrated trim code under mismatch was surveyed with the `calibration` bench, which runs reset
release and calibration alone (2.2 µs) on the whole-circuit harness, and a row with `samples = 20`
on its trim code in the scratch configuration. It ran as
`signoff sim CONFIG calibration --corner slow -j 2` and the same at fast, with the default draw
(`--seed 0`, samples 1 to 20). Every sample calibrated in 30 clocks. `make calibration` runs the
nominal part at one corner and prints the final trim code.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | 63 | 62 | 62 | 61 | 63 | 64 | 61 | 62 | 63 | 60 | 61 | 62 | 66 | 61 | 65 | 60 | 64 | 61 | 62 | 67 |
| fast | 61 | 64 | 60 | 62 | 59 | 60 | 62 | 65 | 60 | 63 | 55 | 62 | 61 | 63 | 70 | 62 | 62 | 60 | 65 | 66 |

The seeds reach 60 to 67 at slow (4 codes below centre and 3 above) and 55 to 70 at fast (9 below
and 6 above), far from the 25 steps off centre of review case S1. The `ripple` bench was then run
with mismatch at the extreme samples. `signoff sim` draws samples 1 to N and cannot run one sample
alone, so each run took the survey sample's own deck, kept its header (models, `.option seed`,
cells and harness) and replaced only the calibration stimulus and control block with those of the
`ripple` bench, then ran `ngspice -b` and `scripts/measure.tcl ripple` on it. Each run's
calibration ended on the survey's trim code, so the mismatch draw is the same in both decks.

| Corner | Sample | Trim (survey, ripple run) | Mean code clean | On clock edges | Shifted 6.25 ns | shift_lsb |
|---|---|---|---|---|---|---|
| slow | 10 | 60, 60 | 511.375 | 511.375 | 511.250 | 0.125 LSB |
| slow | 20 | 67, 67 | 511.375 | 511.375 | 511.375 | 0 LSB |
| fast | 11 | 55, 55 | 511.375 | 511.375 | 511.375 | 0 LSB |
| fast | 15 | 70, 70 | 511.750 | 511.750 | 511.750 | 0 LSB |

The worst shift is 0.125 LSB against the limit of 1 LSB. Sample 16 at slow also calibrated to 60
and was not run with ripple. With other work on the machine, each calibration run took 28 to 45 s
of wall-clock time and each ripple run about 10 minutes.

A part 25 steps off centre was then sought with the kit's mismatch scaled. A scratch configuration
ran `calibration` at slow for samples 1 to 3 with `--at mismatch_factor=3`, on a copy of the deck
that reads `{mismatch_factor}`. The run's deck carries the row's `.param mismatch_factor=3.0` and
then signoff's own `.param mismatch_factor=1`, and the trim codes (69, 64 and 63) equal those of the
same samples without the scaling, so the scaling never reached the devices. These runs were made
after the input switches were widened, which changes the draw of every sample.

## Real-number model

The `model` bench (`scripts/model_bench.tcl`) runs three block simulations at the corner and
mismatch sample of the run, writes their results to `model.params` in the run folder, and then runs
`model/gunsar_model.sv` around the real engine in Icarus Verilog. Every deck holds the extracted DAC
or the schematic leaves as the top level connects them, with the top level's wire loads.

| Deck | Blocks | Parameters |
|---|---|---|
| `benches/model_dac.spice` | drive, DAC, comparator, trim, bias | each bit and the dummy on each side, the top-plate parasitic, the tracking delay |
| `benches/model_comparator.spice` | comparator, trim, bias | the shift of every trim code, the centring cell's shift, the noise |
| `benches/model_offset.spice` | comparator, trim, bias, search logic | the offset before trim |

The DAC deck holds each top plate with a source and runs single-frequency AC analyses at 1 MHz. A
bit's capacitance is the current that VREF drives into the held plate with that bit up, less the
current with no bit up. The dummy is what the input reaches in the tracking state beyond the bits,
and the parasitic is the rest of the driven plate, the comparator's input and the 20 fF of wire
included. The tracking delay is the phase over angular frequency of the held input (the bottom
plates weighted by their units, less the top plate) against the source, at seven levels from 0 to
1.2 V with the other side mirrored. The model takes the mean of both sides at each level.

The comparator deck balances the preamplifier with a servo at mid-code, with the centring cell off
and on. It then holds both preamplifier outputs at the balanced level and sweeps the trim code and the
input, so that the balance of every code follows from the two sweeps. Against a direct servo
balance at every code (run once at typical, sample 1) the shifts agree within 11 µV. The noise is
the output noise of `.noise` from 244 Hz to 10 GHz over the low-frequency gain. ngspice has no
periodic noise analysis, so it is an estimate. It leaves out the latch, whose noise the preamplifier
gain divides. The offset deck runs a 10-bit search of 62.5 µV steps with the latch firing, about the
preamplifier's balance, so the offset holds the preamplifier, the latch and the trim cells at mid-code.

The model then converts a 1793/4096 tone of 1.17 V peak at 1 MS/s, seeded from the run's mismatch
seed, and gives `enob` from a sine fit at the known frequency. A ramp from 4 LSB below to 4 LSB
above full scale, with 16 conversions a code, gives `dnl_lsb` over codes 1 to 1022 and `inl_lsb`.
Note that 16 hits a code resolve the DNL to 1/16 LSB. The run folder keeps `spectrum.txt` and
`linearity.txt` for the datasheet.

The tables below come from the model runs of the CI run of 25 December 2026 at 08:05 UTC, five
mismatch samples at each corner, on the widened input switches. Each cell gives the range over the
five samples. The same bench was first run alone as
`signoff sim signoff/gunsar.toml model --corner CORNER -j 2` on the first drawn DAC, where ENOB was
9.881 to 9.932 and the tracking delay 1.32 to 2.19 ns.

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| C0, both sides | 10.18 to 10.24 fF | 12.16 to 12.23 fF | 8.45 to 8.51 fF |
| C8 | 2.593 to 2.595 pF | 3.103 to 3.105 pF | 2.151 to 2.152 pF |
| Dummy unit | 12.26 to 12.36 fF | 14.65 to 14.76 fF | 10.14 to 10.25 fF |
| Top-plate parasitic | 305 to 306 fF | 310 to 311 fF | 306 to 308 fF |
| Offset before trim | −9.54 to 2.15 mV | −7.38 to −0.05 mV | −15.29 to 8.22 mV |
| Trim step at mid-code | 1.113 to 1.147 mV | 1.008 to 1.050 mV | 1.199 to 1.228 mV |
| Shift of code 0 and of code 127 | 79.0 to 83.4 and −78.8 to −81.6 mV | 72.2 to 77.7 and −72.2 to −75.8 mV | 85.4 to 89.3 and −85.0 to −87.4 mV |
| Centring cell shift | −0.54 to −0.56 mV | −0.48 to −0.51 mV | −0.59 to −0.61 mV |
| Comparator noise, estimate | 126 to 128 µV | 95 to 96 µV | 164 to 166 µV |
| Tracking delay over 0 to 1.2 V | 1.593 to 1.790 ns | 1.986 to 2.253 ns | 1.399 to 1.571 ns |

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| enob | at least 9.0 bit (stretch 9.5) | 9.906 to 9.930 | 9.911 to 9.936 | 9.876 to 9.904 |
| dnl_lsb | stretch, at most 0.5 LSB | 0.19 to 0.31 | 0.19 | 0.25 to 0.31 |
| Calibrated trim code | | 55 to 65 | 56 to 64 | 51 to 70 |

The extracted unit is 10.2 fF at typical against the plan's 9.25 fF for the bare capacitor. The
tracking spread in the model's table, a small-signal figure, is 0.185, 0.233 and 0.165 ns at
typical, slow and fast, and the ramp of `make tracking` gives 0.290 ns at slow on the same DAC.

One model run took 21 to 33 s in that CI run. The DAC deck is the largest part, 8 to 11 s, and at
slow on the nominal part 15 to 23 s, because every operating point there falls back to gmin
stepping.

The `converter` bench runs the transistor deck, measures it as before, and then runs the same
block simulations and the model on its eight levels and four steps, on the nominal part. The table
comes from the CI run of 25 December 2026 at 08:05 UTC.

| Corner | Transistor codes | Model codes | Transistor and model step codes | Trim code, both | agreement_lsb |
|---|---|---|---|---|---|
| typical | 60 190 320 450 580 710 840 964 | the same | 710 710 711 711 and 710 710 710 711 | 63 | 0 |
| slow | 60 190 320 450 580 710 840 964 | the same | 710 711 711 711 and 710 710 711 711 | 63 | 0 |
| fast | 60 190 320 450 580 710 840 964 | 60 189 320 450 580 710 840 964 | 710 711 711 711 and 710 710 710 711 | 63 | 1 |

The planted fault `tests/faults/drive_slice_wrong_input.patch` wires the side P bit 2 slice of the
DAC drive to UPP3. On a patched copy, `signoff sim signoff/gunsar.toml model --corner typical -j 2`
on the first drawn DAC measured C2 as 0 and C3 as 121.9 fF on side P, and the five samples gave
`enob` of 6.731 to 6.736 and `dnl_lsb` of 8.13 to 8.19. In the CI run the fault gave 6.732 to
6.741 bit in all 15 samples at the three corners.

## Run times

The times below are the wall-clock time of each run in the sign-off run of 25 December 2026 at
08:05 UTC, from its first file to its last, with at most eight runs on eight cores, so they are
close to CPU time. The whole `.ci/run` took 25 minutes of wall-clock time and 100 CPU minutes (98
of user and 2 of system time of the whole command and its children), against the plan's 150. The
spec check of `gunsar.toml` took 17 minutes, its planted faults 7 minutes, and `gunsar_cdac.toml`
about 1 minute.

| Bench | Runs | Typical | Slow | Fast | Plan's cap |
|---|---|---|---|---|---|
| comparator_trim, one seed | 60 | 10 to 18 s | 10 to 15 s | 10 to 13 s | 20 s |
| converter, transistors and model | 3 | 243 s | 224 s | 252 s | 6 min |
| sine | 3 | 303 s | 258 s | 294 s | 6 min |
| ripple | 2 | | 421 s | 455 s | 6 min |
| ripple_edges | 2 | | 599 s | 615 s | 6 min |
| model, one sample | 15 | 22 to 28 s | 21 to 33 s | 22 to 27 s | 1 min |
| flow | 1 | 107 s | | | |
| logic | 1 | under 2 s | | | |

The converter's model part took 13 to 22 s of its time, the DAC deck most of it. The planted faults
reran `dc_levels` (three converter runs), `enob` (15 model runs), `logic_reset` and the DAC's LVS.
`ripple` and `ripple_edges` are still over the plan's cap for one run, so `cpu_budget` stays in
`signoff/pending`. These runs were faster than those of the earlier CI run of the same day, which
ran with two single-bench runs beside it for part of the time.

`.ci/run` ran once more at 08:56 UTC on a clean clone of commit 19921eb, after three refactors of the
model's scripts and one rename of its record testbench. It ended `162 passed, 0 failed` with
`SIGNOFF PASS` for both configurations, and every row gave the same figure as in the run at 08:05.
It took 40 minutes of wall-clock time and 143 CPU minutes (140 of user and 2.4 of system time),
with a `make run` beside it for its first 7 minutes. Every run was about 1.5 times slower than at
08:05 for the same work: converter 379 to 380 s, sine 417 to 437 s, ripple 661 to 696 s,
ripple_edges 902 to 1005 s, comparator_trim 10 to 19 s a seed, the model 22 to 37 s a sample, the
flow 134 s and the planted faults 764 s. The CPU time of the whole CI therefore depends on the
host's speed, and the second run came within 7 minutes of the plan's 150.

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

Figures of `signoff run signoff/gunsar_cdac.toml` in a single run while the layout was drawn (SIGNOFF PASS, 82 s). The sign-off run of 25 December 2026 gave the same, with `dac_levels` from 0.17 to 0.26 LSB:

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

Single runs on the extracted DAC, with every other block still a schematic, made on the first design before the latch tail reset:

| Run | Corner | Extracted DAC | Schematic DAC |
|---|---|---|---|
| `converter` | slow | codes 60 190 320 450 580 710 840 964, 0 LSB, 30 clocks, 150.4 µA | codes 60 190 320 450 580 711 841 965, 1 LSB, 30 clocks, 148.8 µA |
| `make tracking` | slow | spread 0.306 ns, delay 1.92 to 2.22 ns | spread 0.288 ns |
| `make cdac_settle` | slow | τ(DAC) 1.39 ns, 0.0004 LSB left after 27 ns, transfer error 0.13 LSB after one gain | τ(DAC) 1.03 ns, 0.0026 LSB, 0.0013 LSB |

The converter run took 331 s on the extracted DAC and 260 s on the schematic.

## Logic testbench and flow

The `logic` bench (`make logic`, which runs `tclsh scripts/logic_bench.tcl`) compiles and runs two
Icarus benches on `rtl/gunsar_engine.sv`. The reset test prints `unknown_outputs`, and the model
testbench `benches/logic/gunsar_model_tb.sv` prints `failures`. The script exits non-zero and
prints neither figure when a bench does not compile, stops early or prints no figure.

The model testbench runs the engine inside `model/gunsar_model.sv` with a 16 MHz clock, the model
noise seed 1 and the nominal parameters of `tests/cases/model_nominal.params`, which
`tests/cases/model_nominal.tcl` writes. These are round values for the typical corner, not
simulated ones.

| Parameter | Value |
|---|---|
| C0 to C8, dummy | 1 to 256 units of 9.25 fF, and one unit |
| Top-plate parasitic | 0.3 pF a side |
| Offset before trim | 4.1 mV |
| Trim step | 1.17 mV a code, linear |
| Centring shift | -0.585 mV, half a step |
| Comparator noise | 0.234 mV rms (0.1 LSB) |
| Tracking delay | 1.9 to 2.1 ns over 0 to 1.2 V |

Every miss of a check below counts as one failure and is printed when it happens. A code passes
when it lies between the ideal codes, floor(Vdiff/LSB) + 512, of the input shifted by the residual
offset after trim and then by 4σ either way, where σ is the model's decision noise (comparator
noise and the kT/C of both top plates) referred to the input through the array gain. With these
parameters σ is 253 µV (0.108 LSB). The inputs are held still, so the tracking delay moves no code.

| Check | Stimulus | Passes when |
|---|---|---|
| Calibration | RST_N released 10 ns after a falling edge | CAL_DONE rises within 64 clocks, and TRIM is a code that the search reaches from the offset and the trim table when each decision within 4σ of its threshold may go either way |
| Random inputs | 300 inputs over full scale, fixed seed | every code within the window |
| Edge of range | the first and last four transitions at ±0.25 and ±0.75 LSB, and ±1.2 V to 2 LSB inside it in half-LSB steps, 42 inputs | every code within the window |
| Over range | 1 LSB, 10 LSB and 0.2 V beyond either end, each followed by a random input | 1023 or 0, and the next code within the window |
| Reset in mid-conversion | RST_N asserted 5 clocks after SAMPLE falls | CAL_DONE and VALID fall at once, a new calibration passes as above, and 8 random inputs convert within the window |
| VALID | every conversion | high for exactly one clock, 16 clocks after the previous VALID or CAL_DONE, and once per sample |

`signoff sim signoff/gunsar.toml logic --corner typical` gave `unknown_outputs = 0` and
`failures = 0` in 1.5 s. Both calibrations took 30 clocks and ended on trim code 67 (the search
can reach 66 to 68), with 0.005 mV of residual offset. The largest code error against the ideal
was one code, next to a transition, over 362 conversions. Under the planted fault
`tests/faults/code_without_reset.patch`, applied to a copy outside `signoff`, the reset test printed 10
unknown output bits and the model testbench no failure, because it reads CODE only when VALID is
high. `tests/test_logic.tcl` runs the testbench on engines with one planted slip each (the last
decision inverted, the trim search inverted, VALID two clocks long, CAL_DONE without reset), which
it must fail, and on short, unknown and missing parameters, which must stop it.

The `flow` bench (`make flow`, which runs `tclsh scripts/flow.tcl`) takes the engine through the
stock OpenROAD flow in `$FLOW_HOME` for sky130hd, from synthesis to the final report, in
`orfs/` of its run folder (`build/flow` under make). It reads the violations after detailed
routing from `5_route_drc.rpt`, which must agree with the routing log, and the antenna
violations from the last check in that log. It then times `6_final.v` with `6_final.spef` in one
OpenSTA run per corner (`flow/sta.tcl`), each with only that corner's Liberty and a 5 % derate,
early and late, on cells and nets. A flow or timing run that fails prints every figure it could
not measure as -1 and exits non-zero. `tests/test_flow.tcl` tests the reading of the reports and of
OpenSTA's output on small recorded cases.

| Setting in `flow/config.mk` | Value |
|---|---|
| CORNERS | slow fast |
| SLOW_LIB_FILES | `sky130_fd_sc_hd__ss_n40C_1v60.lib` |
| FAST_LIB_FILES | `sky130_fd_sc_hd__ff_100C_1v95.lib` |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 |
| NUM_CORES | 2 |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | `flow/tie_padding.tcl`, one free site each side of `conb_1` |

| Constraint in `flow/constraint.sdc` | Value |
|---|---|
| CLK | 62.5 ns, 0.25 ns of uncertainty |
| DOUT | 0.5 to 5 ns after the rising edge, taken on the falling edge |
| RST_N | asynchronous, at most 31.25 ns to the clear pins, no hold check |
| SAMPLE, TRACK, CONNECT, EN, CENTRE, UP_P, UP_N, TRIM | out within 3 ns of the edge that launches them |
| CODE, VALID, CAL_DONE | 10 ns before the next rising edge |
| Inputs, outputs | driven by `buf_2`, loaded by 20 fF |

`signoff sim signoff/gunsar.toml flow --corner typical` gave the figures below. The flow itself
took 130 s of wall time and 172 s of CPU time, and the whole command 133 s and about 175 s.

| Figure | Limit | Value |
|---|---|---|
| drc_violations | at most 0 | 0 |
| antenna_violations | at most 0 | 0 |
| setup_slack_slow_ns | at least 0 | 0.018 ns |
| hold_slack_slow_ns | at least 0 | 1.080 ns |
| setup_slack_fast_ns | at least 0 | 1.934 ns |
| hold_slack_fast_ns | at least 0 | 0.212 ns |

Synthesis gives 255 cells and 2,655 µm², and the routed block is 89.1 µm square at 54 %
utilisation after 58 hold buffers. Note that the setup margin at slow is small. The worst path
ends at CONNECT: 0.91 ns of clock tree to `conn_hold`, 1.31 ns in its `dfstp_1` and 0.51 ns in the
AND gate and the output buffer. A `dfstp_4` there was 0.17 ns slower in a trial timing run, and
flow runs with SETUP_SLACK_MARGIN = 0.5 and with MATCH_CELL_FOOTPRINT = 0 gave the same 0.017 to
0.018 ns. The kit's KLayout deck (`sky130A_mr.drc` with FEOL, BEOL and off-grid checks, one
thread) found nothing on the `6_final.gds` of that run in 8 s. It was run once outside the bench,
which does not run it.

In the CI run of 25 December 2026 at 08:05 UTC the `logic` bench gave the same two figures and the
`flow` bench the same six, in 107 s of wall time.
