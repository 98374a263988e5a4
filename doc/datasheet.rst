ERIPS datasheet
===============

ERIPS converts the capacitance change of a common-rotor half bridge into a held differential
voltage of nominally 6.0 mV/fF, one sample a microsecond. Every figure below is from a
schematic simulation of the whole channel (sg13_hv transistors, cmim capacitors, rppd
resistors, estimated wire loads) with its sequencer acting through co-simulation, and names the
bench and corner that made it. Nothing here is measured on silicon or on an extracted layout.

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

Timing
------

One frame is four ticks of CLK (1 us at 4 MHz). The first rising CLK edge after RST_N is
released begins tick 0 of frame 0, and every rising edge after it begins the next tick. RST_N
must be released at least 10 ns before that edge and not within 10 ns after the edge before
it. CLK may run during reset, and must run for at least one edge while RST_N is low.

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
4n+7. After power-up the bias, VCM and the common-mode loops need a few microseconds to settle. In
the first cut the first frames after RST_N is released still differ from their settled values
by up to 0.34% of the span at tt, even with RST_N held 4.6 us after the supplies are up (step
bench, sim). RST_N should be held for 4.6 us after the supplies are up, and the first four
frames after a reset discarded.

Test mode
---------

While TEST is high the rotor and reference drives stand still and two 50 fF test capacitors
inject the charge of plus or minus 50 fF of sensor change, with or without a sensor attached.
TEST is synchronised by two flip-flops. If TEST rises between edges j-1 and j, the pattern
starts with frame n0, the first frame with 4 n0 > j + 1: eight frames at +50 fF, then eight at
-50 fF, repeated while TEST stays high.

The tester takes one sample a frame, averages the last four samples of each half and judges
the die by the difference of the two levels (gain: 600 mV within 8%, 552 to 648 mV) and by
their mean referred to the input through that gain (offset within plus and minus 8 fF). A
level is never judged alone, because a die inside the offset limit can put one level outside
its own 8% window.

The procedure takes one capture file for each test condition, for example
``python3 -m erips.tester tt.txt vdd_low.txt vdd_high.txt``. It prints the levels, gain, offset
and verdict of each capture with its file name, then one overall line. The die passes only if
every capture passes, and the overall line names the worst capture and why. A capture that is
missing, empty or unreadable fails the die and is named.

Characteristics
---------------

Schematic simulations of the whole channel unless the bench says otherwise. *run* is a whole
``signoff run`` on a clean clone, *sim* is ``signoff sim`` of the bench alone. A blank cell was
not simulated in those runs.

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
     - 5.931
     - 5.453
     -
     - 6.508
     - mV/fF
     - transfer, run
   * - INL over +-100 fF, share of span
     - 0.114
     - 0.115
     -
     - 0.091
     - %
     - transfer, run
   * - Test level +50 fF
     - 295.8
     - 295.4
     -
     -
     - mV
     - selftest, sim
   * - Test level -50 fF
     - -295.8
     - -295.4
     -
     -
     - mV
     - selftest, sim
   * - Noise in 25 kHz, input-referred, estimate from .noise
     - 0.029
     - 0.034
     -
     -
     - fF rms
     - noise, sim
   * - Integrator phase margin, lowest case
     - 64.3
     - 64.8
     - 64.5
     - 62.7
     - deg
     - loop, sim
   * - Integrator common-mode phase margin
     - 54.3
     - 55.9
     - 55.3
     - 52.6
     - deg
     - loop, sim
   * - Preamp phase margin
     - 70.7
     - 74.7
     - 72.8
     - 64.8
     - deg
     - loop, sim
   * - OTA gain-bandwidth
     - 54.6
     - 42.1
     - 46.0
     - 71.8
     - MHz
     - loop, sim
   * - OTA DC gain
     - 84.4
     - 82.8
     - 84.8
     - 84.9
     - dB
     - loop, sim
   * - Power, VDD and VDDL
     - 2.20
     -
     -
     -
     - mW
     - power, sim
   * - Smallest switch-edge gap
     -
     -
     -
     - 3.77
     - ns
     - switch_driver, sim (lowest of the four corners)

The input-referred offset over 22 mismatch samples at tt (offset bench, run) has a mean of
0.02 fF and a sigma of 0.53 fF, so mean plus and minus three sigma spans -1.6 to +1.6 fF.

Stator mismatch
---------------

The reference pair follows the cmim corner and the sensor does not, so a sensor with unequal
stator parasitics turns the common-mode charge residue into offset. At tt (offset bench, sim,
one plain run each) the offset is 0.10 fF with 5.0 pF on both stators, 0.64 fF with 5.0 and
5.5 pF, and 1.16 fF with 5.0 and 6.0 pF, about 1.1 fF per pF of mismatch, while the gain rises
by 3% per pF. The cmim corners, where the reference pair's residue is largest, have not been
simulated with unequal stators yet, so the stator mismatch that the 8 fF offset limit allows
is not stated here.

Curves
------

.. image:: transfer.png

.. image:: sine.png
