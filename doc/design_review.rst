Design review
=============

The plan of numpipetrim was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. Each finding below was worked through as a concrete case, and the plan was changed where the case held. A second reading of the plan and the specification gave cases S1 to S3, which are kept here with the state of each in this tree.

A run or test named below exists in the project unless the table says that it is pending. Pending items are listed in ``signoff/pending`` and printed by CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The flash comparators had the 50 mV offset budget of the sub-ADC comparators. One flash LSB is 200 mV at the flash input, so two adjacent thresholds 50 mV off in opposite directions leave a 100 mV bin (DNL of -0.5 LSB from the flash alone), and with the stage-1 and stage-2 gap errors on the same codes the converter DNL reaches about 0.65 LSB.
     - serious
     - The flash comparator is a larger instance of the same cell with a 20 mV (3 sigma) budget, the sub-ADC keeps 50 mV, and the DNL budget is split by stage to sum to 0.5 LSB.
     - Comparator bench, rows ``comparator_offset_subadc_high`` and ``_low`` and ``comparator_offset_flash_f2``, ``_f1`` and ``_f0``, with 20 mismatch samples. The model DNL row is pending until the model exists.
   * - R2
     - A 1.14 um square trim unit (1.2996 um2) is under the kit's MIM area rule MIM.f (1.30 um2), so the drawn core would fail DRC in every trim unit.
     - serious
     - Trim units are 1.15 um squares (1.3225 um2, about 2.17 fF), so one code is about 0.22 % and the range about -1.7 % to +1.5 %.
     - The unit size is in the core_a schematic, and the trim step used by the trim procedure is computed from it (``tests/test_trim.py``). The DRC of the drawn core is pending until core_a is drawn.
   * - R3
     - With a loop crossover of 45 MHz and the allowed 55 degree phase margin, a two-pole loop reaches 0.1 % of a 0.8 V step only at 43 ns (0.31 % at 40 ns).
     - serious
     - OTA A must reach a loop crossover of at least 55 MHz at every corner with a design phase margin of 62 degrees.
     - Loop bench prints ``ugf_beta_a_mhz`` and the phase margins at every corner; settle bench, row ``residue_settling``, at every corner.
   * - R4
     - At 45 % clock duty the second stage sampled 39.4 ns after p2 rose, before the 40 ns settling point.
     - moderate
     - Clock duty is held to 48 % to 52 % and non-overlap to 1.5 ns to 2.5 ns, so stage 2 samples no earlier than 42 ns after p2 rises.
     - Clock generator bench at 48 % duty, rows ``nonoverlap_min``, ``nonoverlap_max`` and ``stage2_sample_delay``, at every corner.
   * - R5
     - The CPU budget did not close: about 890 transistors, a 22-minute ramp plus 4 minutes of model runs, a switched-capacitor CMFB that needs about 26 cycles to start, and a CI sum without the trim runs and fault reruns.
     - serious
     - At most 800 transistors, start-up within 10 cycles as a design requirement, a ramp budget of 25 minutes (bench limit 45), the model beside the ramp at typical only, and a CI table in core-minutes.
     - The ramp bench prints ``transistors``, ``cycles``, ``timepoints_per_cycle`` and ``cpu_minutes``; every transistor bench starts from a supply ramp with discharged capacitors.
   * - R6
     - A planted circuit fault in OTA A stops working once core_a is drawn, because every bench then simulates the extraction.
     - serious
     - The circuit fault is planted in the ota cell of pairs B and C, which stays a schematic, and is aimed at ``pm_b_deg``.
     - Fault entry ``ota_b_compensation`` in ``signoff/numpipetrim.toml``, run by the faults check.
   * - R7
     - The model rows would pass without comparator offset and capacitor mismatch, because model rows draw no random samples and both are near zero at typical.
     - serious
     - The model applies comparator offsets at their budgets and capacitor errors at 3 sigma of the kit's MIM matching, each with the worst sign.
     - Pending with the model. The comparator bench shows that the circuits meet the offset budgets the model will use.
   * - R8
     - The trim procedure did not check on which side of the transition each point fell. A threshold 65 mV high makes the 0.16 V point decide 0, the upper line gets a slope of -11 and the code clamps to an end.
     - moderate
     - The procedure reads the stage-1 decision at all four points and fails, naming the point, unless the lower two decide 0 and the upper two +1.
     - ``tests/test_trim.py``, cases with a point on the wrong side in each direction.
   * - R9
     - The AC loop deck had no defined operating point, because Cf and the CMFB capacitors are open at DC, so the output common mode could sit at a rail and show a false phase margin.
     - moderate
     - A DC path that exists only in the bench sets the operating point, and the deck fails when an output common mode is more than 20 mV from vcm.
     - Loop bench.
   * - R10
     - The power figure leaves out the correction logic, which runs through d_cosim and draws no current in ngspice.
     - moderate
     - The flow prints the logic's power from the logic bench's activity and the datasheet adds it; the power budget keeps 2.5 mW of margin.
     - Pending with the flow bench and the datasheet.
   * - S1
     - The DNL row of the model takes comparator offsets at their budgets, and the comparator bench drew its samples at typical only. At ss_cold the thresholds can move, for example an outer flash threshold by 60 mV (0.3 LSB), which with the 0.30 LSB budgeted for the stages gives 0.6 LSB of DNL while the model still prints 0.5 and the ramp, with its 1.5 LSB limit, still passes.
     - serious
     - The comparator thresholds come from a ladder of kit resistors, so the threshold pair sees taps between 0.5 V and 0.7 V rather than vrefn. The offset and threshold error of both comparator sizes are measured with 20 mismatch samples at every corner. The model must take those figures at its corner once it exists.
     - Comparator bench, the five offset rows of the sub-ADC and flash positions at all four corners. Feeding the model is pending with the model.
   * - S2
     - No bench measured the memory of the shared OTA, and the settling bench cancels it, because it reads the same stored charge at 40 ns and at the end of the long phase. Two femtofarads of coupling from the OTA output to the floating stage-1 summing node would move the residue by 1.6 mV (0.26 LSB of that stage) after a full-scale change of the previous residue.
     - serious
     - A memory bench holds one stage-1 input after previous samples at both ends of the range and compares the settled residues. The first cut missed the 0.1 LSB budget (0.159 LSB at tt), and the OTA and its sharing switches were changed at the cause (see the notes).
     - Memory bench, row ``memory_stage1``, at every corner. Stage 2 has no such bench, because its previous state is its own input sample.
   * - S3
     - Odd stages and the flash decide just after one clock edge and even stages just after the other. Capturing all of raw[14:0] on one edge races the group that changes just after it, and a flop that takes the next sample's bit gives an error of up to 64 codes.
     - serious
     - p1 is high while clk is high. The correction logic takes odd stages and the flash on the rising edge and even stages on the falling edge, each half a cycle after its decision. The input delays of raw[14:0] in the flow must come from arrival times measured at the corners.
     - Icarus bench of the correction logic, with each group driven just after its own edge; the logic deck test on recorded decisions. The flow's constraints are pending with the flow.

Review of the first converter
-----------------------------

The first converter was reviewed by reading its cells, levels and benches, by a clean-clone CI run and by a profile of the converter deck. The table gives each finding and its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - The ramp started at 1 us and stage 1 sampled about 50 ns into each cycle, so every sample lay within 0.01 LSB of an ideal code edge. A converter reading up to 1.99 LSB high passed the 1 LSB row.
     - serious
     - The ramp input is a staircase that steps in the amplifying phase, so each sample sits at the centre of every other code from 1 to 255. The ramp bench fails unless each sampled input is within 0.05 LSB of its centre.
     - ``tests/test_converter.py`` (levels at the code centres, a flat input through each sampling phase, a half-LSB shift that fails); the ramp bench's own check.
   * - F2
     - The comparator rows judged only the upper bound (mean + 3 sigma), and only the upper sub-ADC comparator and flash comparator f2. A flash comparator at a mean of -8 mV and a sigma of 5 mV (-23 mV) passed.
     - serious
     - Each comparator position has its own figure and a row with both limits: ``comparator_offset_subadc_high`` and ``comparator_offset_subadc_low`` within -50 mV to +50 mV, and ``comparator_offset_flash_f2``, ``_f1`` and ``_f0`` within -20 mV to +20 mV, each 3 sigma of 20 mismatch samples at every corner. The bench searches all five thresholds in the same nine transients, on two sub-ADCs and three flashes. Its timing run is paced across both decisions, because it stalled at ff_cold with three flashes (see the comparator timing-run note).
     - Comparator bench at four corners (``signoff sim signoff/numpipetrim.toml comparator --corner C``, run while the fix was made). The widest bounds were -28.5 mV to +33.4 mV for the sub-ADC and -17.0 mV to +15.1 mV for the flash. The figures of the final run are in the README.
   * - F3
     - The loop bench loaded OTA C with 60 fF a side, while the flash and sub-ADC 6 present about 101 fF (28.9 fF per flash comparator input and 7.0 fF per sub-ADC comparator input at tt), and OTAs A and B with 12 fF where their two sub-ADCs present 28 fF.
     - moderate
     - Every comparator that reads an OTA output in the converter is in the loop bench as the comparator cell on the reference ladder, strobed as in the converter. In the AC runs, bench-only 100 ohm resistors hold the latched ones at a fixed decision, and the deck stops if the q output of a latched comparator leaves its rail. Every margin holds at all four corners, so no cell changed for this finding.
     - Loop bench, rows ``ota_a_pm_stage1``, ``ota_a_pm_stage2``, ``ota_b_pm``, ``ota_c_pm`` and ``cmfb_pm`` at all four corners; note "Comparator loads in the loop bench".
   * - F4
     - The clock phases were measured on 1.5 pF and 0.3 pF ideal loads, while in the converter p2b carries 250 um of gate (292 um since the CMFB update gates were widened for F6) and p1b 92 um.
     - moderate
     - The clkgen bench loads each of the eight phases by its converter fan-out (193 gates, each a kit MOS device of the same W, L and ng) plus an estimated Metal3 wire of 126 fF to 165 fF. ``tests/test_clock_loads.py`` counts the fan-out from the netlists and fails if the bench differs. The clock generator needed no change.
     - Clock generator bench at four corners, rows ``nonoverlap_min``, ``nonoverlap_max`` and ``stage2_sample_delay``. While the fix was made, the non-overlap was 1.654 ns (ff_cold) to 2.413 ns (ss_cold) and the sample delay at least 44.27 ns. Also ``tests/test_clock_loads.py``.
   * - F5
     - A results document held template placeholders.
     - serious
     - The placeholders in the OTA design note are replaced by figures of the loop bench. Every figure of the notes names the run that made it, or says that it comes from a stand-alone design run that is not kept. The memory note's corner figures are from the present cells, and the README gives the untrimmed and trimmed gain errors of all 20 mismatch samples.
     - Reading of ``doc/`` and the README against the runs they name.
   * - F6
     - The settling bench read the OTA output, and its residues put both sides at 0.79 V and 0.41 V, where stage 2's 6/12 um sampling gates are fastest. At ss_cold those gates peak at 11.0 kohm with the plate at 0.555 V.
     - moderate
     - The bench reads the difference of stage 2's Cs bottom plates 40 ns into p2 and at the end of a 146 ns p2. Its residues of +90 mV and -90 mV each put one plate at 0.555 V, and each follows the largest stage-2 residue of the other sign. Both errors are printed and error_pct is the larger. With the new bench the row failed at ss_cold (0.415 %, against 0.041 % at the OTA output): OTA A's output common mode settled with a 12 ns tail set by its CMFB update gates, and the unequal gate resistances turned that tail into a differential error. The update gates of core_a and ota are now three times as wide (6 um NMOS, 18 um PMOS in two fingers at scale 1), and the clock bench carries the larger p2 and p2b loads.
     - Settling bench, row ``residue_settling``, at all four corners (0.0142 % at ss_cold with the wider gates); loop, memory and clock benches rerun at four corners with them; note "Stage-1 settling at stage 2's sampling plate".
   * - F7
     - The whole converter did not complete its ramp: 1404 Newton iterations and 26 % rejected timepoints a cycle, and "timestep too small" at every corner.
     - serious
     - The stop was traced to a Newton iteration that diverged across the phase edges after a 0.3 ns to 0.4 ns step, and to the NaN that the PSP model then returned (see the ramp run-time note). The ramp and trim decks pace the solver across each clock edge with a bench-only source, and the latch, decoder, bootstrap and clock-generator nets carry estimated wiring. The iteration and rejection budgets are not met after three recorded attempts (pacing, Newton tolerances and the charge tolerance). The charge tolerance holds the step down at every switching edge, and raising it cuts a third of the iterations but brings the stops back. Meeting the budget needs fewer switching events in series at each clock edge, most of all in the clock generator, and stays open in ``signoff/pending`` with its best figure.
     - The ramp bench prints ``iterations_per_cycle``, ``rejected_pct``, ``cpu_minutes`` and ``transistors`` at every corner.
   * - F8
     - core_a holds a second copy of the OTA, which can drift from the ota cell.
     - minor
     - The two copies are held equal by a test rather than merged, because core_a must stay one drawn cell that holds OTA A, its switches and the stage-1 array.
     - ``tests/test_core_a_ota.py`` compares every device of the ota netlist at scale 1 with the device of the same name in core_a (nets, model and every size) and fails on any difference, on a device missing from core_a, and on a device that core_a alone adds to an OTA-internal net; planted changes of a width, a net, an added and a dropped device must each be found.
   * - F9
     - The ramp bench could not read ngspice's measure lines, which go on with ``from=`` and ``to=`` after the value.
     - serious
     - The reader accepts the window after the value and nothing else.
     - ``tests/test_spice.py`` on measure lines copied from a ramp log into ``tests/cases/``, and garbled lines that must fail.
   * - X1
     - Crossing run at ff, 1.08 V and 85 C: flash comparators f2 and f0 reached -24.0 mV and +27.7 mV at 3 sigma of 20 samples against 20 mV. The pair device at the 0.7 V input ran in triode, because the load drop follows the tail node (0.44 V there), and the preamplifier gain fell from 3.4 to 1.4, so the latch offset came through.
     - moderate
     - The flash comparators are scale 8 with 150 um loads (a new cell parameter, load_length, whose default keeps the sub-ADC comparators as they were). No transistor is added. The worst flash bound is now f2 at ff_hot, -19.2 mV, so that condition has the least margin.
     - Comparator bench at the four corners and the seven crossing conditions (flash offset note and crossing-run note); ``tests/test_loop_loads.py`` holds the loop bench's comparator loads to the sub-ADC and flash levels.
   * - X2
     - Crossing runs on the extracted core_a: OTA A lost its stage-1 margin fast and hot (52.3 degrees at ff_hot, 52.0 at ff_hot_low), about 5 degrees below the schematic, because the nulling zero sat too high for the extracted second pole.
     - serious
     - Rz is 1 um by 6 um and Cc 1.2 pF in core_a and in the ota cell. A longer Rz alone peaked at 55.5 degrees (six attempts recorded in the OTA A margin note). core_a still passes DRC and LVS, and the planted fault of the ota cell was rebased on the new Cc.
     - Loop, settle and memory benches on the extraction at the seven crossing conditions (crossing-run note) and at the four corners in CI.

Review of the drawn core
------------------------

The converter with core_a drawn and extracted was reviewed by a clean-clone CI run, by reading the layout script, the extraction, the model, the flow and the datasheet, and by runs of the stage-1 trim deck on the extraction. The table gives each finding and its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - The drawn trim bank did not step in 0.22 % units. The sum1n trunk ran 1.6 um from the trim0p trunk and took 4.22 fF from it, against bit 0's own 2.17 fF, so the steps between neighbouring codes alternated between 0.064 % and 0.45 %, and a part whose error fell in a wide gap had no code within 0.15 %.
     - serious
     - The summing-node trunks run outside every other trunk between vss trunks, a Metal4 plate on vss covers the array's tracks, the small units' tabs sit beside their column strips, and the tracks of each row are in mirrored order (trim-bank coupling note). The largest coupling from a plate to the other side's summing node is 0.08 fF. The trim procedure picks its code with the bank's measured step (0.2443 %), 13 % above the drawn unit over Cf.
     - Trim-steps bench on the extraction at tt, rows ``trim_step_min`` and ``trim_step_max`` (every step and each bit's weight over its binary share within 0.15 % to 0.30 %); ``trim_mc``; ``tests/test_trim.py``.
   * - G2
     - The model credited the trim with the drawn step, so a stage 1 at -3 sigma was left at +0.018 % in the model and -0.138 % in the circuit.
     - moderate
     - The model bench measures the four bit weights at its corner in one stage-1 run through five codes and credits a code change bit by bit from them. The part's code is picked as the trim procedure picks it.
     - Model bench at four corners, which prints the weights and the run that gave them; ``tests/test_model.py``, ``tests/test_trim.py``.
   * - G3
     - The datasheet gave 0.22 % steps, and the layout note claimed mirrored summing-node wiring while sum1p and sum1n saw 47.5 fF and 37.5 fF to vss, and a stale area.
     - moderate
     - The datasheet and the layout note give the measured steps, couplings and area with the runs that made them. sum1p still sees 4.9 fF more to vss than sum1n, from the array's column order, and the note says so.
     - Reading of ``doc/`` against the runs it names.
   * - G4
     - The flow read setup at the slow corner and hold at the fast corner only.
     - minor
     - The flow writes all four reports in one format and the bench reads each, prints it and judges the worst of setup and of hold.
     - Flow bench; ``tests/test_flow.py`` on reports of both corners, and the worst in both orders.
   * - G5
     - The output loads used ABBAABBAAB and the fold sources put 7 A units in one row and 6 in the other, so neither pair was exactly common-centroid.
     - minor
     - The loads are D ABBA abba ABBA D. The fold sources are ABBAAB ab BAABBA in one row and the same with the devices swapped in the other, with one unit of each device split into two single fingers mid-row, so both rows hold 13 fingers of each device and the centroids coincide. A 7/6 then 6/7 split would leave them 1/13 of a row pitch apart.
     - Reading of ``layout/core_a.tcl``; core_a DRC and LVS in ``signoff/core_a.toml``.
   * - G6
     - The ramp's run time sat at its 45-minute limit, so on a slow day every ramp was stopped and CI failed.
     - serious
     - The benches simulate core_a with its identical fingers joined into one device of m copies (exactly the same currents and charges), the clock generator has one receiver a phase (38 transistors instead of 64 and 14 % fewer iterations), the trim deck holds each point for two cycles, the search takes the run at code 8 as its confirmation where the code stays, and each bench's time-out is set from its count with room for a day three times slower than the fastest recorded. A whole ramp at tt now takes 1159 iterations a cycle with 745 transistors, 1.23e8 device-iterations against 1.74e8 (0.70, not half), and the trim deck 6.3e6 against 1.44e7 (0.44). Raising the charge tolerance cut a third of the iterations but brought the "timestep too small" stops back at every setting that saved much (ramp run-time note), so the ramp's budget stays open in ``signoff/pending`` with its best figure.
     - The ramp bench prints ``iterations_per_cycle``, ``rejected_pct``, ``cpu_minutes`` and ``transistors`` at every corner.
   * - F8
     - core_a holds a second copy of the OTA, which can drift from the ota cell.
     - minor
     - The two copies are held equal by a test rather than merged, because core_a must stay one drawn cell that holds OTA A, its switches and the stage-1 array.
     - ``tests/test_core_a_ota.py`` compares every device of the ota netlist at scale 1 with the device of the same name in core_a (nets, model and every size) and fails on any difference, on a device missing from core_a, and on a device that core_a alone adds to an OTA-internal net; planted changes of a width, a net, an added and a dropped device must each be found.
   * - F9
     - The ramp bench could not read ngspice's measure lines, which go on with ``from=`` and ``to=`` after the value.
     - serious
     - The reader accepts the window after the value and nothing else.
     - ``tests/test_spice.py`` on measure lines copied from a ramp log into ``tests/cases/``, and garbled lines that must fail.
   * - X1
     - Crossing run at ff, 1.08 V and 85 C: flash comparators f2 and f0 reached -24.0 mV and +27.7 mV at 3 sigma of 20 samples against 20 mV. The pair device at the 0.7 V input ran in triode, because the load drop follows the tail node (0.44 V there), and the preamplifier gain fell from 3.4 to 1.4, so the latch offset came through.
     - moderate
     - The flash comparators are scale 8 with 150 um loads (a new cell parameter, load_length, whose default keeps the sub-ADC comparators as they were). No transistor is added. The worst flash bound is now f2 at ff_hot, -19.2 mV, so that condition has the least margin.
     - Comparator bench at the four corners and the seven crossing conditions (flash offset note and crossing-run note); ``tests/test_loop_loads.py`` holds the loop bench's comparator loads to the sub-ADC and flash levels.
   * - X2
     - Crossing runs on the extracted core_a: OTA A lost its stage-1 margin fast and hot (52.3 degrees at ff_hot, 52.0 at ff_hot_low), about 5 degrees below the schematic, because the nulling zero sat too high for the extracted second pole.
     - serious
     - Rz is 1 um by 6 um and Cc 1.2 pF in core_a and in the ota cell. A longer Rz alone peaked at 55.5 degrees (six attempts recorded in the OTA A margin note). core_a still passes DRC and LVS, and the planted fault of the ota cell was rebased on the new Cc.
     - Loop, settle and memory benches on the extraction at the seven crossing conditions (crossing-run note) and at the four corners in CI.

Review of the drawn core
------------------------

The converter with core_a drawn and extracted was reviewed by a clean-clone CI run, by reading the layout script, the extraction, the model, the flow and the datasheet, and by runs of the stage-1 trim deck on the extraction. The table gives each finding and its state in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - G1
     - The drawn trim bank did not step in 0.22 % units. The sum1n trunk ran 1.6 um from the trim0p trunk and took 4.22 fF from it, against bit 0's own 2.17 fF, so the steps between neighbouring codes alternated between 0.064 % and 0.45 %, and a part whose error fell in a wide gap had no code within 0.15 %.
     - serious
     - The summing-node trunks run outside every other trunk between vss trunks, a Metal4 plate on vss covers the array's tracks, the small units' tabs sit beside their column strips, and the tracks of each row are in mirrored order (trim-bank coupling note). The largest coupling from a plate to the other side's summing node is 0.08 fF. The trim procedure picks its code with the bank's measured step (0.2443 %), 13 % above the drawn unit over Cf.
     - Trim-steps bench on the extraction at tt, rows ``trim_step_min`` and ``trim_step_max`` (every step and each bit's weight over its binary share within 0.15 % to 0.30 %); ``trim_mc``; ``tests/test_trim.py``.
   * - G2
     - The model credited the trim with the drawn step, so a stage 1 at -3 sigma was left at +0.018 % in the model and -0.138 % in the circuit.
     - moderate
     - The model bench measures the four bit weights at its corner in one stage-1 run through five codes and credits a code change bit by bit from them. The part's code is picked as the trim procedure picks it.
     - Model bench at four corners, which prints the weights and the run that gave them; ``tests/test_model.py``, ``tests/test_trim.py``.
   * - G3
     - The datasheet gave 0.22 % steps, and the layout note claimed mirrored summing-node wiring while sum1p and sum1n saw 47.5 fF and 37.5 fF to vss, and a stale area.
     - moderate
     - The datasheet and the layout note give the measured steps, couplings and area with the runs that made them. sum1p still sees 4.9 fF more to vss than sum1n, from the array's column order, and the note says so.
     - Reading of ``doc/`` against the runs it names.
   * - G4
     - The flow read setup at the slow corner and hold at the fast corner only.
     - minor
     - The flow writes all four reports in one format and the bench reads each, prints it and judges the worst of setup and of hold.
     - Flow bench; ``tests/test_flow.py`` on reports of both corners, and the worst in both orders.
   * - G5
     - The output loads used ABBAABBAAB and the fold sources put 7 A units in one row and 6 in the other, so neither pair was exactly common-centroid.
     - minor
     - The loads are D ABBA abba ABBA D. The fold sources are ABBAAB ab BAABBA in one row and the same with the devices swapped in the other, with one unit of each device split into two single fingers mid-row, so both rows hold 13 fingers of each device and the centroids coincide. A 7/6 then 6/7 split would leave them 1/13 of a row pitch apart.
     - Reading of ``layout/core_a.tcl``; core_a DRC and LVS in ``signoff/core_a.toml``.
   * - G6
     - The ramp's run time sat at its 45-minute limit, so on a slow day every ramp was stopped and CI failed.
     - serious
     - The benches simulate core_a with its identical fingers joined into one device of m copies (767 transistors instead of 936, exactly the same currents and charges), the trim deck holds each point for two cycles and the search takes the run at code 8 as its confirmation where the code stays, and each bench's time-out is set from its count with room for a day three times slower than the fastest recorded. The clock generator has one receiver a phase (38 transistors instead of 64). The ramp and model benches take the trim code from the run at code 8 alone, the model bench measures the trim weights and stages 1 and 2 in one stage-1 run (at tt its code-8 points are also the trim measurement), the settle and memory decks step at most 0.2 ns, and the comparator's threshold search spans half its former range at the same resolution (bench-cost note). The device-iterations of the ramp fell to 0.70 of before, not to half, and those of the trim deck to 0.44. Raising the charge tolerance cut a third of the iterations but brought the "timestep too small" stops back at every setting that saved much (ramp run-time note), so the iteration budget stays open in ``signoff/pending`` with its best figure.
     - The ramp bench prints ``iterations_per_cycle``, ``rejected_pct``, ``transistors`` and ``device_iterations`` at every corner, and the model bench the counts of its front run; every ngspice run prints its Newton iterations and ``tools/cost_table.py`` sums core-minutes and device-iterations by bench from a run's folders (README's CI table); ``tests/test_reduce.py``, ``tests/test_front.py``, ``tests/test_cost_table.py``.
   * - G7
     - The model's DNL had 0.03 LSB of margin (0.47 LSB at ss_cold), and the flash offsets at their 20 mV budget gave 0.25 LSB of it alone, while the flash comparators measured -17 mV to +16 mV at 3 sigma, too close to tighten the budget.
     - moderate
     - The flash comparators have preamplifier pairs of 19.2 um by 2 um (four times the area, same W/L) and StrongARM devices eight times as wide, with the same transistor count and strobe load (flash offset note). The flash rows are 10 mV and the model takes 10 mV as the flash budget. Each flash input loads OTA C with more capacitance (334 fF at zero input against 109 fF), and ota_c_pm fell by about 7 degrees to 66.2 degrees at ff_cold.
     - Comparator bench at four corners, rows ``comparator_offset_flash_f2``, ``_f1`` and ``_f0`` at 10 mV; ``model_dnl`` at four corners (0.3121 LSB in runs V and AA); ``tests/test_comparator_sizes.py``; crossing runs of the comparator and loop benches.
   * - G8
     - The model agreement was met by construction, since every ramp sample sits at a code centre.
     - moderate
     - At tt the ramp bench also compares every stage decision of every sample and the stage-1 residue at stage 2's sampling instant. A differing decision counts only where the model's input to that stage lies beyond the comparator offset budget of the threshold, and the residue must agree within 0.1 LSB of the stage-1 residue.
     - Ramp bench at tt, rows ``model_decisions`` and ``model_residue``; ``tests/test_model.py``, ``tests/test_converter.py``.
   * - G9
     - The trim search repeated its confirming run when the chosen code was the code measured.
     - minor
     - The run at code 8 is the confirmation when the code stays at 8. The ramp and model benches run no confirmation: they take the code from the run at code 8 and the measured step, and print the error it expects, while ``trim_mc`` keeps the full search with its confirming run.
     - ``tests/test_trim.py`` fails if a search runs the same deck twice; ``trim_mc`` log; ramp and model bench logs.
