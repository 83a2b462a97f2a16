# GUNSAR datasheet

GUNSAR is a 10-bit, 1 MS/s fully differential charge-redistribution SAR ADC for SKY130. The input is
sampled passively on the bottom plates of two 512-unit MIM arrays while the top plates are held at
VCM. A PMOS preamplifier drives a regenerative latch, and a 7-bit current trim on the preamplifier
outputs cancels the comparator offset. The trim is found by a binary search at every release of
reset, before the first conversion.

Every figure in this datasheet comes from ngspice simulations in the whole sign-off run that CI
made on 25 December 2026, whose per-corner figures are in GUNSAR results, Sign-off rows. In that run
the capacitor DAC is its netlist extracted from the drawn layout, and every other block is its
schematic with estimated wire loads. Each figure names the bench that made it.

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

The corners used throughout are typical (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, -40 °C, resistors and
capacitors high) and fast (ff, 1.98 V, 105 °C, resistors and capacitors low).

## Performance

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
| ENOB and DNL, on the model | at least 9.0 bit | not built | model | model |
| Model and transistor agreement | at most 1 LSB | not built | model | converter |
| Engine outputs unknown after reset | none | none | RTL | logic |

## Conversion timing

A conversion takes 16 clocks. The clock count n below is the rising edge since the conversion began.

| Clock | Action |
|---|---|
| 0 to 3 | top plates on VCM; bottom plates on the inputs from the falling edge of clock 0 |
| 4, rising | top-plate switches open, which is the sampling instant |
| 4, falling | bottom plates leave the inputs and take the D9 trial state as soon as the input switches are off |
| 6 to 15, rising | the latch fires, D9 first |
| 6 to 15, falling | the engine takes the decision and moves the DAC, with 31 ns left to settle |
| 15, falling | D0 is taken, CODE and VALID are updated and the DAC is released |

The ideal code is floor(Vdiff/LSB) + 512 with LSB = 2.34375 mV. Each bit's bottom plate is switched
as follows.

| Bit state | Side P | Side N |
|---|---|---|
| not yet tried | VSS | VSS |
| on trial | VREF | VREF |
| decided 1 | VREF | VSS |
| decided 0 | VSS | VREF |

## Calibration

After RST_N is released, two clocks synchronise the release and the engine then searches the 7-bit
trim from the MSB down, four clocks a bit. Both DAC sides are held in the D9 trial state and the top
plates are sampled on VCM exactly as at the first decision. Each bit is set on trial, the top plates
are sampled for two clocks and released, the latch fires once, and the bit is cleared if the
comparator still reads high. A centring cell of half a unit current sits on the negative side during
the search and on the positive side afterwards, so that the residual offset lies within half a trim
step. CAL_DONE rises 30 clocks after the release and the first conversion starts on the next clock.

While RST_N is held low, the trim sits at mid-code (64) and the latch fires on every clock, so that
the untrimmed comparator can be read on DOUT.

VCM settles with a time constant of about 0.24 µs. Hold RST_N low for at least 1 µs after VREF is
applied, so that the search runs at the common mode of the conversions.

## Blocks

| Block | Contents |
|---|---|
| `gunsar_cdac` | 2 × 512 units of `cap_mim_m3_1`, 2 µm × 2 µm, with a ring of dummy units. LVT transmission gates of 1.2 µm per unit to the inputs, scaled TGs to VREF and VSS, and NMOS top-plate switches of 4 µm with half-width dummies and an 8 µm short between the plates. Drawn by `layout/gunsar_cdac.tcl`, 45,544 µm² |
| `gunsar_cdac_drive` | the sample, track and connect buffers, a gate that holds CONNECT back until the input switches are off, and a NAND3 and NOR3 non-overlap per bit for the reference and ground switches |
| `gunsar_comparator` | PMOS-LVT pair of 4 × 45/0.5 µm a side, each drawn as four fingers, on an 80 µA tail, `res_high_po` loads of about 11 kΩ, a PMOS-input StrongARM latch whose tail is reset with its other nodes, a NOR set-reset latch and an output buffer |
| `gunsar_trim` | PMOS unit cells of 2.5/20 µm, each cell one device with a finger per unit, seven unary cells of 16 units for the three MSBs, binary cells of 8, 4, 2 and 1 units and a half-unit centring cell, each steered by an LVT switch pair. Iu is about 0.38 µA |
| `gunsar_bias` | NMOS diode for IREF with mirrors of 10 µA for the comparator tail and 5 µA for the trim reference, and VCM from four 21 kΩ `res_high_po` units decoupled by about 11.5 pF of MIM |

## Known limits of this release

The open items, with their reasons, are listed in `signoff/pending`. The main ones are that only the
capacitor DAC is drawn, and that the real-number model, the logic testbench around it and the
engine's place-and-route flow are not built yet.
