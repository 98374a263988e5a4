ERIPS datasheet
===============

ERIPS converts the capacitance change of a common-rotor half bridge into a held differential
voltage of nominally 6.0 mV/fF, one sample a microsecond. Every figure below is from a
simulation of the whole channel (sg13_hv transistors, cmim capacitors, rppd resistors,
estimated wire loads) with its sequencer acting through co-simulation, and names the bench and
corner that made it. A figure marked extracted had the integrator extracted from its layout,
the others are schematic. Nothing here is measured on silicon.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - VSENSE
     - reference input
     - 1.5 V
     - sense step; the gain is proportional to it
   * - ROT
     - output
     - VSS or VSENSE
     - rotor drive
   * - STP, STN
     - analog
     - about VCM (0.37 VDD)
     - stators, the integrator's summing nodes
   * - OUTP, OUTN
     - output
     - about 2.1 V, 0.3 V swing a side
     - held differential output, up to 5 pF each
   * - CLK
     - input
     - VDDL
     - 4 MHz, four ticks a frame
   * - RST_N
     - input
     - VDDL
     - sequencer reset, active low
   * - TEST
     - input
     - VDDL
     - test-mode request

Sensor and reference
--------------------

The sensor change dC is the change of each sense capacitor, C1 = 1 pF + dC and C2 = 1 pF - dC,
so C1 - C2 is 2 dC and 100 fF is 1 um of travel at 100 fF/um. Full scale is dC from -100 to
+100 fF, which the nominal gain of 6.0 mV/fF turns into a span of 1.2 V differential. The
figures of this datasheet hold for the sensor and reference below, which are the benches'.

.. list-table::
   :header-rows: 1

   * - Item
     - Benches
     - Limit
   * - Sense capacitors C1, C2
     - 1 pF each at rest, rotor on ROT, stators on STP and STN
     - dC within +-100 fF
   * - Stator parasitics to VSS
     - 5.0 pF on each stator
     - equal within 0.5 pF (see Stator mismatch)
   * - VSENSE
     - 1.5 V through 10 ohm, 100 nF of decoupling with 0.1 ohm of ESR
     - 1.5 V within 3%
   * - VSENSE current
     - 6.5 uA average at tt, in charge packets at each ROT and REF edge
     -

The gain is proportional to VSENSE, so its tolerance enters the gain one to one. The slow and
fast corners leave 3.4% and 4.1% between their gains and the specification's limits of 5.28
and 6.72 mV/fF, so VSENSE must hold 1.5 V within 3%. The charge of a frame (about 6.5 pC)
moves the 100 nF of decoupling by about 65 uV, which is 0.004% of the gain.

Timing
------

One frame is four ticks of CLK (1 us at 4 MHz). The first rising CLK edge after RST_N is
released begins tick 0 of frame 0, and every rising edge after it begins the next tick. RST_N
must be released at least 10 ns before that edge and not within 10 ns after the edge before
it. CLK may run during reset, and must run for at least one edge while RST_N is low. Reset
lasts until that first rising edge after the release, so the CMFB refresh runs in every low
half of CLK until then.

.. list-table::
   :header-rows: 1

   * - Phase
     - Ticks
     - Channel
     - Output
   * - RS
     - 0, 1
     - integrator summing nodes at VCM, outputs shorted together; X clamped; preamp auto-zero
     - valid (previous frame)
   * - SN1
     - 2
     - integrator loop closed through Cint; X clamped; preamp auto-zero
     - valid (previous frame)
   * - SN2
     - 3
     - ROT falls and REF rises; X floats; preamp amplifies; sample-and-hold tracks
     - moving, do not sample

The output of frame n is valid from the start of frame n+1 to the start of the SN2 tick of
frame n+1 (edges 4n+4 to 4n+7 counted from tick 0). The benches sample it 10 ns before edge
4n+5, 240 ns after the hold edge.

CLK was simulated at 4.000 MHz only, with a 50% duty cycle and 1 ns edges. Every switch edge of
a phase change follows a rising CLK edge through the switch driver's own delay chain, so the
gaps between edges do not depend on the clock. The duty cycle sets the width of the CMFB
refresh (the low half of CLK in tick 0, 125 ns in the benches). Other frequencies and duty
cycles were not simulated.

Output
------

OUTP and OUTN are PMOS source followers, each driving up to 5 pF. The output common mode sits
about a source-gate voltage above the preamp's output common mode and moves with the corner.
The figures below are from the transfer bench at frame 5 after the release, 50 fF steps between
frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Output common mode
     - 2.006
     - 1.879
     - 1.982
     - 2.102
     - V
   * - Settling 50 ns after the hold edge, largest error
     - 0.0003
     - 0.006
     - 
     - 0.0006
     - mV
   * - Droop from the sample to 10 ns before the next SN2, largest
     - 0.00001
     - 0.0016
     - 
     - 0.0002
     - mV

Power-up and wake-up
--------------------

CLK must run from power-up and RST_N must be low while the supplies ramp. The sequencer's
registers are defined only once a CLK edge has reached them with RST_N low, and until then the
switch driver's inputs sit low. VSENSE may be on before the supplies, as a board reference is.

The first frame after the release is valid if RST_N is held 1.6 us after the supplies are up.
The step bench does so, after a 1 us ramp of VDD and VDDL together, and its first sample lies
within 0.0083% of the span of its settled value at ss_hot (step, whole run of 6807e31,
extracted). RST_N may be released 0.9 us after the supplies are up if frame 0 is discarded. The
other channel benches do so, after a 0.2 us ramp, and from frame 1 on their samples lie within
the step bench's error of the settled ones. Other supply orders and ramps were not simulated.

The output common mode settles more slowly than the differential output, by about half its
error a frame, whatever the length of reset, because the CMFB holds a common mode in reset
that lies about 100 mV below the one it reaches in running frames (preamp output at tt). It is
within 10 mV of its final value from the fifth frame after the release (transfer bench, tt).
The differential output does not see it. VCM holds within 0.06 mV at every X clamp opening at
every corner (step, whole run of 6807e31).

Test mode
---------

While TEST is high the rotor and reference drives stand still and two 50 fF test capacitors
inject the charge of plus or minus 50 fF of sensor change, with or without a sensor attached.
TEST is synchronised by two flip-flops. If TEST rises between edges j-1 and j, the pattern
starts with frame n0, the first frame with 4 n0 > j + 1: eight frames at +50 fF, then eight at
-50 fF, repeated while TEST stays high. A fall of TEST follows the same rule, so a fall in tick
2 or 3 of a frame leaves one more test frame after it.

The tester takes one sample a frame, averages the last four samples of each half and judges
the die by the difference of the two levels (test gain: 600 mV within 8%, 552 to 648 mV) and by
their mean referred to the input through that gain (test offset within plus and minus 8 fF). A
level is never judged alone, because a die inside the offset limit can put one level outside
its own 8% window.

The last four samples of each half must lie within 39.8 mV of each other, or the capture fails
as unsettled. A die at the specification's noise limit (0.2 fF rms in 25 kHz) has 0.89 fF rms
in each sample over the 500 kHz of the frame rate, 6.0 mV at the highest gain of 6.72 mV/fF,
and four such samples spread over 6.4 sigma once in about 28,000 halves. The settling limit of
the function row, 0.1% of the span, adds 1.3 mV. The tester's own noise is not in this budget.
Two halves whose levels differ by 39.8 mV or less are reported as a stuck output, and a
negative difference beyond that as swapped levels.

The procedure takes one capture file for each test condition, for example
``python3 -m erips.tester tt.txt vdd_low.txt vdd_high.txt``. It prints the levels, test gain,
test offset and verdict of each capture with its file name, then one overall line. The die passes only if
every capture passes, and the overall line names the worst capture and why. A capture that is
missing, empty or unreadable fails the die and is named.

What the test screens
~~~~~~~~~~~~~~~~~~~~~

The test charge comes from Ctest, which is drawn in the same cmim array as Cint and follows its
corner, so the test gain stays near 5.91 mV/fF at every corner (model bench, Gt), while the
sensor gain follows 1/Cint and runs from 5.46 to 6.45 mV/fF. The test therefore screens:

- the chain from the summing nodes to the outputs (integrator, CDS, preamp, sample-and-hold,
  followers), with its gain against Ctest over Cint;
- outputs stuck, swapped, unsettled or oscillating;
- the offset of that chain, with the test drives and not the rotor and reference drives.

It does not screen the sensor gain, which rests on Cint's absolute value and on VSENSE and is
not trimmed on chip, so the system calibrates it with the sensor. With ROT and REF still, it
sees neither the offset that a sensor with unequal stators makes (Stator mismatch) nor the
charge of the reference pair or of the aligner's drive.

Characteristics
---------------

Each corner pairs an end of the specification's supply and temperature ranges with the kit's
process corners for MOS, resistors and capacitors (cmim 1.1 times typical at wcs, 0.9 times at
bcs):

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - VDDL
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 125 C
     - worst case (wcs)
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -40 C
     - worst case (wcs)
   * - ff_cold
     - fast
     - 3.6 V
     - 1.32 V
     - -40 C
     - best case (bcs)

Simulations of the whole channel with the integrator as extracted from its layout (mirrored
and shielded routing, Cint 1.52 pF, Ctest 47.3 fF) and the other blocks on their schematics,
all from the whole ``.ci/run`` of commit 6807e31, with the project's ``reltol`` of 1e-4. The
loop bench cuts the integrator's loops in the extracted netlist, and the preamp's on its
schematic network. A blank cell is a corner that the row does not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
     - Bench
   * - Gain
     - 5.911
     - 5.462
     - 5.468
     - 6.447
     - mV/fF
     - transfer
   * - INL over +-100 fF, share of span
     - 0.0007
     - 0.0017
     - 0.0019
     - 0.0007
     - %
     - transfer
   * - Offset over 30 mismatch samples, mean - 3 sigma / mean + 3 sigma
     - -1.97 / +1.92
     -
     -
     -
     - fF
     - offset
   * - Step error, first sample after a full-scale step
     - 0.0016
     - 0.0083
     - 0.0021
     - 0.0007
     - % of span
     - step
   * - Test level +50 fF
     - 295.28
     - 295.03
     - 295.24
     - 295.47
     - mV
     - selftest
   * - Test level -50 fF
     - -295.54
     - -295.21
     - -295.44
     - -295.80
     - mV
     - selftest
   * - SINAD, 25 kHz full-scale sine
     - 85.9
     -
     -
     -
     - dB
     - sine
   * - Power, VDD and VDDL
     - 2.33
     -
     -
     -
     - mW
     - power
   * - Noise in 25 kHz, estimate from .noise
     -
     - 0.034
     -
     -
     - fF rms
     - noise
   * - Integrator noise in 25 kHz, estimate from .noise
     -
     - 0.043
     -
     -
     - fF rms
     - integrator_noise (signoff/integrator.toml)
   * - Integrator phase margin, differential
     - 73.8
     - 77.0
     - 72.7
     - 69.1
     - deg
     - loop
   * - Integrator phase margin, common mode
     - 58.4
     - 61.1
     - 59.6
     - 56.1
     - deg
     - loop
   * - Preamp phase margin, differential
     - 69.5
     - 68.2
     - 71.8
     - 67.2
     - deg
     - loop
   * - Smallest switch-edge gap
     - 5.20
     - 7.38
     - 6.08
     - 3.77
     - ns
     - switch_driver

Layout
------

The integrator, with its OTA, CMFB, switches and capacitor arrays, is drawn in KLayout Python from
the kit's cells (layout/integrator.py). Cint and Ctest share one common-centroid array of 190 fF
units, C_H and Cref another of 250 fF units, each ringed by dummies on VSS, and the input pair is
split ABBA BAAB. The routing channels mirror the two sides, so the extracted wiring beside each
half of Cint and of C_H agrees within 1 fF (design notes, 'Channel on the extracted
integrator'). A grounded track lies between the paired nets and any other net of a channel.
The block is 194.5 by 417.2 um (81,140 um2). A whole run of signoff/integrator.toml gave zero
DRC errors, an LVS match and 2,795 fF of extracted wiring.

.. image:: integrator_layout.png

On the extracted netlist of the first routing the integrator's gain at X was 4.8% below the
schematic at ss_hot (integrator_noise bench), from about 140 fF on each X node and 44 fF of
coupling across one half of Cint. With the mirrored and shielded routing the coupling is
17 fF across each half, and the gain at X is 1.349 mV/fF at ss_hot (integrator_noise, run of
signoff/integrator.toml, extracted). Cint (eight 190 fF units a side, 1.52 pF) is centred on
the extracted block, and Ctest is drawn at 47.3 fF, so that with its 3 fF of wiring to the
summing node it holds the charge of 50 fF of sensor change. The loop bench cuts the
integrator's loops at MOS gates in its own copy of the extracted netlist, so the phase margins
see the drawn block's wiring.

Model
-----

The real-number SystemVerilog model (model/erips_model.sv) gives the held differential output
of frame n as

    y[n] = Gs xs (1 + k2 xs + k3 xs^2) + Gt xt + y0 + r (y[n-1] - y0) + Gs e[n]

with xs the sensor change and xt the test charge (plus or minus 50 fF while TEST_EN is high),
both in fF, and e[n] a seeded Gaussian sample of the input-referred noise of one held sample.
Its parameters are fitted from block simulations at the corner of the run (integrator with
the bench sensor and reference pair into the preamp and sample-and-hold, with the switch driver
making the edges; the followers' transfer curve; the noise bench's .noise estimate), and the
model bench compares the model's gain with a channel staircase of its own at the same corner.
Figures of the model bench in the whole ``.ci/run`` of commit 6807e31, integrator extracted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Gs
     - 5.911
     - 5.462
     - 5.468
     - 6.446
     - mV/fF
   * - Gt
     - 5.908
     - 5.902
     - 5.906
     - 5.912
     - mV/fF
   * - k2
     - 5.3e-8
     - 4.3e-7
     - 3.4e-7
     - 7.0e-8
     - 1/fF
   * - k3
     - -3.3e-9
     - -5.2e-10
     - -1.1e-8
     - -1.1e-9
     - 1/fF2
   * - y0
     - -0.04
     - -0.28
     - -0.29
     - +0.27
     - mV
   * - r
     - 2.4e-5
     - -7.2e-5
     - 2.3e-5
     - 2.9e-6
     -
   * - noise in 25 kHz (.noise estimate)
     - 0.029
     - 0.034
     - 0.025
     - 0.024
     - fF rms
   * - gain against the transistors
     - 0.052
     - 0.048
     - 0.047
     - 0.051
     - %

Gt stays near 5.91 mV/fF while Gs follows 1/Cint, because Ctest follows the cmim corner and the
sensor does not. The gain difference is mostly the noise sample of the model's two frames. y0
is the offset of nominal devices; the mismatch offset is in the characteristics above.

Sequencer
---------

The sequencer (rtl/sequencer.sv) is synthesised from SystemVerilog and routed with the kit's
stock OpenROAD flow on sg13g2 standard cells at VDDL: 70 cells, 13 of them flip-flops, in a core
of 100.32 by 102.06 um. With a 5% derate on cells and nets, the worst setup slack at 4 MHz is
74.1 ns (slow, 1.08 V, 125 C) and the worst hold slack 0.137 ns (fast, 1.32 V, -40 C), with no
routing, antenna, DRC or electrical violation (``make flow``; the kit's density rules are left
to the chip's fill). REFRESH is the one output with a path from CLK, through a gate on the low
half of CLK, and is timed as data from either clock edge.

.. image:: sequencer_layout.png

Stator mismatch
---------------

The reference pair follows the cmim corner and the sensor does not, so a sensor with unequal
stator parasitics can turn the common-mode charge residue into offset. The offset bench gave
the figures below with one stator at 5.0 pF and the other at 5.5 or 6.0 pF (offset, sim,
extracted, no mismatch, one frame a level). The sensitivity is the slope between the two cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5.0 and 5.5 pF
     - 5.0 and 6.0 pF
     - Sensitivity
   * - tt
     - 0.19 fF
     - 0.36 fF
     - 0.34 fF/pF
   * - ss_hot (wcs cmim, largest reference pair)
     - 2.85 fF
     - 5.51 fF
     - 5.32 fF/pF
   * - ff_cold (bcs cmim, smallest reference pair)
     - -2.69 fF
     - -5.19 fF
     - -5.00 fF/pF

With the mismatch of the channel (three sigma near 2 fF at tt), a stator difference of 1 pF
could take the offset close to the 8 fF limit at a cmim corner. The sensor's stator parasitics
should match within 0.5 pF. Row ``stator_offset`` prints these cases at the three corners in
every whole run.


Curves
------

The transfer at each corner, and its deviation from the fitted line, on the transistors
(transfer bench, one frame a level, integrator extracted):

.. image:: transfer.png

The step response from power-up with RST_N held 1.6 us (step bench, integrator extracted): the
first frames alternate between -100 and +100 fF and the last three hold +100 fF.

.. image:: step.png

One period of the 25 kHz full-scale sine on the transistors (sine bench, tt, integrator
extracted). A transient run is noiseless, so its SINAD shows settling and distortion alone.

.. image:: sine.png

Long records use the model, fitted at each corner by its own block simulations (integrator
extracted, the other blocks schematic). ``make linearity`` sweeps -100 to +100 fF in 1 fF steps.
With the model's noise off the INL is 0.0008% at tt, 0.0015% at ss_hot, 0.0034% at ss_cold and
0.0005% at ff_cold, the same order as the transfer bench on the transistors. With the noise on,
one sample a level gives 0.17 to 0.24%, which is the noise of single samples and not curvature.

.. image:: model_inl.png

``make spectrum`` runs 4,096 frames of a full-scale sine at 103 cycles (25.146 kHz) on the model
at tt. The record is coherent, so no window is used. SINAD is 54.8 dB and SNR 54.8 dB, both set
by the noise, and THD is -81.8 dB, at the level of the noise in its four bins (k2 and k3 alone
would put the harmonics near -100 dB). The mean noise floor is -87.9 dBFS a bin. The noise in
25 kHz read from the spectrum, 0.0284 fF rms, agrees with the .noise estimate of 0.0286 fF that
sets the model's noise, which checks the model's noise sample and its scaling, not the circuit.

.. image:: model_spectrum.png

Both records are from ``make linearity`` and ``make spectrum`` of commit c8a5abf.
