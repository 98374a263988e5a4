Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix. Figures
name the bench and corner that showed them. All runs are on schematics unless an entry says
extracted.

Signal path
-----------

- **Gain 13% low with the reference pair idle.** The first whole-channel transfer run at tt
  gave 5.37 mV/fF. REF sat near 0.6 V in every phase, because its pull-up was enabled from the
  inverted step signal and fought the pull-down. With no reference charge the summing nodes
  took the sensor's common-mode step (180 mV), which cut the sense voltage across the moving
  plates. The pull-up now takes the true step signal; the same bench then gave 6.20 mV/fF.
- **Gain centring.** With the reference pair working, transfer at tt gave 6.20 mV/fF against
  the 5.93 mV/fF that leaves room for the cmim corners. Cint went from 1.53 pF to 1.60 pF.
  It was set again on the extracted integrator (last section).
- **Follower output stuck near 0.9 V.** The sample-and-hold's mirror diode sat on an
  unconnected net instead of IB, so the followers' sources carried no current. Found with the
  scratch signal chain (ideal phases, behavioural OTA) before the blocks were joined.
- **Follower source above 0.2 V of overdrive.** The sample_hold bench gave 0.224 V at tt with
  48/1 um. The source is now 64/1 um (0.186 V at tt, 0.209 V at ss_hot), with the mirror diode
  scaled to keep the ratio of five. Headroom (Vsd minus Vdsat at the top of a 0.35 V swing)
  is 0.47 V at ss_cold.
- **Integrator reset against an OTA offset.** Tying the integrator outputs to VCM in RS lets an
  OTA offset pull tens of microamperes out of the VCM divider. The outputs are shorted to
  each other instead, and only the summing nodes (gates) go to VCM. Row ``inl_mismatch``
  runs the transfer bench over mismatch samples.

OTA and bias
------------

- **OTA latched at power-up in the auto-zero connection.** With empty capacitors both outputs,
  and so both inputs, rose to VDD and cut off the PMOS pair, and the tail-steering CMFB had no
  hold on them. Small NMOS devices from each output to VSS, gated by the CMFB node, now pull
  the outputs down (5 uA in normal operation, milliamperes when the node rises).
- **GBW 36.6 MHz at ss_hot** with a 1.6 pF Miller capacitor. A wider beta-multiplier device
  gained only 1%. Cc is now 1.4 pF with the nulling resistor cut from 16 to 14 um of rppd
  (42 MHz at ss_hot, loop bench).
- **Start-up bench with ``uic``.** The models' internal gate nodes start empty and dragged
  nbias to zero, so the run started from the initial condition never reached the working
  point. The bench uses ``.ic`` without ``uic``.
- **Loop bench operating point.** A direct unity-gain short for the auto-zero case let the
  operating point latch with both inputs at VDD. The short goes through a bench-only 1 F, and
  the DC paths are noiseless sources behind 1e9 H.

Sequencer and switch driver
---------------------------

- **Sequencer outputs unknown in the co-simulation.** Icarus sees no falling edge of RST_N
  when it is low from time zero, so the asynchronous reset never acted and every output stayed
  unknown (the output bridges show 0 V). The benches now run CLK through reset, as a board
  does, so the flip-flops are reset on a clock edge. The RTL is unchanged.
- **Delay cell inverted its input.** The first delay cell had three inversions. The output
  inverter was dropped.
- **Transient stopped with "timestep too small" in two of four corners** (switch_driver bench).
  The stack nodes of the NAND2 and NOR2 gates floated when both series devices were off, which
  left the PSP model's internal nodes singular. A minimum-size keeper on each stack node fixed it.
- **Operating point of the driver alone failed with the default solver.** At zero bias the first
  Newton step returned NaN. The switch_driver bench sets ``noopiter``, so it starts with gmin
  stepping. The channel benches power up from 0 V and do not need it.
- **Drive dead time only 0.2 ns at ff_cold** with a four-inverter delay. A short RC delay cell
  gives at least 1.3 ns. That pushed the gap from the track switch opening to the drives
  returning to 12.2 ns at ss_hot, so the delay after TRK was halved (9.9 ns now).
- **A missing co-simulation file is silent.** When the path in ``sim_args`` does not exist,
  ngspice runs on with every sequencer output at 0 V and prints no error. A transfer run then
  gave a gain of zero. The Makefile builds build/rtl/sequencer.vvp before any bench runs, and
  a channel bench with a dead sequencer fails its rows through its post.

Sensor model
------------

- **Charge error of 17% with a behavioural capacitor.** A sensor written as a current source
  ``ddt(C(x) V)`` gave an integrator step 17% too large under gear integration (scratch chain,
  tt). The moving part is now a real 100 fF capacitor driven through a voltage source with the
  sense voltage times the displacement, and a current mirror draws the same charge from the
  rotor. With fixed capacitors in its place the integrator step matched 2 VSENSE dC / Cint.

Benches and simulation time
---------------------------

- **No DC operating point for the channel.** The switched-capacitor nodes float, so the first
  transfer run failed its operating point and ngspice's transient fallback stopped on a small
  time step. Every channel bench now powers up from 0 V over 1 us and releases RST_N after
  1.6 us.
- **VSENSE still settling.** VSENSE ramped through 10 ohm into 100 nF (1 us) was 2% low four
  microseconds after the ramp. It is now on from time zero, as a board reference is.
- **Simulation time.** With any XSPICE device in the deck ngspice cuts trtol from 7 to 1. The
  project sets ``xtrtol=7``, which halved the time points of the power-up. A step of 0.5 ns in
  the ``tran`` line also capped the time step; 5 ns leaves the step to the error control.
  ``reltol`` of 3e-4 gave the same output as 1e-4 within 8 uV at 30% fewer time points, where
  1e-3 moved it by 0.4 mV (one frame at tt, scratch run).
- **Step error 0.74% from power-up (open).** The first step bench released RST_N 0.6 us after
  the supplies were up, and its first frames were off their settled values: the first -100 fF
  sample by 8.7 mV at tt (0.74% of the span, 0.61% at ss_cold), and the output common mode rose
  by 0.3 V over four frames. Holding RST_N 4.6 us after the supplies brought the figure only to
  0.34% at tt (first sample 4.1 mV off), so the drift follows the reset release rather than the
  supply ramp. A suspect is the switched-capacitor CMFB, whose clocks only run once CLK does
  (4 ticks before the release in the benches). The row stays open in signoff/pending.
- **Resistor noise in .noise.** The kit's rppd is a Verilog-A model (r3_cmc), and a model
  compiled without its noise sources would leave the divider and the OTA's nulling resistors
  silent. A lone rppd (w 0.5 um, l 50 um, 25.53 kOhm at tt and 27 C) gave 20.572 nV/rtHz in
  .noise, which is 4kTR to five digits (scratch deck), so the noise bench counts them.
- **Noise referred twice.** The integrator-output estimate counted wideband noise that the
  preamp filters, and adding the preamp-output estimate to it counted the integrator twice.
  The figure is now the preamp-output estimate alone, referred through both gains; the
  integrator-output estimate is printed beside it as ``noise_int``.

Simulation cost
---------------

- A channel frame costs about 40 s of CPU at tt (transfer bench, 12.4 us in 527 s with eight
  runs sharing the machine) and about three times that at ss_cold and ff_cold, where a transfer
  run took close to 30 minutes. The channel holds 416 MOS, 306 of them in the switch driver.
- The first whole ``signoff run`` on a clean clone hit signoff's default 30-minute limit with
  the cold transfer runs, so the channel benches now allow 120 minutes. A whole run is expected
  to take about 90 minutes on eight cores, against the 30 minutes aimed at. That run was not
  finished within this session, so its wall time is an estimate from the runs that did finish.
  The heavy switch driver is the first thing to slim.

Second cut: reference, CMFB clocks and cost
-------------------------------------------

- **VCM pulled down by every reset (step error 0.34%).** VCM came from the rppd divider (about
  38 kOhm with 10 pF), and each reset dumped the charge of the summing, X and CMFB nodes into
  it, so the output drifted over the first frames. VCM now comes from a unity-gain OTA
  (vcm_buffer in circuits/bias.sp) with 10 pF on its output, and the divider only sets the
  level through 2 pF of filter. The step bench at tt then gave a step error of 0.0009% with
  RST_N held 4.6 us, and 0.0037% with RST_N released 0.6 us after the supplies (step, sim).
- **VCM still settling in the first frames.** With a 30 uA tail the buffer slews about 30 pF of
  reset capacitance at 1 V/us while the supply ramps, and VCM at the X clamp opening moved by
  1.3 mV at tt and 2.9 mV at ss_cold over the step bench's frames (step, sim). The tail is now
  50 uA with a wider input pair (gm about 0.5 mS). The step bench prints this drift as
  ``vcm_drift``.
- **CMFB clocked at every CLK edge.** The refresh pair toggled eight times a frame, once in the
  middle of SN2. The sequencer now gives REFRESH, high in the second half of tick 0 only. The
  switch driver takes its CMFB clocks from REFRESH through its own level shifter, and the CLK
  level shifter is gone. No CMFB edge falls inside a phase change, SN1 or SN2. The output common
  mode settles by about half its error per frame after the release (110 mV over six frames at
  tt, step bench), while the differential output does not see it.
- **Refresh in reset.** REFRESH also runs at every low half of CLK while reset holds RS. It
  makes the wake-up dearer (5,546 time points and 219 s before the first frame against 3,647 and
  112 s without it, cost bench, tt), and because VCM and BN still settle then, the integrator's
  output common mode is still 0.26 V below VCM at the first frame (review case CR-6). A run
  without it lost the first frame at ss_hot, but so did a run with it (next entries), so the
  refresh in reset is not what saves that frame. It stays because every corner has been run
  with it.
- **CMFB edges inside the end of RS.** The first REFRESH ended on the edge that starts SN1. At
  ff_cold CM2 then opened 0.95 ns before RSI, and CM1 closed 1.02 ns before RSO, inside SN1
  (review case CR-2, switch_driver bench). REFRESH now ends on the edge that starts tick 1,
  where no other switch moves, and the switch_driver bench counts the CMFB dead times in
  ``gap_min``.
- **OTA wire loads refused by LVS.** The drawn integrator's schematic must hold only drawn
  devices, and ota_core carried three cparasitic estimates. They were removed from ota_core,
  the preamp's output wire load grew from 40 to 60 fF to carry its share, and the integrator's
  wire loads now come from extraction only.
- **Simulation cost.** Four frames of the channel at rest at tt (cost bench, ``make cost``)
  took 2,061 time points a frame (about 1,530 accepted) on the first cut's settings, ``reltol`` of
  1e-4 with the time step capped at 5 ns by the ``tran`` line. ``reltol`` of 3e-4 brought that to
  1,459 and a 20 ns cap to 1,366 (about 1,010 accepted), but 3e-4 stopped transients with
  'timestep too small' (below), so the project keeps 1e-4 with the 20 ns cap. The cost bench
  then gave 1,524 accepted and 570 rejected time points, 7,470 iterations and 36.6 s of CPU a
  frame, with the machine shared by other runs. The
  aim of 1,000 accepted points a frame is not met (signoff/pending).
- **Offset from two levels broke its post.** To save frames the offset bench was cut to two
  levels (-50 and +50 fF). The whole run of .ci/run then failed: the post's line fit needs three
  distinct inputs, so none of the 30 mismatch samples gave an offset. The bench is back on three
  levels (8.4 us a sample).
- **Step bench shortened.** With the VCM buffer the step bench no longer needs RST_N held
  4.6 us after the supplies. It holds it 1.6 us (see the ss_hot entry below), which saves 3 us
  of every step run.
- **Transient stopped with reltol of 3e-4.** The selftest bench at tt stopped with 'timestep
  too small, trouble with node vsense' at 5.638 us, a mismatch sample of transfer at ff_cold at
  1.004 us, and the switch_driver bench at ff_cold at 0.758 us. The bench's 100 nF decoupling
  capacitor had no series resistance, so at picosecond steps its companion conductance was
  about 1e5 S against femtofarad nodes. With 0.1 ohm of ESR, as a ceramic capacitor has, the
  three runs passed their failing points (scratch reruns of the same decks). The switch_driver
  bench still stopped at tt and ss_cold with 3e-4, with 2e-4 at ff_cold, and with 3e-4 and a
  1e12 ohm shunt on every node at tt. With 1e-4 and the ESR it ran at all four corners, so
  ``reltol`` went back to 1e-4 and the ESR stays.
- **First frame lost at ss_hot after a short reset.** With RST_N released 0.6 us after the
  supplies, the step bench at ss_hot gave follower outputs of 2.87 and 3.00 V in the first frame
  and a first sample of -149.8 mV against -547.7 mV settled, a step error of 36 to 38% (step,
  sim), with or without the refresh in reset. From the second frame on the samples were right.
  With RST_N held 1.6 us after the supplies the first sample was within 0.12 mV (0.011% of the
  span, scratch rerun of the same deck), and with 4.6 us within 0.11 mV. The step bench holds
  RST_N 1.6 us, and the datasheet asks for that hold when the first frame is used.
- **Loop bench rebuilt from the circuits.** The hand-written bench gave, at tt, ss_hot, ff_cold
  and ss_cold: pm_integrator 77.8, 79.3, 75.0 and 76.9 degrees, pm_integrator_cm (lowest of RS,
  SN1 and SN2) 65.0, 67.1, 63.2 and 65.9, pm_preamp 69.3, 68.0, 67.2 and 71.6, pm_preamp_cm
  88.8, 89.0, 88.2 and 90.1, pm_vcm 88.0, 88.3, 87.7 and 88.2, GBW 54.4, 41.8, 71.6 and 45.8 MHz
  and DC gain 84.2, 82.6, 84.7 and 84.6 dB (loop, sim). A run takes about a minute at tt and
  4 to 5.5 minutes at ss_cold, where every operating point needs gmin stepping. On the way:

  - ngspice's fallback operating point cannot move current through the 1e9 H DC paths, so it
    left the integrator's outputs 0.27 V below VCM and gave wrong margins without a warning.
    The bench now sets nodesets and quits when an operating point is off VCM by over 0.1 V.
  - A common-mode DC path through an inductor let the operating point settle with BN at
    -1.28 V, pulled through the refresh switches. It goes through 10 MOhm now.
  - The preamp closed at unity gain through its real switches had no operating point at
    ss_cold, so its inputs are coupled through a bench-only 1 F with their own DC path.
  - KLU failed at ss_cold with a singular matrix at the CMFB nodes, so the bench uses the
    default solver.
  - Nine instances side by side took 6 min 47 s at tt. One instance with the cases set in turn
    gives the same figures in about a minute.
  - Below about 100 kHz the common-mode return ratio is negative in SN1, SN2 and the preamp,
    because the floating summing nodes follow the output common mode. The Nyquist plot
    encircles -1 once counter-clockwise, so the loops are stable, but only conditionally.
  - The SN1 differential margin rests on the X clamp's on-resistance. With an ideal clamp it
    was 65.4 degrees at tt against 80.4 with the real switch.

Crossings
---------

We ran each block's bench once at the crossings of the specification's ranges that no locked
corner holds (``make crossings``, runs/crossings.toml, schematic): ss, -40 C at 3.0 and 3.6 V;
ff, 125 C, 3.0 V with VDDL 1.08 V; ss MOS with bcs passives at 125 C; ff MOS with wcs passives
at -40 C; and the level shifters at 3.6 V with VDDL 1.08 V (ss and sf, -40 C) and at 3.0 V with
1.32 V (ff, 125 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 3.0 V
     - ss, -40 C, 3.6 V
     - ff, 125 C, 3.0 V
     - ss, bcs, 125 C
     - ff, wcs, -40 C
   * - Start-up ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Smallest edge gap, ns
     - 6.15
     - 5.80
     - 5.03
     - 5.48
     - 5.17
   * - Follower headroom, V
     - 0.474
     - 0.852
     - 0.677
     - 0.547
     - 0.985
   * - Noise, fF
     - 0.0254
     - 0.0253
     - 0.0328
     - 0.0332
     - 0.0251
   * - OTA DC gain, dB / GBW, MHz
     - 84.8 / 46.0
     - 85.4 / 47.5
     - 81.5 / 63.1
     - 82.3 / 61.7
     - 85.0 / 49.2
   * - OTA common mode after power-up, mV
     - -4.2
     - -6.0
     - -8.4
     - +1542, then -7.1
     - -6.9

The level shifters gave a smallest edge gap of 4.77 ns at sf, -40 C, 3.6 V with VDDL 1.08 V.
The switch driver and sample-and-hold figures are from the circuits as they stood before the
CMFB clocks moved to REFRESH. Two failures came out:

- **OTA latched at power-up at ss, 125 C with bcs passives.** In the auto-zero connection the
  outputs sat at 2.65 V with VDD at 3.0 V and the input pair off. The bias current there is
  1.9 times its value at ss, -40 C, and the output clamp XMX1/XMX2 (2/2 um) could only match
  the 110 uA of the output PMOS. The clamp is now 4/2 um. The ota_ac bench then settled to
  -7.1 mV at that crossing, and GBW at ss_hot stayed at 42.0 MHz (ota_ac, sim). Row
  ``ota_cm_startup`` keeps the case at the locked corners.
- **Loop bench without an operating point at ss, -40 C.** A draft of the loop bench stopped at
  its own operating-point check at 3.6 V and started every analysis from ngspice's fallback at
  3.0 V. The finished bench converges at every crossing and meets every row there, lowest
  pm_preamp 62.3 degrees at ss MOS with bcs passives (loop, sim at the crossings).

Where a frame's time goes
-------------------------

We looked at the cost of a frame again, on the cost deck with more ``rusage`` stops and the
time points written out (scratch runs at tt, schematic, machine shared with two other runs).

- **Whole CI.** The first cut's whole ``.ci/run`` on a clean clone took 63 minutes on eight
  cores. The second cut's took 76 minutes (commit c0e9e4a, clean clone, signoff's spec check
  4,259 s) and 66 minutes in its landing run. In the c0e9e4a run the ngspice processes ran for
  29,491 s together, eight at a time: 11,900 s for the 32 offset runs, 5,237 s for selftest at
  four corners, 4,662 s for six transfer runs, 3,525 s for step, 2,357 s for the sine and about
  1,800 s for the block benches (file times of each run folder). A 2-core machine would need
  more than four hours. The whole run of commit 856d0bd, with the integrator extracted, took
  86 minutes on eight cores (spec check 4,982 s) and failed on one offset sample (below).
- **Time points of one frame.** Of 1,526 accepted points in the second frame, 471 fall in the
  30 ns after the change from SN2 to RS, 357 at the change to SN2, 167 at the change to SN1,
  171 and 185 at the two REFRESH edges, and about 175 spread over the rest of the frame. A bare
  CMFB edge costs about as much as the change to SN1.
- **Wake-up.** The first 0.5 us of the supply ramp took 30.8 s of CPU, the next 0.5 us 32.8 s,
  and the reset until t0 another 38.4 s. Frames then took 37.7, 37.9 and 40.5 s. Without the
  refresh in reset the time to t0 fell from 102 to 38 s, but the first three frames took 40.7,
  45.7 and 43.4 s while the common mode settled, so the whole run to 4.625 us saved only 3%
  (211 against 218 s). The refresh in reset stays.
- **No gain from ``itl4``.** An iteration limit of 40 gave the same iteration count to the
  last digit, so no time step is rejected for want of Newton iterations.
- **Looser charge tolerance stops the transient (attempts 2 and 3).** ``chgtol`` sets the floor
  of the truncation-error tolerance, and the switch driver's logic nodes sit on it. Power-up
  and three frames took 224.5 s with the default 1e-14, 144.9 s with 1e-13, 86.7 s with 1e-12
  and 56.9 s with 1e-11, and moved the +50 fF output by -6 uV, -30 uV and -53 uV from 297.856
  mV. With 1e-12 the transient stopped with 'timestep too small, trouble with node vsense' in
  transfer at tt (0.45 us) and at ff_cold (0.195 us), and in step at ff_cold (0.195 us). The
  same stop came with 1 nF or no decoupling on VSENSE, with 1 ohm of source resistance, with
  the NMOS helpers of the sense drives removed, with ``method=trap``, ``gmin`` of 1e-10,
  ``itl4`` of 100, ``rshunt`` of 1e12 and with KLU. An ideal source on VSENSE ran past that
  point, but the stops then moved to the sequencer's RS output (transfer at ff_cold, 0.203 us)
  and its RS buffer (selftest at ss_cold, 5.63 us). With 1e-13 the step bench at ff_cold passed
  (step error 0.0039%, where the last whole run gave 0.00055%), but transfer at ff_cold stopped
  at 3.383 us, 8 ns into the change to SN2, again at vsense. ngspice reads ``chgtol`` only when an analysis starts, so a bench
  cannot keep the default through the power-up and loosen it after. The project keeps the
  default. The first attempt, ``reltol`` of 3e-4, is in the entry on the second cut above.

Channel on the extracted integrator
-----------------------------------

The channel's configuration now gives the integrator its layout, so every channel bench
simulates the integrator as Magic extracts it from the drawn block (devices and wiring
capacitance, no wire resistance). The other blocks stay schematic.

- **Gain 5.4% low on the extracted integrator.** Transfer at tt gave 5.636 mV/fF with the
  extracted integrator against 5.957 mV/fF on the schematic, both with Cint at 1.60 pF. The
  extraction puts 46 fF of wiring from STP to outn in parallel with Cint, 22 fF from STN to
  outp, and loads the X nodes. The Cint unit went from 11.495 to 11.18 um (1.51 pF), which gave
  5.957 mV/fF, and then to 11.205 um (1.52 pF), which gave 5.932 mV/fF (transfer, tt,
  extracted). The same size gave 6.471 mV/fF at ff_cold and 5.479 mV/fF at ss_hot (transfer,
  extracted, ``reltol`` of 1e-4), 0.25 and 0.20 mV/fF inside the 5.28 to 6.72 mV/fF of the
  specification. After the change a whole run of signoff/integrator.toml passed, with an LVS
  match, no DRC error, 2,107 fF of wiring and 0.043 fF of integrator noise at ss_hot. One frame
  of a scratch run at tt (extracted, 1.51 pF) showed the phases in order, VCM at 1.2205 V, the
  integrator's output common mode halving its error each frame, and the summing nodes within
  0.05 mV of each other at the end of SN2.
- **Loop bench cannot cut the extracted integrator.** The extracted integrator is one flat
  subcircuit, so integrator_network no longer reached the loop bench and its run stopped on an
  unknown subcircuit. The bench now includes the integrator's schematic for its network alone.
  The integrator's differential and common-mode loops, and the preamp's loops that hang on its X
  nodes, are therefore still measured on the schematic network without wire loads. Only the VCM
  buffer's loop sees the extracted integrator. At tt the bench gave pm_integrator 78.2,
  pm_integrator_cm 65.2, pm_preamp 69.3, pm_preamp_cm 88.8 and pm_vcm 88.0 degrees (loop, tt,
  integrator network schematic, VCM buffer's loop extracted). The same bench with every cell on
  the schematic gave the same pm_vcm within 0.001 degree.
- **Integrator noise bench in a latched operating point.** After the first Cint change the whole
  run of signoff/integrator.toml failed its noise row with 32.8 fF at ss_hot. The gain at X was
  4e-7 V/fF, with BN at -0.87 V and both OTA outputs at 6 mV. The bench's common-mode DC path
  through 1e9 H allows this second operating point. The new extraction lists the same devices
  and nets in another order, and ngspice's Newton iteration ended there, where the netlist of
  the 1.60 pF layout still reached the right point. A nodeset with the outputs at VCM gave
  0.043 fF. The channel's noise bench with the same nodeset then found the preamp in that state
  (33,137 fF), so it starts both OTAs' outputs at VCM. It gave 0.034 fF at ss_hot (noise,
  extracted).
- **Simulation cost on the extracted integrator.** The cost bench at tt gave 1,526.5 accepted
  and 566.8 rejected time points, 7,497 iterations and 41.9 s of CPU a frame, and a wake-up of
  5,538 points and 133 s (cost, tt, extracted). The schematic run of the second cut gave 1,524
  and 570 points and 36.6 s a frame, and 5,546 points and 219 s for the wake-up. The time points
  agree within 1%, so the 309 wiring capacitors of the extraction add no work to the step
  control. The CPU times follow the load of the shared machine more than the netlist. A
  schematic rerun right after, with Cint at 1.52 pF, took 50.3 s a frame and 180 s for the
  wake-up at the same counts (cost, tt, schematic).
- **Wiring across Cint not balanced.** The first routing put 43.6 fF of wiring from STP to outn
  beside Cint and 19.8 fF from STN to outp, a 1.6% mismatch between the two integrating
  capacitors, and 85.8 fF from XP to outn beside C_H against 20.7 fF from XN to outp (run of
  signoff/integrator.toml, extracted, wiring capacitors summed by net pair). The cause was the
  order of the Metal3 tracks in each routing channel. A channel holds the tracks of the row
  below (the top plates, in an array) under those of the row above (the bottom plates). Both
  groups were sorted by side, the lower one upwards and the upper one downwards, so the lower
  group ended with STP in the integrating array and XP in the storage array, and the upper group
  began with outn. STP and XP therefore ran beside outn, or one track away across TSTP, over the
  whole width of every array channel, and STP ran beside outn in the input pair's channel too,
  while STN and XN lay at the far end of the channel from outp. The trunks, stubs and plate
  connections added about 1 fF more on the positive side, because its trunks lie further from
  the rows and its tracks were longer.
- The routing now mirrors the two sides in every channel (layout/integrator.py):

  - In each group the nets of both sides lie together in one mirrored order (XN, STN, TSTN,
    outp, outn, TSTP, STP, XP), at the end away from the other group, with a grounded track
    between any two of them. Odd channels take the reverse order, so that the edges of the rows
    load both sides alike.
  - A net whose mirror has a pin in the group but which has none itself gets an open track of the
    same length, tied to its trunk.
  - Every track of a sided net, and every shield beside one, starts one pitch beyond the
    outermost sided trunk, so both sides cross the same trunks over the same length.

  With the reordered channels alone (scratch extraction) STP to outn fell to 15.6 fF against
  16.2 fF, and XP to outn to 19.8 fF against 20.7 fF. The finished routing gives the figures
  below (run of signoff/integrator.toml, extracted). The block grew from 193.3 by 390.6 um to
  194.5 by 409.5 um and its wiring from 2,107 to 2,670 fF. The same run passed with zero DRC
  errors, an LVS match, the planted Cint fault caught by LVS and 0.043 fF of integrator noise at
  ss_hot. Transfer at tt on the new layout gave 5.921 mV/fF and an INL of 0.0027% of span
  (transfer, sim, tt, extracted), against 5.932 mV/fF and 0.0007% on the first routing. Its
  captured outputs showed every level repeat within 0.11 mV from one frame to the next, and
  the output common mode settling towards 2.01 V. That bench saves no phases, VCM or summing
  nodes, so those were not looked at in this run. Cint was not centred again.

  .. list-table::
     :header-rows: 1

     * - Net pair, fF
       - Positive side, before
       - Negative side, before
       - Positive side, after
       - Negative side, after
     * - STP-outn / STN-outp (beside Cint)
       - 43.57
       - 19.75
       - 16.90
       - 16.27
     * - STP-XP / STN-XN
       - 11.15
       - 8.25
       - 8.81
       - 8.68
     * - STP-outp / STN-outn
       - 1.14
       - 2.00
       - 2.13
       - 2.11
     * - XP-outn / XN-outp (beside C_H)
       - 85.81
       - 20.71
       - 20.62
       - 21.40
     * - STP-TSTP / STN-TSTN (beside Ctest)
       - 9.19
       - 0.60
       - 3.18
       - 2.65
     * - STP-VSS / STN-VSS
       - 171.04
       - 138.92
       - 226.77
       - 228.58
     * - outn-VSS / outp-VSS
       - 249.19
       - 188.41
       - 418.39
       - 416.03


- **Test levels 8% high on the extracted integrator.** Selftest at tt on the first routing gave
  +324.84 mV, just over the specification's 324 mV, and a tester gain of 6.497 mV/fF against a
  sensor gain of 5.932 mV/fF (selftest, tt, extracted). The 50 fF test capacitors had 9.19 and
  0.60 fF of wiring to their summing nodes beside them, and with Cint now smaller the test
  charge counted for more. On the mirrored routing the wiring is 3.20 and 2.66 fF, and the test
  capacitors are drawn at 47.3 fF (5.56 um), so drawn and wired they hold the charge of 50 fF.
  Selftest at tt then gave +296.0 and -295.7 mV and a tester gain of 5.917 mV/fF against a
  sensor gain of 5.921 mV/fF (selftest and transfer, tt, extracted). A whole run of
  signoff/integrator.toml passed with the new size (79,643 um2, 2,670 fF of wiring, integrator
  noise 0.043 fF at ss_hot).

- **Systematic offset from REF beside one X node.** Over the first 21 mismatch samples of the
  offset bench at tt the offset was -1.93 fF on average with a sigma of 0.63 fF (offset, sim,
  tt, extracted, stopped for time), where the first cut's schematic gave 0.14 fF and 0.34 fF.
  Every sample was negative. Without mismatch the extracted channel gave -1.74 fF and -1.56 fF
  with the two stator cases at tt (offset, sim, tt, extracted), where the schematic had given
  0.00002 fF and -0.0003 fF, so the drawn integrator brought about -1.7 fF. We first suspected
  the wiring from the summing nodes to the OTA's tail node (15.8 fF from STP against 23.3 fF
  from STN). A list of every coupling of each paired net against its mirror, read from the
  extracted netlist, showed a larger one: REF had 23.61 fF to XP against 14.15 fF to XN. REF
  falls by VSENSE at the start of SN2 while the X nodes float on C_H, so 9.5 fF times 1.5 V on
  about 5.1 pF puts about 2.8 mV between the X nodes, which is about 1.8 fF at the input by
  the channel's gain to X. The routing had put REF on the track next to the outermost paired
  net of its channel: beside XP in two channels and beside XN in one. A scratch run with 9.46
  fF added from REF to XN in the extracted netlist gave +0.049 fF against -1.735 fF (offset,
  tt, stators 5.0 and 5.5 pF, no mismatch), so this coupling was the cause and the tail was
  not. Each channel now has a grounded track between the paired nets and any other net
  (layout/integrator.py). The extraction then gives 1.00 fF from REF to XP and 1.38 fF to XN,
  and 15.77 fF and 16.45 fF from STP and STN to the tail. The block grew to 194.5 by 417.2 um
  (81,140 um2) with 2,795 fF of wiring, and a whole run of signoff/integrator.toml passed
  (zero DRC errors, LVS match, integrator noise 0.043 fF at ss_hot). On this routing the
  offset bench at tt gave a mean of -0.03 fF and a sigma of 0.65 fF over all 30 mismatch
  samples, -1.97 and +1.92 fF at three sigma (offset, sim, tt, extracted), and 0.19 fF and
  0.36 fF with the two stator cases. The stator cases gave 2.85 fF and 5.51 fF at ss_hot and
  -2.69 fF and -5.19 fF at ff_cold (offset, sim, ss_hot and ff_cold, extracted, no mismatch).
- **Stator mismatch at the cmim corners.** On the first mirrored routing, before the shield
  tracks of the entry above, with unequal stator parasitics the offset bench gave 0.92 fF with
  5.0 and 5.5 pF and 3.58 fF with 5.0 and 6.0 pF at ss_hot, no mismatch (offset, sim, ss_hot,
  extracted), and -4.60 fF and -7.10 fF at ff_cold (offset, sim, ff_cold, extracted), against
  below 0.001 fF at tt on the schematic. The cmim corner moves the reference pair away from
  the sensor's 1 pF, and the residue of the common-mode charge grows with the stator
  difference. The ff_cold figures also hold the channel's own offset there, which was not run
  alone.

- **Offset sample stopped at vsense with the default tolerances.** In the whole run of commit
  856d0bd on a clean clone, mismatch sample 24 of the offset bench at tt stopped with
  'timestep too small, trouble with node vsense' at 5.132 us, 7 ns into the change to SN1, so
  the offset row was not judged on all 30 samples. The sample's deck, run again alone, stopped
  at the same point (scratch run, 162 s of CPU to the stop). Its saved nodes show a quiet
  circuit up to the last accepted point: the step had grown to 0.7 ns, and ROT was settling
  onto VSENSE, so the drain-source voltage of the large ROT switch was crossing zero there.
  The next step then failed Newton at every size down to 2.5e-20 s, with 1,212 iterations
  spent at that point. The same sample ran to its end in each of four scratch runs: with
  ``reltol`` of 0.99e-4 instead of 1e-4, with the decoupling capacitor returned to the
  source's node instead of ground (the same circuit, since the source is DC), with an ideal
  VSENSE, and with the run paused at 5.1322 us and resumed. So the VSENSE network is not the
  cause: the run meets one failed step that it never recovers from, and a small change
  anywhere moves it off that path. ngspice names the first node in its order that fails the
  test, and vsense is near the front of that order. A likely mechanism, read in ngspice's
  source and not shown by a run: after a failed step ngspice cuts the step by eight and begins
  Newton again from the failed iterate, and the kit's OSDI devices linearise around that
  iterate rather than the last accepted solution. Nothing in the bench or the tolerances was
  changed for this stop, and the fixture keeps the 10 ohm and 100 nF of the plan. The routing
  change above changed every trajectory, and the offset bench at tt then ran all 30 samples to
  their end, sample 24 at 0.26 fF (offset, sim, tt, extracted). The hazard stays: a whole run
  can meet such a stop on another sample or bench, and its report then names the run and the
  node.

One frame a level
-----------------

The step bench showed the first frame after a full-scale step within 0.0016% of its settled
value at tt and 0.013% at ss_hot, so a staircase level needs no warm-up frame. Each channel
run now discards frame 0 after the release of RST_N, because at ss_hot that frame is lost
while the common-mode loops settle, and then takes one frame a level. The step bench holds
RST_N 1.6 us after the supplies and keeps frame 0.

.. list-table::
   :header-rows: 1

   * - Bench
     - Frames before
     - Frames now
     - Simulated time before, now
   * - transfer
     - 10
     - 6
     - 12.4 us, 8.4 us
   * - offset
     - 6
     - 3
     - 8.4 us, 5.4 us
   * - step
     - 9
     - 7
     - 12.4 us, 10.4 us
   * - sine
     - 42
     - 41
     - 44.4 us, 43.4 us

The figures of the old and new benches, each from ``signoff sim`` of that bench alone with
the integrator extracted and no mismatch (old: the benches of commit 18aa37a):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Old
     - New
   * - transfer gain, mV/fF
     - tt
     - 5.91138
     - 5.91135
   * - transfer INL, % of span
     - tt
     - 0.00074
     - 0.00067
   * - transfer gain, mV/fF
     - ss_hot
     - 5.46140
     - 5.46153
   * - transfer INL, % of span
     - ss_hot
     - 0.00188
     - 0.00174
   * - offset, stators 5.0 and 5.5 pF / 5.0 and 6.0 pF, fF
     - tt
     - 0.1892 / 0.3611
     - 0.1903 / 0.3623
   * - step error, % of span
     - tt
     - 0.0016 (README, earlier run)
     - 0.00157
   * - step error, % of span
     - ss_hot
     - 0.0126 (whole run of 856d0bd)
     - 0.00834

The gain moved by 0.0005% at tt and 0.002% at ss_hot, under the step error of the runs before,
and the offset by about 0.001 fF. The new step bench alternates from +100 fF in frame 0
instead of -100 fF and holds +100 fF for three frames instead of four, so its figure compares
other frames than before. With the machine shared by up to eight runs, transfer took 370 s of
wall time at tt against 553 s for the old deck, and 419 s against 535 s at ss_hot. The offset
at ss_hot and ff_cold with unequal stators moved by under 0.01 fF against the six-frame bench
(2.851 and 5.510 fF at ss_hot, -2.688 and -5.186 fF at ff_cold), so row ``stator_offset`` now
runs at tt, ss_hot and ff_cold.

The whole ``.ci/run`` of commit c21c28d on a clean clone, with an empty HOME, passed in 55 min
41 s on eight cores, with 24,948 s of user CPU and 108 s of system CPU (``/usr/bin/time`` over
the whole script), against 58 min 54 s and 391 minutes of CPU for commit f3ca5e6. The
channel's spec check took 3,289 s. The run folders' file times, each the wall time of one
ngspice run with up to eight sharing the machine, add up to 25,057 s:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds now
     - Seconds at f3ca5e6
   * - offset
     - 30 samples at tt, 6 stator cases
     - 9,356 and 1,962
     - 11,372 (32 runs, stator cases at tt only)
   * - selftest
     - 4
     - 4,486
     - 3,849
   * - transfer
     - 6
     - 2,927
     - 3,805
   * - step
     - 4
     - 2,497
     - 2,546
   * - sine
     - 1
     - 2,028
     - 1,614
   * - loop, switch_driver, ota_ac, power and the rest
     - 23
     - 1,801
     - under 1,300 each

The sine started first and ended after about 34 minutes, so the whole run is now bound by the
sum of the runs rather than by the sine. Three things kept the saving small. An offset sample
still spends most of its time in the wake-up (5,530 time points before frame 0, about 3.6
frames' worth), so three frames fewer saved only 12% a sample. The stator row now runs four
more channel runs at the cmim corners, and the loop bench on the extracted integrator costs
about twice its old CPU. The unchanged selftest and sine took 17% and 26% longer than before,
because they now ran beside seven other runs for their whole length. The aim of about 40
minutes on eight cores is not met, and a 2-core machine would need about 3.5 hours
(``ci_time`` in signoff/pending). ``make cost`` at tt gave 1,527.8 accepted and 563.8 rejected
time points, 7,465 iterations and 33.7 s of CPU a frame and a wake-up of 5,530 points and
157.8 s, the same counts as before, because the frame itself did not change (cost, sim, tt,
extracted, machine shared with other runs).

Loop bench on the extracted integrator
--------------------------------------

The loop bench is now a command (erips/loop.py) on the configured integrator. It flattens the
integrator, finds the OTA's input pair (the PMOS gated by STP and STN, with one tail and equal
widths on both sides) and the devices on the CMFB control node (the inner net with capacitors
to both outputs, which must drive NMOS only) by their connections, and moves their gates to new
ports in its own copy. On the extraction it found 8 + 8 pair fingers and X10, X35 and X151 on
the control node, on the schematic XMC1, XMX1 and XMX2. The wiring capacitance stays on the
summing nodes and the control node. The preamp keeps its schematic network, and the VCM loop
runs the copy with its gates tied back. A schematic run of the new bench at tt gave the old
figures to four digits (78.2012, 65.2204, 69.3212 and 88.7999 degrees).

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_integrator, schematic network
     - pm_integrator, extracted
     - pm_integrator_cm, schematic network
     - pm_integrator_cm, extracted
   * - tt
     - 78.20
     - 73.78 (SN1, no sensor)
     - 65.22
     - 58.42 (RS, no sensor)
   * - ss_hot
     - 79.65
     - 77.00 (SN1, sensor)
     - 67.36
     - 61.14 (RS, no sensor)
   * - ff_cold
     - 75.07
     - 69.13 (SN1, no sensor)
     - 63.39
     - 56.13 (RS, no sensor)
   * - ss_cold
     - 77.38
     - 72.73 (SN1, no sensor)
     - 66.13
     - 59.60 (RS, no sensor)

Both columns are ``signoff sim`` of the loop bench, the old one rerun at commit 18aa37a with
three runs sharing the machine. pm_preamp moved by 0.2 degree at most, because the X nodes
now carry the extracted wiring, and pm_vcm by 0.001 degree. The run took 117 s against 53 s at
tt and 312 s against 230 s at ss_cold (ngspice's analysis CPU 111.8 s against 51.4 s at tt,
2,613 against 2,207 equations, the same iteration count).

- **Differential return ratio of the wrong sign below about 100 kHz.** SN1 without the sensor
  at tt gave -530 at 10 Hz on the extracted integrator, where the schematic gives +3,130. The
  summing nodes' wiring is not quite alike (227.4 fF from STP to VSS against 236.8 fF from STN),
  so each break alone also carried a common-mode part that no loop holds at low frequency. A
  scratch copy without the summing-node wiring lost the effect. Differential loops now form the
  return ratio from the difference of both breaks. The schematic figures stayed the same to four
  decimals and the extracted margins moved by 0.3 degree at most.
- **Where the margin goes.** Scratch runs at tt, SN1 without the sensor, with one break alone,
  gave 73.45 / 60.61 degrees (differential / common mode) on the full extraction, 74.12 / 61.08
  without the summing-node wiring, 81.15 / 69.33 with no wiring at all and 79.56 / 68.03 on the
  schematic. Most of the loss comes from wiring inside the OTA, not on the summing nodes.
- **Higher loop gain at low frequency on the extraction** (5,230 against 3,130 at 10 Hz). The
  kit's model files shorten the gate overlap with ``pre_layout=0``, which the extraction sets on
  every MOS and which would lower the Miller loading. No run has isolated this, so it is a
  likely cause only.
- At the crossings the new bench runs on the schematic, where the kit has no layout. It gave
  pm_integrator 78.95 and 79.30 and pm_integrator_cm 64.67 and 65.39 degrees at fast_hot_low and
  slow_fast_passives, and 76.91 to 77.38 and 66.13 to 66.28 degrees at slow_cold,
  slow_cold_high and fast_slow_passives, with pm_preamp at least 71.63 and pm_preamp_cm at least
  90.12 degrees there (loop, sim at the crossings, runs/crossings.toml).

Step-delay sweep
----------------

We moved the sense step's edge at the start of SN2 by -3, 0, +3 and +10 ns from the switch
driver's own edge (``make step-delay``). Each run is a copy of the project with a bench-only
patch (runs/step_delay.patch) that feeds the step gate XNST2 a delayed copy of AZ through an
XSPICE bridge, in place of az_delayed. The delay is calibrated at tt only. A probe patch in
every copy measures each edge as a delay from its CLK edge in the 0 fF frame.

.. list-table::
   :header-rows: 1

   * - Shift set, ns
     - Step moved, ns
     - ROT moved, ns
     - Gain, mV/fF
     - INL, % of span
     - Gain change, %
   * - none (unpatched)
     - 0
     - 0
     - 5.91135
     - 0.00067
     - 0
   * - -3
     - -2.993
     - -3.013
     - 5.91133
     - 0.00063
     - -0.0003
   * - 0
     - +0.006
     - -0.014
     - 5.91135
     - 0.00066
     - 0
   * - +3
     - +3.007
     - +2.987
     - 5.91138
     - 0.00076
     - +0.0005
   * - +10
     - +10.006
     - +9.987
     - 5.91147
     - 0.00093
     - +0.0020

The gain stays within 0.002% of the 0 ns run, against the 0.1% of the review (transfer, sim,
tt, extracted, one run a shift). XC, AZ and the step's return at the end of SN2 stayed within a
few ps of the unpatched run, and TRK closed 14 to 41 ps later, which the held sample does not
see because TRK opens on its own edge. A run cost 13,218 accepted and 4,909 rejected time points
and 64,991 iterations unpatched, and up to 3.4% more points patched. The sweep takes about ten
minutes on four cores.

- **Transmission line as the delay.** A lossless line stopped the transient with 'timestep too
  small' 12 ns into the power-up of a short channel run. The XSPICE bridge delay replaced it.
- **Calibration.** With az_lead at 4.9 ns the step landed 37 ps early and ROT 59 ps early. At
  4.94 ns they land within 20 ps, because XNST2 switches earlier on the bridge's 1 ns ramp than
  on the slower edge of az_delayed.
- **Edge times rounded.** ngspice prints a measured time to 1 ps, so the probe measures each
  edge as a delay from its CLK edge, which prints finer.


Real-number model
-----------------

The model (model/erips_model.sv) holds one differential output a frame,
y[n] = Gs xs (1 + k2 xs + k3 xs^2) + Gt xt + y0 + r (y[n-1] - y0) + Gs e[n], where xs counts
only while SENSE_EN is high and xt is the 50 fF of the test capacitors with the sign of
TEST_POL. The step is taken at the rise of SN2 and the output changes at its fall. The
command ``python3 -m erips.model`` (bench ``model``) fits every parameter from block
simulations at the corner of the run:

- The front end (benches/model_front.sp) is the integrator with the bench sensor and the
  reference pair, the preamp and, as its load, the sample-and-hold, with the switch driver
  making every edge. The switch driver's logic inputs come from the kit buffers that the
  sequencer drives in the channel, fed from sources that the command writes frame by frame as
  the sequencer would. Nine frames: frame 0 discarded, 0 fF, -100, -50, +50, +100, 0 fF after
  +100, then a +50 fF and a -50 fF test frame with the sensor at rest. The preamp's output is
  read 2 ns before each SN2 ends.
- r is the zero frame after +100 fF against the zero frame after zero, and each level is
  cleared of that share of its previous frame before the fit.
- The followers' DC transfer curve (benches/model_hold.sp, 0.7 V each way) and the preamp's
  five levels are each fitted with a cubic and chained, and the chain is fitted again as
  Gs x (1 + k2 x + k3 x^2) + y0. Gt comes from the two test frames through the same curve.
- The noise bench's .noise estimate in 25 kHz is scaled to one sample's sigma by the square
  root of 500 kHz over 25 kHz, since the CDS-sampled noise is white up to half the frame rate.

The command then runs the model in Icarus (benches/model_tb.sv, with the sequencer making the
phases) and a channel staircase of its own (benches/model_channel.sp: frame 0 discarded at
-100 fF, then -100 and +100 fF), and prints the two gains. Figures of the model bench in
the whole ``.ci/run`` of commit 6807e31, integrator extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gs, mV/fF
     - Gt, mV/fF
     - Channel gain, mV/fF
     - Model gain, mV/fF
     - gain_error, %
     - Model test levels, mV
     - y0, mV
     - r
   * - tt
     - 5.9109
     - 5.9075
     - 5.9113
     - 5.9081
     - 0.052
     - +295.33 / -295.42
     - -0.04
     - 2.4e-5
   * - ss_hot
     - 5.4619
     - 5.9024
     - 5.4616
     - 5.4590
     - 0.048
     - +294.84 / -295.40
     - -0.28
     - -7.2e-5
   * - ff_cold
     - 6.4459
     - 5.9116
     - 6.4467
     - 6.4434
     - 0.051
     - +295.86 / -295.31
     - +0.27
     - 2.9e-6
   * - ss_cold
     - 5.4680
     - 5.9062
     - 5.4678
     - 5.4653
     - 0.047
     - +295.03 / -295.60
     - -0.29
     - 2.3e-5

Gs from the blocks lies within 0.015% of the channel's gain at every corner. The model's gain
differs by about 0.05% because its two frames carry a noise sample each (0.13 to 0.15 fF rms a
sample). Gt stays near 5.91 mV/fF at every corner, because Ctest follows the cmim corner as
Cint does, so the model's test levels agree with the selftest bench (ss_hot: +294.84 / -295.40
mV against +295.03 / -295.21 mV on the transistors). One gain for both, as the first form of
the equation had, would put the ss_hot test levels at 273 mV.

A model run costs the front end's 14,600 to 15,800 accepted time points and the channel
staircase's 8,300 to 9,000 (``signoff sim`` of each corner alone). In the whole CI the front end
took 467 to 821 s of CPU and the staircase 243 to 396 s, 4,060 s for the four corners, with
eight runs sharing the machine.

- **Corner supplies.** The noise deck sets ``.param vdd=3.3`` for its own runs. Placed after
  the corner's header, that line ran every corner at 3.3 V. The command now repeats the
  header's parameters at the end of each deck it composes, as signoff does.
- **Probes into the extracted integrator.** The noise deck probes ``xint.xota.bn``, which the
  flat extraction names ``xint.xota_bn``. The first run at tt stopped with a singular matrix at
  that node. The command now renames such probes when the integrator in the netlist is flat.
- **Memory in the fit.** With a typed r of 1e-3 the five levels carried a share of their
  previous frames, and k2 came out 9.1e-6 against 2e-6. Each level is now cleared of it first.
- **Icarus escapes.** Icarus reads "\r" in a string as the letter r, so the parameter reader
  took every r in a line for white space and refused the line ``r 1e-4``. It compares with
  8'd13 now. The reader refuses a value with trailing characters, a name given twice, an
  unknown name and a missing one (tests/test_model.py).

Long records
~~~~~~~~~~~~

``make linearity`` and ``make spectrum`` (runs/model.toml, command erips/records.py) fit the
model from their own block simulations and then run it in Icarus, 202 frames a corner for the
sweep and 4,097 for the spectrum. Figures of commit c8a5abf:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain of the sweep, mV/fF
     - INL, noise off, %
     - INL, noise on, %
     - CPU, s
   * - tt
     - 5.9099
     - 0.0008
     - 0.198
     - 437
   * - ss_hot
     - 5.4603
     - 0.0015
     - 0.236
     - 402
   * - ss_cold
     - 5.4669
     - 0.0034
     - 0.176
     - 698
   * - ff_cold
     - 6.4449
     - 0.0005
     - 0.169
     - 715

The spectrum at tt gave SINAD 54.82 dB, SNR 54.83 dB, THD -81.8 dB and a noise floor of
-87.9 dBFS a bin, 433 s of CPU. Its noise in 25 kHz, 0.02841 fF rms, lies within 0.6% of the
.noise estimate (0.02858 fF) that sets the model's noise, where about 5% is expected from the
102 bins below 25 kHz. Almost all the CPU of both targets is the front-end transient of the
fit. The transistor sine bench gives 85.9 dB because a transient is noiseless. Only the
noiseless INL and the SINAD gate a target run; the other figures are printed.

Model-moving fault
~~~~~~~~~~~~~~~~~~

The planted fault tests/faults/preamp_feedback_unit.patch adds a second feedback unit on each
side of the preamp, so Cf2 doubles. The noise bench prints the preamp's gain from X to its
output in SN2 (3.994 to 3.995 at the four corners, schematic preamp), and row
``preamp_gain`` (3.96 to 4.04) stops the fault at 1.999. The model bench alone would not: in
a patched copy at tt its gain fell from 5.908 to 2.956 mV/fF and its test levels to +147.75 /
-147.79 mV, but the channel fell with it and gain_error stayed at 0.066%. The logic bench,
which fits the model at tt, would also catch it through the tester's window.

Sequencer's testbench and reset test
------------------------------------

The sequencer is checked in Icarus with a self-checking testbench around the model
(benches/sequencer_tb.sv, bench ``logic``). Edge j is the j-th rising CLK edge after RST_N is
released, and frame n runs from e(4n) to e(4n+4). A change of TEST between e(j-1) and ej acts
at frame n, the first with 4n > j + 1. The same rule holds for both edges, so a fall in tick 2
or 3 leaves one more test frame. TEST changes in every tick, 0.5 ns either side of both CLK
edges and in the middle of each half, and also stays high through reset, with gaps of one to
four frames and one-tick pulses. The bench checks the phase order and REFRESH every tick
(REFRESH may be high in the low half of CLK until e0, which ends the reset), and TEST_EN,
SENSE_EN and TEST_POL against the rule. Each complete test pattern of the model's held output
is written as a tester capture and judged by erips.tester. With the model fitted at tt by its
own block simulations, the run gave 110,574 checks (33 of them tester judgements) and no
failure (``signoff sim signoff/erips.toml logic``, tt, integrator extracted; 439 s of CPU, all
but about 2 s in the front end).

Copies of the RTL with deliberate slips, each a patch in tests/cases/logic or tests/faults,
all fail the bench (tests/test_logic.py):

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures
   * - TEST_POL without its inversion (the planted logic fault)
     - 16,497, every tester judgement 'levels swapped'
   * - pattern one frame short
     - 2,073
   * - REFRESH not gated by CLK
     - 3,068
   * - one synchroniser stage
     - 1,712

The bench's own rule was tried wrong in copies that were not kept (4n > j, 4n > j + 2, and
"at the next frame boundary" for either edge), and each gave failures on the correct RTL.

The reset test (benches/reset_tb.sv, bench ``reset``) asserts RST_N with a falling edge while
CLK runs, is held low and is held high, and counts each output that is X or Z afterwards. It
gave 0 of 18. A copy with TEST_POL left out of the reset gave 3.

- **Icarus and unknown bits.** ``$isunknown`` of a bit of an unpacked array element returned 1
  whatever its value, and the first reset run counted 18 unknowns. The test compares each bit
  with 0 and 1 instead.
- **Reset from time zero.** A reset that is low from time zero, with CLK held, never acts in
  Icarus, because it has no falling edge. The reset test asserts RST_N with an edge, as a board
  does after power-up.

Routed sequencer
----------------

The sequencer goes through the kit's stock OpenROAD flow by one script (``python3 -m
erips.flow``, bench ``flow``, or ``make flow``). It routes 70 cells, 13 of them flip-flops, in
a core of 100.32 by 102.06 um, larger than the logic needs because the power ring wants a core
of 100 um or more. The flow repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corner, and the SDC is read again after clock tree synthesis so that timing repair sees
the built tree. Hold repair adds four delay cells on the RST_N and TEST inputs, whose minimum
input delay of 0 ns meets about 0.2 ns of clock latency.

The routed block is then timed in one OpenSTA session per corner, with that corner's Liberty
alone, the flow's extraction and a 5% derate on cells and nets. The derate is read back from
the worst arrivals at the register inputs with and without it. REFRESH is gated by the low half
of CLK, so it has output delays of its own and its path from CLK is timed as data from either
clock edge. Figures of ``make flow`` on the merged tree (174 s wall, 190 s of CPU on two cores,
half of it the kit's DRC deck on one thread):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack, ns
     - 74.119
     - 74.519
   * - Hold slack, ns
     - 0.398
     - 0.137
   * - Derate, %
     - 5.00
     - 5.00
   * - Routing, antenna, DRC, slew, capacitance and fanout violations
     - 0
     - 0

The worst setup path is CLK's falling edge to REFRESH against its 50 ns output budget, and the
worst hold path is tick[0] looping back through one inverter at the fast corner.

Two checks are not made, and are written down here:

- **Density rules.** The kit's DRC deck runs with ``densityRules=false``. A block at about 10%
  use can't meet the global density of Activ, GatPoly and each metal (15 items with the rules
  on), which the chip's fill sets.
- **REFRESH's gate.** OpenSTA infers no clock-gating check on the NOR3 that gates REFRESH, even
  with gated-clock checks enabled, and a combinational generated clock on the port left it
  unconstrained. The output delays time the path, but the margin by which the gate's
  registered inputs change after CLK closes it is not a timed check. The gate is closed by the
  same rising edge that clocks those registers, through one inverter against a flip-flop's
  clock-to-output time.

- **OpenROAD crash.** ``sta::max_fanout_violation_count`` crashed unless a fanout report had run
  in the session first, so the script reports the violators before it counts them.
- **Derate read-back.** Matching the worst-slack paths gave 3.8% early on tick[1], because
  without the derate another rise or fall path becomes the worst. The worst arrival at each pin
  gives 5.00%.
- **Core edges.** A core from 20 to 120 um snapped to 99.84 by 94.50 um, under the power ring's
  100 um. The edges are now on the site and row grid.

CI time with the model and the logic
------------------------------------

The whole ``.ci/run`` of commit 6807e31 on a clean clone, with an empty HOME, passed in 70 min
44 s on eight cores, with 29,593 s of user CPU and 139 s of system CPU (``/usr/bin/time`` over
the whole script): pytest 369 passed, SIGNOFF PASS on signoff/erips.toml (29 of 29 spec items,
3 of 3 faults) and on signoff/integrator.toml. The channel's spec check took 3,820 s and its
faults 372 s. Each run folder's wall time, from its command file to its last file, with up to
eight runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - offset
     - 36
     - 10,785
   * - selftest
     - 4
     - 4,541
   * - model
     - 4
     - 4,060
   * - transfer
     - 6
     - 2,752
   * - step
     - 4
     - 2,507
   * - sine
     - 1
     - 2,024
   * - logic, and its planted fault
     - 2
     - 937
   * - loop
     - 4
     - 739
   * - switch_driver, ota_ac, power, flow and the rest
     - 33
     - 1,315

Against commit c21c28d (55 min 41 s, 25,056 s of CPU) the model bench added about 4,060 s,
the logic bench and its fault about 940 s (each fits the model at tt), the flow 216 s, and the
noise bench, which now runs at every corner for row ``preamp_gain``, 24 s. A two-core machine
would need about 4.1 hours, over CI's two hours, so ``ci_time`` stays open with this figure.
The lever is still the channel frame (1,528 accepted time points at tt against 1,000 aimed
at), and the model's front end, which is nine such frames.

A third of the CPU
------------------

- **Wake-up.** The channel benches that do not judge the wake-up now ramp the supplies in
  0.2 us and release RST_N 0.9 us later, and discard frame 0 (scratch decks, tt, extracted).
  The time points to the first measured frame fell from 4,018 to 3,721 at tt. Shorter resets
  (release 0.4 us after the ramp, 2,643 points) left the output common mode of frame 1 further
  from settled (1.912 V against 1.957 V at tt), because the CMFB holds a common mode in reset
  about 100 mV below the one it reaches in running frames and then settles by half a frame.
  Without the refresh in reset the wake-up took 1,115 points to t0, but the refresh in reset
  stays as the plan asks. Frame 1's common mode is now 1.973 V at tt, 1.830 V at ss_hot (was
  1.816 V), 1.952 V at ss_cold and 2.063 V at ff_cold (equal to before).
- **Output sample.** The benches sample the held output 10 ns before e(4n+5), 240 ns after the
  hold edge, not before e(4n+7). At tt and ss_hot the two samples differed by 1 uV or less,
  and every channel run ends 0.5 us earlier.
- **Switch driver.** Starved-inverter delays in place of the rppd and cmim lines, and 210 MOS
  in place of 319. make cost at tt went from 1,527.8 to 1,159.2 accepted and from 563.8 to
  443.5 rejected points a frame, and from 23.7 to 18.9 s of CPU a frame (old fixture). The
  smallest edge gap is 2.47 ns at ff_cold and 2.445 ns at the crossings. The transfer gain at
  tt moved from 5.91135 to 5.91087 mV/fF, which is 0.008% and more than the step error of
  0.0016% at tt; at ss_hot it moved by 0.002%. The step-delay patches do not apply to it yet.
- **Tolerances.** With chgtol of 1e-12 or 1e-13 a Newton iteration ends in NaN during the
  supply ramp or a phase change, and ngspice restarts from that iterate, so no smaller step
  recovers. vsense is only the first node solved, not the cause. chgtol of 1e-13 cut a frame
  at tt to 828 accepted points and 10.9 s of CPU but stopped transfer at ff_cold at 2.758 us,
  so the default stays.
- **Whole CI.** The .ci/run of commit 1baf622 on a clean clone took 16 min 36 s on 8 cores and
  6,610 s of user CPU, and failed only model_agreement (the model's channel staircase kept the
  old frame times, fixed after the run and not rerun).
