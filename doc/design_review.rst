Design review
=============

The plan of the channel was reviewed before any design work by reviewers who had the
requirements and the plan only. Each finding below is a case that they worked by hand and
that fails with the plan as it stood. The table keeps the case, its severity, what we did
about it and the test or run in this project that covers it. A later review of the plan
added the cases R2-1 to R2-3, which were checked against the first cut. The R3 and RV rows
come from the review of the first cut and of the changed plan, the R4 rows from the review of
the drawn integrator, and the RM rows from the review of the plan for the model, the logic and
the loop margins on the extracted integrator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The preamp's auto-zero opening on a late edge while the step and the track switch move
       on time stores part of the signal as error (gain near 5.0 mV/fF), and the track switch
       closing onto the auto-zero node carries the last frame into the next.
     - blocks gain, test levels, function
     - The switch driver derives every edge of a phase change from the gate of the switch
       before it, in one delay chain in the VDD domain: X clamp, auto-zero, then step and
       track; track opens before the drives return and the resets close.
     - ``switch_driver`` bench, row ``edge_gap`` (every gap at least 2 ns at every corner);
       ``step`` bench (alternating full-scale frames); the step-delay sweep of row R4-4.
   * - DR-2
     - The integrator loop was checked in SN2 only. SN1 without the sensor (production test)
       has 37 to 49 degrees, and the unity-gain reset around the stator node in RS has 18 to
       26 degrees.
     - blocks phase margin
     - No loop is closed in RS: the summing nodes go to VCM and the outputs are shorted to
       each other by separate switches. The second stage is sized for SN1 without the sensor.
     - ``loop`` bench: integrator in SN1 and SN2, with and without the sensor, differential
       and common mode, preamp amplifying and in auto-zero, at every corner.
   * - DR-3
     - A CMFB refreshed only in RS leaves the output common mode open in the other phases, so a
       current imbalance walks the outputs to a rail.
     - breaks function (risk)
     - Two-pair switched-capacitor CMFB: the sense pair stays across the outputs, the refresh
       pair is recharged every clock phase.
     - ``loop`` bench, common-mode rows; every channel bench powers up from 0 V and must settle.
   * - DR-4
     - At ss_hot the gain margin after the cmim corner is about 2%, and GBW, OTA gain and
       extracted coupling across Cint eat it.
     - risk to gain
     - GBW of 40 MHz or more at ss_hot, OTA gain of 76 dB or more, the typical gain centred
       near 5.93 mV/fF.
     - ``ota_ac`` and ``loop`` benches print GBW and DC gain per corner; ``transfer`` at every
       corner. The run on the extracted integrator waits for its layout (signoff/pending).
   * - DR-5
     - The level shifters switch hv NMOS gates from VDDL = 1.08 V at ss, -40 C against
       cross-coupled pull-ups that see 3.6 V, a pairing the locked corners never make.
     - breaks function (risk)
     - Level shifters with weak, long pull-ups sized at that crossing.
     - ``make crossings``: the ``switch_driver`` bench at VDD 3.6 V with VDDL 1.08 V (ss and
       sf, -40 C) and at ff, 125 C, 3.0 V with 1.32 V, smallest gap 4.77 ns. Results in
       doc/design_notes.rst.
   * - DR-6
     - The reference pair follows the cmim corner and the sensor does not, so unequal stator
       parasitics turn the common-mode residue into offset, about 2.7 fF per 0.5 pF.
     - risk (offset on a real sensor)
     - The offset is printed with unequal stators and the datasheet states the sensitivity.
     - Row ``stator_offset`` (stretch, printed): the offset bench with stator parasitics of
       5.0 and 5.5 pF, and 5.0 and 6.0 pF, at tt. The cmim corners are listed in
       signoff/pending, because the channel is too slow for CI there.
   * - DR-7
     - A follower at 0.4 V of overdrive leaves its current source in triode at the top of the
       swing at both slow corners.
     - risk to INL
     - Follower and current source at 0.2 V of overdrive or less at tt.
     - ``sample_hold`` bench, row ``sh_headroom`` (input swept 0.35 V each way); ``transfer``
       INL at ss_hot and ss_cold.
   * - DR-8
     - Three frames a level and 30 whole-channel mismatch samples push CI past its time.
     - risk to CI time
     - One warm-up and one measured frame a level, one job a mismatch sample, planted circuit
       faults on short benches.
     - The step bench compares the first frame after a full-scale step with the fourth frame
       at that level, at every corner, against the function row's 0.1% (worst 0.0126% at ss_hot
       in the whole run of commit 856d0bd, extracted). Each run's log is kept in build/signoff/erips/. The
       whole CI takes far longer than the 30 minutes aimed at (design notes, 'Where a frame's
       time goes'), and that aim is listed in signoff/pending.
   * - DR-9
     - A tester that judged each test level alone would reject dies inside the 8 fF offset
       limit.
     - risk (yield)
     - The tester procedure judges gain from the difference of the levels and offset from
       their mean.
     - pytest: a die with 5 fF of offset and correct gain passes, a die with correct offset and
       levels 10% low fails (tests/test_tester.py).
   * - R2-1
     - With 3 mV of integrator OTA offset, an RS that ties the outputs to VCM pulls tens of
       microamperes out of the VCM divider, which also feeds the CMFB.
     - risk to swing and INL
     - In RS the integrator's outputs are shorted to each other, not to VCM, so the offset
       current flows between the sides and the CMFB holds the common mode.
     - Row ``inl_mismatch``: the transfer bench over two mismatch samples.
   * - R2-2
     - No bench puts the extracted integrator into the channel, so extracted coupling onto the
       summing nodes or across Cint would pass on the schematic.
     - risk to gain and offset
     - The drawn integrator has a configuration of kind analog (signoff/integrator.toml:
       DRC, LVS, its noise row and the layout fault), and signoff/erips.toml gives the
       integrator its layout, so every channel bench simulates the extracted netlist. The
       extraction found the REF routing beside XP in two channels and beside XN in one, 9.5 fF
       of difference and about -1.7 fF of offset; every channel now has a grounded track
       between the paired nets and any other net (design notes, 'Channel on the extracted
       integrator').
     - Every channel bench at its corners, rows ``offset`` and ``stator_offset`` included. The
       loop bench's integrator and preamp margins still use the schematic network, because the
       flat extraction has no place to cut the loop (signoff/pending,
       ``integrator_extracted_rows``).
   * - R2-3
     - Nothing tells the user or the tester which CLK tick follows the release of RST_N, so a
       sample meant for tick 2 can land in SN2.
     - blocks use in production
     - The first rising CLK edge after RST_N is released begins tick 0 (datasheet, timing).
       The benches sample by counting CLK edges from that edge only.
     - pytest frame-timing cases (tests/test_capture.py); every channel bench's post.
   * - R3-4
     - The tester procedure judged one capture only, so a die tested at several conditions
       (for example its supply corners) could pass on a good capture while another failed, and
       no case had unequal results in either order.
     - blocks a required test
     - The procedure judges every capture it is given and reports each. The die passes only if
       every capture passes, and the overall line names the worst: the failing capture farthest
       outside its window, or for a pass the one with the least margin. A missing, empty or
       garbled capture fails the whole die and is named.
     - pytest (tests/test_tester.py): a good against a failing capture, two passing captures
       with unequal margins and two failing ones, each in both orders; one capture good and
       the other missing, empty or garbled, in both orders; the command with several files.
   * - R3-1
     - VCM came from an rppd divider of about 38 kOhm with 10 pF, and every reset dumped the
       charge of the summing, X and CMFB nodes into it. In the step bench at tt VCM fell to
       0.71 V at the first reset and crept back over five frames, which was the open step
       error of 0.34%.
     - blocks function
     - VCM is driven by a unity-gain OTA with 10 pF on its output, and the divider only sets
       the level. The benches run CLK from power-up, as a board does, so the state in reset
       no longer depends on when CLK starts.
     - Step bench at every corner (row ``function``); the same bench prints ``vcm_drift``,
       VCM at each X clamp opening over the frames of the figure, held by row ``vcm_hold``.
   * - R3-2
     - The CMFB clocks toggled at every CLK edge, eight times a frame, one of them in the
       middle of SN2 (about 20 mV on the preamp output 125 ns before the track switch opens),
       and each CLK edge cost about 170 time points.
     - risk to function, blocks CI time
     - The sequencer gives REFRESH, high in the second half of tick 0 and at every low half of
       CLK during reset. The CMFB clocks come from it, and the CLK level shifter is gone. The
       change had a review of its own, whose cases are the CR rows below.
     - ``switch_driver`` bench (CMFB dead times ``gap_cm12`` and ``gap_cm21``, row
       ``edge_gap``); ``make cost`` (time points a frame); step bench at every corner.
   * - RV-1
     - A frame keeps three phase changes, so about 1,150 time points a frame is a floor unless
       they get cheaper, and with a longer wake-up in every bench CI grows to about 4.5 hours
       of CPU.
     - blocks CI on a 2-core machine
     - A 20 ns step cap in every channel bench, no CMFB or CLK edges outside the phase changes
       and one refresh, the power bench on
       three frames, the step bench without its 4 us reset hold. ``reltol`` of 3e-4 saved 30%
       more, and ``chgtol`` of 1e-12 and 1e-13 saved 60% and 35% of the CPU, but each stopped
       transients, so the defaults stay and the aim is open (signoff/pending).
     - ``make cost``; the CI wall time and CPU in the design notes ('Where a frame's time
       goes').
   * - CR-1
     - The switch driver lost its CLK port and gained REFRESH, but the switch_driver bench kept
       the old port order. Both lists hold 28 nodes, so ngspice gave no error, every logic input
       moved one place over, and ``edge_gap`` was not measured.
     - blocks ``edge_gap``
     - The bench drives REFRESH as the sequencer does and takes the new port order.
     - ``switch_driver`` bench, row ``edge_gap``, at every corner.
   * - CR-2
     - REFRESH ended on the edge that starts SN1. At ff_cold CM2 opened 0.95 ns before RSI and
       CM1 closed 1.02 ns before RSO, so a CMFB edge fell in SN1 and broke the 2 ns rule.
     - risk
     - REFRESH is high in the second half of tick 0 and ends on the edge that starts tick 1,
       where no other switch moves.
     - ``switch_driver`` bench: the CMFB dead times count in ``gap_min`` (row ``edge_gap``).
   * - CR-3
     - With CLK from power-up, REFRESH toggles at every CLK period through reset, which made the
       step bench's 5.6 us reset cost 9,628 time points instead of 3,433.
     - risk to CI time
     - The step bench holds RST_N 2.6 us instead of 5.6 us, so its reset carries ten refresh
       pulses. CLK still runs from power-up, as on a board.
     - ``make cost`` (wake-up points); step bench at every corner.
   * - CR-4
     - The VCM buffer is a feedback amplifier, and no bench showed its loop.
     - risk
     - The loop bench breaks the buffer's loop with its load in RS and in SN2 and prints its
       margin.
     - ``loop`` bench, ``pm_vcm``, at every corner.
   * - CR-5
     - Two comments in the bias were wrong: the divider filter's corner is 2.1 MHz, not
       0.4 MHz, and the buffer's crossover was half of what its comment said.
     - cosmetic
     - Comments corrected from the loop bench's figures.
     - Reading of circuits/bias.sp.
   * - CR-6
     - The comments said that the refresh in reset charges the CMFB before the first frame. At
       t0 the integrator's output common mode was still 0.26 V below VCM at tt, because BN and
       VCM still settle, and the error halves once a frame after that. The differential output
       of frames 0 and 1 agreed within 0.1 mV.
     - cosmetic
     - Comments reworded. The settling of the output common mode is in the datasheet's
       wake-up time.
     - Step bench, ``vcm_drift`` and the differential step error at every corner.
   * - R3-3
     - The loop bench was generated with its own copy of the capacitor sizes (Cint 1.53 pF
       against the integrator's 1.60 pF), its six OTA copies shared one VCM node, and each AC
       run excited all six loops at once.
     - risk to the phase-margin rows
     - The integrator and the preamp are each an OTA and a network subcircuit, and the loop
       bench is hand-written around them: bias, ota_core, ota_cmfb, integrator_network,
       preamp_network and sample_hold as the channel wires them, one loop excited a run, the
       phase and the sensor set from the control section. Exciting all six loops at once had
       cost the common-mode loop about 8 degrees.
     - ``loop`` bench at every corner; run once at the crossings.
   * - RV-2
     - With VCM stiff, the X clamp loads the integrator's common-mode loop with the whole of C_H
       in SN1 (the reviewer estimated 44 degrees at ff_cold against 45), and in RS Cint and C_H
       both go to VCM while no row covers RS.
     - blocks ``pm_integrator_cm`` (risk)
     - No OTA change was needed. The common-mode loops are measured in RS, SN1 and SN2 with VCM
       from the real buffer, lowest 63.15 degrees (ff_cold, SN1 with the sensor, RS 63.28). The
       estimate of 44 degrees came from the coupled excitation and the ideal clamp of the old
       bench. The buffer's own loop has 87.7 to 88.3 degrees.
     - ``loop`` bench at every corner, rows ``pm_integrator_cm`` and ``pm_vcm``.
   * - RM-1
     - The channel benches released RST_N 0.6 us after the supplies, and at ss_hot the first
       frame after the release is lost (-149.8 mV against -547.7 mV settled). With one frame a
       level and none discarded, transfer at ss_hot would give about 3.9 mV/fF and an INL near
       21%.
     - breaks gain, INL, the model's agreement
     - Every channel run but the step bench discards frame 0 after the release and then takes
       one frame a level: transfer six frames instead of ten, offset three instead of six
       (-50 and +50 fF, a two-point line), the sine 41 instead of 42. The step bench holds RST_N
       1.6 us after the supplies and uses frame 0, and now runs seven frames instead of nine.
       The posts drop frame 0 and fit two levels for the offset.
     - pytest (tests/test_post.py: a wild frame 0 that must not count, the same error on a
       measured frame that must, two-point offsets in either order, one level or a capture of
       frame 0 alone refused); transfer, offset and step at every corner. At tt and ss_hot the
       gain moved by 0.0005% and 0.002% and the stator offsets by 0.001 fF against the
       ten-frame benches (design notes, 'One frame a level').
   * - R4-2
     - Every level of every channel bench spent a warm-up frame, and the sine, the longest
       run, started last: the whole CI took 73 to 86 minutes on eight cores.
     - CI time
     - One frame a level (RM-1). The locked rows now start with the main function, so the sine
       starts first.
     - Whole ``.ci/run`` wall time and CPU in the design notes ('One frame a level'); the
       unmet aim stays in signoff/pending (``ci_time``).
   * - R4-3
     - With stator parasitics of 5.0 and 6.0 pF the offset is 0.36 fF at tt but 5.51 fF at
       ss_hot and -5.19 fF at ff_cold, and the stator row ran at tt only.
     - risk (offset on a real sensor)
     - Row ``stator_offset`` runs at tt, ss_hot and ff_cold on the cheaper offset bench. The
       datasheet gives the offset per pF of stator difference at each corner.
     - Offset bench with stators of 5.0 and 5.5 pF, and 5.0 and 6.0 pF, at the three corners
       of row ``stator_offset`` (stretch, printed).
   * - R4-5
     - The tester averaged the last four samples of each half without asking whether they
       agree. An output alternating between 200 and 400 mV in the +50 fF half passed, and an
       output stuck at one value was reported as swapped.
     - a die with an unsettled output passes production test
     - The last four samples of each half must lie within 39.8 mV of each other: a die at the
       specification's noise limit (0.2 fF in 25 kHz, 6.0 mV rms a sample at 6.72 mV/fF) spreads
       wider once in about 28,000 halves, and the settling limit of 0.1% of the span adds
       1.3 mV. Halves whose levels differ by no more than that are named stuck.
     - pytest (tests/test_tester.py): an output alternating by 200 mV in either half, the spread
       at its edge, a stuck output at equal and nearly equal levels, a stuck capture against a
       failing one and a noisy capture against a good one in both orders, and the command on
       stuck and oscillating captures (tests/cases/tester).
   * - R4-1
     - The binding phase margin is judged on the extracted core, but pm_integrator and
       pm_integrator_cm came from the integrator's schematic network with no wire loads, so
       2,795 fF of the drawn block's wiring never entered the margins.
     - blocks the phase margin on the extracted core
     - The loop bench cuts the loops in its own copy of the extracted integrator (RM-4). The
       margins fell by 2.7 to 5.9 degrees (differential) and 6.2 to 7.3 degrees (common mode),
       lowest 69.1 and 56.1 degrees at ff_cold, against 55 and 45.
     - ``loop`` bench at every corner, rows ``phase_margin`` and ``pm_integrator_cm`` (design
       notes, 'Loop bench on the extracted integrator').
   * - RM-4
     - Splitting the drawn integrator into leaf cells would lose the wiring between them and
       the gain centring; bringing the OTA's gates out as pins would leave the drawn block an
       open OTA that LVS never sees joined.
     - breaks the lock, or judges a netlist the channel does not simulate
     - The drawn block stays whole. The loop command finds the input pair and the devices on
       the CMFB control node by their connections and moves their gates to new nets in its own
       copy. It stops with a message if it finds the pair missing, doubled or unequal, or the
       control node driving nothing.
     - ``loop`` bench at every corner; pytest (tests/test_netlist.py, tests/test_loop.py) on
       small netlists with a known answer and on missing, doubled, unequal and garbled ones.
   * - R4-4
     - The step-delay sweep of DR-1 (gain flat within 0.1% with the step moved by -3 to +10 ns)
       had not been built since the first cut. Row ``edge_gap`` bounds the order, not the gain's
       sensitivity to it.
     - risk to gain
     - ``make step-delay`` runs the transfer bench at tt in copies of the project with a
       bench-only patch that moves the step, and prints the gain and every moved edge. The gain
       moved by 0.002% at most.
     - The sweep, run once outside CI (design notes, 'Step-delay sweep'); pytest
       (tests/test_step_delay.py) on the table's inputs.

   * - RM-3
     - The model's first equation used one gain for sensor and test charge, though Ctest follows
       the cmim corner and the sensor does not (Gs x 50 fF is 273 mV at ss_hot against 295 mV
       on the transistors). It carried the previous error instead of the previous output, so a
       step left no memory, and it added input-referred noise in fF to an output in mV.
     - model misses test mode, settling and noise
     - The model has its own test gain Gt, fitted from two test frames of the front-end block
       simulation, memory r (y[n-1] - y0) from a zero frame after full scale, and a noise
       sample in fF scaled by Gs. At ss_hot Gs is 5.462 and Gt 5.902 mV/fF, and the model's
       test levels are +294.84 / -295.40 mV against +295.03 / -295.21 mV on the transistors.
     - ``model`` bench at every corner, row ``model_agreement`` (0.047 to 0.052%); the
       self-checking bench's tester judgements on the model fitted at tt; pytest
       (tests/test_model.py: a typed channel with its own test gain and memory recovered by the
       fit, and the model against its equation in Icarus).
   * - RM-2
     - The cuts save about a third of the CPU, but the sine alone takes about 39 minutes, so the
       whole CI cannot reach 30 minutes on eight cores; with the model bench and its fault it is
       near 55 minutes at best.
     - CI time
     - The aim stays unmet and listed in signoff/pending (``ci_time``) with its figure. The
       model-moving fault is aimed at the preamp's gain on the short noise bench (row
       ``preamp_gain``), not at the model bench, which would rerun its channel staircase at
       every corner.
     - Whole ``.ci/run`` wall time and CPU in the design notes ('CI time with the model and the
       logic'): 70 min 44 s and 29,732 s of CPU for commit 6807e31, 4,060 s of it the model
       bench and about 940 s the logic bench and its fault.
   * - RM-5
     - The plan said that sensing resumes at the next frame boundary after TEST falls. The
       sequencer applies the synchroniser rule 4n > j + 1 to both edges, so a fall in tick 2 or
       3 leaves one more test frame. REFRESH is also high for the 25 ns between the release and
       the first rising CLK edge. A bench written to the plan fails a correct design.
     - logic_bench fails wrongly
     - One rule for both edges of TEST in the self-checking bench, and reset lasting until the
       first rising CLK edge after the release. The datasheet states both.
     - ``logic`` bench with TEST edges in every tick, near both CLK edges and through reset
       (110,574 checks, no failure); the bench's rule set wrong in copies gave failures on the
       correct RTL (design notes, 'Sequencer's testbench and reset test').

Review of the built specification
---------------------------------

The landing that built the model, the logic and the datasheet was read again as a designer, a
verification engineer and an integrating customer would, and the plan's sections on simulation
cost and the chopper mode had their own review. The rows below are those taken so far. R5-1 to
R5-4 are open: their fix is on a branch whose model bench does not yet run with the reworked
switch driver.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1 to R5-4
     - The model's parameters come from nearly the whole channel, so its agreement row tests
       nothing; the agreement reads a noise sample; the model-moving fault is caught on a
       figure the model never reads; the long records follow from three numbers.
     - the model row tests nothing it should
     - Open. Block benches without the switch driver, agreement without noise, k_pre on its own
       short bench and curve tables are built on a branch, not yet merged.
     - none yet (listed in signoff/pending under ``ci_time``)
   * - R5-5
     - The noise estimate left out the noise frozen when the X clamp, the auto-zero and the
       hold switches open.
     - estimate low
     - .noise in the SN2 configuration at the hold capacitors and in the SN1 configuration at
       the integrator's output and the preamp's summing nodes, each referred through its block
       gain and combined as a CDS difference. The X clamp's own kT/C is in both samples and
       cancels. At ss_hot the estimate rose from 0.034 to 0.045 fF.
     - ``noise`` bench, which prints each term; pytest (tests/test_measure.py, test_post.py)
   * - R5-9
     - The production test measures the test gain, which follows Ctest over Cint, and sees
       neither the stator offset nor the drive charge, yet was called the die's gain.
     - customer misled
     - The tester prints test_gain and test_offset; the datasheet says what the test screens
       and what it does not.
     - pytest (tests/test_tester.py); datasheet, 'What the test screens'
   * - R5-10
     - The datasheet lacked the interface an integrator designs against.
     - blocks integration
     - Sections on the sensor and VSENSE, the output (common mode, settling after the hold
       edge, droop), power-up, CLK and the corners; the transfer post prints the output
       figures and the power bench the VSENSE current.
     - transfer and power benches in the whole run; datasheet
   * - R5-11, RC-4
     - The whole CI took 29,732 s of CPU on the machine that landed it; a 2-core machine needs
       about 4.1 hours.
     - CI time
     - A shorter wake-up, the output sampled 240 ns after the hold edge, and a switch driver of
       210 MOS (1,159 accepted time points a frame at tt, was 1,528). Looser chgtol stops at
       ff_cold and is not taken.
     - ``make cost``; the whole ``.ci/run`` wall time and CPU in the design notes ('A third of
       the CPU')
