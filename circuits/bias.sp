.subckt bias VDD VSS VCM IB_INT IB_PRE IB_SH

* BETA MULTIPLIER
XM1 nbias nbias VSS VSS sg13_hv_nmos w=80u l=4u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u $ W/L of 20 puts 5 uA near weak inversion, like the OTA input pair, so gm tracks 1/R
XM2 pbias nbias degen VSS sg13_hv_nmos w=320u l=4u ng=8 as=72.8p ad=60.8p ps=403.64u pd=323.04u $ four units of XM1
XR1 degen VSS VSS rppd w=1u l=43u $ about 11 kOhm, 5 uA at tt
XM3 pbias pbias VDD VDD sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long, so the unequal Vsd of XM3 and XM4 costs little
XM4 nbias pbias VDD VDD sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XM3
XCW1 nbias VSS cparasitic c=20f
XCW2 pbias VSS cparasitic c=10f

* START-UP
* The supply ramp lifts kick through XC1 and XM6 pulls pbias down until XM1 conducts and XM5
* clears kick. Once the reference runs, no current flows here.
XC1 VDD kick cap_cmim w=18u l=18u $ 0.5 pF, far above the gate load on kick
XM5 kick nbias VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears kick once nbias is up
XM6 pbias kick VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ only has to turn XM3 on

* OUTPUTS
XM7 IB_INT nbias VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=42.4p ad=30.4p ps=242.12u pd=161.52u $ twice XM1, 10 uA, saturated down to about 0.3 V
XM8 IB_PRE nbias VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=42.4p ad=30.4p ps=242.12u pd=161.52u $ as XM7
XM9 IB_SH nbias VSS VSS sg13_hv_nmos w=160u l=4u ng=4 as=42.4p ad=30.4p ps=242.12u pd=161.52u $ as XM7

* COMMON-MODE REFERENCE
XR2 VDD vref VSS rppd w=1u l=400u $ with XR3 about 165 kOhm, 20 uA and 0.37 VDD
XR3 vref VSS VSS rppd w=1u l=235u $ about 61 kOhm
XC2 vref VSS cap_cmim w=36.5u l=36.5u $ 2 pF, filters the divider's noise above 2 MHz

* VCM BUFFER
* Every reset dumps the charge of the summing, X and CMFB nodes into VCM, so the divider only sets
* the level and a unity-gain OTA holds it. The 10 pF on its output sets the dominant pole.
XVCM VDD VSS pbias vref VCM VCM vcm_buffer
XC3 VCM VSS cap_cmim w=81.6u l=81.6u $ 10 pF, carries each reset's charge until the buffer restores it

.ends bias

.subckt vcm_buffer VDD VSS PBIAS INP INN OUT
XMV1 vtail PBIAS VDD VDD sg13_hv_pmos w=80u l=4u ng=10 as=17.6p ad=17.6p ps=102.4u pd=102.4u $ ten units of the bias PMOS, 50 uA, slews the reset capacitance at wake-up
XMV2 vmirror INP vtail vtail sg13_hv_pmos w=80u l=1u ng=8 as=17.6p ad=15.2p ps=96.8u pd=81.52u $ 25 uA a side; the loop bench puts the crossover at 0.9 to 5.3 MHz
XMV3 OUT INN vtail vtail sg13_hv_pmos w=80u l=1u ng=8 as=17.6p ad=15.2p ps=96.8u pd=81.52u $ matches XMV2
XMV4 vmirror vmirror VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=1.76p ad=1.76p ps=11.52u pd=11.52u $ mirror pole far above the buffer's crossover
XMV5 OUT vmirror VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=1.76p ad=1.76p ps=11.52u pd=11.52u $ matches XMV4
XCW1 vtail VSS cparasitic c=10f
.ends vcm_buffer
