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
 bias: constant-gm with start-up, VCM divider ─► both OTAs and the followers
```

## Results

All figures are from schematic simulations (transistors, kit capacitors and resistors,
estimated wire loads) of the first cut. "Run" names the bench and how it was run: *run* is a
whole `signoff run signoff/erips.toml` on a clean clone, *sim* is `signoff sim` of that bench
alone. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Gain | 5.28 to 6.72 mV/fF | 5.931 / 5.453 / 6.508 mV/fF | tt / ss_hot / ff_cold | transfer, run |
| INL over +-100 fF | 0.5% of span | 0.114 / 0.115 / 0.091% | tt / ss_hot / ff_cold | transfer, run |
| Offset, mean +- 3 sigma | +-8 fF (stretch +-4) | 0.02 +- 1.6 fF (22 of 30 samples) | tt, mismatch | offset, run |
| Noise in 25 kHz, estimate from .noise | 0.2 fF (stretch 0.1) | 0.034 fF | ss_hot | noise, sim |
| Test level +50 fF / -50 fF | 276 to 324 mV | +295.8 / -295.8 mV, +295.4 / -295.4 mV | tt, ss_hot | selftest, sim |
| Integrator phase margin | 55 deg | 62.7 deg (lowest) | ff_cold | loop, sim |
| Power | 3 mW | 2.20 mW | tt | power, sim |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | every corner | startup, sim |
| Smallest switch-edge gap | 2 ns | 3.77 ns | ff_cold | switch_driver, sim |
| Step error, first sample after a full-scale step | 0.1% of span | 0.34%, unmet | tt | step, sim |
| SINAD, 25 kHz full scale | 40 dB | run not finished yet | tt | sine |

## Use

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice 45 with
d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the `signoff` command:

- `make` installs the Python packages it needs (numpy, scipy, pytest, matplotlib), builds the
  sequencer for co-simulation and runs the main job: the whole channel with its sequencer at
  the typical corner (transfer, sine, self-test and power benches), printing its results table.
- `make check` builds everything, runs the pytest cases, runs `signoff run` whole on each
  configuration in signoff/ and prints the open items of `signoff/pending`. CI calls it through
  `.ci/run`.

`signoff` is the project's sign-off tool and is needed to run the benches. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every miss is listed in `signoff/pending`, with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (bias, ota, integrator, preamp, sample_hold, switch_driver), the sequencer's co-simulation view and the channel erips.sp |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | plain ngspice decks, one a row group, and the bench sensor |
| erips/ | measurement code (frames and sampling, gain, INL, step error, SINAD, offset, noise estimate) and the tester procedure |
| signoff/ | the locked limits, the project's configuration and the open items |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes and plots |
