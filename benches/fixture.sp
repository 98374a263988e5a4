* DEFAULTS
* Every bench powers up from 0 V, because the channel has no well-defined DC operating point
* (its switched-capacitor nodes float) and ngspice's fallback leaves latches undecided.
* RST_N is released at trst, just before the CLK edge at t0, so that edge begins tick 0.
* Benches that do not judge the wake-up ramp the supplies in 0.2 us and release RST_N 0.9 us
* later. Frame 0 is discarded, and the output common mode then stands as close to settled in
* frame 1 as it did after the 1 us ramp and 1.6 us reset that the step bench keeps.
.param vdd=3.3 vddl=1.2 tramp=0.2u
.param tclk=250n t0=1.125u trst=1.1u ttest=50n testhigh=0
.param cstp=5p cstn=5p

* SUPPLIES
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vddl})
* VSENSE comes from the board, settled before the chip's supplies come up. The decoupling
* capacitor keeps its ESR: without it, 100 nF over a picosecond step swamps the matrix and the
* transient stops with 'timestep too small' at VSENSE.
VSENSE vsense_src 0 1.5
RSENSE vsense_src vsense 10
CSENSE vsense vsense_esr 100n
RESR vsense_esr 0 0.1

* LOGIC INPUTS
* CLK runs from power-up, as on the board, so the sequencer's flip-flops are reset on a clock
* edge and the CMFB refresh runs through reset. Its phase puts a rising edge at t0.
VCLK clk_src 0 pulse(0 {vddl} {t0-tclk*floor(t0/tclk)} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddl})
RRST rst_src rst_n 50
VTEST test_src 0 pwl(0 0 {ttest} 0 {ttest+1n} {vddl*testhigh})
RTEST test_src test 50

* CHANNEL
XCHIP vdd 0 vddl vsense clk rst_n test rot stp stn outp outn erips
.include ../circuits/erips.sp

* SENSOR
XSENSOR rot stp stn dcap 0 sensor cstp={cstp} cstn={cstn}
.include sensor.sp

* OUTPUT LOADS
COUTP outp 0 5p
COUTN outn 0 5p
