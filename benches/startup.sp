bias start-up from a supply ramp against an initial condition
.param vdd=3.3

* SUPPLIES
VRAMP vdd_ramp 0 PWL(0 0 10u {vdd})
VHELD vdd_held 0 {vdd}

* RAMPED COPY
* The operating point is taken at 0 V, so the ramp alone has to start the reference.
XRAMP vdd_ramp 0 vcm_ramp int_ramp pre_ramp sh_ramp bias
VSENSE_RAMP int_ramp int_ramp_load 0
* consumers as at the OTA input, and the switch gates and CMFB capacitors on VCM
XLOAD1 int_ramp_load int_ramp_load vdd_ramp vdd_ramp sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLOAD2 pre_ramp pre_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLOAD3 sh_ramp sh_ramp vdd_ramp vdd_ramp sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCVCM1 vcm_ramp 0 cap_cmim w=26u l=26u

* COPY STARTED BY INITIAL CONDITION
XHELD vdd_held 0 vcm_held int_held pre_held sh_held bias
VSENSE_HELD int_held int_held_load 0
* consumers as above
XLOAD4 int_held_load int_held_load vdd_held vdd_held sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLOAD5 pre_held pre_held vdd_held vdd_held sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLOAD6 sh_held sh_held vdd_held vdd_held sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCVCM2 vcm_held 0 cap_cmim w=26u l=26u
* The reference nodes are pinned for the operating point and released at t=0. uic would not do:
* the model-internal gate nodes would start empty and drag nbias and pbias back to zero.
.ic v(xheld.nbias)=0.62 v(xheld.pbias)={vdd-1.1}

.tran 10n 30u

.control
run
meas tran i_ramp avg i(VSENSE_RAMP) from=25u to=30u
meas tran i_held avg i(VSENSE_HELD) from=25u to=30u
meas tran i_supply avg i(VHELD) from=25u to=30u
meas tran kick_v avg v(xramp.kick) from=25u to=30u
meas tran vcm_v avg v(vcm_ramp) from=25u to=30u
let ratio = i_ramp / i_held
let current_ua = -i_ramp * 1e6
let supply_ua = -i_supply * 1e6
print ratio current_ua supply_ua kick_v vcm_v
.endc
.end
