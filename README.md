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

A real-number SystemVerilog model of the channel (model/erips_model.sv) takes its parameters
from block simulations at each corner and carries the long records: the linearity sweep in
1 fF steps and the 25 kHz output spectrum over 4,096 frames. The sequencer has a self-checking
testbench around the model and a reset test in Icarus.

The integrator is drawn in KLayout Python from the kit's cells (layout/integrator.py, picture in
doc/integrator_layout.png) and signed off on its own. The channel's benches simulate it as
extracted from that layout. The loop bench cuts the integrator's loops at MOS gates in its own
copy of the extracted netlist.

## Results

Channel figures are from simulations on transistors, kit capacitors and resistors, with the
integrator as extracted from its layout (mirrored and shielded routing, Cint 1.52 pF, Ctest 47.3
fF) and estimated wire loads in the other blocks, which are schematic. Every figure below is
from the whole `.ci/run` of commit 6807e31 on a clean clone, which judged every corner of every
row; "Corner" names where the figure stands. The model rows and the logic rows come from the
same run; the long records on the model are from the make targets named. What is not met is
listed in `signoff/pending`: only the aim of a 30-minute CI.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Gain | 5.28 to 6.72 mV/fF | 5.911 / 5.462 / 6.447 / 5.468 mV/fF | tt / ss_hot / ff_cold / ss_cold | transfer, extracted |
| INL over +-100 fF | 0.5% of span | 0.0007 / 0.0017 / 0.0007 / 0.0019% | tt / ss_hot / ff_cold / ss_cold | transfer, extracted |
| Offset over mismatch samples, mean / sigma / mean - 3 sigma | 8 fF | -0.03 / 0.65 / -1.97 fF | tt | offset, extracted, 30 samples |
| Step error, first sample after a full-scale step | 0.1% of span | 0.0016 / 0.0083 / 0.0007 / 0.0021% | tt / ss_hot / ff_cold / ss_cold | step, extracted |
| VCM drift at the X clamp opening | 2 mV | 0.06 mV | ss_cold | step, extracted |
| Test level +50 fF / -50 fF | 276 to 324 mV | +295.03 / -295.21 mV | ss_hot, the worst | selftest, extracted |
| SINAD, 25 kHz full-scale sine | 40 dB | 85.9 dB | tt | sine, extracted |
| Power | 3 mW | 2.33 mW | tt | power, extracted |
| Integrator phase margin, differential / common mode | 55 / 45 deg | 69.1 / 56.1 deg | ff_cold | loop, extracted |
| Preamp phase margin, differential / common mode | 55 / 45 deg | 67.2 / 87.9 deg | ff_cold | loop, preamp schematic on the extracted integrator |
| VCM buffer phase margin | 45 deg | 87.7 deg | ff_cold | loop, extracted |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | every corner | startup, schematic bias |
| Smallest switch-edge gap | 2 ns | 3.77 ns | ff_cold | switch_driver, schematic |
| Noise in 25 kHz, estimate from .noise | 0.2 fF | 0.034 fF | ss_hot | noise, extracted |
| Offset with stators of 5.0 and 5.5 / 5.0 and 6.0 pF | printed | 0.19 / 0.36, 2.85 / 5.51, -2.69 / -5.19 fF | tt, ss_hot, ff_cold | offset, extracted, no mismatch |
| Integrator noise in 25 kHz, estimate from .noise | 0.2 fF | 0.043 fF | ss_hot | integrator_noise, run of signoff/integrator.toml, extracted |
| Integrator DRC and LVS | zero errors, match | zero errors, match, 81,140 um2 | | run of signoff/integrator.toml |
| Model gain against the transistors | 2% | 0.052 / 0.048 / 0.051 / 0.047% | tt / ss_hot / ff_cold / ss_cold | model, blocks and channel extracted |
| Preamp gain from X, SN2 | 3.96 to 4.04 | 3.9941 | ff_cold | noise, schematic preamp |
| Sequencer testbench around the model: failures / checks | 0 / at least 1 | 0 / 110,574 | tt | logic, model fitted at tt, extracted |
| Unknown outputs after reset | 0 | 0 | | reset, Icarus |
| Routed sequencer: violations, setup slack, hold slack, derate | 0, 0 ns, 0 ns, 5% | 0, 74.119 ns, 0.137 ns, 5.00% | slow and fast Liberty | flow, stock OpenROAD flow |
| Model INL over +-100 fF in 1 fF steps, noise off | 0.5% of span | 0.0008 / 0.0015 / 0.0005 / 0.0034% | tt / ss_hot / ff_cold / ss_cold | `make linearity` of commit c8a5abf, model |
| Model SINAD, 4,096 frames of a 25.146 kHz full-scale sine | 40 dB | 54.8 dB, set by noise | tt | `make spectrum` of commit c8a5abf, model |

ff_cold is the corner with the lowest phase margins. The loop bench finds the integrator's input
pair and the devices on its CMFB control node by their connections in the extracted netlist and
injects at their gates, so the margins see the drawn block's wiring, which costs 3 to 7 degrees
against the schematic network (design notes, 'Loop bench on the extracted integrator'). The
preamp, which is not drawn, keeps its schematic network. Each channel run discards the first
frame after the release of RST_N and takes one frame a level (design notes, 'One frame a
level'). On the first mirrored routing the offset's mean was about -1.9 fF, because REF ran
beside XP in two routing channels and beside XN in one; each channel now has a grounded track
between the paired nets and any other net, and the offset's mean is near zero (design notes,
'Channel on the extracted integrator'). Every run used `reltol` of 1e-4, the project's setting.

## Use

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice 45 with
d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the `signoff` command:

- `make` installs the Python packages it needs (numpy, scipy, pytest, matplotlib), builds the
  sequencer for co-simulation and the integrator's layout, and runs the main job: the whole
  channel with its sequencer at the typical corner (transfer and power benches without
  mismatch samples, about six minutes), printing its results table.
- `make check` builds everything, runs the pytest cases, runs `signoff run` whole on each
  configuration in signoff/ (the channel, signoff/erips.toml, and the drawn integrator,
  signoff/integrator.toml) and prints the open items of `signoff/pending`. CI calls it through
  `.ci/run`.

Outside CI, `make linearity` sweeps the model from -100 to +100 fF in 1 fF steps at every
corner and prints its INL, and `make spectrum` prints the SINAD, noise floor and band noise of
4,096 frames of a 25 kHz sine on the model at tt; each fits the model from its own block
simulations first. `make flow` takes the sequencer through the kit's stock OpenROAD flow and
prints its violations and its slack at the slow and fast corners, as the flow bench does in CI.
`make cost` prints the simulator's time points, iterations and CPU a frame of the
channel at tt, `make layout` redraws the integrator and its picture, `make crossings` runs
each block's bench at the crossings of process, supply, temperature and passives
(runs/crossings.toml), and `make step-delay` runs the transfer bench at tt with the sense step
moved by -3 to +10 ns through a bench-only patch in copies of the project.

`signoff` is the project's sign-off tool and is needed to run the benches. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every miss is listed in `signoff/pending`, with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (bias, ota, integrator, preamp, sample_hold, switch_driver), the sequencer's co-simulation view and the channel erips.sp |
| layout/ | the integrator drawn in KLayout Python, and the script that draws the pictures of the layouts |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and timing script |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the channel in SystemVerilog |
| benches/ | plain ngspice decks, one a row group, the bench sensor, and the SystemVerilog testbenches of the model and the sequencer |
| erips/ | measurement code (frames and sampling, gain, INL, step error, SINAD, spectrum, offset, noise estimate), the loop bench's netlist surgery, the model's block simulations and fit, the sequencer's bench runner and the tester procedure |
| signoff/ | the locked limits, the project's configurations and the open items |
| runs/ | what CI does not run: the cost bench, the crossings, the model's long records and the bench-only patches of the step-delay sweep |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes and plots |
