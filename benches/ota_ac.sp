OTA open-loop gain, second stage, swing, noise and common-mode start-up
.param vdd=3.3 sweep=0

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VOTA vdd_ota 0 {vdd}
XBIAS vdd 0 vcm ib_open ib_short ib_swing bias
.nodeset v(xbias.nbias)=0.8 v(xbias.pbias)={vdd-1.1}

* CMFB CLOCKS
* Held still for the small-signal runs, with the refresh pair across the outputs (CM2 closed).
VCM1 cm1 0 0
VCM1B cm1b 0 {vdd}
VCM2 cm2 0 {vdd}
VCM2B cm2b 0 0

* OPEN LOOP
* Bench-only DC paths. The B sources stand in for the refreshed charge of the SC CMFB and close
* the differential loop at DC only, so the input common mode stays at VCM.
XOPEN vdd_ota 0 ib_open open_inp open_inn open_outp open_outn open_cmc open_bn ota_core
XOPEN_CMFB vdd_ota 0 vcm open_bn open_outp open_outn open_cmc cm1 cm1b cm2 cm2b ota_cmfb
BOPEN_CM open_cmdc 0 V = 0.5*(v(open_outp)+v(open_outn)) - v(vcm) + v(open_bn)
ROPEN_CM open_cmdc open_cmc 1e9
BOPEN_P open_dcp 0 V = v(vcm) - 0.5*(v(open_outp)-v(open_outn))
BOPEN_N open_dcn 0 V = v(vcm) + 0.5*(v(open_outp)-v(open_outn))
LOPEN_P open_dcp open_inp 1e9
LOPEN_N open_dcn open_inn 1e9
COPEN_P open_inp open_drive 1
COPEN_N open_inn 0 1
VIN open_drive 0 dc 0 ac 1
XCOPEN1 open_outp vcm cap_cmim w=51.6u l=51.6u
XCOPEN2 open_outn vcm cap_cmim w=51.6u l=51.6u
XCOPEN3 open_outp 0 cap_cmim w=18.2u l=18.2u
XCOPEN4 open_outn 0 cap_cmim w=18.2u l=18.2u

* OUTPUTS SHORTED
* Each output is held by 1 F, so the output current over the first-stage swing is the second-stage gm.
XSHORT vdd 0 ib_short short_inp short_inn short_outp short_outn short_cmc short_bn ota_core
XSHORT_CMFB vdd 0 vcm short_bn short_outp short_outn short_cmc cm1 cm1b cm2 cm2b ota_cmfb
BSHORT_CM short_cmdc 0 V = 0.5*(v(short_outp)+v(short_outn)) - v(vcm) + v(short_bn)
RSHORT_CM short_cmdc short_cmc 1e9
BSHORT_P short_dcp 0 V = v(vcm) - 0.5*(v(short_outp)-v(short_outn))
BSHORT_N short_dcn 0 V = v(vcm) + 0.5*(v(short_outp)-v(short_outn))
LSHORT_P short_dcp short_inp 1e9
LSHORT_N short_dcn short_inn 1e9
CSHORT_P short_inp short_drive 1
CSHORT_N short_inn 0 1
VSHORT_IN short_drive 0 dc 0 ac 1
VSHORT_P short_outp short_holdp 0
VSHORT_N short_outn short_holdn 0
CSHORT_HOLDP short_holdp vcm 1
CSHORT_HOLDN short_holdn vcm 1

* SWING
* Inputs driven directly about VCM. The bench-only CM path holds OUTN at VCM, so OUTP alone
* sweeps and meets its own limits at each end.
XSWING vdd 0 ib_swing swing_inp swing_inn swing_outp swing_outn swing_cmc swing_bn ota_core
XSWING_CMFB vdd 0 vcm swing_bn swing_outp swing_outn swing_cmc cm1 cm1b cm2 cm2b ota_cmfb
BSWING_CM swing_cmdc 0 V = 0.5*(v(swing_outn) - v(vcm)) + v(swing_bn)
RSWING_CM swing_cmdc swing_cmc 1e9
VSWEEP swing_diff 0 0
BSWING_P swing_inp 0 V = v(vcm) + 0.5*v(swing_diff)
BSWING_N swing_inn 0 V = v(vcm) - 0.5*v(swing_diff)
XCSWING1 swing_outp vcm cap_cmim w=51.6u l=51.6u
XCSWING2 swing_outn vcm cap_cmim w=51.6u l=51.6u

* POWER-UP
* Own bias on a ramped supply, OTA in the preamp's auto-zero connection (inputs tied to the
* opposite outputs) with every capacitor empty. The clocks start once the supply is up.
VRAMP vdd_ramp 0 PWL(0 0 2u {vdd})
XBIAS_RAMP vdd_ramp 0 vcm_ramp ib_ramp ib_ramp_spare1 ib_ramp_spare2 bias
XRAMP_SPARE1 ib_ramp_spare1 ib_ramp_spare1 vdd_ramp vdd_ramp sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRAMP_SPARE2 ib_ramp_spare2 ib_ramp_spare2 vdd_ramp vdd_ramp sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VCLK1 clk1_src 0 PULSE(0 {vdd} 2.002u 1n 1n 114n 250n)
VCLK1B clk1b_src 0 PULSE({vdd} 0 2.002u 1n 1n 114n 250n)
VCLK2 clk2_src 0 PULSE(0 {vdd} 2.127u 1n 1n 114n 250n)
VCLK2B clk2b_src 0 PULSE({vdd} 0 2.127u 1n 1n 114n 250n)
RCLK1 clk1_src clk1 50
RCLK1B clk1b_src clk1b 50
RCLK2 clk2_src clk2 50
RCLK2B clk2b_src clk2b 50
XRAMP vdd_ramp 0 ib_ramp ramp_inp ramp_inn ramp_outp ramp_outn vcm_ramp clk1 clk1b clk2 clk2b ota
VRAMP_P ramp_inp ramp_outn 0
VRAMP_N ramp_inn ramp_outp 0
XCRAMP1 ramp_outp 0 cap_cmim w=33.6u l=33.6u
XCRAMP2 ramp_outn 0 cap_cmim w=33.6u l=33.6u

.control
set num_threads=1

* OPERATING POINT
op
let supply_ua = -i(vota)*1e6
let cm_offset_mv = 1000*(0.5*(v(open_outp)+v(open_outn)) - v(vcm))
let first_stage_v = v(xopen.firstp)
let tail_v = v(xopen.tail)
print supply_ua cm_offset_mv first_stage_v tail_v

* GAIN
ac dec 20 1 1g
let gain = v(open_outp) - v(open_outn)
let mag_gain = mag(gain)
let phase_gain = 180/pi*cph(gain)
meas ac gain_low find mag_gain at=1
meas ac gain_1meg find mag_gain at=1e6
meas ac unity_hz when mag_gain=1 fall=1
meas ac unity_phase find phase_gain when mag_gain=1 fall=1
let dc_gain_db = 20*log10(gain_low)
let gbw_mhz = gain_1meg
let unity_mhz = unity_hz/1e6
let unity_phase = unity_phase - 360*floor((unity_phase + 180)/360)
let pm_unity_5p = 180 + unity_phase
let gm_second = mag(i(vshort_p)/v(xshort.firstp))
meas ac gm2_at_100k find gm_second at=1e5
let gm2_ms = gm2_at_100k*1000
print dc_gain_db gbw_mhz unity_mhz pm_unity_5p gm2_ms

* NOISE
noise v(open_outp, open_outn) vin lin 1 1meg 1meg
let noise_nv = inoise_spectrum*1e9
print noise_nv

* SWING
* OUTP alone, between the points where the gain falls to half its peak
dc vsweep -1m 1m 1u
let slope = deriv(v(swing_outp))
let peak = vecmax(slope)
meas dc swing_rise when slope=peak/2 rise=1
meas dc swing_fall when slope=peak/2 fall=last
meas dc swing_low_v find v(swing_outp) at=swing_rise
meas dc swing_high_v find v(swing_outp) at=swing_fall
print swing_low_v swing_high_v

* POWER-UP
* The DC-path elements are shrunk first, because the transient does not need them and crawls with them.
alter lopen_p=1
alter lopen_n=1
alter lshort_p=1
alter lshort_n=1
alter copen_p=1p
alter copen_n=1p
alter cshort_p=1p
alter cshort_n=1p
alter cshort_holdp=1p
alter cshort_holdn=1p
tran 1n 12u
let cm_error = 0.5*(v(ramp_outp)+v(ramp_outn)) - v(vcm_ramp)
linearize cm_error

* CM error sampled 1 ns before each CM1 edge, settled once it stays within 10 mV
let settle = 0
let k = 0
repeat 39
  let index = 2001 + k*250
  if abs(cm_error[index]) > 0.01
    let settle = time[index]
  end
  let k = k + 1
end
let cm_settle_us = (settle - 2u)*1e6 + 0.25
let cm_end_mv = cm_error[11751]*1000
print cm_settle_us cm_end_mv
.endc
.end
