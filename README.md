# GUNSAR

GUNSAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for SKY130.
It samples each input passively on the bottom plates of a 512-unit MIM capacitor array, resolves
one bit per clock with a preamplified regenerative latch, and calibrates the comparator offset with
a 7-bit current trim at every power-up. One SystemVerilog engine runs the trim search after reset
and then converts every 16 clocks of the 16 MHz bench clock. It is the telemetry converter of a
processor die, reading supply and sensor voltages next to switching logic. In its request mode it
idles in standby at about 17 µA of AVDD, wakes in one clock for each reading, averages 2 to 16
conversions on request and searches its trim again when asked.

```
            VREF   IREF
              |      |
        +-----v------v-----+            VCM
        |    gunsar_bias   |-------------------------------+
        +---+----------+---+                               |
       ITAIL|          |ITRIM                              |
            |     +----v-----------+                       |
            |     |  gunsar_trim   |<-- TRIM[6:0], CENTRE  |
            |     +---+--------+---+                       |
            |    TRIMP|        |TRIMN                      |
        +---v---------v--------v---+    TOPN, TOPP   +-----v--------+
 CLK -->|    gunsar_comparator     |<----------------|  gunsar_cdac |<-- VINP, VINN, VREF
  EN -->|  preamp, latch, SR, buf  |                 | 2 x 512 MIM  |<-- SAMPLE, TRACK, CONNECT,
        +------------+-------------+                 +--------------+    UPP[8:0], UPN[8:0]
                     | DOUT
                     v
        +--------------------------+
        |  gunsar_engine (logic)   |--> CODE[9:0], VALID, CAL_DONE, TRIM[6:0],
        +--------------------------+    BUSY, MEAN[13:0], MEAN_VALID
           ^                    |
           |                    +--> STANDBY to the comparator and trim
  CONTINUOUS, START, AVERAGE[2:0], CAL_REQ
```

## Results

Every figure below comes from the whole sign-off run that CI made on a clean clone on 25 December
2026 at 21:07 UTC on commit 5dc33b1 (`signoff run` on `signoff/gunsar.toml`,
`signoff/gunsar_cdac.toml` and `signoff/gunsar_comparator.toml`, inside `.ci/run`), which ended
`277 passed, 0 failed` with `SIGNOFF PASS` for all three. Every analog leaf is drawn, and every
bench simulated the leaves as extracted by Magic from their layouts, capacitance only, with the
wires between the leaves as estimated loads ("extracted leaves" in the netlist column). The trim
DAC and the DAC drivers are simulated from their extraction without shorted dummies and
capacitors under 0.1 fF. The limits are the specification's, "own" marks the project's own rows,
and "model" marks figures of the real-number model with its parameters simulated in the same run
at each corner and sample. The per-corner figures and run times are in GUNSAR results, Sign-off
rows and Run times, and the datasheet gives the same table with its plots. No block has feedback,
and the bias's start-up is held by the `start_up` row. That CI run took 249.3 CPU minutes, over
the plan's 150, which `signoff/pending` records.

In short, from the same run (CI 21:07), as at the start of the datasheet:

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

![Sine codes at typical](doc/img/sine_typical.png)
![Comparator offset before and after trim](doc/img/offset_trim.png)
![DC levels at three corners](doc/img/dc_levels.png)
![Model spectrum at fast](doc/img/model_spectrum.png)
![Model DNL and INL at fast](doc/img/model_linearity.png)
![AVDD power against reading rate at typical](doc/img/power_rate.png)
![Capacitor DAC layout](doc/img/cdac_layout.png)
![Comparator layout](doc/img/comparator_layout.png)
![Trim DAC layout](doc/img/trim_layout.png)
![Bias layout](doc/img/bias_layout.png)
![DAC driver layout](doc/img/drive_layout.png)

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

## Using it

You need the tools that the machine image provides: ngspice 45 with XSPICE `d_cosim` and the
Icarus Verilog bridge (`ivlng`), Icarus Verilog 13, Tcl 8.6 with tcllib, GNU make, Magic, Netgen and
KLayout with its Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

To calibrate and convert at the typical corner and print the codes:

    make run

It exits 0 when the converter calibrated and gave its eight codes, and fails with the reason when it
did not.

`make layout` draws the five analog leaves into `build/gds/` and writes the reduced extractions of
the trim DAC and the DAC drivers into `build/reduced/` with `signoff extract`, in about 25 seconds.
Every bench simulates the leaves as extracted. `make run` and the review runs build them first.
`make picture` redraws the DAC's layout picture with KLayout.

To run the measurement tests and the whole sign-off of every configuration, as CI does:

    make check

`make run CORNER=slow` picks another corner. `make model` runs the model bench at `$(CORNER)`:
block simulations of the extracted DAC and comparator at that corner, then the real-number
model on a near-Nyquist tone and a slow ramp, printing `enob` and `dnl_lsb`. `make logic` runs the
engine's reset test and the self-checking testbench around the model, and `make flow` takes the
engine through the stock OpenROAD flow on sky130hd and prints its violations and slacks. The review
runs are `make tracking`,
`make cdac_settle`, `make comparator_step`, `make trim_steps`, `make calibration`,
`make bottom_float`, `make wake` (the offset shift one clock after a wake from standby, at slow),
`make request` (readings in request mode at `$(CORNER)`), `make start_up` (the tail and trim
currents of the drawn comparator, trim DAC and bias from AVDD = 0, at three corners), `make power_up`
(calibration at slow from AVDD = 0 with RST_N released after 20 µs), `make split_supply` (the
converter with AVDD and DVDD 0.36 V apart, each way round) and `make sine_record` (ENOB and SFDR of a
64-conversion coherent near-Nyquist record at typical, on the transistors and on the model).

`make plots` redraws the datasheet plots in `doc/img/` from the spec folder of the last whole
sign-off run (`build/signoff/gunsar/spec`) and prints the run folder of each plot. It needs gnuplot
(Debian's `gnuplot-nox`), which `.ci/run` does not install, and it stops with the reason when an
input is missing or unreadable. `make plots RUN=FOLDER PLOTS="levels offsets"` draws some of the
plots (`sine`, `offsets`, `levels`, `spectrum`, `linearity`, `power`) from another spec folder.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.2 V, common mode 0.6 V | differential input, full scale 2.4 Vpp, LSB 2.34375 mV |
| VREF | analog in | 1.2 V | DAC reference and VCM divider |
| IREF | analog in | 10 µA sourced into the pin | the only bias input |
| CLK | digital in | 16 MHz, 50 % duty | one conversion every 16 clocks |
| RST_N | digital in | active low | calibration starts at its release. Hold it low for T_pu = 20 µs after AVDD, VREF and IREF are in range, and after any interruption of them |
| CODE[9:0], VALID | digital out | | VALID is high for one clock when CODE is new |
| CAL_DONE, TRIM[6:0] | digital out | | trim readback for test |
| CONTINUOUS | digital in | static | 1: a conversion every 16 clocks. 0: a reading on each request, standby in between |
| START, CAL_REQ | digital in | rising edge, sampled on the rising clock | request a reading, or a new offset search |
| AVERAGE[2:0] | digital in | static | a reading is 2^AVERAGE conversions, 1 to 16 |
| BUSY, MEAN[13:0], MEAN_VALID | digital out | | a reading in progress, and its sum of codes shifted left by 4 − AVERAGE |
| AVDD, DVDD | supply | 1.62 to 1.98 V | DVDD feeds only the engine |
| VSS | ground | | |

The ideal code is floor(Vdiff/LSB) + 512. CAL_DONE rises 30 clocks after reset release, and the
first conversion starts on the next clock. Tie CONTINUOUS high and START, CAL_REQ and AVERAGE low
for continuous conversion, which is how every row of the specification is judged. The datasheet
gives the request mode's table of requests and its timing.

## Files

| Path | Contents |
|---|---|
| `spice/` | the five leaf subcircuits and the top level that connects them |
| `layout/` | one Magic script a leaf, each drawing its leaf from the kit's device generators, and the vias and taps that they share |
| `rtl/` | the search engine, and its wrapper for ngspice co-simulation |
| `model/` | the real-number model of the analog part, around the engine |
| `flow/` | the engine's design configuration and constraints for the stock OpenROAD flow |
| `benches/` | plain ngspice decks, one a bench, and the Icarus testbenches under `logic/` and `model/` |
| `scripts/` | the bench measurements, the reduction of the extracted netlists and the check script |
| `signoff/` | the three sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | tests of the measurements, the netlists and the reduction, with their recorded cases and planted faults |
