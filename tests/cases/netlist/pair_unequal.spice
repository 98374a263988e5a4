.subckt integrator VDD VSS IB VCM STP STN XP XN RSO CM1 CM2
X0 n_tail IB VDD VDD sg13_hv_pmos w=8u l=1u
X1 n_firstp STP n_tail n_tail sg13_hv_pmos w=20u l=0.5u
X2 n_tail STP n_firstp n_tail sg13_hv_pmos w=20u l=0.5u
X3 n_tail STN n_firstn n_tail sg13_hv_pmos w=20u l=0.5u
X4 n_firstn STN n_tail n_tail sg13_hv_pmos w=20u l=0.5u
X5 n_firstp n_bn VSS VSS sg13_hv_nmos w=4u l=2u
X6 VSS n_bn n_firstn VSS sg13_hv_nmos w=4u l=2u
X7 n_bn n_bn VSS VSS sg13_hv_nmos w=4u l=2u
X8 out_a n_firstp VSS VSS sg13_hv_nmos w=10u l=1u
X9 VSS n_firstp out_a VSS sg13_hv_nmos w=10u l=1u
X10 out_b n_firstn VSS VSS sg13_hv_nmos w=10u l=1u
X11 VDD IB out_a VDD sg13_hv_pmos w=8u l=1u
X12 out_b IB VDD VDD sg13_hv_pmos w=8u l=1u
X13 n_steer n_ctl VSS VSS sg13_hv_nmos w=4u l=2u
X14 out_a n_ctl VSS VSS sg13_hv_nmos w=4u l=2u
X15 VSS n_ctl out_b VSS sg13_hv_nmos w=4u l=2u
X16 n_ctl out_a cap_cmim l=14u w=14u
X17 out_b n_ctl cap_cmim l=14u w=14u
X18 n_refresh CM2 n_ctl VSS sg13_hv_nmos w=0.5u l=0.45u
X19 n_refresh CM1 n_bn VSS sg13_hv_nmos w=0.5u l=0.45u
X20 STP out_b cap_cmim l=11.2u w=11.2u
X21 STN out_a cap_cmim l=11.2u w=11.2u
X22 XP out_b cap_cmim l=12.8u w=12.8u
X23 XN out_a cap_cmim l=12.8u w=12.8u
X24 n_zero n_firstp VSS rppd l=14u w=1u b=0
X25 n_zero out_a cap_cmim l=30u w=30u
X26 out_a RSO out_b VSS sg13_hv_nmos w=2u l=0.45u
X27 STP RSO VCM VSS sg13_hv_nmos w=2u l=0.45u
X28 VSS VSS cap_cmim l=3u w=12.8u
X29 n_firstp STP n_tail n_tail sg13_hv_pmos w=20u l=0.5u
Cw0 STP n_tail 1.5e-14
Cw1 STP out_b 1.7e-14
Cw2 n_ctl VSS 2.0e-15
Cw3 STN VSS 2.2e-13
Rfloat0 n_float 0 1e15
Cw4 n_float STN 1e-18
.ends integrator
