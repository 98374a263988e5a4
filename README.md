# ERIPS

ERIPS is a capacitance-to-voltage readout macro for the position sensor of an electrostatic
MEMS fibre aligner. It reads a common-rotor half bridge of two 1 pF sense capacitors and holds a
differential output of 6.0 mV per fF of sensor change, one sample every microsecond. It is built
on IHP SG13G2 with sg13_hv MOS at 3.3 V, cap_cmim capacitors and rppd resistors, and is shipped
as hard IP with a production test mode that injects the charge of plus and minus 50 fF.

The channel is a switched-capacitor charge integrator, a gain-of-4 preamplifier and a
sample-and-hold with PMOS source followers. Correlated double sampling removes the integrator's
reset noise, charge injection and offset, and the preamplifier stores its own offset on its input
capacitors. A SystemVerilog sequencer makes the frame, and a transistor-level switch driver
turns its phases into every switch edge in a fixed order.

```
 VSENSE ─┐           ┌────────── integrator ───────────┐   ┌── preamp ──┐   ┌─ sample_hold ─┐
 VSS ────┤ ROT       │ Cref  Ctest                     │   │ Cin2  Cf2  │   │ Ch   PMOS SF  │
   switch_driver ────┼─ sensor C1/C2 ─► OTA + Cint ─► C_H ─X─► OTA ×4 ──┼─P─► hold ─► follower ─► OUTP/OUTN
 CLK RST_N TEST ─► sequencer ─► level shifters, delay chain, drivers ─► every switch
 bias: constant-gm with start-up, VCM divider and buffer ─► both OTAs and the followers
```

The integrator is drawn in KLayout Python from the kit's cells (layout/integrator.py, picture in
doc/integrator_layout.png) and signed off on its own. The channel's benches simulate it as
extracted from that layout, except the loop bench, which cuts the integrator's loops on its
schematic network.

## Results

Channel figures are from simulations on transistors, kit capacitors and resistors, with
estimated wire loads outside the integrator. Where "Run" says *extracted*, the integrator was
the netlist extracted from its layout with Cint at 1.52 pF. The other channel rows are schematic
runs made before Cint was centred on the extracted block, with Cint at 1.60 pF and no wire loads
in the integrator. "Run" also names the bench and how it was run: *run* is a whole `signoff run`
on a clean clone, *sim* is `signoff sim` of that bench alone. Rows that are not met yet, and
parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Gain | 5.28 to 6.72 mV/fF | 5.921 / 5.479 / 6.471 mV/fF | tt / ss_hot / ff_cold | transfer, sim, extracted (ss_hot and ff_cold on the first routing) |
| INL over +-100 fF | 0.5% of span | 0.0027 / 0.0019 / 0.0008% | tt / ss_hot / ff_cold | transfer, sim, extracted (ss_hot and ff_cold on the first routing) |
| Step error, first sample after a full-scale step | 0.1% of span | 0.0081 / 0.011 / 0.0041% | tt / ss_hot / ff_cold | step, sim (ss_hot: scratch rerun with the 1.6 us hold) |
| VCM drift at the X clamp opening | 2 mV | 0.46 / 0.54 / 0.21 mV | tt / ss_hot / ff_cold | step, sim |
| Test level +50 fF / -50 fF | 276 to 324 mV | +297.8 / -297.8 mV | tt | selftest, sim |
| Power | 3 mW | 2.33 mW | tt | power, sim |
| Integrator phase margin, differential / common mode | 55 / 45 deg | 75.0 / 63.2 deg (lowest) | ff_cold | loop, sim, integrator network schematic in every run |
| Preamp phase margin, differential / common mode | 55 / 45 deg | 67.2 / 88.2 deg (lowest) | ff_cold | loop, sim, integrator network schematic in every run |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | tt, ss_cold | startup, sim |
| Smallest switch-edge gap | 2 ns | 3.77 ns | ff_cold | switch_driver, sim |
| Noise in 25 kHz, estimate from .noise | 0.2 fF | 0.034 fF | ss_hot | noise, sim, extracted |
| Integrator noise in 25 kHz, estimate from .noise | 0.2 fF | 0.043 fF | ss_hot | integrator_noise, run of signoff/integrator.toml, extracted |
| Integrator DRC and LVS | zero errors, match | zero errors, match | | run of signoff/integrator.toml |

Every run in the table used `reltol` of 1e-4, the project's setting (doc/design_notes.rst). The
OTA's output clamp was widened after the schematic channel runs above, for a latch found at the
crossings. The loop bench and the drawn integrator's configuration ran with it: the integrator's
differential margin is 75.0 degrees and its common-mode margin 63.2 degrees at ff_cold, the
lowest corner, and the VCM buffer's margin 87.7 degrees (loop, sim, schematic). The loop bench
cuts each loop between the OTA and integrator_network, which the flat extracted integrator does
not have, so its integrator and preamp margins stay on the schematic network (signoff/pending).
At tt with the extracted integrator in the VCM buffer's loop it gave 78.2 and 65.2 degrees for
the integrator, 69.3 and 88.8 degrees for the preamp and 88.0 degrees for the VCM buffer (loop,
sim).

The offset over the mismatch run and the 25 kHz SINAD were not simulated on this cut outside the
whole run. On the first cut a whole run gave an offset of 0.14 fF with a sigma of 0.34 fF over
30 samples, and the sine bench gave a SINAD of 77.0 dB at tt (sine, sim).

## Use

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice 45 with
d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the `signoff` command:

- `make` installs the Python packages it needs (numpy, scipy, pytest, matplotlib), builds the
  sequencer for co-simulation and the integrator's layout, and runs the main job: the whole
  channel with its sequencer at the typical corner (transfer and power benches without
  mismatch samples, about ten minutes), printing its results table.
- `make check` builds everything, runs the pytest cases, runs `signoff run` whole on each
  configuration in signoff/ (the channel, signoff/erips.toml, and the drawn integrator,
  signoff/integrator.toml) and prints the open items of `signoff/pending`. CI calls it through
  `.ci/run`.

Outside CI, `make cost` prints the simulator's time points, iterations and CPU a frame of the
channel at tt, `make layout` redraws the integrator and its picture, and `make crossings` runs
each block's bench at the crossings of process, supply, temperature and passives
(runs/crossings.toml).

`signoff` is the project's sign-off tool and is needed to run the benches. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every miss is listed in `signoff/pending`, with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (bias, ota, integrator, preamp, sample_hold, switch_driver), the sequencer's co-simulation view and the channel erips.sp |
| layout/ | the integrator drawn in KLayout Python, and its picture |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | plain ngspice decks, one a row group, and the bench sensor |
| erips/ | measurement code (frames and sampling, gain, INL, step error, SINAD, offset, noise estimate) and the tester procedure |
| signoff/ | the locked limits, the project's configurations and the open items |
| runs/ | configurations that CI does not run: the cost bench and the crossings |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes and plots |
