# GUNSAR

GUNSAR is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for SKY130.
It samples each input passively on the bottom plates of a 512-unit MIM capacitor array, resolves
one bit per clock with a preamplified regenerative latch, and calibrates the comparator offset with
a 7-bit current trim at every power-up. One SystemVerilog engine runs the trim search after reset
and then converts every 16 clocks of the 16 MHz bench clock. It is the telemetry converter of a
processor die, reading supply and sensor voltages next to switching logic.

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
        |  gunsar_engine (logic)   |--> CODE[9:0], VALID, CAL_DONE, TRIM[6:0]
        +--------------------------+
```

## Results

Every figure below comes from the whole sign-off run that CI made on a clean clone on 25 December
2026 (`signoff run` on `signoff/gunsar.toml` and `signoff/gunsar_cdac.toml`, inside `.ci/run`).
In that run the capacitor DAC is its netlist extracted by Magic from the drawn layout, and every
other block is its schematic with estimated wire loads. The per-corner figures and run times are in
GUNSAR results, Sign-off rows and Run times. The limits are the specification's, and
`signoff/pending` lists every row and part that is not met or not built yet. No block has feedback
or self-biasing, so no stability or start-up row applies.

![Sine codes at typical](doc/img/sine_typical.png)
![Comparator offset before and after trim](doc/img/offset_trim.png)
![Capacitor DAC layout](doc/img/cdac_layout.png)

| Row | Limit | Worst of typical, slow and fast | Netlist | Bench |
|---|---|---|---|---|
| Offset after calibration, 20 seeds a corner | at most 1 LSB | 0.52 LSB (slow) | schematic | comparator_trim |
| Offset before trim, 20 seeds a corner | reported | -15.8 to 8.8 mV | schematic | comparator_trim |
| Calibration time | at most 64 clocks | 30 clocks | extracted DAC | converter |
| Eight DC levels within 90 % of full scale | at most 2 LSB | 0 LSB | extracted DAC | converter |
| Transition into code 711, to a quarter LSB | at most 0.5 LSB | 0.25 LSB (slow, fast) | extracted DAC | converter |
| Analog supply current, typical | at most 400 µA | 160.1 µA | extracted DAC | converter |
| Near-Nyquist sine, 16 conversions | at most 2 LSB | 1 LSB | extracted DAC | sine |
| 50 mVpp, 10 MHz on AVDD, slow and fast | at most 1 LSB | 0.125 LSB | extracted DAC | ripple |
| The same with edges 2 ns before the deciding clocks | at most 1 LSB | 0.375 LSB (slow) | extracted DAC | ripple_edges |
| DAC residue at the eight levels, drawn DAC alone | at most 2 LSB | 0.26 LSB (fast) | extracted DAC | cdac_levels |
| DAC DRC and LVS | clean, matched | clean, matched, 45,544 µm² | layout | signoff |
| ENOB and DNL, on the model | at least 9.0 bit | not built | model | model |
| Model and transistor agreement | at most 1 LSB | not built | model | converter |
| Engine outputs unknown after reset | none | none | RTL | logic |

## Using it

You need the tools that the machine image provides: ngspice 45 with XSPICE `d_cosim` and the
Icarus Verilog bridge (`ivlng`), Icarus Verilog 13, Tcl 8.6 with tcllib, GNU make, Magic, Netgen and
KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and the sign-off
command `signoff`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

To calibrate and convert at the typical corner and print the codes:

    make run

It exits 0 when the converter calibrated and gave its eight codes, and fails with the reason when it
did not.

`make layout` draws the capacitor DAC into `build/gds/gunsar_cdac.gds` in a few seconds, and every
bench that holds the DAC simulates its extracted netlist. `make run` and the DAC review runs build it
first. `make picture` redraws the layout picture with KLayout.

To run the measurement tests and the whole sign-off of every configuration, as CI does:

    make check

`make run CORNER=slow` picks another corner. The review runs are `make tracking`,
`make cdac_settle`, `make comparator_step`, `make trim_steps`, `make calibration` and
`make bottom_float`. `make plots` redraws the two plots
from the last whole sign-off run and needs gnuplot (Debian's `gnuplot-nox`).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.2 V, common mode 0.6 V | differential input, full scale 2.4 Vpp, LSB 2.34375 mV |
| VREF | analog in | 1.2 V | DAC reference and VCM divider |
| IREF | analog in | 10 µA sourced into the pin | the only bias input |
| CLK | digital in | 16 MHz, 50 % duty | one conversion every 16 clocks |
| RST_N | digital in | active low | calibration starts at its release |
| CODE[9:0], VALID | digital out | | VALID is high for one clock when CODE is new |
| CAL_DONE, TRIM[6:0] | digital out | | trim readback for test |
| AVDD, DVDD | supply | 1.62 to 1.98 V | DVDD feeds only the engine |
| VSS | ground | | |

The ideal code is floor(Vdiff/LSB) + 512. CAL_DONE rises 30 clocks after reset release, and the
first conversion starts on the next clock.

## Files

| Path | Contents |
|---|---|
| `spice/` | the five leaf subcircuits and the top level that connects them |
| `layout/` | the Magic script that draws the capacitor DAC |
| `rtl/` | the search engine, and its wrapper for ngspice co-simulation |
| `benches/` | plain ngspice decks, one a bench |
| `scripts/` | the bench measurements and the check script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | tests of the measurements, with their recorded cases |
