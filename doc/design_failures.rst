Design failures
===============

Each failure met while the first cut was designed is kept here with its cause and fix. Figures are
from the schematic at the corner named, run with ``signoff sim`` on the bench named.

Capacitor DAC
-------------

Tracking spread over budget
   With 0.8 µm of input switch per unit, the tracking delay varied by 0.338 ns over 0 to 1.2 V at the
   slow corner (``tracking``), against 0.3 ns. The LVT transmission gate is weakest near 0.95 V, and
   the switch capacitance on VINP also moves with the input behind the 100 Ω source. Widening the
   PMOS alone reached 0.307 ns. Both devices at 1.2 µm per unit give 0.288 ns.

First netlist too slow
   Two NAND2s, cross-coupled NOR2s and four inverters per bit gave 615 MOS and about 25 s of CPU per
   simulated microsecond. One NAND3 and one NOR3 per bit, each fed back from the other switch's far
   gate, give 437 MOS and about 15 s per microsecond.

VREF and VSS switches overlapped
   In the NAND3 and NOR3 version the VREF switch began to conduct 20 to 55 ps before the VSS switch
   gate had fallen below 0.4 V at typical (``cdac_settle``). Stronger NMOS inverters and a stronger
   NOR3 pull-down now hold the VREF switch off until the VSS gate is low, with a gap of 24 ps at
   typical and 187 ps at slow.

Bottom plates below VSS while they floated
   With CONNECT raised on the rising edge after TRACK fell, the bottom plates floated for half a
   clock, and at fast with an input at 0 V the input switches' charge took that side to -0.487 V
   (``bottom_float``), where the switch junctions conduct. The drive now passes CONNECT only once
   both NMOS input-switch gates are low, and the engine raises it half a clock earlier, so the plates
   are driven 1.2 ns after TRACK falls. The dip itself comes 0.7 ns after TRACK falls and is as deep.

Capacitor DAC layout
--------------------

These were met while ``layout/gunsar_cdac.tcl`` was brought to a clean ``signoff run
signoff/gunsar_cdac.toml``. Rule names are those of the kit's KLayout deck and Magic's full rules.

Every device drawn at the origin
   The kit's MOS and MIM generators reset the box to the origin before they draw, so every switch
   was drawn on top of the others and LVS found no NMOS at all. Each device size is now drawn into
   its own cell, which the script then places.

Helper procedure hid a Magic command
   A rounding helper named ``snap`` replaced Magic's own ``snap`` command, which the generators call,
   and the first unit cell failed with a wrong argument count. The helper is now ``on_grid``.

Unit capacitors too close
   At a pitch of 4.7 by 3.3 µm the bottom plates were 0.5 µm apart, against 1.2 µm (capm.2b), and
   each capm came within 0.6 to 0.9 µm of its neighbours' met3, against 1.34 µm (capm.11). The pitch
   is now 5.5 by 4.2 µm, which leaves 1.3 µm between plates.

Switch fingers too far from their taps
   Fingers of 19.2 µm with taps along one side only put diffusion 16.6 µm from the nearest tap,
   against 15 µm (LU.2, LU.3). Fingers are now at most 12.8 µm long.

Bottom gate contacts under minimum area
   The generators' bottom poly contacts left isolated met1 pads of 0.071 µm², against 0.083 µm²
   (m1.6). The devices are drawn with top contacts only. Note that the generator's cell then sits
   0.155 µm above the diffusion centre, which the placement allows for.

Via pads across the track pitch
   The first via1 had its extra met2 enclosure across the column tracks, which left 0.12 µm to the
   next track, against 0.14 µm (m2.2). The extra enclosure now runs along the track.

Comparator
----------

Preamplifier gain too low
   The first input pair (L = 0.35 µm, well on the tail) gave a gain of 3.4, because its output
   resistance sat in parallel with the load at only 0.28 V across the pair. The well moved to AVDD
   and L to 0.5 µm, which gives a gain of 5.0 at typical (``comparator_step``).

Preamplifier pole over 1 ns
   Fingers of 60 µm gave τ = 1.11 ns at the slow corner. Devices of 45 µm cost 3 % of gm and gave
   0.93 ns with 20 fF of stand-in trim load. The trim block then measured 40 fF at mid-code, and
   with the real trim block on the outputs the pole was 1.11 ns again (``comparator_step`` at slow).
   Each pair device is now drawn as four fingers that share their drains, which halves the drain
   junction on the outputs. With 40 fF of trim load the pole is 0.85 ns at slow, and the gain is
   unchanged at 5.88.

Step bench with a real trim code
   With the real trim block at mid-code, the quarter-step residual of the centring cell shifted the
   bench's ±0.6 mV inputs to +0.39 and -0.81 mV at slow and to about -0.3 mV at fast, where the latch
   then held its previous decision and the bench found no falling edge. The bench now uses even
   stand-in trim currents with the trim block's measured 40 fF on each output, so that it tests a
   0.25 LSB decision after a 0.6 V opposite step as intended.

Tail current moved with the corner
   Units of L = 1 µm had 0.77 V across the diode against 0.3 V across the tail, so channel-length
   modulation gave 72 µA at slow and 88 µA at fast. Units of W = 40 µm, L = 2 µm give 76, 80 and
   84 µA.

False supply current from the operating point
   The operating point solved the NOR latch and buffers at their metastable point and reported
   52 µA through them. Supply current is now taken from a transient over 16 clocks.

Threshold moved between calibration and conversion
   At slow the levels of codes 710 and 964 converted to 711 and 965, and the quarter-LSB steps put
   the transition into code 711 at -0.25 LSB (``converter``). The probed preamplifier outputs showed
   why: in calibration the latch decided 0 at -1.5 mV across them, and in conversion it decided 1 at
   +1.4 mV. The latch tail floated in reset and had decayed to 1.05 V after the 3.5 idle clocks of a
   calibration step but only to 1.10 V after the half clock between two conversion decisions, so
   the two kinds of firing started from different states. At ngspice's default relative tolerance
   (0.74 mV on the 0.74 V preamplifier outputs) the decisions within about 2 mV of the threshold
   followed that state. A faster common-mode reference made no difference, and neither did inverters
   between the latch and the set-reset latch. An NMOS now resets the tail to VSS with the other latch
   nodes, which put the transition at 0 LSB and the codes at 710 and 964. The same deck with the old
   latch and a relative tolerance of 1e-4 also gave 0 LSB, so the shift needed both the floating tail
   and the default tolerance.

VCM still settling during the trim search
   The top plates take their first charge from VCM when the engine closes the top-plate switches
   at reset, and with 44 pF on a 21 kΩ divider VCM recovered with a 0.9 µs time constant. It sat 40
   to 110 mV below 0.6 V through the search, so the search trimmed the comparator at another common
   mode than the conversions, and with mismatch two of four samples at slow put the transition into
   code 711 more than 0.5 LSB high (``converter`` with four samples). Halving the divider resistors
   as well cut the settling but loaded the 20 Ω reference source with 29 µA, which lowers VREF by
   0.58 mV and gives a gain error of about 0.25 LSB at full scale, twice that of the first divider.
   The decoupling is now 11.5 pF on the same divider, for 0.24 µs.

Trim and bias
-------------

Reference diode starved the bias mirror
   At ss and −40 °C the long PMOS reference needs about 1.37 V, which leaves only 0.24 V for the NMOS
   mirror that sinks ITRIM. The mirror units are now W = 8 µm, L = 4 µm, which saturate at about
   0.1 V.

Unit cell missed its matching
   Units of W = 1.5 µm, L = 12 µm gave σ(Iu) of 1.05 % at slow. W = 2 µm, L = 16 µm gives 0.72 % at
   typical and 0.81 % at slow.

Steering switches had no headroom
   Regular-threshold switches left the cell 0.24 V at slow. LVT switches with their gates driven
   to VSS then sat in triode and put the cells' drain capacitance on the preamplifier outputs (78 fF
   at mid-code). The switch drivers now pull low only to about 0.31 V, so the switches stay
   saturated and the load is 40 fF at mid-code.

Trim step too large for the real gm
   With 12 reference units and gm = 0.65 mS the step was 1.27 mV at typical (``trim_steps``).
   13 units give 1.17 mV.

Trim cells merged into single devices
   To shorten the whole-circuit runs, each trim cell was tried as one device of n times the unit
   width instead of n separate units. The kit's narrow-width dependence then made a 32 µm cell
   carry more than 16 times the 2 µm unit, and the one-code steps ranged from 0.25 to 1.27 of
   nominal at typical (``trim_steps``). The cells are units again, with a step range of 0.994 to
   1.001, and the whole-circuit runs keep their cost.

Trim cells fingered across two model bins
   Each trim cell is now one fingered device (``nf`` fingers of the unit width) instead of n
   separate units, which halves the comparator bench's CPU time. The figures below are for the
   2 µm by 16 µm unit of that change. The mismatch holds, because the
   kit scales the threshold draw by the instance's whole area. In 40 copies at the slow corner,
   16 separate units and one device of 16 fingers gave σ/mean of 0.18 to 0.21 % and 0.19 to
   0.23 % (two seeds). ngspice picks the model bin by the whole width, though, and the kit's corner
   shifts differ from bin to bin. At the slow corner a device of 16 fingers carries 8 % less
   current at the same gate voltage than 16 separate units, while at typical the two agree. Every
   cell of 8 µm and more shares the bin of the reference diode, so only the two smallest binary
   cells (4 µm and 2 µm) stand apart. In ``trim_steps`` the one-code steps range over 0.995 to
   1.012 of nominal at slow and 0.978 to 1.006 at fast, against 0.981 to 1.002 and 0.996 to 1.001
   with separate units, and are identical at typical.

Smallest trim step over five seeds
   With units of W = 2 µm, L = 16 µm the smallest one-code step over five seeds was 0.901 of
   nominal at the slow corner (``trim_steps``), outside the plan's 10 %. The step where every
   binary cell hands over to a unary cell depends on 31 unit currents, so its spread is about
   5.6 times σ(Iu). Two earlier attempts kept this unit. In strong inversion only a longer channel
   lowers σ(Iu) at a fixed current, since a wider device gains in gm/Id what it loses in threshold
   spread. The unit is now W = 2.5 µm, L = 20 µm, the longest length in the kit's bins, at the
   same W/L. That scales the kit's threshold draw by 0.8. Over the same five seeds the fingered
   2 µm by 16 µm cells gave a smallest step of 0.909 at slow and 0.905 at fast, and the longer unit
   gives 0.924 and 0.923. ``comparator_trim`` over five seeds at slow then gives
   0.013 to 0.413 LSB after calibration.

Engine co-simulation
--------------------

Co-simulation hung with a wide output vector
   ngspice with ``d_cosim`` and Icarus Verilog hung at the first time step when the engine wrapper
   had a 42-bit output vector, and ran with 32 bits or fewer. The wrapper now drives only the 30 pins
   that reach the analog blocks, and the codes reach the benches through the engine's event log.

Two rising edges on every clock edge
   An ``adc_bridge`` with separate low and high thresholds passes an unknown state while the input
   crosses between them. Icarus Verilog treats both 0 to x and x to 1 as rising edges, so the latch
   fired twice and the log held two decisions a clock. The bridge now has one threshold at half the
   supply.

Maximum time step set by the print step
   ``tran 0.2n`` limits the step to 0.2 ns, which made the comparator bench take four minutes. The
   benches use ``tran 2n``, and the codes did not change.

Ripple gate with expression points
   The first ripple deck switched each rippled set on and off with ``pwl(time, ...)`` inside a
   behavioural source, with points written as expressions. ngspice accepts only literal points
   there and stopped. The gate is now the difference of two ``tanh`` steps of 0.5 ns.

Testbenches
-----------

Comparator bench too slow and too coarse
   The first ``comparator_trim`` deck found the switching input from two slow ramps over 16.7 µs
   and took 80 to 105 s a run. Its firings fell 1 mV apart on the wide ramp, and on the narrow ramp
   0.125 mV apart inside a conversion but 0.875 mV apart across the idle clocks between
   conversions, so both figures were uncertain by up to about 0.2 LSB. The bench now runs a
   10-bit successive approximation of 62.5 µV steps over ±32 mV within one transient of 4.05 µs,
   driven from DOUT by a small search module beside the engine. Each result lies within half a
   step (0.013 LSB).

Decision depends on the firing before it
   In the old narrow ramp at the slow corner (seed 2) the comparator decided high at −0.75 mV and
   low at −0.63 mV. The odd decisions fell on the first firing of a conversion, after six idle
   clocks, so the threshold moves with the time since the last firing. The search after
   calibration therefore takes all ten trials inside one conversion, where the finest ones are
   decided on consecutive firings, as D1 and D0 are. The comparator itself is unchanged, and the
   cause belongs to review finding R9.

Trim code stepped at the first time step
   The bridges hold every engine output low at the operating point, so the trim code steps from
   0 to 64 at the first time step, and the switch low level of the trim block settles for about
   1.5 µs. Moving the first search from 0.3 µs to 2.3 µs moved the untrimmed offset by 0.06 mV at
   the slow corner (seed 2), which the bench accepts for a reported figure.

Slow-corner codes moved with the solver settings
   Device bypass and a 10 ns step limit cut the CPU time of the whole-circuit runs by about a
   third (203 s to 135 s for ``converter`` at slow).
   At typical the converter's codes, trim code and supply current stayed the same. At slow,
   bypass alone turned code 711 into 710, the step limit alone turned 840 into 841, and the two
   together moved the calibrated trim code from 64 to 63, after which all eight levels converted
   exactly. Those levels lie near a code transition once the threshold moves as review finding R9
   describes, so a change of the solver's own size flips them. In ``comparator_trim`` bypass moved
   the offset after calibration by 0.05 LSB at typical, so that bench runs without it.

Tracking spread on the extracted DAC
------------------------------------

The drawn DAC's wiring raised the tracking delay spread at the slow corner from 0.288 ns on the
schematic to 0.306 ns, over the plan's 0.3 ns. The peak sits near VIN = 0.95 V, where both devices of
the input switch have the least overdrive. A PMOS of 1.8 µm a unit made it 0.320 ns, because the
device's own capacitance grew faster than its conductance. The NMOS was widened to 1.6 µm a unit
instead, which gives 0.290 ns.

Real-number model
-----------------

These were met while the ``model`` bench and its decks were brought up, at typical unless another
corner is named.

Latch decisions wrong with the trapezoidal rule
   A ramp across the comparator's switching point with a 1 ns step limit gave decisions that
   alternated with 100 mV on the preamplifier outputs, and four of those firings rerun at a 0.05 ns
   limit were right. The offset deck now integrates with Gear's method. At a 5 ns limit the same
   ramp then switched once, at a point within the ramp's 0.6 mV step of the search's result.

Operating points fell back to gmin stepping
   With the trim block beside the comparator, every operating point needed dynamic gmin stepping,
   and a DC sweep of the input took about 230 iterations a point. The midpoints of the trim decoder's
   gate stacks float at DC. The comparator decks give every node 10 GΩ to ground (``rshunt``), which
   takes 0.03 % of Iu from a unit cell, and their sweeps then take about 20 iterations a point. At
   slow the DAC deck still needs about 300 iterations for each of its 21 operating points, which
   rshunt, node sets and other iteration limits did not change, so it takes 11 to 23 s there.

Trim balance at every code too slow
   A servo balance of the whole comparator at each of the 128 codes took 19 s. The deck now holds
   both preamplifier outputs at the mid-code level and sweeps the code and the input, which takes
   3.5 s and agrees with the direct balance within 11 µV at the ends of the range.

Trim code wrong at code 127
   The first code decoder in the comparator deck added 0.01 before each floor, which put bit 6 at
   −1 at code 127, and the table held the shift of code 63 there. Each bit now takes
   ``floor((code + 0.5) / 2^k)``, and both ends of the table agree with the direct balance.

Model too slow in Icarus
   A 4096-point tone took 3.7 s, most of it in the function calls of each firing, which summed every
   capacitor and called a function for each bottom plate. The model now sums each top plate's
   capacitance once after reading its parameters and skips the bits on VSS, and the tone takes
   1.8 s with the same codes.

Offset search decided before its inputs settled
   The bridges hold the search code at 0 at the operating point, 32 mV below the first trial. Started
   on the first clock edge, the search decided its first trial before the inputs had settled and
   never crossed the switching point. It now starts on the third edge.

Control vector named like the time scale
   A ``let time = ...`` in the offset deck's control loop replaced the transient's own time scale,
   and every ``meas ... at=`` then read a wrong point. The loop variable is now ``moment``.

Request mode engine and flow
----------------------------

Request mode bench took the second request after a short wake
   The wake cases of the request mode bench raised the second request pin two clocks after the
   first. With four wake clocks both landed in the wake, but with one or two the second was sampled
   at the edge that ends the wake, and the engine rightly took it as a request during the following
   reading or search. The bench expected the wrong order and reported 4 misses. The second pin now
   rises one clock after the first, or at the same edge for a wake of one clock, and the bench
   passes with 1 to 4 wake clocks.

Setup slack at slow with the modes
   The first flow run of the engine with the modes gave 0.392 ns of setup slack at slow on CONNECT,
   of which 1.0 ns was clock tree, 0.84 ns the register, 0.2 ns the NOR that forms CONNECT and
   0.31 ns the port buffer. Set flip-flops are 0.5 to 0.6 ns slower from clock to output than reset
   flip-flops at slow, so registers that reset high are now reset flip-flops with inverters. Leaving
   the ports unbuffered gave 0.447 ns, larger clock tree clusters and a fanout limit before clock
   tree synthesis changed nothing, and moving the control registers onto the root clock net gave
   0.487 ns (0.513 ns for the seven single-bit ones), because the root's slew then slowed every
   register. The 32 control registers now get their own clock buffer from the clock pin after
   clock tree synthesis, and the slack is 0.579 ns.

A planted wake fault that one wake clock hides
   The test of a CAL_REQ that searches after one clock of wake caught the fault while the engine
   waited four clocks. Once the wake bench allowed one clock, that copy of the engine is the engine
   itself, and the bench finds nothing. The case stays as a listed miss, and a search straight from
   standby and a wake one clock too long are planted beside it.

Standby in the comparator and trim
----------------------------------

Trim gate line kicked at a wake
   With each trim cell opened on its drain side in standby, its units sit at zero drain voltage and
   hold more channel charge than in saturation. At a wake that charge left through the trim gate
   line. With one balance unit, the wake bench at slow saw the line fall by 88 mV and stay 28 mV low
   2 µs later, and the threshold moved by 4.1 mV at the release and 3.2 mV four clocks later, up to
   1.75 LSB. A PMOS capacitor of 39 units on the gate line, whose shorted drain and source rise from
   VSS to AVDD at the wake, now takes the same charge at the same moment. The shift after one wake
   clock is 0.06 mV at slow and fast and 0.002 mV at typical, and moves by about 0.1 mV a unit
   (35 and 43 units were tried at slow).

LVT steering switches leak in standby
   A trim cell turned off with both LVT steering gates at AVDD still leaks. One LVT switch of
   W = 1, L = 0.35 with its gate at its source passes 0.46 µA at fast and 105 °C, against 0.07 µA
   for a regular device of W = 4, L = 0.15. A regular-threshold switch in series with each cell now
   opens in standby. It drops 24 mV at slow and leaves the cell 0.41 V.

Output latch halfway in the wake bench
   The wake bench never fires the latch, and its operating point left the set-reset stage at
   mid-supply, drawing about 50 µA at typical and 190 µA at fast through the output buffer. A
   ``.nodeset`` did not hold it. An ``.ic`` on the latch outputs now starts the transient from a
   resolved state. The request bench fires the latch during its power-up search and needs none.

Wake settling read from the last crossing
   ``cross=last`` of the 2 % error gave 10 ns of settling in the one-unit case above, where the trim
   current never came within 2 %, because the last crossing was the one on its way up. A current
   still outside 2 % at the end of the run now counts as never settled, and the deck prints each
   current's error at the first decision.

Engine log lines refused by the measurement script
   Once the engine logged ``standby``, ``busy``, ``mean`` and ``search`` lines, the reader of the
   engine log refused them as unreadable, so ``comparator_trim`` gave no figure. The reader now
   takes them.

Model against the transistors
-----------------------------

Model left out the top-plate switches' injection
   ``model_agreement`` was 1 LSB at fast, where the model read the level of code 190 as 189 and put
   the transition into code 711 at +0.25 LSB against the transistors' -0.25 LSB (a gap of 0.5 LSB
   at slow and fast and 0.25 LSB at typical, ``converter`` of 25 December 2026). The fast converter
   deck was rerun outside sign-off with its top plates saved, and at every firing the transistors'
   top-plate difference was compared with the one that the model computes from its own parameters
   and the transistors' decisions. When the top-plate switches open, the difference steps by
   +0.33 to +0.37 mV within 3 ns at every sample of the nominal, symmetric deck and stays until the
   end of the conversion. The search sees the same step and trims part of it away, while the
   model's search never saw it, so the model's conversions lacked about 0.16 LSB. The latch's
   kickback onto the floating plates (under ±0.03 mV a firing) and the move of the common mode
   (-0.3 mV after sampling, -1.4 mV at D0) were too small to matter. A block deck now opens the
   switches with the bottom plates on the search's trial state and on five inputs from -1 to +1 V,
   and the model adds the step it finds (0.34 mV in the search and 0.32 to 0.36 mV over the inputs
   at fast) to the comparator's input from each sample to the next. The agreement is 0 at the three
   corners, and the gap 0 at typical and 0.25 LSB at slow and fast.

What the model still leaves out
   The same diagnostic run puts the transistors' threshold during conversion at least 0.05 mV
   below the one that the search leaves, because the preamplifier outputs still move by about
   0.07 mV at the input in the last 25 ns before the latch fires, which the offset deck with its
   inputs driven through 1 kΩ does not see. The transistor deck also scatters by about ±0.1 mV at
   the top plates between conversions that end in the same DAC state. Both lie within a quarter
   LSB, the resolution of the four steps, and were not modelled.

Averaging gain read from too few means
   A first averaging run with 64 means of 16 gave ratios from 0.21 to 0.30 over the samples, too
   close to the limit to judge. The bench now takes 1024 means and 4096 single codes, and the ratio
   lies between 0.236 and 0.256.

Leaf layouts and power-up
-------------------------

These were met while the comparator, trim DAC, bias and DAC drivers were drawn and the power-up
bench was written.

Saved cells painted over
   The layout scripts load their cells by name, and Magic reads back the ``.mag`` files that the
   previous run saved, so a changed script painted over the old geometry. Moving the drive's slices
   by 0.17 µm gave thousands of DRC errors and shorted outputs. Each script now deletes its saved
   cells at the start, and ``make layout`` empties each leaf's Magic folder before it draws.
   Without that, the planted fault of the DAC's missing dummy track could keep the old track and
   pass LVS.

Notched channel tracks in the drive
   Via pads of 0.33 and 0.5 µm on met3 channel tracks of 0.3 µm left notches of 0.2 µm that Magic
   and the KLayout deck flagged as met3 spacing errors. The tracks are now 0.5 µm wide, as wide as
   the largest pad.

Latch offset from one-sided wiring
   In the first cut of the comparator each latch output stayed on one track, and only one of them
   ran beside the LXA and LXB tracks. The extracted comparator then decided a +0.6 mV input wrongly
   after the large step at slow (``comparator_step``). The outputs now cross at the axis and the
   set-reset latch is split across it. Putting the set-reset latch on one side broke the symmetry
   again.

Uneven kicks from the reset and tail lines
   FIREB and LTAIL coupled unevenly into the latch nodes, where about 0.05 fF of difference is
   worth about 0.5 mV at the input, and typical showed about +1.4 mV of systematic offset, so the
   -0.6 mV case of ``comparator_step`` failed. FIREB now runs below the NMOS row to the resets and
   above the PMOS row to the tail switch, so it never crosses the latch outputs, the tail switch is
   two mirrored halves, and a short spur of LTAIL balances the rest. The systematic offset is now
   0 to +0.3 mV at typical.

Preamplifier pole over 1 ns on the drawn comparator
   The first cut gave τ(preamp) = 1.108 ns at slow, with 37.6 fF on each preamplifier output, most
   of it from the drain metal inside the input devices (17.9 fF to TAIL, 7.6 fF to the gate).
   Contacts only at the end of each drain finger, narrower met3 and met4 on TRIMP and TRIMN and
   the two tracks spaced apart bring each output to 16.3 fF and τ to 0.926 ns. Each device then has
   about 1 kΩ of drain diffusion in series with a current source, which a capacitance-only
   extraction does not model and which does not change its current.

Trim units too far from their taps
   The 21 µm trim units lay more than 15 µm from the taps at the top and bottom of the array (LU.3
   in the KLayout deck). Tap strips now run between every column, which widened the pitch from
   21.2 to 21.8 µm.

Unequal trim outputs
   The first trim array put each sleep switch's tail beside the OUTP switch, so OUTP carried 25.1 fF
   and OUTN 24.6 fF. Each pair now sits between its two drivers with AVDD shields along the output
   buses, and the outputs carry 28.13 and 27.85 fF.

Device probes on extracted leaves
   The wake bench took the tail and trim currents from device probes (``@m.xcmp.xsleep...[id]``),
   which an extracted netlist does not have, since its devices are renumbered. The wake and
   start-up benches now feed each block from its own zero-volt source and also measure the reference
   diode currents between the blocks, so the tail current is the comparator's AVDD current less its
   diode's and the trim current is the trim DAC's AVDD current less its diode's. The operating
   point leaves the comparator's set-reset stage halfway, with its output buffer conducting, so
   the wake bench takes the steady tail from the end of its run. The clock edges couple into the
   comparator's supply through the disarmed clock gate, so the tail is sampled 1 ns before each
   rising edge. With these changes the wake bench at slow gives the same offset shift as before
   (0.062 mV), the tail within 2 % at the first sample (61.5 ns) and the trim within 74 ns (53 ns
   before, when the trim current left out the switch-low units).

Supply currents jittered at slow
   The first ``start_up`` run at slow reported the tail settled only at 31.6 µs of a 32 µs run,
   because the supply currents jittered by 2 to 3 % while every node voltage was smooth. Gear with
   ``reltol=1e-4`` still left ±1.5 %. A 2 ns step limit brings the jitter under ±0.2 % and gives
   12.41 µs, close to the review's 12.4 µs, in 48 s of CPU.

Wake shift grew on the extracted trim DAC
   With the trim DAC extracted, the threshold shift one clock after a wake at slow rose from
   0.062 mV to 0.176 mV (0.075 LSB against the 0.1 LSB of ``wake_offset_shift``), and the trim
   current was 2.3 % from steady at the first decision. The drawn array couples the gate line
   ITRIM to the balance plates by about 0.18 pF, which adds to the charge that the balance device
   returns at a wake. The wake bench at slow gave -0.228, -0.016, +0.176, +0.398 and +0.583 mV with
   35, 37, 39, 41 and 43 balance units, and 37 units gave -0.179 and -0.170 mV at typical and fast.
   The balance device now has 38 units, which give -0.087, +0.069 and -0.084 mV at typical, slow
   and fast. The layout script pairs the lone centring unit with a dummy when the odd units are odd
   in number, because its pairing of single units failed on an even balance device.
