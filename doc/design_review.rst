Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked through by hand
from the plan's own numbers, and the plan was fixed before the blocks were drawn up. A second reading
of the plan later added the two supply-ripple cases S1 and S2, and a review of the first whole
converter added R9 to R12. A review of the signed-off converter added R13 to R15, and the review
of the request mode, standby and averaging added M1 to M7 before they were built. The review of
the built request mode added R16 and R17, and the review of the hard macro's plan added H1 to H9
before any leaf but the DAC was drawn. The column "Covered by" names the sign-off row, bench or make target that exercises each case, and the last column says whether that run
has been made and what it gave.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The bottom plates lag the source by the tracking time constant, so judging codes against the
       input at the sampling instant gave 35 LSB of error at the zero crossing of the near-Nyquist tone
       with the first estimate of 25 ns, and 3 LSB even at 1.7 ns. An ideal code of 1024 could also
       occur at positive full scale.
     - serious
     - The ``sine`` bench fits one constant delay over 0 to 10 ns and prints it as ``aperture_ns``,
       and clamps ideal codes to 0 and 1023. Tracking τ ≤ 10 ns at the slow corner with at most
       0.3 ns of spread over 0 to 1.2 V, and every bit's switch has the same Ron·C.
     - rows ``convert_typical`` and ``convert``; ``make tracking`` (the sampling network alone at the
       slow corner)
     - Met. ``tracking`` at slow gave a delay of 1.81 to 2.09 ns over 0 to 1.2 V, a spread of 0.288 ns, on the schematic DAC, and 0.290 ns on the extracted DAC once the NMOS of the input switches was widened to 1.6 µm a unit. ``sine`` gave 1 LSB at the three corners. The model carries the delay against VIN from its own block simulation.
   * - R2
     - A binary trim DAC changes every cell between codes 63 and 64, where most offsets land. With
       σ(Iu) = 2.3 % and a 1.9 mV step, that step exceeds 1 LSB at one sigma.
     - serious
     - The three MSBs are seven unary cells of 16·Iu, unit cells are sized for σ(Iu) ≤ 1 %, and the
       step stays within 0.8 to 1.6 mV at every corner.
     - row ``offset_after_trim`` (20 seeds, three corners); ``make trim_steps`` (largest step over all
       codes at each corner)
     - Met. With fingered units of W = 2.5 µm, L = 20 µm, ``trim_steps`` gave steps of 1.166 to 1.173 mV at typical, 1.036 to 1.049 mV at slow and 1.271 to 1.300 mV at fast, and 0.955 to 1.329 mV over five seeds at each corner. The smallest one-code step of those seeds is 0.923 of nominal (fast) and 0.924 (slow), within the plan's 10 %.
   * - R3
     - The settling budget ignored the preamplifier pole. In cascade with the DAC pole, the D9 step
       left up to 0.77 LSB after 27 ns and the DC sum reached 2.18 LSB.
     - serious
     - The budget covers both poles: τ(preamp) ≤ 1 ns and τ(DAC) ≤ 3 ns at the slow corner, with a
       preamp gain of 4 to 8.
     - ``make comparator_step`` and ``make cdac_settle`` at the slow corner; row ``dc_levels``
     - Met. ``cdac_settle`` at slow gave τ(DAC) = 1.03 ns and 0.0026 LSB after 27 ns.
       ``comparator_step`` at slow, with the trim block's 40 fF on each preamplifier output, gave
       τ(preamp) = 0.85 ns and a gain of 5.88, and a 0.6 mV input 27 ns after a 0.6 V opposite step
       was decided correctly at all three corners.
   * - R4
     - A binary search can leave a residual of a whole step, so a 1.9 mV step gave 0.81 LSB where the
       DC budget booked 0.65 LSB.
     - minor
     - A centring cell of Iu/2 subtracts a quarter step during the search and adds it afterwards, so
       the residual lies within half a step. The budget books 0.45 LSB.
     - row ``offset_after_trim``
     - Met. ``offset_after_trim`` stayed within 0.51 LSB over 20 seeds at each of the three corners in the
       whole sign-off run that CI made on 24 December 2026.
   * - R5
     - An input common mode of 0.6 ± 0.1 V contradicted the 0 to 1.2 V input range at full scale, and
       calibration trims at 0.6 V only.
     - minor
     - The input common mode is VREF/2 and every bench drives 0.6 V. A crossing run holds the
       comparator at 0.5 V and 0.7 V of common mode at the slow corner.
     - crossing run of ``comparator_trim`` (``--at vcm_in=0.5,0.7`` at slow)
     - Met. ``comparator_trim`` at slow with 20 mismatch seeds, calibrated at 0.6 V and then
       searched with the comparator common mode at 0.5 V and 0.7 V, gave offsets after trim of 0.013
       to 0.44 LSB and 0.013 to 0.547 LSB, on the design with the latch tail reset
       (``signoff sim signoff/gunsar.toml comparator_trim --corner slow --samples 20 --at
       vcm_in=0.5,0.7``). ``comparator_step`` at slow decided correctly at both common modes on the
       first design, with gains of 5.85 and 5.88.
   * - R6
     - A reversed IREF leaves every mirror off, yet CAL_DONE still rises after 30 clocks because the
       engine only counts.
     - minor
     - The bench sources 10 µA into IREF. The ``converter`` bench gives ``cal_clocks`` only when the
       final trim code lies inside 1 to 126.
     - row ``calibration_clocks``; measurement tests ``clocks-top`` and ``clocks-bottom``
     - Met. ``converter`` gave 30 clocks with final trim codes of 63, 64 and 63 at typical, slow and fast.
   * - R7
     - A conversion lasts exactly ten ripple periods, so every rippled conversion sees one ripple phase
       and the figure depends on where the square wave starts.
     - minor
     - The rippled set runs at two phases, edges on the rising clock edges and shifted by 6.25 ns,
       and the worse is reported.
     - row ``supply_ripple``
     - Met. ``ripple`` gave a worst shift of 0.125 LSB at slow and 0 at fast in the whole sign-off run
       that CI made on 24 December 2026.
   * - R8
     - A supply rejection of 26 dB turns 50 mVpp into 1.07 LSB.
     - minor
     - PSRR ≥ 30 dB at 10 MHz, which is 0.67 LSB.
     - row ``supply_ripple``
     - Met. ``comparator_offset`` gave 40.6 to 44.2 dB at 10 MHz with stand-in trim currents, and 38 dB at slow in a one-off copy of that deck with the real trim block at code 88.
   * - S1
     - The ripple bench runs the nominal, symmetric circuit, so calibration ends near mid-code and
       supply ripple appears almost only as common mode. A part with a 30 mV offset holds about
       25 trim steps of imbalance, and a 10 % change of that correction with the supply moves the
       offset by 1.3 LSB, which no row would see.
     - serious
     - A ripple run with device mismatch, at seeds whose calibrated trim code lies well off centre on
       either side.
     - ``calibration`` with 20 mismatch samples at slow and fast to find the extreme trim codes, then
       ``ripple`` with mismatch at those samples
     - Partly covered, on the first design with the schematic DAC. The 20 samples end between trim
       codes 60 and 67 at slow and 55 and 70 at fast, so no sample reaches 25 steps off centre. At the
       four extreme samples ``ripple`` shifted the mean code by at most 0.125 LSB. The block runs bound
       the rest of the case: ``trim_steps`` moves 0.12, 0.34 and 0.09 % of a 19 µA imbalance for
       50 mVpp at typical, slow and fast (about 0.1 mV at the input), and ``comparator_offset`` at slow
       with 20 µA of imbalance gives 41 dB, a 0.22 mV shift. A draw with the kit's mismatch scaled by
       3 did not reach the devices, because signoff writes its own ``mismatch_factor`` after the row's,
       so the case stays open as a tool item.
   * - S2
     - Both planned ripple phases keep supply edges away from the decisions that set the mid-scale
       code (D9, D1 and D0 at clocks 6, 14 and 15). Edges 3 ns before D9 and D1 could shift the mean
       code by 2.5 LSB while the bench reports almost none.
     - serious
     - Four more rippled sets put an edge 2 ns before the latch fires at clocks 6 and 14, and at
       clock 15, each in both polarities.
     - row ``supply_ripple_edges`` (bench ``ripple_edges``, slow and fast corners)
     - Met. ``ripple_edges`` gave a worst shift of 0.25 LSB at slow and 0 at fast in the whole
       sign-off run that CI made on 24 December 2026.
   * - R9
     - The comparator threshold during conversion was not where calibration left it. At slow the
       levels of codes 710 and 964 converted to 711 and 965, with D0 decided high at residues of
       -0.42 and -0.33 LSB, and a mismatch sample read every level one code low.
     - serious
     - The latch tail floated in reset, so a firing after the 3.5 idle clocks of a calibration step
       started from another state than one after the half clock between conversion decisions, and
       at the simulator's default tolerance the decisions within about 2 mV of the preamplifier
       threshold followed that state. The tail is now reset to VSS with the other latch nodes.
       VCM also settled with a 0.9 µs time constant and sat 40 to 110 mV low while the trim search
       ran after the top plates' first charge share; its decoupling is now 11.5 pF, for 0.24 µs.
       The converter bench places the transition into code 711 to a quarter LSB with four steps
       across it and prints ``threshold_lsb``.
     - row ``conversion_threshold`` (``converter`` at three corners); measurement tests
       ``transition-*``; ``converter`` with four mismatch samples at slow and fast, run once
     - Met at slow on the nominal part: codes 710 and 964 and the transition within a quarter LSB
       of ideal. See the results, Threshold during conversion, for the runs before and after and for
       each mismatch sample's codes.
   * - R10
     - The whole sign-off run took about 190 CPU minutes, past the plan's 150.
     - serious
     - ``comparator_trim`` finds the switching input by a successive approximation that the bench
       runs inside one 4 µs transient. The trim cells are fingered devices, the whole-circuit decks
       bypass idle devices and let the step grow to 10 ns between clock edges, and the ripple comes
       from PULSE edges in place of a behavioural source. No row, corner, seed or conversion was
       dropped.
     - the CPU table of the last whole run (results, Run times)
     - Partly met. The whole ``.ci/run`` of 25 December 2026 at 08:05 UTC took 100 CPU minutes
       against 150 (143 in a second run at 08:56 UTC on a slower host), with the extracted DAC, the layout checks, the model at 15 corner samples, the
       flow and every planted fault. With the request mode, the run at 13:01 UTC took 179 CPU
       minutes, over the 150. One run of ``ripple`` and ``ripple_edges`` still takes 7.0 to
       7.6 and 10.0 to 10.3 minutes, over the 6-minute cap, and is listed in ``signoff/pending``.
   * - R11
     - The bottom plates float for half a clock between leaving the inputs and taking the D9 trial
       state, and swung to -0.38 V at typical.
     - minor
     - Measured with ``bottom_float`` at fast: -0.487 V for a float of 31.5 ns. The drive now passes
       CONNECT only once both NMOS input-switch gates are low, and the engine raises it as TRACK
       falls, so the plates are driven 1.2 ns after they leave the inputs.
     - ``make bottom_float`` (fast, inputs at 0 and 1.2 V, both ways)
     - Float shortened. The dip of -0.48 V from the input switches' own charge remains for under
       1 ns, and its substrate current is not simulated. See the results, Bottom plates while they
       float.
   * - R12
     - On a clean clone ``make run`` stopped with an error before it printed the codes, because
       ``signoff sim`` exits non-zero while a row of the bench has no figure.
     - serious
     - ``make run`` now runs ``scripts/run.tcl``, which prints the codes and exits 0 when the
       measurement found eight codes and a calibration time, and fails with the reason otherwise.
     - ``make run`` on a clean clone
     - Met. ``make run`` on a clean clone of the landing with an empty HOME printed the eight codes
       (60 190 320 450 580 710 840 964 at typical) and exited 0.
   * - R13
     - ``model_agreement`` is 1 LSB at fast, exactly at the limit, and its cause is unknown. The
       model reads the level of code 190 as 189, and its transition into code 711 sits about 0.4 LSB
       above the transistors'.
     - serious
     - The fast converter deck was rerun with its top plates saved and compared, firing by firing, with the model. The model left out the step of +0.33 to +0.37 mV that the top-plate switches leave on the plates' difference when they open. A block deck, ``benches/model_injection.spice``, now measures that step at each corner and sample, on the search's trial state and on five inputs, and the model adds it. The model record still comes from block simulations alone (design failures, Model left out the top-plate switches' injection).
     - rows ``model_agreement``, ``model_agreement_exact`` and ``transition_agreement`` (own,
       ``converter`` at three corners)
     - Closed. In the CI run of 25 December 2026 at 13:01 UTC ``model_agreement`` and ``model_agreement_exact`` were 0 LSB at all three corners, and ``transition_agreement`` 0 LSB at typical and 0.25 LSB, its limit and one step of the bench, at slow and fast, where the transistors' transition lies a quarter LSB below the model's. The remaining threshold shift of about 0.05 mV and the scatter of about ±0.1 mV are not modelled.
   * - R14
     - Setup slack at slow is 18 ps, on CONNECT, the AND of a rising-edge and a falling-edge
       register. Any logic that the modes add moves this figure across zero.
     - minor
     - Every control leaves a register or one gate after it. The 32 registers behind the controls
       get their own clock buffer from the clock pin after clock tree synthesis, so their clock
       arrives about 0.25 ns earlier at slow, the ports are buffered with ``buf_4`` and registers
       that reset high are built from reset flip-flops with inverters. The constraint file's budgets
       are unchanged.
     - rows ``setup_slack_slow`` and ``setup_slack_margin`` (own, at least 0.5 ns)
     - Closed. In the CI run of 25 December 2026 at 13:01 UTC the setup slack at slow was 0.540 ns (``setup_slack_slow`` and ``setup_slack_margin``), hold slack 0.468 ns at slow and 0.201 ns at fast, setup slack 2.057 ns at fast, with no routing or antenna violation, on the engine with the modes.
   * - R15
     - AVDD draws a 14 mA spike at the DAC release and 7 mA at CONNECT (fast), each under 1 ns, from
       a bench supply of 0.2 Ω with no inductance, and the macro holds no AVDD decoupling. With a bond
       wire near 1 nH the spikes would ring on AVDD inside the macro.
     - minor
     - The macro gets its own AVDD decoupling, sized from the spike charge, and the converter runs
       once with a supply of 1 nH and 0.5 Ω.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``avdd_decoupling`` stands in ``signoff/pending``.
   * - M1
     - Turning the bias fully off in standby makes the wake last about 14 µs at slow, because the
       trim gate line carries about 39 pF and only the 5 µA sink moves it.
     - serious
     - Standby opens only the output branches, the 80 µA tail by a PMOS switch on the mirror's
       drain side and each trim cell by a switch between its units and its steering pair. The
       reference diodes keep 10 µA and 5 µA, so the gate lines hold their level. A 39-unit MOS
       capacitor on the trim gate line takes back the channel charge that the cells' units give up
       at a wake.
     - row ``wake_offset_shift`` (own, ``wake`` at three corners)
     - Met. ``wake_offset_shift`` was 0.001, 0.027 and 0.025 LSB at typical, slow and fast in the CI run of 25 December 2026 at 13:01 UTC, against 0.1 LSB, with one wake clock.
   * - M2
     - Only START waited for the wake. A CAL_REQ from idle would search with no trim current, and
       CONTINUOUS set from idle would convert before the wake. TRIM_MID and CENTRE were reloaded only
       in reset.
     - serious
     - Every frame or search after standby waits the same W clocks, every search starts from TRIM_MID
       with CENTRE cleared, and RST_N low holds STANDBY low.
     - row ``logic_bench`` (the request mode bench around the model), the planted fault of a search
       that keeps the old trim, and ``test_logic.tcl``
     - Met. ``logic_bench`` gave 0 failures in the CI run of 25 December 2026 at 13:01 UTC, the planted search from the old trim gave 54 failures there, and ``test_logic.tcl`` passed 34 of 34 cases in the same run, one of them the listed miss ``modes-search-no-wake`` that one wake clock hides (``signoff/pending``).
   * - M3
     - A START during the power-up search was ignored while BUSY, so a host would wait forever.
     - serious
     - One table gives the effect of START and CAL_REQ in each state. A START during a wake or search
       is held, and BUSY stays high until its MEAN_VALID.
     - row ``logic_bench``
     - Met. ``logic_bench`` gave 0 failures in the CI run of 25 December 2026 at 13:01 UTC, with the START held through the power-up search among its requests.
   * - M4
     - A bench of a 14 µs wake would need about 2,050 clocks a corner, far over the 6 CPU-minute cap,
       and a floating gate line's droop makes any simulated idle too short to be honest.
     - serious
     - With the diodes kept on nothing droops. W and the offset shift come from a block bench that
       starts in the standby operating point, and one whole-circuit request run per corner stays
       under the cap.
     - ``wake`` and ``request`` at three corners, and the CPU table of the results
     - Met for the wake and request runs. In the CI run of 25 December 2026 at 13:01 UTC one ``wake`` run took 6 to 9 s and one ``request`` run 306 to 309 s, under the 6-minute cap. The whole CI took 179 CPU minutes against 150, which ``cpu_budget`` in ``signoff/pending`` records.
   * - M5
     - The idle budget counted only AVDD, while the VCM divider draws 14 µA from VREF and the bench
       keeps 10 µA in IREF.
     - minor
     - The request bench reports the idle AVDD, VREF and IREF currents at three corners.
     - row ``standby_current`` (own, at typical), and the figures printed at every corner
     - Met. In the CI run of 25 December 2026 at 13:01 UTC the idle AVDD current was 16.8 µA at typical (``standby_current``, at most 20 µA), 16.5 µA at slow and 32.3 µA at fast, with 14.4, 13.5 and 15.6 µA from VREF and 10.0 µA in IREF.
   * - M6
     - START acted on its level, so a host that clears it late gets a second reading.
     - minor
     - A reading starts on a rising edge of START.
     - row ``logic_bench``, and the planted case of START taken on its level in ``test_logic.tcl``
     - Met. ``logic_bench`` gave 0 failures in the CI run of 25 December 2026 at 13:01 UTC, and the planted case of START taken on its level failed the bench in ``test_logic.tcl`` in the same run.
   * - M7
     - A CAL_REQ in the middle of an averaged reading would split it between two trim codes.
     - minor
     - In request mode a CAL_REQ waits for MEAN_VALID, and in continuous mode the averaging group
       restarts after the search.
     - row ``logic_bench``, and the planted cases of a split reading and of a group that waits in
       ``test_logic.tcl``
     - Met. ``logic_bench`` gave 0 failures in the CI run of 25 December 2026 at 13:01 UTC, and the planted cases of a split reading and of a group that waits failed the bench in ``test_logic.tcl`` in the same run.
   * - R16
     - In ``gunsar_trim`` the inverters that restore the three MSBs drove nets named ``trim6``,
       ``trim5`` and ``trim4``, which SPICE takes as the ports TRIM6, TRIM5 and TRIM4. Each MSB input
       was held by a keeper that the engine's output fought at every change. Equal supplies hide it.
       With AVDD at 1.62 V and DVDD at 1.98 V at slow, AVDD drew 3.4 µA instead of about 151 µA, and
       with AVDD at 1.98 V and DVDD at 1.62 V at fast it drew 417 µA.
     - serious
     - The nets are renamed ``true6``, ``true5`` and ``true4`` in the generator, and a test reads
       every subcircuit in ``spice/`` and fails on an internal net that equals one of its ports in
       another case.
     - ``tests/test_netlists.tcl``; ``make split_supply``
     - Closed. ``test_netlists.tcl`` finds no such net in ``spice/`` and finds the planted one in its
       case. The converter at slow with AVDD 1.62 V and DVDD 1.98 V drew 3.45 µA before the rename
       and 151.3 µA after it, and at fast with AVDD 1.98 V and DVDD 1.62 V 416.6 µA before and
       239.2 µA after, with all eight codes exact and the trim code 63 in all four runs (schematic
       leaves, extracted DAC, 25 December 2026).
   * - R17
     - With the nets renamed, AVDD at 1.98 V and DVDD at 1.62 V at fast still draws about 239 µA
       against 184 µA with equal supplies, because the AVDD input gates of the engine's controls are
       partly on with their inputs 0.36 V below AVDD.
     - minor
     - The converter runs once at both split-supply crossings, and the datasheet gives the AVDD
       current, which must stay under the specification's 400 µA.
     - ``make split_supply``
     - Met. 239.2 µA and 151.3 µA on the schematic leaves (runs of R16 above), and 244.4 µA and
       155.3 µA on the extracted leaves with every code exact (25 December 2026). The datasheet
       gives the extracted figures.
   * - H1
     - The bias is not settled when a die releases reset soon after power-up. From a 1 µs AVDD ramp
       the trim current comes within 2 % only after about 12.4 µs, and the search decides within
       2 µs of reset release, so it would trim with no trim current.
     - serious
     - RST_N stays low for a power-up time T_pu after every supply and IREF are in range and after
       any interruption. The locked row ``start_up`` holds the settling at 20 µs or less on the drawn
       comparator, trim DAC and bias, and the datasheet gives T_pu with the reset timing.
     - row ``start_up`` in ``signoff/gunsar_comparator.toml``; ``make power_up``
     - Met. ``start_up`` gave 12.80, 12.91 and 12.70 µs at typical, slow and fast on the drawn core
       in the CI run of 25 December 2026 at 21:07 UTC (12.34, 12.41 and 12.27 µs on the
       schematics), with the trim current last, the tail within 1.05 µs and VCM within 2.6 µs.
       ``make power_up`` at slow, with RST_N released 20 µs after the start of the AVDD ramp,
       calibrated in 30 clocks to trim code 63, the code found from the operating point, on the
       schematic leaves. The datasheet gives T_pu = 20 µs and the reset timing.
   * - H2
     - The macro's views would disagree on pins. A timing model written from the engine's database names the cell ``gunsar_engine``, carries its 31 controls and DOUT as pins in lower case, and has no analog or supply pins, while the real-number model has ``slope_p`` and ``slope_n``.
     - serious
     - Every view takes its pins from one list, and a short test compares each built view with it. The Liberty is written under the cell name ``gunsar`` and the model gets a wrapper with the macro's ports.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H3
     - The release spike carries 8 to 14 pC, and ±25 mV on AVDD behind the die's 1 nH and 0.5 Ω needs 250 to 380 pF, which the first floor plan's corner could not hold.
     - serious
     - A full-width decoupling row under the drivers, with the drivers' edges at the release spread over a few nanoseconds first.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H4
     - A separate configuration running the converter on the extracted core would add 25 to 35 CPU minutes.
     - serious
     - The core's layout key goes into ``gunsar.toml``, its benches take AVDD through 1 nH and 0.5 Ω, and the macro's configuration holds DRC, LVS, LEF and a short start-up row.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H5
     - The top level and the leaves held ideal wire-load capacitors, and an ideal element fails LVS.
     - minor
     - A drawn cell loses its estimated wire loads, and those between undrawn blocks stay in a file that only schematic decks include.
     - LVS of every drawn leaf in ``gunsar_cdac.toml`` and ``gunsar_comparator.toml``
     - Met for the leaves. Each drawn leaf lost its estimated wire loads, and the loads between blocks stay in ``gunsar_top.spice``, which no layout holds yet. The top level keeps its own until the core is drawn.
   * - H6
     - TOPP and TOPN cannot avoid every crossing, since the P-side controls must cross the axis.
     - minor
     - Crossings at right angles with a VSS layer between. Parallel runs stay forbidden.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H7
     - A capacitance-only extraction makes AVDD one node, so a 10 mV drop along a long strap is unseen.
     - minor
     - Straps sized by hand for at most 5 mV at the drivers' peak current, and the datasheet says that the bench cannot see it.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H8
     - The SDC loads every control with 20 fF while the wires to the far drivers are 55 to 100 fF, which takes the setup slack at slow to about 0.3 ns.
     - minor
     - Each control's load comes from the macro's wire list, and the 0.5 ns margin holds with those loads.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
   * - H9
     - The flow sizes the engine from its cell area, so an RTL change moves its pins and a fixed wire list fails as an LVS open.
     - minor
     - The flow config fixes the die area and the pin places, and the macro script reads the pins from the engine's LEF.
     - the assembled macro
     - Open. The macro is not assembled yet, and ``hard_macro`` stands in ``signoff/pending``.
