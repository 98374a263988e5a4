ERIPS loop gains: integrator, preamplifier and VCM buffer in every phase of the frame
* INTEGRATOR WITH ITS LOOPS CUT
* The command (erips/loop.py) puts the models, the cells and integrator_loops ahead of this text.
* integrator_loops is its copy of the configured integrator with the gates of the OTA's input pair
* and of the devices on the CMFB control node moved to ports of their own. Its ports are those of
* the integrator, then OUTP, OUTN, BN and the control node, then the gates of the pair (STP side
* first) and of the control node. Tied back to their nets, these gates give the integrator itself.

* CHANNEL WITH ITS LOOPS CUT
* Bias, integrator, preamplifier and sample-and-hold as the channel wires them. The integrator is
* the cut copy. The preamplifier is its OTA's core and CMFB joined through a loop break at the
* control node, with its schematic network. The switch gates are ports, so the control section
* sets the phase.
.subckt phase_loops vdd cm1 cm1b cm2 cm2b reset resetb clamp clampb stp stn

* BIAS
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias

* INTEGRATOR
XINT vdd 0 ib_int vcm stp stn 0 0 0 xp xn reset reset resetb clamp cm1 cm1b cm2 cm2b int_outp int_outn
+ int_bn int_cm_net int_inp int_inn int_cm_gate integrator_loops

* PREAMPLIFIER
XPRE_CORE vdd 0 ib_pre pre_inp pre_inn pre_outp pre_outn pre_cm_gate pre_bn ota_core
XPRE_CMFB vdd 0 vcm pre_bn pre_outp pre_outn pre_cm_net cm1 cm1b cm2 cm2b ota_cmfb
XPRE_NET vdd 0 xp xn psp psn pre_outp pre_outn clamp clampb preamp_network

* SAMPLE-AND-HOLD
XSH vdd 0 ib_sh pre_outp pre_outn outp outn clampb clamp sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

* LOOP BREAKS
* Each break is driven once by a series voltage and once by a shunt current, and the return ratio
* is formed from both runs, so the loading at the cut drops out. Differential loops are cut at
* both OTA inputs in antiphase, common-mode loops between the control node and the gates it drives.
* The integrator's summing nodes and control node keep their wiring capacitance on the network side.
VINJ_INT_P int_break_p stp dc 0 ac 0
VMX_INT_P int_break_p int_inp 0
IINJ_INT_P 0 int_break_p dc 0 ac 0
VINJ_INT_N int_break_n stn dc 0 ac 0 180
VMX_INT_N int_break_n int_inn 0
IINJ_INT_N 0 int_break_n dc 0 ac 0 180
VINJ_INT_CM_P int_cm_break_p int_cm_net dc 0 ac 0
VMX_INT_CM_P int_cm_break_p int_cm_gate 0
IINJ_INT_CM_P 0 int_cm_break_p dc 0 ac 0
VINJ_PRE_P pre_break_p psp dc 0 ac 0
VMX_PRE_P pre_break_p pre_couple_p 0
CPRE_P pre_couple_p pre_inp 1
IINJ_PRE_P 0 pre_break_p dc 0 ac 0
VINJ_PRE_N pre_break_n psn dc 0 ac 0 180
VMX_PRE_N pre_break_n pre_couple_n 0
CPRE_N pre_couple_n pre_inn 1
IINJ_PRE_N 0 pre_break_n dc 0 ac 0 180
VINJ_PRE_CM_P pre_cm_break_p pre_cm_net dc 0 ac 0
VMX_PRE_CM_P pre_cm_break_p pre_cm_gate 0
IINJ_PRE_CM_P 0 pre_cm_break_p dc 0 ac 0

* DC PATHS
* Bench-only. The B sources stand in for the refreshed charge of the CMFB sense pairs and close
* each differential loop at DC where its summing nodes float. Each node takes the value that the
* closed switches give it, so no DC current flows through a switch. The common-mode path goes
* through 10 MOhm, under 0.5% of the sense pair's admittance at the crossover. Through an
* inductor it lets the operating point settle with BN below ground, pulled through the refresh
* switches.
*
* The preamplifier's inputs are coupled through 1 F and held by a path of their own, so its
* auto-zero loop is open at DC. Closed at unity gain through the switches, its operating point
* does not converge at ss_cold.
BINT_CM int_cm_dc 0 V = 0.5*(v(int_outp)+v(int_outn)) - v(vcm) + v(int_bn)
RINT_CM int_cm_dc int_cm_net 10meg
BPRE_CM pre_cm_dc 0 V = 0.5*(v(pre_outp)+v(pre_outn)) - v(vcm) + v(pre_bn)
RPRE_CM pre_cm_dc pre_cm_net 10meg
BINT_P int_dc_p 0 V = v(vcm) - v(resetb)/v(vdd)*0.5*(v(int_outp)-v(int_outn))
BINT_N int_dc_n 0 V = v(vcm) + v(resetb)/v(vdd)*0.5*(v(int_outp)-v(int_outn))
LINT_P int_dc_p stp 1e9
LINT_N int_dc_n stn 1e9
LX_P vcm xp 1e9
LX_N vcm xn 1e9
BPRE_P pre_dc_p 0 V = v(clamp)/v(vdd)*v(pre_outn) + v(clampb)/v(vdd)*(v(vcm) - 0.5*(v(pre_outp)-v(pre_outn)))
BPRE_N pre_dc_n 0 V = v(clamp)/v(vdd)*v(pre_outp) + v(clampb)/v(vdd)*(v(vcm) + 0.5*(v(pre_outp)-v(pre_outn)))
LPRE_P pre_dc_p psp 1e9
LPRE_N pre_dc_n psn 1e9
BPRE_GATE_P pre_gate_p 0 V = v(vcm) - 0.5*(v(pre_outp)-v(pre_outn))
BPRE_GATE_N pre_gate_n 0 V = v(vcm) + 0.5*(v(pre_outp)-v(pre_outn))
LPRE_GATE_P pre_gate_p pre_inp 1e9
LPRE_GATE_N pre_gate_n pre_inn 1e9
LHOLD_P pre_outp xsh.holdp 1e9
LHOLD_N pre_outn xsh.holdn 1e9
.ends phase_loops

* CHANNEL WITH THE VCM LOOP CUT
* The blocks as they are, fed by a copy of vcm_buffer whose loop is cut at its inverting input.
* The copy takes PBIAS and vref from the bias block, whose own buffer drives an idle node. CVCM is
* set to the bias block's XC3 before the runs. The integrator is the cut copy with its gates tied
* back, which is the configured integrator.
.subckt phase_vcm vdd cm1 cm1b cm2 cm2b reset resetb clamp clampb stp stn

* BIAS AND VCM
XBIAS vdd 0 vcm_idle ib_int ib_pre ib_sh bias
XBUFFER vdd 0 xbias.pbias xbias.vref vcm_input vcm vcm_buffer
CVCM vcm 0 10p

* CHANNEL
XINT vdd 0 ib_int vcm stp stn 0 0 0 xp xn reset reset resetb clamp cm1 cm1b cm2 cm2b int_outp int_outn
+ int_bn int_cmc stp stn int_cmc integrator_loops
XPRE vdd 0 ib_pre vcm xp xn pre_outp pre_outn clamp clampb cm1 cm1b cm2 cm2b preamp
XSH vdd 0 ib_sh pre_outp pre_outn outp outn clampb clamp sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

* LOOP BREAK
VINJ_VCM_P vcm_break_p vcm dc 0 ac 0
VMX_VCM_P vcm_break_p vcm_input 0
IINJ_VCM_P 0 vcm_break_p dc 0 ac 0

* DC PATHS
* As in phase_loops, except that the preamplifier's summing nodes are held at VCM in every phase,
* so its auto-zero loop is open for the common mode at DC. In RS and SN1 a few microamperes of the
* output's offset from VCM then flow through the auto-zero switches.
BINT_CM int_cm_dc 0 V = 0.5*(v(int_outp)+v(int_outn)) - v(vcm) + v(int_bn)
RINT_CM int_cm_dc int_cmc 10meg
BPRE_CM pre_cm_dc 0 V = 0.5*(v(pre_outp)+v(pre_outn)) - v(vcm) + v(xpre.xota.bn)
RPRE_CM pre_cm_dc xpre.xota.cmc 10meg
BINT_P int_dc_p 0 V = v(vcm) - v(resetb)/v(vdd)*0.5*(v(int_outp)-v(int_outn))
BINT_N int_dc_n 0 V = v(vcm) + v(resetb)/v(vdd)*0.5*(v(int_outp)-v(int_outn))
LINT_P int_dc_p stp 1e9
LINT_N int_dc_n stn 1e9
LX_P vcm xp 1e9
LX_N vcm xn 1e9
BPRE_P pre_dc_p 0 V = v(vcm) - 0.5*(v(pre_outp)-v(pre_outn))
BPRE_N pre_dc_n 0 V = v(vcm) + 0.5*(v(pre_outp)-v(pre_outn))
LPRE_P pre_dc_p xpre.sump 1e9
LPRE_N pre_dc_n xpre.sumn 1e9
LHOLD_P pre_outp xsh.holdp 1e9
LHOLD_N pre_outn xsh.holdn 1e9
.ends phase_vcm

* SUPPLY
VDD vdd 0 {vdd}

* SWITCH GATES AND CMFB CLOCKS
* Held still for each run and set by the control section: the phase, and the CMFB with CM1 closed
* (refresh pair between VCM and BN) or CM2 closed (refresh pair across the outputs).
VRESET reset 0 {vdd}
VRESETB resetb 0 0
VCLAMP clamp 0 {vdd}
VCLAMPB clampb 0 0
VCM1 cm1 0 {vdd}
VCM1B cm1b 0 0
VCM2 cm2 0 0
VCM2B cm2b 0 {vdd}

* CHANNELS
* Each has its own bias block, so the two share no VCM. A case is one phase, with or without the
* sensor, set before its runs.
XCHANNEL vdd cm1 cm1b cm2 cm2b reset resetb clamp clampb stp stn phase_loops
XREPLICA vdd cm1 cm1b cm2 cm2b reset resetb clamp clampb replica_stp replica_stn phase_vcm

* SENSOR
* Off chip, so plain capacitors that keep their value at every corner. The rotor is driven.
CSENSE_P stp 0 1p
CSENSE_N stn 0 1p
CSTATOR_P stp 0 5p
CSTATOR_N stn 0 5p
CREPLICA_SENSE_P replica_stp 0 1p
CREPLICA_SENSE_N replica_stn 0 1p
CREPLICA_STATOR_P replica_stp 0 5p
CREPLICA_STATOR_N replica_stn 0 5p

* STARTING POINT
* The beta multiplier has a state with no current, and an OTA closed at unity gain can latch with
* its outputs at a rail, so each channel starts with its bias running and its outputs at VCM.
.nodeset v(xchannel.xbias.nbias)=0.8 v(xchannel.xbias.pbias)={vdd-1.1} v(xchannel.vcm)={0.37*vdd}
+ v(xchannel.int_outp)={0.37*vdd} v(xchannel.int_outn)={0.37*vdd} v(xchannel.pre_outp)={0.37*vdd}
+ v(xchannel.pre_outn)={0.37*vdd} v(xchannel.psp)={0.37*vdd} v(xchannel.psn)={0.37*vdd}
.nodeset v(xreplica.xbias.nbias)=0.8 v(xreplica.xbias.pbias)={vdd-1.1} v(xreplica.vcm)={0.37*vdd}
+ v(xreplica.vcm_input)={0.37*vdd} v(xreplica.int_outp)={0.37*vdd} v(xreplica.int_outn)={0.37*vdd}
+ v(xreplica.pre_outp)={0.37*vdd} v(xreplica.pre_outn)={0.37*vdd} v(xreplica.xpre.sump)={0.37*vdd}
+ v(xreplica.xpre.sumn)={0.37*vdd}

.control
set num_threads=1

* REPLICA CAPACITOR
op
set op_plot = $curplot
setplot const
let supply = 0
let supply = {$op_plot}.v(vdd)
let capacitance = 0
let capacitance = @c.xreplica.xbias.xc3.c1[capacitance]
if supply*capacitance = 0
  echo error: no operating point, or no XC3 in the bias block
  quit 1
end
alter @c.xreplica.cvcm[capacitance] = capacitance
destroy $op_plot

* CASES AND LOOPS
* RS closes no differential loop in the integrator, so its cases start at the second loop.
set phase_names = ( rs sn1 sn2 )
set reset_levels = ( 1 0 0 )
set clamp_levels = ( 1 1 0 )
set first_loops = ( 2 1 1 )
set sensor_names = ( nosensor sensor )
set loop_names = ( int int_cm pre pre_cm vcm )
set loop_kinds = ( 1 0 1 0 0 )
set loop_parts = ( xchannel xchannel xchannel xchannel xreplica )
let gain_db_min = 1000
let gbw_mhz_min = 1000

foreach phase 1 2 3
  setplot const
  set phase_name = $phase_names[$phase]
  let reset_level = supply*$reset_levels[$phase]
  let clamp_level = supply*$clamp_levels[$phase]
  let first = $first_loops[$phase]
  alter vreset dc = reset_level
  alter vresetb dc = supply - reset_level
  alter vclamp dc = clamp_level
  alter vclampb dc = supply - clamp_level

  foreach sensor 1 2
    setplot const
    set sensor_name = $sensor_names[$sensor]
    set case = {$phase_name}_{$sensor_name}
    let sense = 1e-12*($sensor - 1)
    let stator = 5e-12*($sensor - 1)
    alter csense_p = sense
    alter csense_n = sense
    alter cstator_p = stator
    alter cstator_n = stator
    alter creplica_sense_p = sense
    alter creplica_sense_n = sense
    alter creplica_stator_p = stator
    alter creplica_stator_n = stator

    foreach state 1 2
      setplot const
      if $state = 1
        alter vcm1 dc = supply
        alter vcm1b dc = 0
        alter vcm2 dc = 0
        alter vcm2b dc = supply
      else
        alter vcm1 dc = 0
        alter vcm1b dc = supply
        alter vcm2 dc = supply
        alter vcm2b dc = 0
      end

      * operating point
      * Outputs off VCM mean a latched OTA or a failed operating point, and the margins would mean
      * nothing. The error keeps its value of 1 when the operating point gives no vectors.
      op
      set op_plot = $curplot
      setplot const
      let error = 1
      let error = max(max(abs(0.5*({$op_plot}.v(xchannel.int_outp) + {$op_plot}.v(xchannel.int_outn)) - {$op_plot}.v(xchannel.vcm)), abs(0.5*({$op_plot}.v(xchannel.pre_outp) + {$op_plot}.v(xchannel.pre_outn)) - {$op_plot}.v(xchannel.vcm))), max(abs(0.5*({$op_plot}.v(xreplica.int_outp) + {$op_plot}.v(xreplica.int_outn)) - {$op_plot}.v(xreplica.vcm)), abs(0.5*({$op_plot}.v(xreplica.pre_outp) + {$op_plot}.v(xreplica.pre_outn)) - {$op_plot}.v(xreplica.vcm))))
      if error > 0.1
        echo error: outputs off VCM at the operating point of $case, CMFB state $state
        quit 1
      end
      destroy $op_plot

      foreach j 1 2 3 4 5
        setplot const
        if first <= $j
          set loop = $loop_names[$j]
          set part = $loop_parts[$j]
          let differential = $loop_kinds[$j]
          set source = {$part}.vinj_{$loop}
          set shunt = {$part}.iinj_{$loop}
          set ammeter = {$part}.vmx_{$loop}
          set node = {$part}.{$loop}

          * series voltage
          alter @v.{$source}_p[acmag] = 1
          if differential
            alter @v.{$source}_n[acmag] = 1
          end
          ac dec 20 10 1g
          set voltage_plot = $curplot
          alter @v.{$source}_p[acmag] = 0
          if differential
            alter @v.{$source}_n[acmag] = 0
          end

          * shunt current
          alter @i.{$shunt}_p[acmag] = 1
          if differential
            alter @i.{$shunt}_n[acmag] = 1
          end
          ac dec 20 10 1g
          set current_plot = $curplot
          alter @i.{$shunt}_p[acmag] = 0
          if differential
            alter @i.{$shunt}_n[acmag] = 0
          end

          * return ratio and its crossover
          * A differential loop takes the difference of its two breaks. The extracted summing nodes
          * are not quite alike, so each break alone also carries a common-mode part that no loop
          * holds at low frequency, and one side alone can give a return ratio of the wrong sign
          * there. The DC paths shape each loop below a few tens of kilohertz, where its gain is far
          * above 1, so the crossover is sought above 1 kHz.
          if differential
            let returned = 0.5*({$voltage_plot}.v({$node}_break_p) - {$voltage_plot}.v({$node}_break_n))
            let ti = (i(v.{$source}_p) - i(v.{$source}_n))/(i(v.{$ammeter}_p) - i(v.{$ammeter}_n))
          else
            let returned = {$voltage_plot}.v({$node}_break_p)
            let ti = i(v.{$source}_p)/i(v.{$ammeter}_p)
          end
          let tv = (1 - returned)/returned
          let t = (tv*ti - 1)/(tv + ti + 2)
          let mag_t = mag(t)
          let phase_t = 180/pi*cph(t)
          let crossing = 0
          let crossing_phase = 0
          meas ac crossing when mag_t=1 fall=1 from=1k > /dev/null
          meas ac crossing_phase find phase_t when mag_t=1 fall=1 from=1k > /dev/null
          if crossing = 0
            echo error: no crossover in loop $loop of $case, CMFB state $state
            quit 1
          end
          let margin = 180 + crossing_phase - 360*floor((crossing_phase + 180)/360)

          * OTA gain from its inputs to its outputs
          if differential
            let gain = mag(({$voltage_plot}.v({$node}_outp) - {$voltage_plot}.v({$node}_outn))/({$voltage_plot}.v({$node}_break_p) - {$voltage_plot}.v({$node}_break_n)))
            let gain_low = 0
            let gain_1meg = 0
            meas ac gain_low find gain at=10 > /dev/null
            meas ac gain_1meg find gain at=1e6 > /dev/null
            if gain_low = 0
              echo error: no OTA gain in loop $loop of $case, CMFB state $state
              quit 1
            end
          end

          setplot const
          let margin_{$case}_{$loop}_{$state} = {$current_plot}.margin
          let fc_{$case}_{$loop}_{$state} = {$current_plot}.crossing
          if differential
            let gain_db_min = min(gain_db_min, 20*log10({$current_plot}.gain_low))
            let gbw_mhz_min = min(gbw_mhz_min, {$current_plot}.gain_1meg)
          end
          destroy $voltage_plot $current_plot
        end
      end
    end

    * margin of each loop, the lower of the two CMFB states
    foreach j 1 2 3 4 5
      if first <= $j
        set loop = $loop_names[$j]
        let margin_1 = margin_{$case}_{$loop}_1
        let margin_2 = margin_{$case}_{$loop}_2
        let pm_{$case}_{$loop} = min(margin_1, margin_2)
        let fc_mhz_{$case}_{$loop} = fc_{$case}_{$loop}_2/1e6
        if margin_1 < margin_2
          let fc_mhz_{$case}_{$loop} = fc_{$case}_{$loop}_1/1e6
        end
        print pm_{$case}_{$loop} fc_mhz_{$case}_{$loop}
      end
    end
  end
end

* FIGURES
setplot const
let pm_integrator = min(min(pm_sn1_nosensor_int, pm_sn1_sensor_int), min(pm_sn2_nosensor_int, pm_sn2_sensor_int))
let pm_integrator_cm = min(min(min(pm_rs_nosensor_int_cm, pm_rs_sensor_int_cm), min(pm_sn1_nosensor_int_cm, pm_sn1_sensor_int_cm)), min(pm_sn2_nosensor_int_cm, pm_sn2_sensor_int_cm))
let pm_preamp = min(min(min(pm_rs_nosensor_pre, pm_rs_sensor_pre), min(pm_sn1_nosensor_pre, pm_sn1_sensor_pre)), min(pm_sn2_nosensor_pre, pm_sn2_sensor_pre))
let pm_preamp_cm = min(min(min(pm_rs_nosensor_pre_cm, pm_rs_sensor_pre_cm), min(pm_sn1_nosensor_pre_cm, pm_sn1_sensor_pre_cm)), min(pm_sn2_nosensor_pre_cm, pm_sn2_sensor_pre_cm))
let pm_vcm = min(min(min(pm_rs_nosensor_vcm, pm_rs_sensor_vcm), min(pm_sn1_nosensor_vcm, pm_sn1_sensor_vcm)), min(pm_sn2_nosensor_vcm, pm_sn2_sensor_vcm))
let vcm_unity_mhz = min(min(min(fc_mhz_rs_nosensor_vcm, fc_mhz_rs_sensor_vcm), min(fc_mhz_sn1_nosensor_vcm, fc_mhz_sn1_sensor_vcm)), min(fc_mhz_sn2_nosensor_vcm, fc_mhz_sn2_sensor_vcm))
let gbw_mhz = gbw_mhz_min
let dc_gain_db = gain_db_min
print pm_integrator pm_integrator_cm pm_preamp pm_preamp_cm pm_vcm vcm_unity_mhz gbw_mhz dc_gain_db

* SIMULATOR COST
rusage equations totiter time elapsed
.endc
.end
