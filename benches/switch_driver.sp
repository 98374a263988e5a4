switch driver edge gaps, drive settling and supply current
.param vdd=3.3 vddl=1.2

* The driver's matrix is singular at zero bias, where the first Newton step of the operating point
* returns NaN and every fallback after it fails. Starting with gmin stepping avoids it.
.options noopiter

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VREF vsense_source 0 1.5
RREF vsense_source vsense 10
CREF vsense vsense_esr 100n $ with its ESR, as in the channel benches
RESR vsense_esr 0 0.1
VCM vcm 0 {0.37*vdd}

* INPUTS
* Logic levels as the sequencer gives them, 0.5 ns after each clock edge, REFRESH in the second
* half of tick 0. Frame 0 senses, frame 1 steps the test capacitors by +50 fF and frame 2 by
* -50 fF.
VREFRESH refresh_source 0 PULSE(0 {vddl} 125.5n 1n 1n 124n 1000n)
RREFRESH refresh_source refresh 50
VRS rs_source 0 PULSE({vddl} 0 500.5n 1n 1n 499n 1000n)
RRS rs_source rs 50
VSN2 sn2_source 0 PULSE(0 {vddl} 750.5n 1n 1n 249n 1000n)
RSN2 sn2_source sn2 50
VSEN sense_source 0 PWL(0 {vddl} 1000.5n {vddl} 1001.5n 0)
RSEN sense_source sense_en 50
VTEN test_source 0 PWL(0 0 1000.5n 0 1001.5n {vddl})
RTEN test_source test_en 50
VPOL pol_source 0 PWL(0 0 1000.5n 0 1001.5n {vddl} 2000.5n {vddl} 2001.5n 0)
RPOL pol_source test_pol 50

* DRIVER
XDUT vdd 0 vddl vsense rs sn2 sense_en test_en test_pol refresh rsi rsib rso rsob xc xcb az azb trk trkb
+ cm1 cm1b cm2 cm2b rot ref tstp tstn switch_driver

* GATE LOADS
XGRSI vcm rsi vcm 0 sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGRSIB vcm rsib vcm vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGRSO vcm rso vcm 0 sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGRSOB vcm rsob vcm vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGXC vcm xc vcm 0 sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGXCB vcm xcb vcm vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGAZ vcm az vcm 0 sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGAZB vcm azb vcm vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGTRK vcm trk vcm 0 sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGTRKB vcm trkb vcm vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.8p ad=4.8p ps=20u pd=20u $ four switches of 4 um
XGCM1 vcm cm1 vcm 0 sg13_hv_nmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=40u pd=40u $ eight switches of 4 um, two OTAs
XGCM1B vcm cm1b vcm vdd sg13_hv_pmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=40u pd=40u $ eight switches of 4 um, two OTAs
XGCM2 vcm cm2 vcm 0 sg13_hv_nmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=40u pd=40u $ eight switches of 4 um, two OTAs
XGCM2B vcm cm2b vcm vdd sg13_hv_pmos w=32u l=0.45u ng=8 as=9.6p ad=9.6p ps=40u pd=40u $ eight switches of 4 um, two OTAs
XWRSI rsi 0 cparasitic c=50f $ gate wire
XWRSIB rsib 0 cparasitic c=50f $ gate wire
XWRSO rso 0 cparasitic c=50f $ gate wire
XWRSOB rsob 0 cparasitic c=50f $ gate wire
XWXC xc 0 cparasitic c=50f $ gate wire
XWXCB xcb 0 cparasitic c=50f $ gate wire
XWAZ az 0 cparasitic c=50f $ gate wire
XWAZB azb 0 cparasitic c=50f $ gate wire
XWTRK trk 0 cparasitic c=50f $ gate wire
XWTRKB trkb 0 cparasitic c=50f $ gate wire
XWCM1 cm1 0 cparasitic c=50f $ gate wire
XWCM1B cm1b 0 cparasitic c=50f $ gate wire
XWCM2 cm2 0 cparasitic c=50f $ gate wire
XWCM2B cm2b 0 cparasitic c=50f $ gate wire

* DRIVE LOADS
CSENSE rot vcm 2p $ sense capacitance to the stators
XWROT rot 0 cparasitic c=2p $ rotor wiring
XCREF1 ref vcm cap_cmim w=25.8u l=25.8u $ 1 pF reference capacitor
XCREF2 ref vcm cap_cmim w=25.8u l=25.8u $ 1 pF reference capacitor
XWREF ref 0 cparasitic c=100f $ wiring to both halves
XCTSTP tstp vcm cap_cmim w=5.7u l=5.7u $ 50 fF test capacitor
XWTSTP tstp 0 cparasitic c=30f $ wiring
XCTSTN tstn vcm cap_cmim w=5.7u l=5.7u $ 50 fF test capacitor
XWTSTN tstn 0 cparasitic c=30f $ wiring

.control
save vdd vsense refresh rs sn2 rsi rso xc az trk cm1 cm2 rot ref tstp tstn i(VDD)
tran 2n 3.25u

* THRESHOLDS
let vhalf = v(vdd)[0]/2
let vmid = v(vsense)[0]/2
let tolerance = 0.001*v(vsense)[0]

* EDGE GAPS
define lesser(x, y) ((x) + (y) - abs((x) - (y)))/2
define greater(x, y) ((x) + (y) + abs((x) - (y)))/2
let gap_rs1 = 1
let gap_sn2_1 = 1
let gap_sn2_2 = 1
let gap_end_1 = 1
let gap_end_2 = 1
let gap_end_3 = 1
let settle = 0
foreach frame 0 1 2
  let t2 = 500n + $frame*1e-6
  let t3 = t2 + 250n
  let t4 = t2 + 500n
  let t5 = t4 + 240n

  meas tran rsi_open when v(rsi)=$&vhalf fall=1 td=$&t2
  meas tran rso_open when v(rso)=$&vhalf fall=1 td=$&t2
  meas tran xc_open when v(xc)=$&vhalf fall=1 td=$&t3
  meas tran az_open when v(az)=$&vhalf fall=1 td=$&t3
  meas tran trk_close when v(trk)=$&vhalf rise=1 td=$&t3
  meas tran trk_open when v(trk)=$&vhalf fall=1 td=$&t4
  meas tran xc_close when v(xc)=$&vhalf rise=1 td=$&t4
  meas tran az_close when v(az)=$&vhalf rise=1 td=$&t4
  meas tran rsi_close when v(rsi)=$&vhalf rise=1 td=$&t4
  meas tran rso_close when v(rso)=$&vhalf rise=1 td=$&t4

  if $frame eq 0
    let level_a = v(rot)
    let level_b = v(ref)
  else
    let level_a = v(tstp)
    let level_b = v(tstn)
  end
  meas tran step_a when level_a=$&vmid cross=1 td=$&t3
  meas tran step_b when level_b=$&vmid cross=1 td=$&t3
  meas tran back_a when level_a=$&vmid cross=1 td=$&t4
  meas tran back_b when level_b=$&vmid cross=1 td=$&t4

  let first_step = lesser(lesser(step_a, step_b), trk_close)
  let first_back = lesser(back_a, back_b)
  let last_back = greater(back_a, back_b)
  let first_close = lesser(xc_close, az_close)
  let last_close = greater(xc_close, az_close)
  let first_reset = lesser(rsi_close, rso_close)
  let gap_rs1 = lesser(gap_rs1, rso_open - rsi_open)
  let gap_sn2_1 = lesser(gap_sn2_1, az_open - xc_open)
  let gap_sn2_2 = lesser(gap_sn2_2, first_step - az_open)
  let gap_end_1 = lesser(gap_end_1, first_back - trk_open)
  let gap_end_2 = lesser(gap_end_2, first_close - last_back)
  let gap_end_3 = lesser(gap_end_3, first_reset - last_close)

* Settling to 0.1% of the step, from the midpoint. The modes change after frame 1, so its
* return is not judged; frame 2 returns through the same switches.
  meas tran step_end_a find level_a at=$&t4
  meas tran back_end_a find level_a at=$&t5
  meas tran step_end_b find level_b at=$&t4
  meas tran back_end_b find level_b at=$&t5
  let window_step = (time gt t3)*(time lt t4)
  let error_step_a = abs(level_a - step_end_a)*window_step
  let error_step_b = abs(level_b - step_end_b)*window_step
  meas tran step_settle_a when error_step_a=$&tolerance fall=last
  meas tran step_settle_b when error_step_b=$&tolerance fall=last
  let settle = greater(settle, greater(step_settle_a - step_a, step_settle_b - step_b))
  if $frame ne 1
    let window_back = (time gt t4)*(time lt t5)
    let error_back_a = abs(level_a - back_end_a)*window_back
    let error_back_b = abs(level_b - back_end_b)*window_back
    meas tran back_settle_a when error_back_a=$&tolerance fall=last
    meas tran back_settle_b when error_back_b=$&tolerance fall=last
    let settle = greater(settle, greater(back_settle_a - back_a, back_settle_b - back_b))
  end
end

* CMFB CLOCKS
meas tran cm1_open when v(cm1)=$&vhalf fall=1 td=1.1u
meas tran cm2_close when v(cm2)=$&vhalf rise=1 td=1.1u
meas tran cm2_open when v(cm2)=$&vhalf fall=1 td=1.1u
meas tran cm1_close when v(cm1)=$&vhalf rise=1 td=$&cm2_open

* SUPPLY CURRENT
meas tran idd avg i(VDD) from=0 to=3u

* RESULTS
let gap_rs1 = 1e9*gap_rs1
let gap_sn2_1 = 1e9*gap_sn2_1
let gap_sn2_2 = 1e9*gap_sn2_2
let gap_end_1 = 1e9*gap_end_1
let gap_end_2 = 1e9*gap_end_2
let gap_end_3 = 1e9*gap_end_3
let gap_cm12 = 1e9*(cm2_close - cm1_open)
let gap_cm21 = 1e9*(cm1_close - cm2_open)
let gap_min = lesser(lesser(lesser(gap_rs1, gap_sn2_1), lesser(gap_sn2_2, gap_end_1)), lesser(gap_end_2, gap_end_3))
let gap_min = lesser(gap_min, lesser(gap_cm12, gap_cm21))
let drive_settle_ns = 1e9*settle
let idd_ua = -1e6*idd
print gap_rs1
print gap_sn2_1
print gap_sn2_2
print gap_end_1
print gap_end_2
print gap_end_3
print gap_min
print gap_cm12
print gap_cm21
print drive_settle_ns
print idd_ua
.endc
.end
