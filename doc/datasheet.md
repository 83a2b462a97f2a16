# GUNSAR datasheet

GUNSAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC, delivered as a hard
macro for SKY130. It converts by charge redistribution on two binary-weighted arrays of 512
`cap_mim_m3_1` units. The input is sampled passively on the bottom plates while the top plates are
held at the common mode. The top-plate switch opens first, at a fixed voltage, so its charge
injection does not depend on the input, and the top-plate parasitics scale the input and the DAC
alike. A PMOS preamplifier drives a regenerative latch, and a 7-bit current trim on the
preamplifier outputs cancels the comparator offset. The trim is found by a binary search at every
release of reset, before the first conversion, so the comparator is calibrated at every power-up
without test access or a stored trim.

One SystemVerilog engine runs the trim search and then the conversions, one every 16 clocks of the
16 MHz clock that you supply. The reference (1.2 V) and the bias current (10 µA) also come from
outside, so full scale is 2.4 Vpp differential and one LSB is 2.34375 mV. In request mode the
converter idles in standby between readings, wakes in one clock, and can average 2 to 16
conversions into one reading.

The summary below is taken from the whole sign-off run that CI made on a clean clone on 25 December
2026 at 21:07 UTC, on commit 5dc33b1 (CI 21:07 in the table), with every analog leaf drawn and
simulated as extracted. A figure is the worst over the corners and mismatch samples that its
condition names.

| Figure | Value | Condition | Source |
|---|---|---|---|
| Resolution | 10 bit | offset binary | design |
| Sample rate | 1 MS/s | 16 MHz clock, 16 clocks a conversion | design |
| ENOB | 9.90 bit | near-Nyquist full-scale tone, worst of 5 samples at each of three corners (fast) | model, CI 21:07 |
| Sine record on transistors | SFDR 69.3 dB, every code within 1 LSB of the source | 64 noiseless conversions of a coherent near-Nyquist tone at typical, which are too few for an ENOB. The model gives SFDR 72.2 dB on the same record | extracted leaves, `make sine_record`, 25 December 2026 |
| DNL | 0.31 LSB | largest magnitude, worst of the same 15 samples | model, CI 21:07 |
| Power at 1 MS/s | 333 µW | typical: AVDD 1.8 V × 166.1 µA and VREF 1.2 V × 28.0 µA. DVDD and the 10 µA of IREF are not included | `converter` bench, CI 21:07 |
| Walden figure of merit | 349 fJ per conversion step | FoM = P / (2^ENOB × fs), with the typical power above and the worst model ENOB | the rows above |
| Idle in standby | 16.8 µA from AVDD, 14.4 µA from VREF | typical, request mode | `request` bench, CI 21:07 |
| Power-up time T_pu | 20 µs | RST_N low after AVDD, VREF and IREF are in range; the bias settles in 12.9 µs at slow | `start_up` bench, CI 21:07 |
| Area of the analog leaves | 111,025 µm² | the DAC 46,761, its drivers 12,382, the trim DAC 34,646, the bias 11,066 and the comparator 6,170 µm², drawn and extracted. The engine, placed and routed by the stock flow for its timing, is 131.4 µm square (17,262 µm²). The macro is not assembled yet, so no macro area is given | layout and `flow` bench, CI 21:07 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD, DVDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | °C |
| VREF | | 1.2 | | V |
| IREF, sourced into the pin | | 10 | | µA |
| Input common mode | | 0.6 | | V |
| Clock | | 16 | | MHz |
| Sample rate | | 1 | | MS/s |

The figures in this datasheet are given at three corners: typical (tt, 1.8 V, 27 °C), slow (ss,
1.62 V, -40 °C, resistors and capacitors high) and fast (ff, 1.98 V, 105 °C, resistors and
capacitors low).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VINP, VINN | analog input | 0 to 1.2 V each, common mode 0.6 V | differential input, sampled on the bottom plates |
| VREF | analog input | 1.2 V | DAC reference and the VCM divider |
| IREF | analog input | 10 µA sourced into the pin | the only bias input, sunk to VSS by an NMOS diode |
| CLK | digital input | 16 MHz, 50 % duty | conversion and calibration clock |
| RST_N | digital input | active low, asserted asynchronously | calibration starts at its release |
| CODE[9:0] | digital output | | conversion result, offset binary |
| VALID | digital output | | high for one clock when CODE is new |
| CAL_DONE | digital output | | high once calibration has finished |
| TRIM[6:0] | digital output | | trim code found by calibration, for test |
| CONTINUOUS, START, AVERAGE[2:0], CAL_REQ | digital input | | request mode, averaging and recalibration, tied high, low, low and low for continuous conversion (see Request mode and averaging) |
| BUSY, MEAN[13:0], MEAN_VALID | digital output | | state and result of a reading (see Request mode and averaging) |
| AVDD | supply | 1.62 to 1.98 V | analog supply |
| DVDD | supply | 1.62 to 1.98 V | engine supply, which feeds nothing else |
| VSS | ground | | one ground for both supplies |

The engine and the analog part meet at the signals below, which are the ports of
`spice/gunsar_top.spice` and of `rtl/gunsar_engine.sv`. They are not pins of the macro, but the
testbenches probe them and you will see them in the waveforms.

| Signal | Engine port | Driven by | Function |
|---|---|---|---|
| SAMPLE | `sample` | engine | high while the top plates are held on VCM. Its fall is the sampling instant |
| TRACK | `track` | engine | high while the bottom plates follow the inputs |
| CONNECT | `connect` | engine | lets the bottom plates reach VREF and VSS. The DAC driver holds it back until the input switches are off |
| UPP[8:0], UPN[8:0] | `up_p`, `up_n` | engine | bit n high ties Cn of that side to VREF, low ties it to VSS |
| EN | `en` | engine | arms the latch for the next rising clock edge |
| TRIM[6:0], CENTRE | `trim`, `centre` | engine | trim code and the centring cell |
| DOUT | `dout` | comparator | decision, high when the N top plate is above the P top plate by more than the threshold |
| STANDBY | `standby` | engine | high while idle in request mode. Opens the preamplifier tail and the trim cells |

## Timing

### Conversion

A conversion takes 16 clocks. Clock n below is the n-th rising edge since the conversion began, and
its falling edge is the one that follows it.

| Clock | Edge | Signals | Action |
|---|---|---|---|
| 0 | rising | SAMPLE rises | top plates on VCM |
| 0 | falling | TRACK rises | bottom plates on the inputs |
| 4 | rising | SAMPLE falls, CONNECT rises | top-plate switches open, which is the sampling instant |
| 4 | falling | TRACK falls, UPP8 and UPN8 rise | bottom plates leave the inputs and take the D9 trial state once the input switches are off |
| 5 to 14 | falling | EN high | latch armed for the next rising edge |
| 6 to 15 | rising | DOUT | the latch fires, D9 at clock 6 and D0 at clock 15 |
| 6 to 14 | falling | UPP, UPN | the engine takes D9 to D1 and opens the next trial, leaving 31 ns for the DAC to settle |
| 15 | falling | CODE, VALID, CONNECT falls | D0 is taken, CODE is updated, VALID rises for one clock and the DAC is released |

The result of the input sampled at clock 4 appears 11.5 clocks later (719 ns). Each bit's bottom
plates are switched as follows, and the ideal code is floor(Vdiff/LSB) + 512, clamped to 0 and
1023, where Vdiff = VINP − VINN.

| Bit state | Side P | Side N |
|---|---|---|
| not yet tried | VSS | VSS |
| on trial | VREF | VREF |
| decided 1 | VREF | VSS |
| decided 0 | VSS | VREF |

### Calibration

Clock n below counts rising edges after RST_N is released, and k = 0 to 6 is the trim bit on trial,
from TRIM6 (k = 0) down to TRIM0 (k = 6).

| Clock | Edge | Action |
|---|---|---|
| 1, 2 | rising | the release passes a two-stage synchroniser |
| 3 + 4k, 4 + 4k | rising | top plates sampled on VCM with both sides in the D9 trial state, TRIM[6−k] on trial |
| 5 + 4k | rising | top-plate switches open |
| 5 + 4k | falling | EN rises |
| 6 + 4k | rising | the latch fires once |
| 6 + 4k | falling | TRIM[6−k] is cleared if DOUT is high, and the next bit is set on trial |
| 30 | falling | CAL_DONE rises, CENTRE is set and the DAC is released |
| 31 | rising | clock 0 of the first conversion |
| 46 | falling | the first VALID |

The centring cell of half a unit current sits on the negative side during the search and on the
positive side afterwards, so that the residual offset lies within half a trim step.

## Using the converter

### Power-up and reset

Apply AVDD, DVDD, VREF and IREF with RST_N low and CLK running. RST_N must stay low for the
power-up time T_pu = 20 µs after AVDD, VREF and IREF are all within their ranges, and again after any
interruption of AVDD, VREF or IREF. The bias needs that long. The trim cells' gate line carries
about 40 pF, which only the trim reference current of 5 µA pulls into place, while the trim search
decides within 2 µs of the release. A search started earlier trims with too little trim current and
ends near one end of its range.

| Power-up, from a 1 µs ramp of AVDD and VREF with IREF on | Typical | Slow | Fast |
|---|---|---|---|
| Preamplifier tail current within 2 % | 1.00 µs | 1.05 µs | 1.00 µs |
| Trim current within 2 % | 12.80 µs | 12.91 µs | 12.70 µs |
| VCM within 2 % | 2.33 µs | 2.57 µs | 2.10 µs |

The table comes from the `start_up` bench on the extracted comparator, trim DAC and bias in the CI
run of 25 December 2026 at 21:07 UTC. T_pu leaves 7.1 µs of margin over the slowest of them. The
converter at slow, started from AVDD = 0 with RST_N released 20 µs after the start of the ramp
(`make power_up`, on the schematic leaves), calibrated in 30 clocks to the trim code that it finds
from the operating point. The
search then runs at the common mode of the conversions. While RST_N is low, TRIM sits at
mid-code (64), CAL_DONE, VALID and CODE are low, and the latch fires on every clock, so the
untrimmed comparator can be read on DOUT.

### Separate AVDD and DVDD

AVDD and DVDD may each lie anywhere within 1.62 to 1.98 V. The engine's outputs drive gates on
AVDD, so when DVDD is below AVDD those gates are partly on and AVDD draws more current. The
converter bench was run at both extreme splits on the extracted leaves on 25 December 2026:

| Corner | AVDD | DVDD | AVDD current at 1 MS/s | Codes of the eight levels |
|---|---|---|---|---|
| ff, 105 °C | 1.98 V | 1.62 V | 244.4 µA | exact |
| ss, −40 °C | 1.62 V | 1.98 V | 155.3 µA | exact |

With equal supplies the same bench gave 189.2 µA at fast on the extracted leaves. Both split
currents stay within the specification's 400 µA. The runs are in GUNSAR results, Split supplies
and power-up, with those on the schematic leaves before and after the trim DAC's MSB nets were
renamed.

### Calibration

Calibration starts at the release of RST_N and needs no action from you. TRACK stays low throughout,
so the inputs are never connected and need not be held at the common mode. The converter testbench
drives its first level, close to negative full scale, through calibration. CAL_DONE rises 30 clocks
after the release. The trim found is held until the next reset and can be read on TRIM[6:0]. To
calibrate again, for example after a large change of temperature, pull RST_N low and release it.

### Reading the code

Take CODE on the rising edge of CLK at which VALID is high. CODE changes only on the falling edge of
clock 15 and then holds for 16 clocks.

### Input and reference

Drive VINP and VINN around a common mode of VREF/2 (0.6 V), each within 0 to 1.2 V. A common-mode
error narrows the usable range. Each side samples onto about 5.2 pF at typical (6.2 pF at slow and
4.3 pF at fast) through its input switches, as the model's DAC runs measured on the extracted DAC in
the CI run of 25 December 2026 at 13:01 UTC, and every testbench drives the inputs through 100 Ω.
The bottom plates follow the input with a delay of 1.99 to 2.28 ns over 0 to 1.2 V at slow, a
spread of 0.29 ns, in `make tracking` on the extracted DAC, and of 1.59 to 1.79 ns at typical and
1.40 to 1.57 ns at fast in the model's small-signal runs of that CI run. Only the input at the
sampling instant counts, so the input may move while the DAC resolves the code.

Every testbench supplies VREF from 1.2 V through 20 Ω and sources 10 µA into IREF. The VCM divider
draws about 14 µA from VREF (12.6 to 16.9 µA over the passives in the `bias_op` crossing runs of
GUNSAR results, on the schematic), and the IREF pin sits near 0.6 V.

## Request mode and averaging

With CONTINUOUS high and START, CAL_REQ and AVERAGE low, the converter runs exactly as above, and
every row of the specification is judged that way. A telemetry host that reads the converter only
now and then can instead set CONTINUOUS low. The converter then idles in standby and takes a
reading on each request, and a reading can average 2 to 16 conversions.

### Pins of the modes

| Pin | Direction | Function |
|---|---|---|
| CONTINUOUS | digital input, static | 1: a conversion every 16 clocks. 0: request mode, with standby between readings |
| START | digital input | in request mode, a rising edge requests a reading. Sampled on the rising clock edge |
| AVERAGE[2:0] | digital input, static | a reading is 2^AVERAGE conversions, 1 to 16. Values above 4 act as 4. Taken when the reading starts |
| CAL_REQ | digital input | a rising edge requests a new offset search. Sampled on the rising clock edge |
| BUSY | digital output | high from an accepted START or CAL_REQ until its MEAN_VALID or CAL_DONE, through any request held meanwhile |
| MEAN[13:0] | digital output | the sum of the reading's codes shifted left by 4 − AVERAGE, so that MEAN/16 is the mean code at every AVERAGE |
| MEAN_VALID | digital output | high for one clock when MEAN is new |

STANDBY is not a pin. The engine drives it to the comparator and the trim DAC, high only while idle
in request mode. It opens the preamplifier tail (80 µA) and every trim cell (50 µA), while the
diodes that hold the two PMOS gate lines keep their 10 µA and 5 µA, so the gate lines never move and
the converter wakes in one clock. The latch stays disarmed, the bottom plates track the inputs and
the top plates sit on VCM, so a reading needs no extra acquisition time. The trim code stays in the
engine, so a wake needs no new search.

### Requests in each state

A request is a rising edge of START or CAL_REQ, that is a high level at a rising clock edge after a
low one. A pin held high through reset must fall before it counts.

| State | START edge | CAL_REQ edge |
|---|---|---|
| idle, in standby | wake, then the reading | wake, then the search |
| wake or search | held (one), and the reading follows the search | ignored while a search is pending or running |
| reading | ignored | held until MEAN_VALID, then the search |
| continuous mode | ignored | held until the end of the conversion in progress |

Every search, from reset or on request, starts from TRIM_MID with CENTRE cleared, as the power-up
search does. A change of CONTINUOUS takes effect at the end of the conversion in progress. In
continuous mode MEAN updates after every 2^AVERAGE conversions, and the group starts again after a
search. RST_N low holds STANDBY low, clears every request and starts the power-up search at its
release.

### Timing of a reading

Clock n counts rising edges from the one that takes START (n = 0), and A is the value of AVERAGE,
at most 4.

| Clock | Edge | Action |
|---|---|---|
| 0 | rising | STANDBY falls and the wake of one clock begins |
| 0 | falling | BUSY rises |
| 1 | rising | SAMPLE rises, which is clock 0 of the first conversion |
| 16 × 2^A | falling | the last CODE and VALID, MEAN and MEAN_VALID. BUSY falls |
| 16 × 2^A + 1 | rising | STANDBY rises again, unless a request is held |

A reading of one conversion therefore takes 17 clocks (1.06 µs) from START to standby, and the
fastest reading rate is 16 MHz / 17, about 0.94 readings per µs. A search on request follows the same
wake: it begins at clock 1 and CAL_DONE rises at the falling edge of clock 28. The wake of one clock
is set by the wake bench at slow, where the comparator's offset one clock after the release lies
0.069 mV (0.029 LSB) from its steady value, against the 0.1 LSB of its row, in the CI run of
25 December 2026 at 21:07 UTC on the extracted leaves (0.087 mV at typical and 0.084 mV at fast).
There the tail current was within 2 % of its final value at the first clock after the release and
the trim current 78 ns after it, both before SAMPLE rises.

### Standby current and power

The request bench takes the idle currents from its transient: the mean over each of its six
standby windows, each from 250 ns after STANDBY rises to its fall (the shortest 1.06 µs), and the
highest of the six, in the CI run of 25 December 2026 at 21:07 UTC on the extracted leaves. The AVDD current is held
to 20 µA at typical by the `standby_current` row. At typical and slow it is mostly the 10 µA and
5 µA that the two PMOS reference diodes keep. At fast (105 °C) leakage adds about 16 µA: the wake
bench of the same run, which holds only the bias, comparator and trim, drew 22.0 µA there, so about
10 µA of it flows in the other blocks. The VREF current is the VCM divider's, and IREF carries the
bias input of the operating conditions. The row holds only typical, as the plan budgets it.

| Corner | AVDD | VREF | IREF |
|---|---|---|---|
| typical | 16.8 µA | 14.4 µA | 10.0 µA |
| slow | 16.5 µA | 13.5 µA | 10.0 µA |
| fast | 31.7 µA | 15.6 µA | 10.0 µA |

The AVDD power at a reading rate f follows from the idle current and the charge of a reading:
P = AVDD × (I_idle + Q_reading × f). At typical, Q_reading is 148.7 pC above the idle current for a
reading of one conversion (166.6 pC in all from START to MEAN_VALID). An averaged reading takes
about 2^AVERAGE times that charge.

![AVDD power against reading rate](img/power_rate.png)

AVDD power against the reading rate in request mode at typical, with one conversion a reading, from
the idle current and the charge of a reading that the `request` bench gave in the CI run of
25 December 2026 at 21:07 UTC. The line ends at the fastest rate, one reading every 17 clocks. The
rows below follow from the same two figures. For comparison, continuous conversion at 1 MS/s draws
166.1 µA from AVDD in the same run.

| Readings per second | AVDD current | AVDD power |
|---|---|---|
| 0 (idle) | 16.85 µA | 30.3 µW |
| 1,000 | 17.00 µA | 30.6 µW |
| 10,000 | 18.34 µA | 33.0 µW |
| 100,000 | 31.72 µA | 57.1 µW |
| 941,176 (16 MHz / 17) | 156.8 µA | 282.3 µW |

### Averaging

The mean of 2^AVERAGE codes reduces noise that changes from one conversion to the next, such as
supply and sensor noise at the input, by up to the square root of the count. It adds no resolution
to a quiet DC input, because every conversion then gives the same code. On the model with a seeded
input noise of 1 LSB rms on a DC level, the standard deviation of 16-conversion means was 0.240 to 0.257 of that of single codes over 5
samples at each of three corners (ideal 0.25, limit of the `averaging_gain` row 0.3), in the CI run
of 25 December 2026 at 21:07 UTC.

## Specification

Every figure below comes from the whole sign-off run that CI made on a clean clone on 25 December
2026 at 21:07 UTC on commit 5dc33b1 (`signoff run` on `signoff/gunsar.toml`,
`signoff/gunsar_cdac.toml` and `signoff/gunsar_comparator.toml` inside `.ci/run`, which ended
`277 passed, 0 failed` with `SIGNOFF PASS` for all three). The limits are the specification's, and
the rows marked as the project's own are checks that the project added. The figure is the worst
over the corners that the row names and over its mismatch samples. The netlist column says what was
simulated.

| Netlist | Meaning |
|---|---|
| extracted leaves | every analog leaf extracted by Magic from its layout, capacitance only, the trim DAC and the drivers without their shorted dummies and capacitors under 0.1 fF, and the wires between the leaves as estimated loads |
| model | the real-number model with its parameters from the block testbenches on the extracted leaves |
| RTL | the engine in Icarus Verilog |
| layout | the drawn leaves, or for the flow rows the placed and routed engine |

Note that signoff's own tables label these runs "configured", because two leaves are simulated
from the project's reduced extraction.

| Row | Bench | Limit | Figure | Worst at | Netlist | Run |
|---|---|---|---|---|---|---|
| offset_after_trim, 20 seeds a corner | comparator_trim | at most 1 LSB | 0.44 LSB | typical | extracted leaves | CI, 25 Dec 2026, 21:07 |
| offset_before_trim, 20 seeds a corner | comparator_trim | reported | -14.0 to 6.3 mV | fast | extracted leaves | CI, 25 Dec 2026, 21:07 |
| calibration_clocks | converter | at most 64 clocks | 30 clocks | every corner | extracted leaves | CI, 25 Dec 2026, 21:07 |
| dc_levels, eight levels within 90 % of full scale | converter | at most 2 LSB | 0 LSB | every corner | extracted leaves | CI, 25 Dec 2026, 21:07 |
| conversion_threshold, into code 711 (own) | converter | at most 0.5 LSB | 0.25 LSB | fast | extracted leaves | CI, 25 Dec 2026, 21:07 |
| supply_current, at 1 MS/s | converter | at most 400 µA at typical | 166.1 µA | typical | extracted leaves | CI, 25 Dec 2026, 21:07 |
| model_agreement, eight DC levels | converter | at most 1 LSB | 0 LSB | every corner | model and extracted leaves | CI, 25 Dec 2026, 21:07 |
| model_agreement_exact, eight DC levels (own) | converter | at most 0 LSB | 0 LSB | every corner | model and extracted leaves | CI, 25 Dec 2026, 21:07 |
| transition_agreement, into code 711 (own) | converter | at most 0.25 LSB | 0.25 LSB | fast | model and extracted leaves | CI, 25 Dec 2026, 21:07 |
| convert_typical, near-Nyquist sine | sine | at most 2 LSB at typical | 0 LSB | typical | extracted leaves | CI, 25 Dec 2026, 21:07 |
| convert, near-Nyquist sine | sine | at most 2 LSB | 1 LSB | fast | extracted leaves | CI, 25 Dec 2026, 21:07 |
| supply_ripple, 50 mVpp at 10 MHz on AVDD | ripple | at most 1 LSB at slow and fast | 0.125 LSB | slow | extracted leaves | CI, 25 Dec 2026, 21:07 |
| supply_ripple_edges, edges 2 ns before the deciding clocks (own) | ripple_edges | at most 1 LSB at slow and fast | 0.125 LSB | slow, fast | extracted leaves | CI, 25 Dec 2026, 21:07 |
| enob, 5 samples a corner | model | at least 9.0 bit | 9.897 bit | fast | model | CI, 25 Dec 2026, 21:07 |
| enob_stretch (stretch) | model | at least 9.5 bit | 9.897 bit | fast | model | CI, 25 Dec 2026, 21:07 |
| dnl_stretch (stretch) | model | at most 0.5 LSB | 0.31 LSB | typical | model | CI, 25 Dec 2026, 21:07 |
| averaging_gain, 16-conversion means, 5 samples a corner (own) | model | at most 0.3 | 0.257 | typical | model | CI, 25 Dec 2026, 21:07 |
| wake_offset_shift, one clock after standby (own) | wake | at most 0.1 LSB | 0.037 LSB | typical | extracted leaves | CI, 25 Dec 2026, 21:07 |
| request_first_conversion, after each wake (own) | request | at most 2 LSB | 0 LSB | every corner | extracted leaves | CI, 25 Dec 2026, 21:07 |
| request_mean, MEAN against the codes (own) | request | none | none | every corner | extracted leaves | CI, 25 Dec 2026, 21:07 |
| standby_current, AVDD idle in standby (own) | request | at most 20 µA at typical | 16.8 µA | typical | extracted leaves | CI, 25 Dec 2026, 21:07 |
| logic_reset, outputs unknown after reset | logic | none | none | one run, no corner | RTL | CI, 25 Dec 2026, 21:07 |
| logic_bench, failures of the benches around the model | logic | none | none | one run, no corner | RTL and model | CI, 25 Dec 2026, 21:07 |
| flow_drc, routing violations | flow | none | none | one run | layout | CI, 25 Dec 2026, 21:07 |
| flow_antenna, antenna violations | flow | none | none | one run | layout | CI, 25 Dec 2026, 21:07 |
| setup_slack_slow, 5 % derate | flow | at least 0 ns | 0.540 ns | slow Liberty | layout | CI, 25 Dec 2026, 21:07 |
| setup_slack_margin, 5 % derate (own) | flow | at least 0.5 ns | 0.540 ns | slow Liberty | layout | CI, 25 Dec 2026, 21:07 |
| hold_slack_slow, 5 % derate | flow | at least 0 ns | 0.468 ns | slow Liberty | layout | CI, 25 Dec 2026, 21:07 |
| setup_slack_fast, 5 % derate | flow | at least 0 ns | 2.057 ns | fast Liberty | layout | CI, 25 Dec 2026, 21:07 |
| hold_slack_fast, 5 % derate | flow | at least 0 ns | 0.201 ns | fast Liberty | layout | CI, 25 Dec 2026, 21:07 |
| dac_levels, drawn DAC and drivers alone | cdac_levels | at most 2 LSB | 0.20 LSB | slow | extracted DAC and drivers | CI, 25 Dec 2026, 21:07 |
| core_offset_after_trim, 5 seeds a corner | comparator_trim | at most 1 LSB | 0.44 LSB | typical | extracted comparator, trim DAC and bias | CI, 25 Dec 2026, 21:07 |
| start_up, from AVDD = 0 | start_up | at most 20 µs | 12.91 µs | slow | extracted comparator, trim DAC and bias | CI, 25 Dec 2026, 21:07 |
| DRC of every leaf, KLayout deck and Magic | signoff | no error | no error |  | layout | CI, 25 Dec 2026, 21:07 |
| LVS of every leaf | signoff | match | matched |  | layout | CI, 25 Dec 2026, 21:07 |
| Area of the leaves | signoff | reported | 111,025 µm² |  | layout | CI, 25 Dec 2026, 21:07 |

The model rows take the model's parameters from block simulations that the same run made at each
corner and mismatch sample, among them the charge that the top-plate switches leave on the plates.
The model read every level as the transistors did at every corner. Its transition into code 711 lies
at the ideal input at every corner, and the transistors' lies there at typical and slow and a
quarter LSB below it at fast, so `transition_agreement` is at its limit of 0.25 LSB there, which
is one step of the bench. The per-corner figures are in GUNSAR results, Sign-off rows. The macro
has no feedback amplifier, and its one start-up row, `start_up`, holds the bias of the drawn core.

## Curves

The plots are drawn by `make plots` from the spec folder of a whole sign-off run, and each caption
names the run that made its data.

### Conversion of a near-Nyquist sine

![Sine codes at typical](img/sine_typical.png)

Sixteen conversions of a 437.5 kHz sine of 1.17 V peak at typical, against the ideal input. From
the `sine` bench of the CI run of 25 December 2026 at 21:07 UTC, on the extracted leaves.

### DC levels

![Code error of the eight DC levels](img/dc_levels.png)

Code error of the eight DC levels against the ideal code at typical, slow and fast, every one
0 LSB, so the markers overlap. From the `converter` bench of the CI run of 25 December 2026 at
21:07 UTC, on the extracted leaves.

### Comparator offset before and after trim

![Comparator offset before and after trim](img/offset_trim.png)

Offset of the comparator with the trim at mid-code, and the magnitude left after calibration, for
20 mismatch seeds at each of typical, slow and fast. From the `comparator_trim` bench of the CI run
of 25 December 2026 at 21:07 UTC, on the extracted leaves.

### Spectrum and linearity on the model

![Model spectrum at fast](img/model_spectrum.png)

Spectrum of 4096 conversions of a 437.7 kHz tone (bin 1793) of 1.17 V peak on the model, at the
corner and sample of the lowest ENOB (fast, sample 5, 9.90 bit). The model's parameters come from
the block simulations of that run and sample, on the extracted leaves, with the comparator noise
estimated from `.noise`.

![Model DNL and INL at fast](img/model_linearity.png)

DNL and INL against code from a ramp of 16 conversions a code on the same model run, so the DNL is
resolved to 1/16 LSB. Both plots come from the `model` bench of the CI run of 25 December 2026 at
21:07 UTC.

### Layouts of the leaves

![Capacitor DAC layout](img/cdac_layout.png)

The drawn DAC, 46,761 µm², as written by `make layout` and drawn by `make picture`. Each side is a
common-centroid grid of 32 by 16 units in a ring of dummy units, with the switches in one row under
the arrays.

![DAC driver layout](img/drive_layout.png)

The DAC drivers, 422.6 × 29.3 µm, one slice a bit under that bit's switches, side N mirrored.

![Comparator layout](img/comparator_layout.png)

The comparator, 59.2 × 104.2 µm, with the input pair as a common-centroid quad on the cell's axis,
INP and INN on the upper edge and TRIMP and TRIMN on the lower edge.

![Trim DAC layout](img/trim_layout.png)

The trim DAC, 224.9 × 154.1 µm, with its units in one array inside a ring of dummy units and every
cell centred on the array.

![Bias layout](img/bias_layout.png)

The bias, 112.0 × 98.8 µm, with the mirror units in one row and the VCM capacitors in one block.

## Limits of use

The converter was simulated only at an input common mode of 0.6 V. The comparator alone was
calibrated at 0.6 V and then held at 0.5 and 0.7 V of common mode at slow, where its offsets were
0.32 and 0.35 LSB (`comparator_trim --at vcm_in=0.5,0.7`, on the schematic, recorded in GUNSAR
results, Review runs). The trim is found once, at reset, and no run covers a change of temperature or
supply after calibration, although a host can repeat the search with CAL_REQ after one. The inputs were always driven through 100 Ω and VREF through 20 Ω, so a
higher source impedance is not covered. The transient runs have silent devices, so no figure above
includes noise. The model carries kT/C and a comparator noise that is an estimate from `.noise`
of the preamplifier alone.

Every analog leaf is drawn and simulated as extracted by Magic, with capacitance only, so wire
resistance and the drop along the supply lines are not in any figure. The wires between the leaves
are estimated loads in the top level, since the core that joins them is not drawn yet. The engine
has been placed and routed by the stock OpenROAD flow on sky130hd as a check of its timing, and its
layout is not part of the macro.
Its setup slack at the slow corner is 0.54 ns against a budget of 3 ns from the launching edge for
every control, in the CI run of 25 December 2026 at 21:07 UTC. Gain calibration of the MSB capacitors is not part of this release.

In request mode the whole circuit was simulated with six standby windows a run, one run a corner,
the shortest lasting 1.06 µs after its first 250 ns. A longer idle is covered by the wake bench, which starts from the standby operating
point: the reference diodes keep their currents, so no node drifts while idle. Every first
conversion after a wake gave its own code at every corner in the CI run of 25 December 2026 at
21:07 UTC.

At ff, 105 °C and AVDD of 1.62 V the preamplifier gain is 3.91, below the 4 to 8 of the design
plan. The converter read every level exactly there on the extracted leaves, with a trim that
calibrated in 30 clocks, and so it did with the passives high and low at typical (GUNSAR results,
Crossings on the extracted leaves).

## Open items

Each item below stands in `signoff/pending`. None is a limit of the specification.

| Item | State |
|---|---|
| supply_ripple_mismatch | the design review asks for ripple on a part calibrated about 25 trim steps off centre. The kit's mismatch gave at most 9 steps over 20 seeds, ripple at those extreme seeds moved the mean code by at most 0.125 LSB on the first design, and signoff overrides a scaled mismatch draw, so the case is covered only by block runs |
| cpu_budget | the whole CI of 25 December 2026 at 21:07 UTC, with every leaf drawn and extracted, took 249.3 CPU minutes and 55.5 minutes on eight cores against the plan's 150 CPU minutes. Every whole-circuit run (378 to 1,287 s) is over the plan's 6 minutes, one `comparator_trim` seed (23 to 38 s) over its 20 s and one model sample (81 to 120 s) over its minute, after the reduced extraction of the trim DAC and the drivers took 21 to 31 % off |
| avdd_decoupling | review finding R15: the assembled macro needs its own AVDD decoupling and one run from a supply with bond-wire inductance. The macro is not assembled |
| hard_macro | the macro `gunsar` with its drawn core, supply straps, views and pin test (review findings H2 to H9) is not assembled yet |
| sleep_state | a sleep state that also turns off the reference diodes and the VCM divider is not built |
| msb_gain_calibration | gain calibration of the MSB capacitors is not built |
| test_logic:modes-search-no-wake | a listed miss: the planted wake fault of a search that waits one clock equals the engine since the wake became one clock, so the request mode bench finds nothing in it. A search straight from standby and a wake one clock too long are planted beside it and caught |

## Blocks

| Block | Contents |
|---|---|
| `gunsar_cdac` | 2 × 512 units of `cap_mim_m3_1`, 2 µm × 2 µm, with a ring of dummy units. LVT transmission gates of 1.6 µm (NMOS) and 1.2 µm (PMOS) per unit to the inputs, scaled TGs to VREF and VSS, and NMOS top-plate switches of 4 µm with half-width dummies and an 8 µm short between the plates. Drawn by `layout/gunsar_cdac.tcl`, 46,761 µm² |
| `gunsar_cdac_drive` | the sample, track and connect buffers, a gate that holds CONNECT back until the input switches are off, and a NAND3 and NOR3 non-overlap per bit for the reference and ground switches. Drawn by `layout/gunsar_cdac_drive.tcl` under the DAC's switch row, 12,382 µm² |
| `gunsar_comparator` | PMOS-LVT pair of 4 × 45/0.5 µm a side, each drawn as four fingers, on an 80 µA tail, `res_high_po` loads of about 11 kΩ, a PMOS-input StrongARM latch whose tail is reset with its other nodes, a NOR set-reset latch and an output buffer. A PMOS switch of 80/0.15 µm on the drain side of the tail mirror opens in standby. Drawn by `layout/gunsar_comparator.tcl`, 6,170 µm² |
| `gunsar_trim` | PMOS unit cells of 2.5/20 µm, each cell one device with a finger per unit, seven unary cells of 16 units for the three MSBs, binary cells of 8, 4, 2 and 1 units and a half-unit centring cell, each steered by an LVT switch pair behind a regular-threshold switch that opens in standby. A MOS capacitor of 38 units on the gate line takes back the channel charge that the cells give up at a wake. Iu is about 0.38 µA and the step about 1.17 mV at typical. Drawn by `layout/gunsar_trim.tcl`, 34,646 µm² |
| `gunsar_bias` | NMOS diode for IREF with mirrors of 10 µA for the comparator tail and 5 µA for the trim reference, and VCM from four 21 kΩ `res_high_po` units decoupled by about 11.5 pF of MIM. Drawn by `layout/gunsar_bias.tcl`, 11,066 µm² |
| `gunsar_engine` | the search engine in `rtl/gunsar_engine.sv`, with the request mode, standby, averaging and the search on request, co-simulated with the analog blocks through `d_cosim` and Icarus Verilog |
