# GUNSAR results

The sign-off figures below are from the whole sign-off run that `.ci/run` made on a clean clone on
25 December 2026 at 21:07 UTC, on commit 5dc33b1 (`signoff run` on `signoff/gunsar.toml`,
`signoff/gunsar_cdac.toml` and `signoff/gunsar_comparator.toml`). It ended `277 passed, 0 failed`
with `SIGNOFF PASS` for all three configurations. In that run every bench simulated all five analog
leaves as extracted from their drawn layouts: the DAC, the comparator and the bias from Magic's
netlist, and the trim DAC and the DAC drivers from that netlist without its shorted dummies and
capacitors under 0.1 fF (Drawn leaves below). The wires between the leaves are estimated loads in
the top level. `signoff` labels the netlists of such a run "configured" in its tables. The model
rows come from the real-number model, whose parameters the same run simulated at each corner and
sample. The review figures come from the single-bench runs named in each table.

## Sign-off rows

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| offset_after_trim, 20 seeds a corner | comparator_trim | at most 1 LSB | 0.013 to 0.440 LSB | 0.013 to 0.307 LSB | 0.013 to 0.413 LSB |
| offset_before_trim, 20 seeds a corner | comparator_trim | reported | -4.66 to 5.34 mV | -5.03 to 5.84 mV | -14.03 to 6.28 mV |
| calibration_clocks | converter | at most 64 clocks | 30 | 30 | 30 |
| dc_levels | converter | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB |
| conversion_threshold (own) | converter | at most 0.5 LSB | 0 LSB | 0 LSB | 0.25 LSB |
| supply_current | converter | at most 400 µA | 166.07 µA | 155.33 µA, printed | 189.13 µA, printed |
| model_agreement, eight DC levels | converter | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB |
| model_agreement_exact, eight DC levels (own) | converter | at most 0 LSB | 0 LSB | 0 LSB | 0 LSB |
| transition_agreement, into code 711 (own) | converter | at most 0.25 LSB | 0 LSB | 0 LSB | 0.25 LSB |
| convert_typical | sine | at most 2 LSB | 0 LSB | | |
| convert | sine | at most 2 LSB | 0 LSB | 0 LSB | 1 LSB |
| supply_ripple | ripple | at most 1 LSB | | 0.125 LSB | 0 LSB |
| supply_ripple_edges (own) | ripple_edges | at most 1 LSB | | 0.125 LSB | 0.125 LSB |
| enob, 5 samples a corner | model | at least 9.0 bit | 9.917 to 9.927 | 9.922 to 9.937 | 9.897 to 9.914 |
| enob_stretch | model | at least 9.5 bit, stretch | met | met | met |
| dnl_stretch | model | at most 0.5 LSB, stretch | 0.19 to 0.31 LSB | 0.19 LSB | 0.19 to 0.25 LSB |
| averaging_gain, 5 samples a corner (own) | model | at most 0.3 | 0.243 to 0.257 | 0.243 to 0.254 | 0.240 to 0.256 |
| wake_offset_shift, one wake clock (own) | wake | at most 0.1 LSB | 0.037 LSB | 0.029 LSB | 0.036 LSB |
| request_first_conversion (own) | request | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB |
| request_mean (own) | request | at most 0 readings | 0 | 0 | 0 |
| standby_current (own) | request | at most 20 µA at typical | 16.849 µA | 16.544 µA, printed | 31.726 µA, printed |
| logic_reset | logic | at most 0 | 0 unknown output bits | | |
| logic_bench | logic | at most 0 | 0 failures | | |
| flow_drc, flow_antenna | flow | at most 0 | 0 and 0 | | |
| setup and hold slack, 5 % derate | flow | at least 0 ns | | 0.540 and 0.468 ns | 2.057 and 0.201 ns |
| setup_slack_margin (own) | flow | at least 0.5 ns | | 0.540 ns | |
| dac_levels, drawn DAC and drivers alone | cdac_levels | at most 2 LSB | 0.195 LSB | 0.197 LSB | 0.194 LSB |
| core_offset_after_trim, 5 seeds a corner, drawn comparator, trim DAC and bias alone | comparator_trim | at most 1 LSB | 0.040 to 0.440 LSB | 0.013 to 0.253 LSB | 0.013 to 0.253 LSB |
| start_up, drawn comparator, trim DAC and bias alone | start_up | at most 20 µs | 12.80 µs | 12.91 µs | 12.70 µs |

Every leaf passed DRC in the kit's KLayout deck and in Magic's full rules, and LVS, in the same run
(`gunsar_cdac.toml` for the DAC and its drivers, `gunsar_comparator.toml` for the comparator, trim
DAC and bias). The five planted faults were all caught: the swapped trim outputs by `dc_levels`
(36 to 41 LSB), the engine's code register without reset by `logic_reset` (10 unknown bits), a
search on request that keeps the old trim code by `logic_bench` (54 failures), the side P bit 2
slice of the DAC drive wired to UPP3, now planted in both the drive's netlist and its layout script,
by `enob` (6.729 to 6.740 bit in all 15 samples), and the dummy unit's missing bottom-plate track by
LVS. The flow rows are judged at the typical corner only because the flow runs once and times its
own slow and fast corners.

Against the CI run of 25 December 2026 at 13:01 UTC, with every leaf but the DAC a schematic, most
rows moved by less than a quarter of their margin. `wake_offset_shift` at typical moved by more,
from 0.001 to 0.037 LSB (a margin of 0.099 LSB before). The drawn trim array couples the gate line
ITRIM to the balance plates, so the balance device now has 38 units instead of 39, chosen for the
smallest worst case over the three corners (Design failures, Wake shift grew on the extracted trim
DAC). That leaves the shift near -0.085 mV at typical and fast and +0.069 mV at slow, instead of
near zero at typical. The other moves: `offset_after_trim` from at most 0.49 to 0.44 LSB, with
every seed's mismatch drawn anew because every extracted finger is a device of its own, the supply
current from 161.35 to 166.07 µA because the drawn wiring loads the drivers and the latch,
`supply_ripple` at slow from 0 to 0.125 LSB and at fast from 0.125 to 0, `supply_ripple_edges` at
fast from 0.25 to 0.125 LSB, `conversion_threshold` and `transition_agreement` at slow from 0.25
to 0, `convert` at typical from 1 to 0 LSB, `request_first_conversion` at fast from 1 to 0 LSB, the
lowest ENOB from 9.880 to 9.897 bit, and `dac_levels` at fast from 0.274 to 0.194 LSB with the
drawn drivers. `start_up` gave 12.34, 12.41 and 12.27 µs on the schematics and 12.80, 12.91 and
12.70 µs on the drawn core.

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

### Crossings on the extracted leaves

With every leaf drawn, the converter and `comparator_trim` ran once more at the three crossings
above and `converter` at both split supplies, on all five extracted leaves, on 25 December 2026.
`comparator_trim` took five mismatch samples at each crossing
(`signoff sim CONFIG comparator_trim --corner typical_passives_high,typical_passives_low,fast_low_supply --samples 5 -j 2`).

| Bench | Figure | tt, passives high | tt, passives low | ff, low supply | ff, AVDD 1.98 V, DVDD 1.62 V | ss, AVDD 1.62 V, DVDD 1.98 V |
|---|---|---|---|---|---|---|
| converter | codes of the eight levels | 60 190 320 450 580 710 840 964 | the same | the same | the same | the same |
| converter | DC error, threshold shift, model agreement | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0, 0 LSB | 0, 0.25, 0 LSB | 0, 0, 0 LSB |
| converter | calibration clocks, trim code | 30, 63 | 30, 63 | 30, 63 | 30, 63 | 30, 63 |
| converter | AVDD current | 166.0 µA | 166.2 µA | 173.4 µA | 244.4 µA | 155.3 µA |
| comparator_trim | offset before trim, five samples | -3.22 to 5.41 mV | -3.03 to 5.47 mV | -1.97 to 6.66 mV | | |
| comparator_trim | offset after trim, five samples | 0.093 to 0.280 LSB | 0.013 to 0.280 LSB | 0.013 to 0.200 LSB | | |

Every crossing holds on the extracted leaves. Against the schematic leaves, the AVDD current at the
split supplies rose from 239.2 to 244.4 µA and from 151.3 to 155.3 µA, about as much as at the
sign-off corners, because the drawn wiring loads the drivers and the latch.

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

The `model` bench (`scripts/model_bench.tcl`) runs five block simulations at the corner and
mismatch sample of the run, writes their results to `model.params` in the run folder, and then runs
`model/gunsar_model.sv` around the real engine in Icarus Verilog. Every deck holds the extracted DAC
or the schematic leaves as the top level connects them, with the top level's wire loads.

| Deck | Blocks | Parameters |
|---|---|---|
| `benches/model_dac.spice` | drive, DAC, comparator, trim, bias | each bit and the dummy on each side, the top-plate parasitic, the tracking delay |
| `benches/model_injection.spice` | drive, DAC, comparator, trim, bias | the top plates' difference that the opening top-plate switches leave, on the search's trial state and at five inputs from -1 to +1 V |
| `benches/model_comparator.spice` | comparator, trim, bias | the shift of every trim code, the centring cell's shift, the noise |
| `benches/model_offset.spice` | comparator, trim, bias, search logic | the offset before trim |
| `benches/wake.spice` | comparator, trim, bias, the DAC's plate capacitance | the comparator's offset shift one clock after a wake from standby |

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

The injection deck opens the top-plate switches with the bottom plates on the search's trial state,
and then on each of five inputs with CONNECT rising as the plates open, and takes the step of the
top plates' difference from 1 ns before the opening to 25 ns after it. The model adds the step at the sampled input, interpolated between the five
points, to the comparator's input from each sample to the next, and the step on the trial state
during the search. The wake bench is described in Request mode below. The model adds its shift to
the threshold for the first frame or search after each wake, until its VALID or CAL_DONE.

The model then converts a 1793/4096 tone of 1.17 V peak at 1 MS/s, seeded from the run's mismatch
seed, and gives `enob` from a sine fit at the known frequency. A ramp from 4 LSB below to 4 LSB
above full scale, with 16 conversions a code, gives `dnl_lsb` over codes 1 to 1022 and `inl_lsb`.
Note that 16 hits a code resolve the DNL to 1/16 LSB. The run folder keeps `spectrum.txt` and
`linearity.txt` for the datasheet.

The averaging row holds a DC level at the centre of code 580 with a Gaussian input noise of 1 LSB
rms, seeded from the run's mismatch seed. The model takes 4096 single codes with AVERAGE = 0 and
then 1024 readings with AVERAGE = 4, and `mean_sigma_ratio` is the standard deviation of MEAN/16
over that of the single codes. For independent noise it is 0.25.

The tables below come from the model runs of the CI run of 25 December 2026 at 13:01 UTC, five
mismatch samples at each corner. Each cell gives the range over the five samples. The mismatch
draws differ from those of the run at 08:05, because the standby switches changed the netlist.

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| Unit capacitance, side P | 10.18 to 10.21 fF | 12.17 to 12.21 fF | 8.45 to 8.48 fF |
| Top-plate parasitic | 305 to 307 fF | 310 to 312 fF | 306 to 308 fF |
| Offset before trim | −3.04 to 2.22 mV | −2.54 to 0.66 mV | −5.78 to 5.86 mV |
| Trim step at mid-code | 1.113 to 1.154 mV | 1.001 to 1.050 mV | 1.210 to 1.245 mV |
| Centring cell shift | −0.53 to −0.56 mV | −0.48 to −0.51 mV | −0.59 to −0.61 mV |
| Comparator noise, estimate | 122 to 126 µV | 93 to 96 µV | 158 to 161 µV |
| Tracking delay over 0 to 1.2 V | 1.590 to 1.789 ns | 1.977 to 2.251 ns | 1.397 to 1.571 ns |
| Top-plate switch step, search and inputs | 0.250 to 0.278 mV | 0.189 to 0.211 mV | 0.322 to 0.354 mV |
| Offset shift one clock after a wake | −0.005 to −0.003 mV | 0.061 to 0.067 mV | 0.051 to 0.062 mV |

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| enob | at least 9.0 bit (stretch 9.5) | 9.899 to 9.932 | 9.912 to 9.939 | 9.880 to 9.911 |
| dnl_lsb | stretch, at most 0.5 LSB | 0.19 to 0.31 | 0.19 | 0.25 to 0.31 |
| mean_sigma_ratio | own, at most 0.3 | 0.236 to 0.255 | 0.239 to 0.253 | 0.240 to 0.255 |
| Calibrated trim code | | 61 to 65 | 61 to 64 | 59 to 68 |

The extracted unit is 10.2 fF at typical against the plan's 9.25 fF for the bare capacitor. One
model run took 47 to 61 s in that CI run, with up to eight runs on eight cores: the DAC deck 7.6
to 13.6 s, the injection deck 8.7 to 17.7 s, the wake bench 4.9 to 9.2 s, the comparator and
offset decks 3.3 to 6.5 s each, and the four model runs 16 to 24 s together (ramp 6.5 to 8.2 s,
1024 averaged readings 6.2 to 10.8 s).

## Model agreement at the transition

The `converter` bench runs the transistor deck, measures it as before, and then runs the same
block simulations and the model on its eight levels and four steps, on the nominal part. It prints
both transitions into code 711, each placed to a quarter LSB by the four steps, and their distance.
The table comes from the CI run of 25 December 2026 at 13:01 UTC.

| Corner | Transistor codes | Model codes | Transistor and model step codes | Transitions, transistors and model | transition_gap_lsb | agreement_lsb |
|---|---|---|---|---|---|---|
| typical | 60 190 320 450 580 710 840 964 | the same | 710 710 711 711 and 710 710 711 711 | 0 and 0 LSB | 0 | 0 |
| slow | 60 190 320 450 580 710 840 964 | the same | 710 711 711 711 and 710 710 711 711 | −0.25 and 0 LSB | 0.25 | 0 |
| fast | 60 190 320 450 580 710 840 964 | the same | 710 711 711 711 and 710 710 711 711 | −0.25 and 0 LSB | 0.25 | 0 |

Both agree on trim code 63 at every corner. Before the injection step entered the model, the CI
run at 08:05 gave agreement 0, 0 and 1 LSB and the model's steps 710 710 710 711, 710 710 711 711
and 710 710 710 711, where the model's transition lay 0.25 to 0.5 LSB above the transistors'. The
search for the cause is in the design failures, Model left out the top-plate switches' injection.
The distance left at slow and fast is one step of the bench, the limit of `transition_agreement`.
The same diagnostic run put the transistors' threshold during conversion about 0.05 mV below the
one that the search leaves, which the model does not hold.

The planted fault `tests/faults/drive_slice_wrong_input.patch` wires the side P bit 2 slice of the
DAC drive to UPP3. On a patched copy, `signoff sim signoff/gunsar.toml model --corner typical -j 2`
on the first drawn DAC measured C2 as 0 and C3 as 121.9 fF on side P, and the five samples gave
`enob` of 6.731 to 6.736 and `dnl_lsb` of 8.13 to 8.19. In the CI run of 13:01 the fault gave 6.730
to 6.736 bit in all 15 samples at the three corners.

## Transistor ENOB

`make sine_record` converts a coherent tone of 31 cycles in 64 conversions (484.375 kHz, 1.17 V
peak differential, -0.22 dBFS) at typical on the extracted leaves, and then the model on the same
tone and record length from block simulations at the same corner. ENOB comes from a three-parameter
sine fit at the known frequency, and SFDR from the record's spectrum. The transistor codes are also
judged against the source as the `sine` bench does, at the sampling instant less one fitted tracking
delay. The run of 25 December 2026 used Magic's full extraction of every leaf, before the trim DAC
and the drivers were simulated from their reduced extraction.

| Record | ENOB | SINAD | SFDR | Largest spur | CPU time |
|---|---|---|---|---|---|
| transistors, 64 conversions | 10.110 bit | 62.62 dB | 69.29 dB | bin 23 | 2,241 s of transient, 2,384 s in all |
| model, 64 conversions | 10.082 bit | 62.46 dB | 72.20 dB | bin 25 | 0.1 s after about 2 minutes of block runs |

The two ENOB figures lie 0.03 bit apart, well within the 0.3 bit that would call for an
explanation. Every transistor code was within 1 LSB of the source at a tracking delay of 0.43 ns.
Both records read above the 9.965 bit that an ideal quantizer gives for this amplitude over 4096
points, because 64 codes sample the quantization error too sparsely for its power to average out.
An ideal quantizer on the same 64-point tone gives 9.79 to 10.12 bit for six starting phases from
0 to 2.5 rad (`gunsar::sine_fit` on ideal codes), so both records lie within what quantization
alone allows.
The 4096-point model record of the `enob` row stays the figure that the specification judges.

## Request mode

### Wake bench

`benches/wake.spice` (`make wake`, at slow) holds the bias, the comparator and the trim DAC with
4.75 pF on each preamplifier input, at VCM through 1 kΩ, for the DAC's top plates. The clock runs
and the latch stays disarmed. The transient starts from the standby operating point, with the
trim at code 72 and CENTRE high, and releases STANDBY on a rising edge. The bench gives the tail
and trim currents against time, the time each takes to come within 2 % of its awake steady state
for good, and the comparator's threshold shift just before the first decision after a wait of 0 to
4 clocks: the change of the preamplifier outputs' difference from the awake steady state, over the
preamplifier gain. W = 1 in `rtl/gunsar_engine.sv` comes from the slow run. Each block runs from
its own zero-volt source, so the tail current is the comparator's AVDD current less its reference
diode's and the trim current the trim DAC's less its diode's, both free of device probes, which an
extracted netlist lacks. The tail is sampled 1 ns before each rising clock edge, because the clock
couples into the comparator's supply through the disarmed clock gate. The table is from the CI run
of 25 December 2026 at 21:07 UTC, on the extracted leaves.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Preamplifier gain | 5.15 | 5.98 | 4.33 |
| AVDD current of the three blocks in standby | 16.8 µA | 16.4 µA | 22.0 µA |
| Tail current within 2 %, first clock sample in band | 124 ns | 62 ns | 124 ns |
| Trim current within 2 % | 74 ns | 78 ns | 67 ns |
| Tail and trim currents at the first decision, 250 ns after the release | 0.002 % and 0.66 % from steady | 0.008 % and 1.06 % | 0.002 % and 0.63 % |
| Threshold shift after 0 wake clocks | −0.119 mV | 0.047 mV | −0.110 mV |
| Threshold shift after 1 wake clock (`wake_offset_shift`) | −0.087 mV, 0.037 LSB | 0.069 mV, 0.029 LSB | −0.084 mV, 0.036 LSB |
| Threshold shift after 2 to 4 wake clocks | −0.072 to −0.058 mV | 0.076 to 0.078 mV | −0.069 to −0.056 mV |

The shift changes little with more wake clocks, because the trim current is still 0.6 to 1.1 %
from steady at the first decision and settles over microseconds. It stays under two fifths of the
row's limit with any wait, so a longer wake would buy little. The balance device on the trim gate
line has 38 units for the drawn trim DAC (Design failures, Wake shift grew on the extracted trim
DAC). The model adds the shift after W clocks to its threshold for the first frame or search after
each wake. On the schematic leaves in the CI run of 13:01, with 39 balance units and the currents
taken from device probes, the shift after one clock was −0.002, 0.062 and 0.059 mV.

### Request bench

`benches/request.spice` (`make request`, at typical) runs the whole circuit with the extracted DAC
in request mode, with CONTINUOUS low from reset. After the power-up search it takes single
readings at the centres of codes 80, 380, 640 and 940, a CAL_REQ between the second and the third,
and a reading with AVERAGE = 2 at code 700. Each request follows at least 21 clocks of standby. The
bench prints every reading's codes and MEAN, the first conversion's error after each wake, the
readings whose MEAN is not the sum of their codes shifted left by 4 − AVERAGE, the AVDD, VREF and
IREF currents in standby (the highest mean over the six standby windows, each from 250 ns after
STANDBY rises), and the AVDD charge of the first one-conversion reading from START to MEAN_VALID,
in all and above the idle current over the same time. The table is from the CI run of
25 December 2026 at 21:07 UTC, on the extracted leaves.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Codes of the four single readings | 80, 380, 640, 940 | 80, 380, 640, 940 | 80, 380, 640, 940 |
| Codes and MEAN of the averaged reading | 700 700 700 700, 11200 | the same | the same |
| request_first_conversion | 0 LSB | 0 LSB | 0 LSB |
| request_mean | 0 readings | 0 | 0 |
| AVDD, VREF and IREF in standby | 16.849, 14.404 and 10.000 µA | 16.544, 13.503 and 10.000 µA | 31.726, 15.589 and 10.000 µA |
| AVDD charge of a one-conversion reading, in all and above idle | 166.6 and 148.7 pC | 155.8 and 138.3 pC | 189.7 and 156.0 pC |
| Shortest standby window after its first 250 ns | 1.062 µs | 1.062 µs | 1.062 µs |
| Run time | 408 s | 384 s | 378 s |

Every reading gave its own code at every corner. On the schematic leaves in the CI run of 13:01
the first reading at fast gave 79 for the centre of code 80. The datasheet's power against reading
rate follows from the typical column.

## Run times

The times below are the wall-clock time of each run in the CI run of 25 December 2026 at 21:07 UTC,
from its first file to its last, with at most eight runs on eight cores and nothing heavy started
on the machine meanwhile, so they are close to CPU time. The whole `.ci/run` took 55.5 minutes of
wall-clock time and 249.3 CPU minutes (14,739.6 s of user and 217.9 s of system time of the whole
command and its children, from `/usr/bin/time`), against the plan's 150. The spec check of
`gunsar.toml` took 2,363 s and its planted faults 773 s, `gunsar_cdac.toml` about 2 minutes and
`gunsar_comparator.toml` about 2 minutes.

| Bench | Runs | Typical | Slow | Fast | Plan's cap | At 13:01, schematic leaves |
|---|---|---|---|---|---|---|
| comparator_trim, one seed | 60 | 28 to 38 s | 26 to 32 s | 26 to 36 s | 20 s | 12 to 18 s |
| comparator_trim, drawn core, one seed | 15 | 24 to 30 s | 23 to 26 s | 24 to 28 s | 20 s | |
| start_up, drawn core | 3 | 35 s | 32 s | 35 s | | |
| converter, transistors and model | 3 | 559 s | 558 s | 556 s | 6 min | 335 to 357 s |
| sine | 3 | 625 s | 627 s | 633 s | 6 min | 356 to 410 s |
| ripple | 2 | | 857 s | 925 s | 6 min | 619 to 678 s |
| ripple_edges | 2 | | 1,287 s | 1,256 s | 6 min | 958 to 1,078 s |
| request | 3 | 408 s | 384 s | 378 s | 6 min | 306 to 309 s |
| wake | 3 | 12 s | 16 s | 16 s | | 6 to 9 s |
| model, one sample | 15 | 107 to 120 s | 85 to 111 s | 81 to 99 s | 1 min | 47 to 61 s |
| cdac_levels | 3 | 48 s | 48 s | 46 s | | |
| flow | 1 | 202 s | | | | 251 s |

The converter's transistor deck took 462 s of this at typical. The drawn leaves made every
whole-circuit run about 1.6 times as long as on the schematic leaves, even with the reduced
extraction of the trim DAC and the drivers, which saved 21 % of a converter run and 31 % of a
`comparator_trim` run in the single runs of Drawn leaves below. The extracted trim DAC has 338
devices and 790 capacitors after the reduction, the drivers 380 devices and 1,206 capacitors, and
the comparator 117 devices and 205 capacitors, where the schematics have 170, 320 and 56 devices.
Every whole-circuit run and one model sample are over the plan's caps, and the whole CI over its
150 CPU minutes, so `cpu_budget` stays in `signoff/pending`. On a machine of two cores the same
work would need about 125 minutes.

On another machine of the same kind, `.ci/run` on a clean clone of commit a95c0f1 on 26 December
2026 took 97.2 minutes of wall-clock time and 483.4 CPU minutes, with every run 1.6 to 1.9 times as
long as above (converter 972 to 1,030 s, wake 21 to 26 s). `ripple` at slow finished just inside
signoff's default time-out of 30 minutes a run, while `ripple` at fast and `ripple_edges` at slow
and fast were stopped by it, and that run ended `276 passed, 1 failed` with no row failing on a
figure. `signoff/gunsar.toml` therefore doubles every time-out (`patience = 2`).

The CI runs before the leaves were drawn: at 13:01 UTC on commit cb8cf76, 42.8 minutes of
wall-clock time and 179 CPU minutes; at 14:44 UTC on commit b473d56, 33.2 minutes and 147.5 CPU
minutes for the same work, with `ripple` at 468 to 508 s and `ripple_edges` at 798 to 802 s.
The earlier runs of the same day: `.ci/run` at 08:05 UTC on commit 59ee2a2 took 25 minutes of
wall-clock time and 100 CPU minutes, and at 08:56 UTC on commit 19921eb 40 minutes and 143 CPU
minutes, with every run about 1.5 times slower than at 08:05 for the same work and a `make run`
beside it for its first 7 minutes.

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

## Split supplies and power-up

AVDD and DVDD come from separate supplies on a die, so the converter bench ran once at each
split-supply crossing (`make split_supply`), before and after the MSB nets of the trim DAC were
renamed (R16). These runs used the extracted DAC with every other leaf as its schematic, on 25
December 2026. The runs after the rename used a copy of the committed design with only the rename
applied.

| Crossing | Trim netlist | AVDD current | Codes | Trim code |
|---|---|---|---|---|
| ff, 105 °C, AVDD 1.98 V, DVDD 1.62 V | before the rename | 416.6 µA | 60 190 320 450 580 710 840 964 | 63 |
| ff, 105 °C, AVDD 1.98 V, DVDD 1.62 V | after the rename | 239.2 µA | the same | 63 |
| ss, −40 °C, AVDD 1.62 V, DVDD 1.98 V | before the rename | 3.45 µA | the same | 63 |
| ss, −40 °C, AVDD 1.62 V, DVDD 1.98 V | after the rename | 151.3 µA | the same | 63 |

Before the rename each high MSB input was held by a keeper in the trim DAC, and the engine's output
fought it. With DVDD above AVDD the engine fed the trim DAC's AVDD through that keeper, so the
bench's AVDD source supplied almost nothing, and with AVDD above DVDD the keeper drew current from
AVDD into the engine's outputs. After the rename the only effect left is that the AVDD input gates of
the engine's controls are partly on when DVDD is 0.36 V below AVDD, which adds about 55 µA at fast
against 184 µA with equal supplies (R17). Both currents stay under the specification's 400 µA.

The `start_up` bench holds the comparator, trim DAC and bias with the DAC's top-plate capacitance,
ramps AVDD and VREF from zero in 1 µs with IREF on and every block awake, and prints `settle_us`,
the time until the preamplifier tail and trim currents stay within 2 % of their final values. Each
block runs from its own zero-volt source, and the reference diode currents between the blocks are
measured too, so the tail current is the comparator's AVDD current less its diode's and the trim
current the trim DAC's AVDD current less its diode's. The drawn core's figures are from the CI run
of 25 December 2026 at 21:07 UTC (`gunsar_comparator.toml`), and the schematic's from single runs
on the same day.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Tail current within 2 %, drawn core | 1.00 µs | 1.05 µs | 1.00 µs |
| Trim current within 2 % (`settle_us`), drawn core | 12.80 µs | 12.91 µs | 12.70 µs |
| VCM within 2 %, drawn core | 2.33 µs | 2.57 µs | 2.10 µs |
| Final tail and trim currents, drawn core | 82.7 and 50.1 µA | 76.6 and 48.5 µA | 88.5 and 52.2 µA |
| Run time, drawn core | 35 s | 32 s | 35 s |
| Tail, trim and VCM within 2 %, schematic | 1.00, 12.34 and 2.28 µs | 1.06, 12.41 and 2.51 µs | 1.00, 12.27 and 2.06 µs |

A step limit of 2 ns holds the jitter of the supply currents under ±0.2 % at slow (Design
failures, Supply currents jittered at slow). The drawn trim DAC settles about 0.5 µs later than its
schematic, because its gate line ITRIM carries about 1.4 pF of wiring more.

The trim current is last, because the trim cells' gate line holds about 40 pF and only the 5 µA of
the trim reference pulls it into place. `make power_up` runs the converter at slow from AVDD = 0
with VREF, IREF and the engine's supply present, and RST_N released 20 µs after the start of the
ramp. On the schematic leaves with the renamed trim netlist (25 December 2026, 340 s of CPU), CAL_DONE
rose 30 clocks after the release with trim code 63, the code that `make calibration CORNER=slow`
finds from the operating point, and the first conversions of the 0 V input gave code 512.

## Drawn leaves

Every analog leaf is now drawn by its own Magic script from the kit's device generators, and
`make layout` writes all five GDS files in about 10 s. Each script places its devices at fixed
coordinates and draws every wire from a list, with no router. The figures below come from `signoff
run --only drc,lvs,pex` on a configuration that held one leaf, run on 25 December 2026 while each
leaf was drawn, and from single bench runs on that leaf's extracted netlist with the other leaves as
schematics. Each extracted netlist is Magic's, with no capacitance threshold and every finger a
device of its own, since `signoff` sets its extraction.

| Leaf | Size | Area | DRC, LVS | Extracted devices, capacitors, nets |
|---|---|---|---|---|
| `gunsar_cdac` | 422.6 × 110.7 µm | 46,761 µm² | clean, matched | (unchanged) |
| `gunsar_cdac_drive` | 422.6 × 29.3 µm | 12,382 µm² | clean, matched | 380, 1,808, 183 |
| `gunsar_comparator` | 59.2 × 104.2 µm | 6,170 µm² | clean, matched | 117, 205, 31 |
| `gunsar_trim` | 224.9 × 154.1 µm | 34,646 µm² | clean, matched | 415 (76 shorted dummies), 1,527, 100 |
| `gunsar_bias` | 112.0 × 98.8 µm | 11,066 µm² | clean, matched | 40, 17, 9 |

The matching that each leaf needs is drawn as follows:

| Leaf | Matching |
|---|---|
| `gunsar_comparator` | input pair as ABBA over BAAB with shorted dummies, the two rows offset by half a finger so that both rows' drain wires share one channel; tail mirror in one row of 18 fingers with the diode in the middle; latch symmetric about the pair's axis, its outputs crossing at the axis and the set-reset latch split across it; the two load resistors one above the other across the axis with dummy poly strips |
| `gunsar_trim` | 7 × 27 identical units inside a ring of 72 shorted dummies, in point-mirrored pairs so that every unary and binary cell's centroid is the array's centre; each cell's steering pair drawn as a mirror image about its tail; OUTP and OUTN as buses of equal length between AVDD shields (28.1 and 27.9 fF) |
| `gunsar_bias` | ten mirror units in one row, drains in the order reference, tail, trim, tail, reference, with a shorted dummy at each end; the four divider resistors side by side; the 24 VCM capacitors in one 6 × 4 block |
| `gunsar_cdac_drive` | one slice a bit, drawn 18 times with side N mirrored, each slice under its own switches, its outputs meeting the DAC's gate wires, which the script checks against the drawn DAC |

![Comparator layout](img/comparator_layout.png)
![Trim DAC layout](img/trim_layout.png)
![Bias layout](img/bias_layout.png)
![DAC driver layout](img/drive_layout.png)

Block benches on each extracted leaf against its schematic, run with `signoff sim` on 25 December
2026:

| Bench | Corner | Extracted | Schematic |
|---|---|---|---|
| `comparator_step` | slow | gain 5.88, τ(preamp) 0.926 ns, decision 3.20 and 2.98 ns | 5.88, 0.765 ns, 1.47 and 1.40 ns |
| `comparator_step` | typical | gain 5.01, τ(preamp) 0.818 ns, decision 1.69 and 1.56 ns | 5.01, 0.669 ns, 0.80 and 0.75 ns |
| `comparator_step` | fast | gain 4.17, τ(preamp) 0.697 ns, decision 1.34 and 1.28 ns | 4.17, 0.563 ns, 0.59 and 0.56 ns |
| `trim_steps` | typical | steps 1.165 to 1.173 mV, ripple shift 0.269 % | 1.165 to 1.173 mV, 0.139 % |
| `trim_steps` | slow | steps 1.015 to 1.042 mV, ripple shift 0.669 % | 1.034 to 1.048 mV, 0.453 % |
| `trim_steps` | fast | steps 1.288 to 1.294 mV, ripple shift 0.210 % | 1.270 to 1.300 mV, 0.094 % |
| `cdac_levels` | fast | 0.194 LSB | 0.276 LSB with the schematic drive |
| `cdac_settle` | slow | τ(DAC) 0.930 ns, 0.0005 LSB left after 27 ns | 0.933 ns, 0.0015 LSB |
| `tracking` | slow | spread 0.290 ns | 0.290 ns |

The schematic columns have no estimated wire loads inside the leaves. The latch decides about twice
as late on the extracted comparator, because its minimum gates now drive their own wiring (about
12 fF on each latch output and on Q, 17 fF on FIREB). The decision still comes within 3.2 ns of the
clock at slow, far inside the 31 ns before the engine takes it. The trim step at slow is 1.8 % lower
on the extracted trim DAC, and a copy of the schematic with every unit as a device of its own gave
the extracted figures, so the difference is the kit's model of a fingered device, not the layout.
The ripple shift of the trim current doubles, because the gate line ITRIM couples to the unit
drains where their jogs cross the gate poly. It stays under 0.7 % of the cell current.

### Reduced extraction of the trim DAC and the drivers

`signoff` extracts every drawn leaf with no capacitance threshold and every finger as a device of
its own, and the extracted trim DAC made one `comparator_trim` run about three times as long and
each whole-circuit run about 1.5 times as long. `make layout` therefore also runs `signoff extract`
on the trim DAC and the drivers and passes Magic's netlist through `scripts/reduce_extraction.tcl`,
which drops every capacitor under 0.1 fF and every transistor whose drain, gate and source are one
net. The configurations name the results in the `extracted` key of those two cells, and `signoff`
matches them to the schematics (LVS) and checks that they hold at least half of Magic's
capacitance. The other three leaves are simulated from Magic's netlist as it is.

| Leaf | Capacitors dropped | Capacitance kept | Transistors dropped |
|---|---|---|---|
| `gunsar_trim` | 743 of 1,533 | 5,117 of 5,150 fF (99.4 %) | 77 of 409, every one a dummy with all four terminals on AVDD |
| `gunsar_cdac_drive` | 602 of 1,808 | 1,680 of 1,699 fF (98.9 %) | none |

Single runs on 25 December 2026, with Magic's full netlists and with the reduced ones:

| Run | Full | Reduced | Figures, full and reduced |
|---|---|---|---|
| `comparator_trim`, typical, 2 samples | 83.5 CPU s | 57.5 CPU s | offset after trim 0.093 and 0.280 LSB, 0.040 and 0.280 LSB, trim codes 61 and 62 in both |
| `converter`, typical | 624.6 CPU s | 490.4 CPU s | 166.09 and 166.07 µA, every code the same, trim code 63 in both |

The first sample's search ended two steps of 62.5 µV higher, 0.05 LSB. A dummy with all four
terminals on one net carries no current and only a junction between two points of AVDD, so dropping
it changes nothing. The capacitors dropped add up to 32.7 fF over the trim DAC's nets and 19.4 fF
over the drivers', 0.6 % and 1.1 % of their wiring capacitance.

`bias_op` and `comparator_offset` read device parameters (`@m...[vdsat]`, `[gm]`), which an
extracted netlist does not have, so they run only with `--schematic`. `bias_op`'s node voltages and
currents are the same on the extracted bias.

## Logic testbench and flow

The `logic` bench (`make logic`, which runs `tclsh scripts/logic_bench.tcl`) compiles and runs four
Icarus benches on `rtl/gunsar_engine.sv`. The reset test prints `unknown_outputs`. The model
testbench `benches/logic/gunsar_model_tb.sv` in continuous mode, the request mode bench
`benches/logic/gunsar_modes_tb.sv` and the equivalence bench each count failures, and the script
prints their sum as `failures`. The script exits non-zero and prints neither figure when a bench
does not compile, stops early or prints no figure.

The equivalence bench runs the engine beside `benches/logic/gunsar_engine_reference.sv`, a copy of
the engine before the modes kept for this purpose, with the new pins at their defaults and the same
random decisions, and compares every output at every clock edge through calibration, 120
conversions, a reset in mid-conversion and a reset in mid-search. The request mode bench runs the
engine inside the model with the same nominal parameters as the model testbench below. It reads
the wake length from the engine and holds it to at most 4 clocks, and checks single readings over
the range, AVERAGE changed between readings and during one, every row of the table of requests in
each state (idle in standby, wake before a reading and before a search, reading, search, the
power-up search and continuous mode), CONTINUOUS lowered and raised with and without a request in
the same clock, and reset in continuous conversion, standby, wake, reading and search, each
followed by a new calibration and a reading. Every code lies in the window described below, every
MEAN equals the sum of its codes shifted left by 4 − AVERAGE, and MEAN_VALID is high for one
clock. The bench records the edges of STANDBY, BUSY, VALID, MEAN_VALID, CAL_DONE and SAMPLE and
expects each case's edges at the half clocks of the timing table, or none in a window where a
request must be ignored. Standby must hold the tracking state with the latch off, STANDBY must be
low in reset, and an unknown bit on any output or control a nanosecond after a clock edge counts
as a failure.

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

In the CI run of 25 December 2026 at 13:01 UTC the `logic` bench gave `unknown_outputs = 0` and
`failures = 0`. The equivalence bench made 7,860 comparisons over 240 conversions with no mismatch,
the request mode bench read a wake of 1 clock, recorded 1,018 output events and found 0 failures
and 0 unknown edges. In the model
testbench both calibrations took 30 clocks and ended on trim code 67 (the search
can reach 66 to 68), with 0.005 mV of residual offset. The largest code error against the ideal
was one code, next to a transition, over 362 conversions. Under the planted fault
`tests/faults/code_without_reset.patch`, applied to a copy outside `signoff`, the reset test printed 10
unknown output bits and the model testbench no failure, because it reads CODE only when VALID is
high. Under `tests/faults/search_from_old_trim.patch`, a search on request that starts from the
old trim code, the bench gave 54 failures in the same CI run. `tests/test_logic.tcl` runs the
testbenches on engines with one planted slip each, which they must fail, and on short, unknown and
missing parameters, which must stop them: for continuous mode the last decision inverted, the trim
search inverted, VALID two clocks long and CAL_DONE without reset, and for the modes a search that
keeps the old trim or the centring cell, a search straight from standby, a wake one clock too long
and a wake count two short (which wraps to eight clocks), STANDBY held through the wake, START taken on its level, START dropped
during a search, a split reading, a continuous group that waits for a search, an engine stuck in
continuous mode, a sum kept from the last reading, AVERAGE above 4 taken as it is, MEAN_VALID on
every conversion, BUSY low while a START is held and a reset that keeps a held START, and for the
other two benches BUSY falling half a clock late after the power-up search, which the equivalence
bench must find, and MEAN or STANDBY without reset, which the reset test must find. It passed 34
of 34 cases in the CI run. One of them is a listed miss (`modes-search-no-wake` in
`signoff/pending`): the slip of a search that waits only one wake clock equals the engine since its
wake became one clock, so the case records that the bench finds nothing in it.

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
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns, 0.7 ns |
| DONT_USE_CELLS | the set and set-reset flip-flops (`dfstp`, `dfsbp`, `dfbbp`, `dfbbn`), so that every register that resets high is a reset flip-flop with inverters |
| BUFFER_PORTS_ARGS | `-buffer_cell sky130_fd_sc_hd__buf_4` |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 |
| NUM_CORES | 2 |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | `flow/tie_padding.tcl`, one free site each side of `conb_1` |
| POST_CTS_TCL | `flow/early_clock.tcl`, a `clkbuf_16` from the clock pin for the registers behind the DAC, trim, latch and standby controls |

| Constraint in `flow/constraint.sdc` | Value |
|---|---|
| CLK | 62.5 ns, 0.25 ns of uncertainty |
| DOUT | 0.5 to 5 ns after the rising edge, taken on the falling edge |
| CONTINUOUS, START, AVERAGE, CAL_REQ | 0.5 to 10 ns after the rising edge, taken on the next one |
| RST_N | asynchronous, at most 31.25 ns to the clear pins, no hold check |
| SAMPLE, TRACK, CONNECT, EN, CENTRE, UP_P, UP_N, TRIM, STANDBY | out within 3 ns of the edge that launches them |
| CODE, VALID, CAL_DONE, BUSY, MEAN, MEAN_VALID | 10 ns before the next rising edge |
| Inputs, outputs | driven by `buf_2`, loaded by 20 fF |

The budgets are those of the engine before the modes, with the new pins added to their groups. In
the CI run of 25 December 2026 at 13:01 UTC the `flow` bench gave the figures below. The flow
itself took 249 s of wall time and 336 s of CPU time.

| Figure | Limit | Value |
|---|---|---|
| drc_violations | at most 0 | 0 |
| antenna_violations | at most 0 | 0 |
| setup_slack_slow_ns | at least 0, own at least 0.5 | 0.540 ns |
| hold_slack_slow_ns | at least 0 | 0.468 ns |
| setup_slack_fast_ns | at least 0 | 2.057 ns |
| hold_slack_fast_ns | at least 0 | 0.201 ns |

Synthesis gives 621 cells of 5,859 µm² (Yosys), and the routed block is 131.4 µm square (17,262 µm²)
with 8,278 µm² of cells at 51 % utilisation, after 8 input and 59 output buffers and 39 hold
buffers. The worst setup path at slow still ends at CONNECT: 0.754 ns of clock from the early
buffer to `conn_rise`, a `dfrtp_1` of 0.895 ns, a `nor2_2` of 0.231 ns and the `buf_4` output
buffer of 0.329 ns, 2.210 ns in all against 2.750 ns. Before the changes the same path had 0.91 ns
of clock tree and a set flip-flop (`dfstp_1`) of 1.31 ns, for 18 ps of slack. The engine's branch
gave 0.579 ns in its own flow run of the same day, before the wake was cut from four clocks to
one. The KLayout deck run on the `6_final.gds` of the
engine before the modes was not repeated on this one.

