integrator and preamplifier loop gains, differential and common mode
.param vdd=3.3
.param dm_v=0 dm_i=0 cm_v=0 cm_i=0 refresh=0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS1 vdd 0 vcm ib1 ib2 ib3 bias
XBIAS2 vdd 0 vcm_spare1 ib4 ib5 ib6 bias
XBIAS3 vdd 0 vcm_spare2 ib7 ib_spare1 ib_spare2 bias
XSPARE1 ib_spare1 ib_spare1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSPARE2 ib_spare2 ib_spare2 vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.nodeset v(xbias1.nbias)=0.8 v(xbias1.pbias)={vdd-1.1} v(xbias2.nbias)=0.8 v(xbias2.pbias)={vdd-1.1}
.nodeset v(xbias3.nbias)=0.8 v(xbias3.pbias)={vdd-1.1}

* LOOP BREAKS
* Each loop is cut at one point and driven there twice, by a series voltage and by a shunt
* current, and the return ratio is formed from both runs, so the loading at the cut drops out.
* The differential loop is cut at both OTA inputs in antiphase, the common-mode loop at the
* CMFB control node between the capacitors and the core.

* DC PATHS
* Bench-only. B sources through 1e9 H close the differential loop at DC alone and keep the
* input common mode at VCM. A B source through 1 GOhm stands in for the refreshed charge of
* the CMFB sense capacitors. Floating X nodes get 1e9 H to VCM. A plain unity-gain short would
* let the operating point latch with both inputs at VDD, so the auto-zero short goes through 1 F.

* CMFB CLOCKS
* Held still for the small-signal runs. With refresh=0 the refresh pair sits across the outputs
* (CM2 closed), with refresh=1 it hangs between VCM and the bias level (CM1 closed). Every
* margin is the lower of the two.
VCM1 cm1 0 {vdd*refresh}
VCM1B cm1b 0 {vdd*(1-refresh)}
VCM2 cm2 0 {vdd*(1-refresh)}
VCM2B cm2b 0 {vdd*refresh}

* INTEGRATOR SN1 WITHOUT THE SENSOR
XOTA_A vdd 0 ib1 a_inp a_inn a_outp a_outn a_cm_gate a_bn ota_core
XCMFB_A vdd 0 vcm a_bn a_outp a_outn a_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_AP a_breakp a_sump dc 0 ac {dm_v}
VMX_AP a_breakp a_inp 0
IINJ_AP 0 a_breakp dc 0 ac {dm_i}
VINJ_AN a_breakn a_sumn dc 0 ac {dm_v} 180
VMX_AN a_breakn a_inn 0
IINJ_AN 0 a_breakn dc 0 ac {dm_i} 180
VINJ_AC a_breakc a_cm_net dc 0 ac {cm_v}
VMX_AC a_breakc a_cm_gate 0
IINJ_AC 0 a_breakc dc 0 ac {cm_i}
BCM_A a_cm_dc 0 V = 0.5*(v(a_outp)+v(a_outn)) - v(vcm) + v(a_bn)
RCM_A a_cm_dc a_cm_net 1e9
BDC_AP a_dcp 0 V = v(vcm) - 0.5*(v(a_outp)-v(a_outn))
BDC_AN a_dcn 0 V = v(vcm) + 0.5*(v(a_outp)-v(a_outn))
LDC_AP a_dcp a_sump 1e9
LDC_AN a_dcn a_sumn 1e9
XCA1 a_sump a_outn cap_cmim w=31.9u l=31.9u
XCA2 a_sump 0 cap_cmim w=25.8u l=25.8u
XCA3 a_sump 0 cap_cmim w=5.75u l=5.75u
XCA4 a_sump 0 cap_cmim w=14.1u l=14.1u
XCA5 a_outp a_xp cap_cmim w=51.6u l=51.6u
XCA6 a_outp 0 cap_cmim w=18.2u l=18.2u
XCA7 a_sumn a_outp cap_cmim w=31.9u l=31.9u
XCA8 a_sumn 0 cap_cmim w=25.8u l=25.8u
XCA9 a_sumn 0 cap_cmim w=5.75u l=5.75u
XCA10 a_sumn 0 cap_cmim w=14.1u l=14.1u
XCA11 a_outn a_xn cap_cmim w=51.6u l=51.6u
XCA12 a_outn 0 cap_cmim w=18.2u l=18.2u
* X clamped to VCM, by an ideal short: the clamp's own resistance would only lighten the load
VXP_A a_xp vcm 0
VXN_A a_xn vcm 0

* INTEGRATOR SN1 WITH THE SENSOR
XOTA_B vdd 0 ib2 b_inp b_inn b_outp b_outn b_cm_gate b_bn ota_core
XCMFB_B vdd 0 vcm b_bn b_outp b_outn b_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_BP b_breakp b_sump dc 0 ac {dm_v}
VMX_BP b_breakp b_inp 0
IINJ_BP 0 b_breakp dc 0 ac {dm_i}
VINJ_BN b_breakn b_sumn dc 0 ac {dm_v} 180
VMX_BN b_breakn b_inn 0
IINJ_BN 0 b_breakn dc 0 ac {dm_i} 180
VINJ_BC b_breakc b_cm_net dc 0 ac {cm_v}
VMX_BC b_breakc b_cm_gate 0
IINJ_BC 0 b_breakc dc 0 ac {cm_i}
BCM_B b_cm_dc 0 V = 0.5*(v(b_outp)+v(b_outn)) - v(vcm) + v(b_bn)
RCM_B b_cm_dc b_cm_net 1e9
BDC_BP b_dcp 0 V = v(vcm) - 0.5*(v(b_outp)-v(b_outn))
BDC_BN b_dcn 0 V = v(vcm) + 0.5*(v(b_outp)-v(b_outn))
LDC_BP b_dcp b_sump 1e9
LDC_BN b_dcn b_sumn 1e9
XCB1 b_sump b_outn cap_cmim w=31.9u l=31.9u
XCB2 b_sump 0 cap_cmim w=25.8u l=25.8u
XCB3 b_sump 0 cap_cmim w=5.75u l=5.75u
XCB4 b_sump 0 cap_cmim w=14.1u l=14.1u
XCB5 b_outp b_xp cap_cmim w=51.6u l=51.6u
XCB6 b_outp 0 cap_cmim w=18.2u l=18.2u
XCB7 b_sumn b_outp cap_cmim w=31.9u l=31.9u
XCB8 b_sumn 0 cap_cmim w=25.8u l=25.8u
XCB9 b_sumn 0 cap_cmim w=5.75u l=5.75u
XCB10 b_sumn 0 cap_cmim w=14.1u l=14.1u
XCB11 b_outn b_xn cap_cmim w=51.6u l=51.6u
XCB12 b_outn 0 cap_cmim w=18.2u l=18.2u
* X clamped to VCM, by an ideal short: the clamp's own resistance would only lighten the load
VXP_B b_xp vcm 0
VXN_B b_xn vcm 0
* sensor and stator parasitic, off chip, so plain capacitors that keep their value at every corner
CSENSE_BP b_sump 0 1p
CSTATOR_BP b_sump 0 5p
CSENSE_BN b_sumn 0 1p
CSTATOR_BN b_sumn 0 5p

* INTEGRATOR SN2 WITHOUT THE SENSOR
XOTA_C vdd 0 ib3 c_inp c_inn c_outp c_outn c_cm_gate c_bn ota_core
XCMFB_C vdd 0 vcm c_bn c_outp c_outn c_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_CP c_breakp c_sump dc 0 ac {dm_v}
VMX_CP c_breakp c_inp 0
IINJ_CP 0 c_breakp dc 0 ac {dm_i}
VINJ_CN c_breakn c_sumn dc 0 ac {dm_v} 180
VMX_CN c_breakn c_inn 0
IINJ_CN 0 c_breakn dc 0 ac {dm_i} 180
VINJ_CC c_breakc c_cm_net dc 0 ac {cm_v}
VMX_CC c_breakc c_cm_gate 0
IINJ_CC 0 c_breakc dc 0 ac {cm_i}
BCM_C c_cm_dc 0 V = 0.5*(v(c_outp)+v(c_outn)) - v(vcm) + v(c_bn)
RCM_C c_cm_dc c_cm_net 1e9
BDC_CP c_dcp 0 V = v(vcm) - 0.5*(v(c_outp)-v(c_outn))
BDC_CN c_dcn 0 V = v(vcm) + 0.5*(v(c_outp)-v(c_outn))
LDC_CP c_dcp c_sump 1e9
LDC_CN c_dcn c_sumn 1e9
XCC1 c_sump c_outn cap_cmim w=31.9u l=31.9u
XCC2 c_sump 0 cap_cmim w=25.8u l=25.8u
XCC3 c_sump 0 cap_cmim w=5.75u l=5.75u
XCC4 c_sump 0 cap_cmim w=14.1u l=14.1u
XCC5 c_outp c_xp cap_cmim w=51.6u l=51.6u
XCC6 c_outp 0 cap_cmim w=18.2u l=18.2u
XCC7 c_xp 0 cap_cmim w=25.8u l=25.8u
XCC8 c_xp 0 cap_cmim w=8.1u l=8.1u
XCC9 c_sumn c_outp cap_cmim w=31.9u l=31.9u
XCC10 c_sumn 0 cap_cmim w=25.8u l=25.8u
XCC11 c_sumn 0 cap_cmim w=5.75u l=5.75u
XCC12 c_sumn 0 cap_cmim w=14.1u l=14.1u
XCC13 c_outn c_xn cap_cmim w=51.6u l=51.6u
XCC14 c_outn 0 cap_cmim w=18.2u l=18.2u
XCC15 c_xn 0 cap_cmim w=25.8u l=25.8u
XCC16 c_xn 0 cap_cmim w=8.1u l=8.1u
* X floating
LX_CP c_xp vcm 1e9
LX_CN c_xn vcm 1e9

* INTEGRATOR SN2 WITH THE SENSOR
XOTA_D vdd 0 ib4 d_inp d_inn d_outp d_outn d_cm_gate d_bn ota_core
XCMFB_D vdd 0 vcm d_bn d_outp d_outn d_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_DP d_breakp d_sump dc 0 ac {dm_v}
VMX_DP d_breakp d_inp 0
IINJ_DP 0 d_breakp dc 0 ac {dm_i}
VINJ_DN d_breakn d_sumn dc 0 ac {dm_v} 180
VMX_DN d_breakn d_inn 0
IINJ_DN 0 d_breakn dc 0 ac {dm_i} 180
VINJ_DC d_breakc d_cm_net dc 0 ac {cm_v}
VMX_DC d_breakc d_cm_gate 0
IINJ_DC 0 d_breakc dc 0 ac {cm_i}
BCM_D d_cm_dc 0 V = 0.5*(v(d_outp)+v(d_outn)) - v(vcm) + v(d_bn)
RCM_D d_cm_dc d_cm_net 1e9
BDC_DP d_dcp 0 V = v(vcm) - 0.5*(v(d_outp)-v(d_outn))
BDC_DN d_dcn 0 V = v(vcm) + 0.5*(v(d_outp)-v(d_outn))
LDC_DP d_dcp d_sump 1e9
LDC_DN d_dcn d_sumn 1e9
XCD1 d_sump d_outn cap_cmim w=31.9u l=31.9u
XCD2 d_sump 0 cap_cmim w=25.8u l=25.8u
XCD3 d_sump 0 cap_cmim w=5.75u l=5.75u
XCD4 d_sump 0 cap_cmim w=14.1u l=14.1u
XCD5 d_outp d_xp cap_cmim w=51.6u l=51.6u
XCD6 d_outp 0 cap_cmim w=18.2u l=18.2u
XCD7 d_xp 0 cap_cmim w=25.8u l=25.8u
XCD8 d_xp 0 cap_cmim w=8.1u l=8.1u
XCD9 d_sumn d_outp cap_cmim w=31.9u l=31.9u
XCD10 d_sumn 0 cap_cmim w=25.8u l=25.8u
XCD11 d_sumn 0 cap_cmim w=5.75u l=5.75u
XCD12 d_sumn 0 cap_cmim w=14.1u l=14.1u
XCD13 d_outn d_xn cap_cmim w=51.6u l=51.6u
XCD14 d_outn 0 cap_cmim w=18.2u l=18.2u
XCD15 d_xn 0 cap_cmim w=25.8u l=25.8u
XCD16 d_xn 0 cap_cmim w=8.1u l=8.1u
* X floating
LX_DP d_xp vcm 1e9
LX_DN d_xn vcm 1e9
* sensor and stator parasitic, off chip, so plain capacitors that keep their value at every corner
CSENSE_DP d_sump 0 1p
CSTATOR_DP d_sump 0 5p
CSENSE_DN d_sumn 0 1p
CSTATOR_DN d_sumn 0 5p

* PREAMP AMPLIFYING
XOTA_E vdd 0 ib5 e_inp e_inn e_outp e_outn e_cm_gate e_bn ota_core
XCMFB_E vdd 0 vcm e_bn e_outp e_outn e_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_EP e_breakp e_sump dc 0 ac {dm_v}
VMX_EP e_breakp e_inp 0
IINJ_EP 0 e_breakp dc 0 ac {dm_i}
VINJ_EN e_breakn e_sumn dc 0 ac {dm_v} 180
VMX_EN e_breakn e_inn 0
IINJ_EN 0 e_breakn dc 0 ac {dm_i} 180
VINJ_EC e_breakc e_cm_net dc 0 ac {cm_v}
VMX_EC e_breakc e_cm_gate 0
IINJ_EC 0 e_breakc dc 0 ac {cm_i}
BCM_E e_cm_dc 0 V = 0.5*(v(e_outp)+v(e_outn)) - v(vcm) + v(e_bn)
RCM_E e_cm_dc e_cm_net 1e9
BDC_EP e_dcp 0 V = v(vcm) - 0.5*(v(e_outp)-v(e_outn))
BDC_EN e_dcn 0 V = v(vcm) + 0.5*(v(e_outp)-v(e_outn))
LDC_EP e_dcp e_sump 1e9
LDC_EN e_dcn e_sumn 1e9
XCE1 e_xp e_sump cap_cmim w=25.8u l=25.8u
XCE2 e_xp 0 cap_cmim w=51.6u l=51.6u
XCE3 e_xp 0 cap_cmim w=8.1u l=8.1u
XCE4 e_sump e_outn cap_cmim w=12.85u l=12.85u
XCE5 e_sump 0 cap_cmim w=8.1u l=8.1u
XCE6 e_outp 0 cap_cmim w=14.1u l=14.1u
XCE7 e_heldp 0 cap_cmim w=25.8u l=25.8u
XCE8 e_xn e_sumn cap_cmim w=25.8u l=25.8u
XCE9 e_xn 0 cap_cmim w=51.6u l=51.6u
XCE10 e_xn 0 cap_cmim w=8.1u l=8.1u
XCE11 e_sumn e_outp cap_cmim w=12.85u l=12.85u
XCE12 e_sumn 0 cap_cmim w=8.1u l=8.1u
XCE13 e_outn 0 cap_cmim w=14.1u l=14.1u
XCE14 e_heldn 0 cap_cmim w=25.8u l=25.8u
* X floating
LX_EP e_xp vcm 1e9
LX_EN e_xn vcm 1e9
* track switches into the hold capacitors
XTP_E1 e_outp vdd e_heldp 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTP_E2 e_outp 0 e_heldp vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTN_E1 e_outn vdd e_heldn 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN_E2 e_outn 0 e_heldn vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PREAMP AUTO-ZERO
XOTA_F vdd 0 ib6 f_inp f_inn f_outp f_outn f_cm_gate f_bn ota_core
XCMFB_F vdd 0 vcm f_bn f_outp f_outn f_cm_net cm1 cm1b cm2 cm2b ota_cmfb
VINJ_FP f_breakp f_sump dc 0 ac {dm_v}
VMX_FP f_breakp f_inp 0
IINJ_FP 0 f_breakp dc 0 ac {dm_i}
VINJ_FN f_breakn f_sumn dc 0 ac {dm_v} 180
VMX_FN f_breakn f_inn 0
IINJ_FN 0 f_breakn dc 0 ac {dm_i} 180
VINJ_FC f_breakc f_cm_net dc 0 ac {cm_v}
VMX_FC f_breakc f_cm_gate 0
IINJ_FC 0 f_breakc dc 0 ac {cm_i}
BCM_F f_cm_dc 0 V = 0.5*(v(f_outp)+v(f_outn)) - v(vcm) + v(f_bn)
RCM_F f_cm_dc f_cm_net 1e9
BDC_FP f_dcp 0 V = v(vcm) - 0.5*(v(f_outp)-v(f_outn))
BDC_FN f_dcn 0 V = v(vcm) + 0.5*(v(f_outp)-v(f_outn))
LDC_FP f_dcp f_sump 1e9
LDC_FN f_dcn f_sumn 1e9
XCF1 f_outp 0 cap_cmim w=33.6u l=33.6u
XCF2 f_outn 0 cap_cmim w=33.6u l=33.6u
CAZ_FP f_sump f_outn 1
CAZ_FN f_sumn f_outp 1

* OPEN LOOP
* The whole ota, its CMFB node reached as an inner net for the bench-only DC path
XOTA_G vdd 0 ib7 g_inp g_inn g_outp g_outn vcm cm1 cm1b cm2 cm2b ota
BCM_G g_cm_dc 0 V = 0.5*(v(g_outp)+v(g_outn)) - v(vcm) + v(xota_g.bn)
RCM_G g_cm_dc xota_g.cmc 1e9
BDC_GP g_dcp 0 V = v(vcm) - 0.5*(v(g_outp)-v(g_outn))
BDC_GN g_dcn 0 V = v(vcm) + 0.5*(v(g_outp)-v(g_outn))
LDC_GP g_dcp g_inp 1e9
LDC_GN g_dcn g_inn 1e9
CAC_GP g_inp g_drivep 1
CAC_GN g_inn g_driven 1
VAC_GP g_drivep 0 dc 0 ac 0.5
VAC_GN g_driven 0 dc 0 ac 0.5 180
XCG1 g_outp vcm cap_cmim w=51.6u l=51.6u
XCG2 g_outn vcm cap_cmim w=51.6u l=51.6u
XCG3 g_outp 0 cap_cmim w=18.2u l=18.2u
XCG4 g_outn 0 cap_cmim w=18.2u l=18.2u

.control
set num_threads=1

* RUNS
* ac1 to ac4 with CM2 closed, ac5 to ac8 with CM1 closed: differential voltage and current
* injection, then common-mode voltage and current injection
alterparam dm_v=1
reset
ac dec 40 1 1g
alterparam dm_v=0
alterparam dm_i=1
reset
ac dec 40 1 1g
alterparam dm_i=0
alterparam cm_v=1
reset
ac dec 40 1 1g
alterparam cm_v=0
alterparam cm_i=1
reset
ac dec 40 1 1g
alterparam refresh=1
alterparam cm_i=0
alterparam dm_v=1
reset
ac dec 40 1 1g
alterparam dm_v=0
alterparam dm_i=1
reset
ac dec 40 1 1g
alterparam dm_i=0
alterparam cm_v=1
reset
ac dec 40 1 1g
alterparam cm_v=0
alterparam cm_i=1
reset
ac dec 40 1 1g

* LOOP GAINS
let ag = ac1.v(g_outp) - ac1.v(g_outn)
let tv = -ac1.v(a_sump)/ac1.v(a_breakp)
let ti = ac2.i(vinj_ap)/ac2.i(vmx_ap)
let t_a_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(a_cm_net)/ac3.v(a_breakc)
let ti = ac4.i(vinj_ac)/ac4.i(vmx_ac)
let t_a_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(a_sump)/ac5.v(a_breakp)
let ti = ac6.i(vinj_ap)/ac6.i(vmx_ap)
let t_a_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(a_cm_net)/ac7.v(a_breakc)
let ti = ac8.i(vinj_ac)/ac8.i(vmx_ac)
let t_a_cm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(b_sump)/ac1.v(b_breakp)
let ti = ac2.i(vinj_bp)/ac2.i(vmx_bp)
let t_b_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(b_cm_net)/ac3.v(b_breakc)
let ti = ac4.i(vinj_bc)/ac4.i(vmx_bc)
let t_b_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(b_sump)/ac5.v(b_breakp)
let ti = ac6.i(vinj_bp)/ac6.i(vmx_bp)
let t_b_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(b_cm_net)/ac7.v(b_breakc)
let ti = ac8.i(vinj_bc)/ac8.i(vmx_bc)
let t_b_cm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(c_sump)/ac1.v(c_breakp)
let ti = ac2.i(vinj_cp)/ac2.i(vmx_cp)
let t_c_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(c_cm_net)/ac3.v(c_breakc)
let ti = ac4.i(vinj_cc)/ac4.i(vmx_cc)
let t_c_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(c_sump)/ac5.v(c_breakp)
let ti = ac6.i(vinj_cp)/ac6.i(vmx_cp)
let t_c_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(c_cm_net)/ac7.v(c_breakc)
let ti = ac8.i(vinj_cc)/ac8.i(vmx_cc)
let t_c_cm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(d_sump)/ac1.v(d_breakp)
let ti = ac2.i(vinj_dp)/ac2.i(vmx_dp)
let t_d_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(d_cm_net)/ac3.v(d_breakc)
let ti = ac4.i(vinj_dc)/ac4.i(vmx_dc)
let t_d_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(d_sump)/ac5.v(d_breakp)
let ti = ac6.i(vinj_dp)/ac6.i(vmx_dp)
let t_d_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(d_cm_net)/ac7.v(d_breakc)
let ti = ac8.i(vinj_dc)/ac8.i(vmx_dc)
let t_d_cm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(e_sump)/ac1.v(e_breakp)
let ti = ac2.i(vinj_ep)/ac2.i(vmx_ep)
let t_e_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(e_cm_net)/ac3.v(e_breakc)
let ti = ac4.i(vinj_ec)/ac4.i(vmx_ec)
let t_e_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(e_sump)/ac5.v(e_breakp)
let ti = ac6.i(vinj_ep)/ac6.i(vmx_ep)
let t_e_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(e_cm_net)/ac7.v(e_breakc)
let ti = ac8.i(vinj_ec)/ac8.i(vmx_ec)
let t_e_cm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(f_sump)/ac1.v(f_breakp)
let ti = ac2.i(vinj_fp)/ac2.i(vmx_fp)
let t_f_dm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(f_cm_net)/ac3.v(f_breakc)
let ti = ac4.i(vinj_fc)/ac4.i(vmx_fc)
let t_f_cm_r0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(f_sump)/ac5.v(f_breakp)
let ti = ac6.i(vinj_fp)/ac6.i(vmx_fp)
let t_f_dm_r1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(f_cm_net)/ac7.v(f_breakc)
let ti = ac8.i(vinj_fc)/ac8.i(vmx_fc)
let t_f_cm_r1 = (tv*ti - 1)/(tv + ti + 2)

* MARGINS
let mag_t = mag(t_a_dm_r0)
let phase_t = 180/pi*cph(t_a_dm_r0)
meas ac unity_hz_int_sn1_nosensor_dm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn1_nosensor_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn1_nosensor_dm_cm2 = phase_int_sn1_nosensor_dm_cm2 - 360*floor((phase_int_sn1_nosensor_dm_cm2 + 180)/360)
let mag_t = mag(t_a_dm_r1)
let phase_t = 180/pi*cph(t_a_dm_r1)
meas ac unity_hz_int_sn1_nosensor_dm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn1_nosensor_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn1_nosensor_dm_cm1 = phase_int_sn1_nosensor_dm_cm1 - 360*floor((phase_int_sn1_nosensor_dm_cm1 + 180)/360)
let pm_int_sn1_nosensor = 180 + min(phase_int_sn1_nosensor_dm_cm2, phase_int_sn1_nosensor_dm_cm1)
let mag_t = mag(t_a_cm_r0)
let phase_t = 180/pi*cph(t_a_cm_r0)
meas ac unity_hz_int_sn1_nosensor_cm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn1_nosensor_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn1_nosensor_cm_cm2 = phase_int_sn1_nosensor_cm_cm2 - 360*floor((phase_int_sn1_nosensor_cm_cm2 + 180)/360)
let mag_t = mag(t_a_cm_r1)
let phase_t = 180/pi*cph(t_a_cm_r1)
meas ac unity_hz_int_sn1_nosensor_cm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn1_nosensor_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn1_nosensor_cm_cm1 = phase_int_sn1_nosensor_cm_cm1 - 360*floor((phase_int_sn1_nosensor_cm_cm1 + 180)/360)
let pm_int_sn1_nosensor_cm = 180 + min(phase_int_sn1_nosensor_cm_cm2, phase_int_sn1_nosensor_cm_cm1)
let mag_t = mag(t_b_dm_r0)
let phase_t = 180/pi*cph(t_b_dm_r0)
meas ac unity_hz_int_sn1_sensor_dm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn1_sensor_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn1_sensor_dm_cm2 = phase_int_sn1_sensor_dm_cm2 - 360*floor((phase_int_sn1_sensor_dm_cm2 + 180)/360)
let mag_t = mag(t_b_dm_r1)
let phase_t = 180/pi*cph(t_b_dm_r1)
meas ac unity_hz_int_sn1_sensor_dm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn1_sensor_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn1_sensor_dm_cm1 = phase_int_sn1_sensor_dm_cm1 - 360*floor((phase_int_sn1_sensor_dm_cm1 + 180)/360)
let pm_int_sn1_sensor = 180 + min(phase_int_sn1_sensor_dm_cm2, phase_int_sn1_sensor_dm_cm1)
let mag_t = mag(t_b_cm_r0)
let phase_t = 180/pi*cph(t_b_cm_r0)
meas ac unity_hz_int_sn1_sensor_cm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn1_sensor_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn1_sensor_cm_cm2 = phase_int_sn1_sensor_cm_cm2 - 360*floor((phase_int_sn1_sensor_cm_cm2 + 180)/360)
let mag_t = mag(t_b_cm_r1)
let phase_t = 180/pi*cph(t_b_cm_r1)
meas ac unity_hz_int_sn1_sensor_cm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn1_sensor_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn1_sensor_cm_cm1 = phase_int_sn1_sensor_cm_cm1 - 360*floor((phase_int_sn1_sensor_cm_cm1 + 180)/360)
let pm_int_sn1_sensor_cm = 180 + min(phase_int_sn1_sensor_cm_cm2, phase_int_sn1_sensor_cm_cm1)
let mag_t = mag(t_c_dm_r0)
let phase_t = 180/pi*cph(t_c_dm_r0)
meas ac unity_hz_int_sn2_nosensor_dm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn2_nosensor_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn2_nosensor_dm_cm2 = phase_int_sn2_nosensor_dm_cm2 - 360*floor((phase_int_sn2_nosensor_dm_cm2 + 180)/360)
let mag_t = mag(t_c_dm_r1)
let phase_t = 180/pi*cph(t_c_dm_r1)
meas ac unity_hz_int_sn2_nosensor_dm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn2_nosensor_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn2_nosensor_dm_cm1 = phase_int_sn2_nosensor_dm_cm1 - 360*floor((phase_int_sn2_nosensor_dm_cm1 + 180)/360)
let pm_int_sn2_nosensor = 180 + min(phase_int_sn2_nosensor_dm_cm2, phase_int_sn2_nosensor_dm_cm1)
let mag_t = mag(t_c_cm_r0)
let phase_t = 180/pi*cph(t_c_cm_r0)
meas ac unity_hz_int_sn2_nosensor_cm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn2_nosensor_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn2_nosensor_cm_cm2 = phase_int_sn2_nosensor_cm_cm2 - 360*floor((phase_int_sn2_nosensor_cm_cm2 + 180)/360)
let mag_t = mag(t_c_cm_r1)
let phase_t = 180/pi*cph(t_c_cm_r1)
meas ac unity_hz_int_sn2_nosensor_cm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn2_nosensor_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn2_nosensor_cm_cm1 = phase_int_sn2_nosensor_cm_cm1 - 360*floor((phase_int_sn2_nosensor_cm_cm1 + 180)/360)
let pm_int_sn2_nosensor_cm = 180 + min(phase_int_sn2_nosensor_cm_cm2, phase_int_sn2_nosensor_cm_cm1)
let mag_t = mag(t_d_dm_r0)
let phase_t = 180/pi*cph(t_d_dm_r0)
meas ac unity_hz_int_sn2_sensor_dm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn2_sensor_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn2_sensor_dm_cm2 = phase_int_sn2_sensor_dm_cm2 - 360*floor((phase_int_sn2_sensor_dm_cm2 + 180)/360)
let mag_t = mag(t_d_dm_r1)
let phase_t = 180/pi*cph(t_d_dm_r1)
meas ac unity_hz_int_sn2_sensor_dm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn2_sensor_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn2_sensor_dm_cm1 = phase_int_sn2_sensor_dm_cm1 - 360*floor((phase_int_sn2_sensor_dm_cm1 + 180)/360)
let pm_int_sn2_sensor = 180 + min(phase_int_sn2_sensor_dm_cm2, phase_int_sn2_sensor_dm_cm1)
let mag_t = mag(t_d_cm_r0)
let phase_t = 180/pi*cph(t_d_cm_r0)
meas ac unity_hz_int_sn2_sensor_cm_cm2 when mag_t=1 fall=1
meas ac phase_int_sn2_sensor_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_int_sn2_sensor_cm_cm2 = phase_int_sn2_sensor_cm_cm2 - 360*floor((phase_int_sn2_sensor_cm_cm2 + 180)/360)
let mag_t = mag(t_d_cm_r1)
let phase_t = 180/pi*cph(t_d_cm_r1)
meas ac unity_hz_int_sn2_sensor_cm_cm1 when mag_t=1 fall=1
meas ac phase_int_sn2_sensor_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_int_sn2_sensor_cm_cm1 = phase_int_sn2_sensor_cm_cm1 - 360*floor((phase_int_sn2_sensor_cm_cm1 + 180)/360)
let pm_int_sn2_sensor_cm = 180 + min(phase_int_sn2_sensor_cm_cm2, phase_int_sn2_sensor_cm_cm1)
let mag_t = mag(t_e_dm_r0)
let phase_t = 180/pi*cph(t_e_dm_r0)
meas ac unity_hz_pre_amplify_dm_cm2 when mag_t=1 fall=1
meas ac phase_pre_amplify_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_pre_amplify_dm_cm2 = phase_pre_amplify_dm_cm2 - 360*floor((phase_pre_amplify_dm_cm2 + 180)/360)
let mag_t = mag(t_e_dm_r1)
let phase_t = 180/pi*cph(t_e_dm_r1)
meas ac unity_hz_pre_amplify_dm_cm1 when mag_t=1 fall=1
meas ac phase_pre_amplify_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_pre_amplify_dm_cm1 = phase_pre_amplify_dm_cm1 - 360*floor((phase_pre_amplify_dm_cm1 + 180)/360)
let pm_pre_amplify = 180 + min(phase_pre_amplify_dm_cm2, phase_pre_amplify_dm_cm1)
let mag_t = mag(t_e_cm_r0)
let phase_t = 180/pi*cph(t_e_cm_r0)
meas ac unity_hz_pre_amplify_cm_cm2 when mag_t=1 fall=1
meas ac phase_pre_amplify_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_pre_amplify_cm_cm2 = phase_pre_amplify_cm_cm2 - 360*floor((phase_pre_amplify_cm_cm2 + 180)/360)
let mag_t = mag(t_e_cm_r1)
let phase_t = 180/pi*cph(t_e_cm_r1)
meas ac unity_hz_pre_amplify_cm_cm1 when mag_t=1 fall=1
meas ac phase_pre_amplify_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_pre_amplify_cm_cm1 = phase_pre_amplify_cm_cm1 - 360*floor((phase_pre_amplify_cm_cm1 + 180)/360)
let pm_pre_amplify_cm = 180 + min(phase_pre_amplify_cm_cm2, phase_pre_amplify_cm_cm1)
let mag_t = mag(t_f_dm_r0)
let phase_t = 180/pi*cph(t_f_dm_r0)
meas ac unity_hz_pre_autozero_dm_cm2 when mag_t=1 fall=1
meas ac phase_pre_autozero_dm_cm2 find phase_t when mag_t=1 fall=1
let phase_pre_autozero_dm_cm2 = phase_pre_autozero_dm_cm2 - 360*floor((phase_pre_autozero_dm_cm2 + 180)/360)
let mag_t = mag(t_f_dm_r1)
let phase_t = 180/pi*cph(t_f_dm_r1)
meas ac unity_hz_pre_autozero_dm_cm1 when mag_t=1 fall=1
meas ac phase_pre_autozero_dm_cm1 find phase_t when mag_t=1 fall=1
let phase_pre_autozero_dm_cm1 = phase_pre_autozero_dm_cm1 - 360*floor((phase_pre_autozero_dm_cm1 + 180)/360)
let pm_pre_autozero = 180 + min(phase_pre_autozero_dm_cm2, phase_pre_autozero_dm_cm1)
let mag_t = mag(t_f_cm_r0)
let phase_t = 180/pi*cph(t_f_cm_r0)
meas ac unity_hz_pre_autozero_cm_cm2 when mag_t=1 fall=1
meas ac phase_pre_autozero_cm_cm2 find phase_t when mag_t=1 fall=1
let phase_pre_autozero_cm_cm2 = phase_pre_autozero_cm_cm2 - 360*floor((phase_pre_autozero_cm_cm2 + 180)/360)
let mag_t = mag(t_f_cm_r1)
let phase_t = 180/pi*cph(t_f_cm_r1)
meas ac unity_hz_pre_autozero_cm_cm1 when mag_t=1 fall=1
meas ac phase_pre_autozero_cm_cm1 find phase_t when mag_t=1 fall=1
let phase_pre_autozero_cm_cm1 = phase_pre_autozero_cm_cm1 - 360*floor((phase_pre_autozero_cm_cm1 + 180)/360)
let pm_pre_autozero_cm = 180 + min(phase_pre_autozero_cm_cm2, phase_pre_autozero_cm_cm1)
let pm_integrator = min(min(pm_int_sn1_nosensor, pm_int_sn1_sensor), min(pm_int_sn2_nosensor, pm_int_sn2_sensor))
let pm_integrator_cm = min(min(pm_int_sn1_nosensor_cm, pm_int_sn1_sensor_cm), min(pm_int_sn2_nosensor_cm, pm_int_sn2_sensor_cm))
let pm_preamp = min(pm_pre_amplify, pm_pre_autozero)
let pm_preamp_cm = min(pm_pre_amplify_cm, pm_pre_autozero_cm)

* OTA
let mag_a = mag(ag)
meas ac gain_low find mag_a at=1
meas ac gain_1meg find mag_a at=1e6
let dc_gain_db = 20*log10(gain_low)
let gbw_mhz = gain_1meg
print pm_int_sn1_nosensor
print pm_int_sn1_sensor
print pm_int_sn2_nosensor
print pm_int_sn2_sensor
print pm_pre_amplify
print pm_pre_autozero
print pm_int_sn1_nosensor_cm
print pm_int_sn1_sensor_cm
print pm_int_sn2_nosensor_cm
print pm_int_sn2_sensor_cm
print pm_pre_amplify_cm
print pm_pre_autozero_cm
print pm_integrator pm_integrator_cm pm_preamp pm_preamp_cm gbw_mhz dc_gain_db
.endc
.end
