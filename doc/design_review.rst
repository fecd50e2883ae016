Design review
=============

The plan was reviewed before design work, a second review added two cases
later, a review of the first landed design added the F cases, and the
drawing of the input stage added the L cases, and the work on the model,
the decoder's flow and the last planted faults added the V cases. A test
of the loop-gain measurement on a known loop added M1, and three
corrections to the datasheet added M2. The table lists each finding
with the case that fails, its severity, the fix and the test or run that
covers it. Runs are runs of ``signoff/nukiva.toml`` (schematic up to the
F cases, with the extracted input stage from the L cases on), and
crossing runs of ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code +127 adds about 9 mV of input offset, so out rails and a bench
       at that code reads a clipped operating point.
     - serious
     - Every bench at a large code first nulls the output with the bridge
       imbalance (a .dc sweep) and measures there.
     - trim_range, noise and cmrr benches at codes 0, +127 and -127
   * - R2
     - A low-resistance feedback network leaves A2 about 560 of open-loop
       gain, and the gain reads 39.26 dB.
     - serious
     - R1 of 49 and Rg of 2 units of 40 kOhm, 1 MOhm quad units, a
       1.5 uA second stage, and cascodes in the first stage.
     - gain row at every corner, project row input_open_loop (74 dB)
   * - R3
     - A search that reads only signs leaves up to one LSB, and about one
       sample in ten misses 60 uV.
     - serious
     - The last step reads code-1, code and code+1 as analog values and
       keeps the smallest.
     - tests/test_trim.py (0.9 LSB case), offset_trimmed row
   * - R4
     - A sum of single-bit offsets misses the atanh law's cubic term by
       about 27 uV at full code.
     - serious
     - The model is to sum the fourteen bit currents and apply the atanh
       law. The model is not built yet.
     - model_agreement row, pending
   * - R5
     - At out = 0.9 V the feedback resistor takes part of A3's load
       current and its phase margin falls near 40 deg.
     - serious
     - 1 MOhm quad units and a 1.5 uA second stage, stability runs with
       the bridge held at +3 mV and -3 mV.
     - stability bench at rest and at out = 0.3 V and 0.9 V
   * - R6
     - A3's input capacitance behind R2 and R3 puts a pole near its
       crossover.
     - serious
     - Matched MIM C3 and C3' across R3 and R3', nulling resistor on Cc.
     - stability_difference row at every corner
   * - R7
     - The input OTAs' common-mode loop has a feedback factor near 1
       against the inverting input's capacitance.
     - serious
     - Pair bulk tied to the tail, 1 pF Cf across each R1, nulling
       resistor, gm6 well above the loop's crossover.
     - stability_input_common_mode row, at rest and at +3 mV and -3 mV
   * - R8
     - pd forced only the magnitude, so the sign is unknown with pd high
       and unknown trim pins.
     - serious
     - Every decoder output is gated by pd after the -128 saturation.
     - decoder_reset row (Icarus, X and Z on the trim pins with pd high)
   * - R9
     - A railed or stuck output reads as a finite value and the search
       returns -127 with no error, and +127 + 1 wraps to -128.
     - serious
     - Stop on a reading within 50 mV of a rail and on a final residual
       above one LSB times the gain, clamp the neighbour codes.
     - tests/test_trim.py (railed, garbled and full-range cases)
   * - R10
     - The DAC current does not follow the tail current, so common mode
       moves the trim correction and CMRR falls at full code.
     - serious
     - Cascoded tail. The runs showed two larger terms, which were fixed
       with gate-driven cascodes on the input pair and by steering the
       DAC current between load nodes that sit still under common mode.
     - cmrr row at codes 0, +127 and -127, every corner, 30 samples
   * - R11
     - Four 200 um2 PMOS input devices alone give 9.5 uVrms.
     - serious
     - Input devices of 700 um2, NMOS loads of 400 um2 in series stacks.
     - noise row at slow and 70 C
   * - R12
     - o1 fed A3's inverting side, so out fell with inp - inn.
     - minor
     - o1 feeds A3(+) through R2'.
     - gain bench sign check, trim_range bench
   * - R13
     - The trim range at slow had no margin.
     - minor
     - Range centred near 8.5 mV at tt.
     - trim_range rows at every corner
   * - R14
     - The CMRR budget had no margin and missed A3.
     - minor
     - Quad units of 2460 um2, A3 as the same OTA.
     - cmrr row
   * - R15
     - The start-up injected during power-down.
     - minor
     - pd disables the start-up.
     - start_up_power_down row, project row power_down_current
   * - R16
     - The drift row needs an offset sigma near 0.55 mV or less.
     - minor
     - Larger input devices.
     - offset_drift and offset_sigma stretch rows
   * - R17
     - A 50 ms transient at a 1 us step takes about 20 minutes a corner.
     - minor
     - Transient benches fix their maximum step.
     - CI run time
   * - C1
     - With the bridge at rest the output sits near vref even if the
       bias never wakes, so the power-down row reads about 0 us. A pd pin
       that does nothing passes too.
     - serious
     - The startup bench holds the bridge at +2 mV, requires the settled
       output to be vref + 200 mV within 0.3 dB after the supply ramp and
       after the pd release, and reports the vdd current with pd high.
     - start_up_supply and start_up_power_down rows, project row
       power_down_current (100 nA)
   * - C2
     - Swapped or wrongly weighted upper magnitude bits still trim small
       offsets and pass trim_range, and a model copied from the circuit
       agrees with it.
     - serious
     - The model bench prints the smallest and largest one-code step of
       the nulled transistor offset from -127 to +127, and two project
       rows require them to be at least 1 uV and at most 100 uV.
     - project rows trim_code_step_min and trim_code_step_max, and
       macro_carry_step at every corner, which the planted fault
       upper_bits_swapped fails
   * - F1
     - At fast the constant-gm tail current nearly doubles, the
       self-biased cascode's resistor lifts the mirror's diode side to
       0.41 V, and the pair and load cascodes fall into triode. CMRR falls
       to 53 dB on the worst sample, at every code.
     - serious
     - Mirror stack in weak inversion with an uncascoded diode side, so
       ld sits one stack Vgs above ground, and pair cascodes 28 times the
       pair, so both halves of each self-cascode saturate.
     - cmrr row, every corner, 30 samples; project row
       first_stage_margin (margin bench)
   * - F2
     - The mirror's output side has no room either: fo is pinned near
       0.30 V at fast by M6, and the load cascode plus the stack need
       0.31 V.
     - serious
     - Output-side cascode biased from a half-current replica of the
       diode side, M6 at 2 uA sized so that fo sits near 0.28 V at every
       corner and the pair cascodes keep 45 mV at fast. Each load side is
       one wide device (W/L 1) in place of a stack of four, and the
       replica sets lo 14 mV below ld, so the load and its cascode share
       the room under fo. Every listed device clears its vdss by 5.8 mV
       or more at every corner (sign-off run on the working tree of
       f6671ba, ota cells as schematic). The crossing ff_rc_worst still misses.
     - project rows first_stage_margin and input_open_loop; pending
       (crossing_first_stage_margin); design failure "Load cascode short
       of saturation"
   * - F3
     - Positive codes reach A1's load and negative codes A2's, while the
       DAC must inject into one input OTA.
     - serious
     - The active line goes to A1's ld for positive codes and to A1's lo
       for negative codes, and A2's load nodes stay inside. An
       offset-binary DAC steered between ld and lo was tried first and
       missed offset_trimmed on 1 of 30 samples, because its largest
       carry sits at code 0.
     - trim_range, trim, cmrr and noise rows at codes 0 and +-127;
       design failure "Trim DAC into A1 alone"
   * - F3b
     - A cascode at the DAC output has no room at slow, and without one
       the moving output-side node costs about 85 dB of CMRR.
     - minor
     - No DAC cascode. lo no longer moves: the output-side cascode's
       gate comes from a replica, not from the moving diode side.
     - cmrr row at codes +-127, every corner, 30 samples
   * - X1
     - At the crossings, the first landed design missed CMRR at ff 1.08 V
       70 C (77.3 dB), sf 1.08 V 70 C (78.1 dB) and ff with rhigh and MIM
       at wcs (73.8 dB), and the open-loop gain there (72.3 dB), all
       without mismatch.
     - serious
     - The same first-stage rework as F1 and F2. Every row now holds at
       every crossing except the first-stage margin at ff_rc_worst
       (-11.5 mV, make crossings on 385a2dd).
     - make crossings (doc/crossings.rst); pending
       (crossing_first_stage_margin)
   * - F4
     - The cmrr deck set its own 10 GOhm node shunt, twenty times the
       tail resistance that sets CMRR's trim term.
     - minor
     - Shunt removed. The reworked first stage reaches every operating
       point on the sign-off's 1 TOhm shunt. The shunt moved single-code
       figures above 100 dB by up to 14 dB and the worst sample by
       0.3 dB.
     - cmrr row; design failure "Operating point lost at the nulled
       point"
   * - F6
     - A device-parameter row cannot run on an extracted netlist, where
       devices are renumbered.
     - minor
     - The margin bench probes A1 and A2 as ota instances with the gain
       network (fixture ota_loops), and the ota cell stays a schematic.
     - project row first_stage_margin
   * - F8
     - Thin margins where the drawn input stage will cost most:
       bandwidth 10.5 kHz at slow, 46.6 deg on the difference stage at
       fast, trim range 7.26 mV at slow, noise 7.36 uVrms.
     - minor
     - Miller capacitor 1.45 pF with a 330 kOhm nulling resistor and a
       2 uA second stage, and the DAC reference raised to 4/9 of a bias
       unit. Aims: 12 kHz at slow, 50 deg on every loop, 7.5 to 11.5 mV,
       all reached on the schematic.
     - bandwidth, stability, trim_range and noise rows
   * - F9
     - The one-code step across +-63/+-64 was 32 uV against a 67 uV mean,
       and with mismatch the top carry is the first step to approach
       zero.
     - serious
     - Cause found: a single-device ladder unit gives each leg about
       0.26 % less than half of its tap, which the top carry multiplies.
       Units of two devices in series (12 um over 4 um) brought every
       carry within 3 % of one LSB in the offset-binary try. Not yet in
       the committed ladder.
     - project row trim_dac_dnl; design failure "Top carry short in the
       M-2M ladder"; the model bench's code-step check (pending)
   * - L1
     - With A1's and A2's inverting inputs and outputs joined to the
       network inside the drawn cell, the loop benches would break the
       loops outside it, so pm_input_common_mode and input_open_loop
       would never see the drawn fb wiring and resistor string.
     - serious
     - The drawn cell has a1_inn, a2_inn, a1_out and a2_out apart from
       fb1, fb2, o1 and o2, joined in the macro. The broken-loop fixture
       breaks the loops at these ports of the drawn cell.
     - stability and open_loop rows on the extracted input stage, every
       corner
   * - L2
     - Estimated wire capacitors inside the drawn cell would count the
       wiring twice, and ideal capacitors fail LVS.
     - minor
     - The ota cell and the gain network carry none. A3 keeps its ld and
       lo estimates in the difference stage, the o1 and o2 runs to the
       difference stage move to the macro, and A3's tail and fo nets
       (25 fF against the 1.45 pF Miller capacitor) get none.
     - lvs of signoff/input_stage.toml
   * - L3
     - The sign-off's DRC run of the kit's deck checks LU.a but not LU.b,
       and its shielded spacing measure passes two wide Metal2 lines
       facing each other at 0.22 um.
     - serious
     - layout/rules.py checks LU.b and the wide-metal spacing on the
       flattened input stage in CI, and every NMOS row has a substrate
       tie row within 20 um.
     - make rules in CI, tests/test_rules.py, planted fault
       load_tie_row_left_out
   * - L4
     - A matched quad needs each device in two halves, and 70 um of
       10 um fingers does not halve.
     - minor
     - The schematic shows the halves as drawn: the pair as 2 x 35 um in
       7 um fingers, cascodes and loads in their old fingers. The margin
       bench reads every half.
     - lvs of signoff/input_stage.toml, project row first_stage_margin
   * - L5
     - CMRR at fast reads 81.5 dB with the extracted input stage
       (sign-off run on the working tree of f6671ba) against 82.4 dB on
       the schematic before the matched devices were halved (sign-off
       run on the working tree of ed2049c), and the common-mode phase
       margin at fast 75.0 deg against 79.0 deg on the schematic of the
       same design (stability bench with --schematic, same day).
     - minor
     - None yet. The row holds with 1.5 dB to spare on 30 samples.
     - cmrr row at every corner, 30 samples
   * - L6
     - On the schematic input stage, the stability bench finds no
       operating point at slow, while the extracted one converges.
     - minor
     - Cause not found. The sign-off simulates the extracted cell, so
       the row is judged. The schematic figure at slow is missing from
       the results.
     - design failure "No operating point for the schematic loop bench
       at slow"
   * - V1
     - Bit currents read one at a time from magnitude 0 leave the model
       11.3 uV from the transistors at code +64, because the dump node
       moves with the dumped current and the sum of single bits misses
       the top carry by about 0.1 LSB.
     - serious
     - Each bit current is the mean of its step up from magnitude 0 and
       its step up to magnitude 127.
     - model_agreement row; design failure "Model off by 11 uV at the top
       carry"
   * - V2
     - The atanh law with the pair's own tail current bends more than the
       moderately inverted pair (by 1.56 times at ld and 1.36 times at lo,
       the square of the fitted spans), which leaves 9 uV near mid-range.
     - serious
     - The law's span m is read from the input OTA alone with current
       injected at ld and lo, and the scales from nulled runs at +-127.
     - model_agreement row; design failure "The pair's law bends less
       than atanh"
   * - V3
     - The decoder's timing budget loads each magnitude output with a few
       fF, while each drives a 0.5 um by 10 um ladder leg gate and an
       inverter, about 50 to 75 fF.
     - minor
     - The flow's constraints load every magnitude bit with 100 fF and
       the sign with 10 fF.
     - flow bench (rows decoder_setup_slack, decoder_hold_slack)
   * - V4
     - The flow's zero routing violations do not cover the kit's
       via-enclosure rules, which its detailed router skips (DRT-0349),
       and the routed block has no metal fill, so the kit's density
       rules fail on the block alone.
     - minor
     - None in the flow. The decoder is placed inside the macro, whose
       fill and density are judged when the macro is drawn.
     - not covered yet: the macro's layout is not drawn
   * - V5
     - A planted logic fault that ties the sign straight to trim7 stops
       the decoder bench at synthesis, so the row gives no value rather
       than failing on its figure.
     - minor
     - The planted logic fault is -128 no longer saturated, which the
       bench counts as failures.
     - planted fault minus_128_not_saturated
   * - V6
     - The trim bench builds its macro from the schematic input stage,
       while the results stated that every whole-macro figure came from
       the extracted cell.
     - minor
     - The trim bench lists input_stage among its cells and simulates
       the extracted cell, as the results and the datasheet now say.
     - trim bench in signoff/nukiva.toml (rows offset_trimmed,
       offset_drift, offset_sigma)
   * - G1
     - The saturation row read A1's and A2's first stages at rest only.
       With signal, A3's load cascode cleared its vdss by 0.3 mV at fast
       with out at 0.9 V, and the comments called the pair's lower halves
       saturated while they run about 20 mV inside triode.
     - serious
     - The margin bench reads every device of A1, A2 and A3 but A3's
       tail cascode and the pairs' lower halves, at codes 0 and +-127 and
       with the bridge at rest and held at +-3 mV. Two bias units top up
       A3's second stage, and a denser load cascode and replica lift the
       replica diode. The comments say what each device does. At fast the
       mirror's output device stays below vdss (design failure "Saturation
       margin at the fast corners", open), because lifting fo further
       costs CMRR at full trim code.
     - project row saturation_margin at every corner (pending at fast)
       and at every crossing of ``make crossings``; goal of 20 mV
   * - G2
     - The DAC block bench loaded the DAC with a diode from an older
       design, so ld, the dump line and the terminating device sat where
       they do not sit in the macro.
     - serious
     - The block bench loads the DAC with A1 and A2 and their gain
       network, and prints the carry steps at +-31/+-32 and +-63/+-64.
       The dump diode was resized, so the terminating device, 47 mV
       short at fast, clears its vdss at every corner.
     - project rows trim_dac_dnl, trim_dac_terminator_margin and
       trim_dac_leg_margin at every corner, the carry figures of the
       trim_dac_block bench, and the project row macro_carry_step, which
       reads the carries on the nulled macro at every corner
   * - G3
     - bias_tail_headroom fixed the tail node and bounded the units'
       source-drain voltage below their own vdss. Measures inside the code
       loops were never checked, benches at slow reached their first
       operating point by the transient fallback, and the trim bench
       accepted it on the schematic input stage.
     - serious
     - The tail headroom is vsd - vdss of the tail units in the macro at
       rest. The decks null through a shared three-point search that
       stops on a failed measure, the supply-ramp benches start from a
       discharged macro with uic, and the trim bench refuses the fallback
       and simulates the extracted input stage.
     - project row bias_tail_headroom; planted fault
       trim_range_without_reset; the trim bench's tests
   * - S6
     - A resistor that holds the beta multiplier's current flat needs
       about +3300 ppm/K, which no resistor of the kit reaches at a
       sensible size.
     - minor
     - The bias resistor is rppd alone (+170 ppm/K), which leaves the
       current PTAT and gm flat over temperature. The unit current is 180,
       239 and 325 nA at slow, tt and fast.
     - goals on the slow and fast supply current against tt, the
       power_every_corner row and goal, and the rows bias_resistor_thermal
       and bias_resistor_flicker
   * - M1
     - The stability bench took the current ratio as i/(1 + i), so every
       phase margin read 7 to 14 deg high.
     - serious
     - Ti = -i/(1 + i) in benches/loop_gain.control, tested on a known
       loop.
     - tests/test_loop_gain.py and the stability rows
   * - M2
     - The datasheet named no trim supply (at 1.08 V the trim can stop),
       held every step positive under mismatch and quoted 88.8 dB for
       cmrr_db.
     - minor
     - Trim at 1.2 V, steps positive without mismatch only, 85.8 dB.
     - the datasheet's Offset trim and model sections
