.subckt ota_core VDD VSS IB INP INN OUTP OUTN CMC BN

* BIAS
XMB0 IB IB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 uA from the bias, unit of every PMOS source
XMB1 BN IB VDD VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit, 10 uA into XMB2
XMB2 BN BN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one third of a first-stage load, also the CMFB bias level

* TAIL
* Half of the tail is fixed and half is steered by the CMFB through XMC1 and XMC2.
XMT1 tail IB VDD VDD sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ three units, 30 uA
XMT2 tail cmgate VDD VDD sg13_hv_pmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ three units of XMC2, 30 uA when CMC sits at BN
XMC1 cmgate CMC VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMB2
XMC2 cmgate cmgate VDD VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit

* FIRST STAGE
XMI1 firstp INP tail tail sg13_hv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ gm 0.5 mS at 30 uA, sets 55 MHz GBW with XCC1
XMI2 firstn INN tail tail sg13_hv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ matches XMI1
XML1 firstp BN VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ three units of XMB2, long for gain
XML2 firstn BN VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ matches XML1

* SECOND STAGE
XMD1 OUTP firstp VSS VSS sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ gm 0.9 mS at 76 uA for the 5 pF of SN1
XMD2 OUTN firstn VSS VSS sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ matches XMD1
XMP1 OUTP IB VDD VDD sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ eight units, 80 uA, 0.22 V Vdsat for the top of the swing
XMP2 OUTN IB VDD VDD sg13_hv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ matches XMP1
* XMX1 and XMX2 pull the outputs down when CMC rises. In the unity-gain connection the outputs
* could otherwise rise to VDD at power-up, cut off the input pair and latch there.
XMX1 OUTP CMC VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA at the bias level; 2 um only matched XMP1 at ss, 125 C with bcs passives and latched
XMX2 OUTN CMC VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMX1

* COMPENSATION
XRZ1 firstp zerop VSS rppd w=1u l=14u $ about 3.7 kOhm, zero near 45 MHz
XRZ2 firstn zeron VSS rppd w=1u l=14u $ matches XRZ1
XCC1 zerop OUTP cap_cmim w=30.5u l=30.5u $ 1.4 pF, 55 MHz GBW at tt and 42 MHz at ss_hot
XCC2 zeron OUTN cap_cmim w=30.5u l=30.5u $ matches XCC1

.ends ota_core

.subckt ota_cmfb VDD VSS VCM BN OUTP OUTN CMC CM1 CM1B CM2 CM2B

* SENSE
XCS1 CMC OUTP cap_cmim w=14u l=14u $ 0.3 pF, large against the gate load on CMC
XCS2 CMC OUTN cap_cmim w=14u l=14u $ matches XCS1

* REFRESH
* Charged between VCM and BN in CM1, across the sense pair in CM2.
XCR1 refreshp_cm refreshp_out cap_cmim w=14u l=14u $ equal to XCS1, halves the error each cycle
XCR2 refreshn_cm refreshn_out cap_cmim w=14u l=14u $ matches XCR1
XMS1 refreshp_out CM1 VCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, a few ns into 0.3 pF
XMS11 refreshp_out CM1B VCM VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 refreshn_out CM1 VCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS12 refreshn_out CM1B VCM VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 refreshp_cm CM1 BN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 refreshn_cm CM1 BN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5 refreshp_out CM2 OUTP VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6 refreshp_out CM2B OUTP VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 refreshn_out CM2 OUTN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8 refreshn_out CM2B OUTN VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS9 refreshp_cm CM2 CMC VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS10 refreshn_cm CM2 CMC VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota_cmfb

.subckt ota VDD VSS IB INP INN OUTP OUTN VCM CM1 CM1B CM2 CM2B
XCORE VDD VSS IB INP INN OUTP OUTN cmc bn ota_core
XCMFB VDD VSS VCM bn OUTP OUTN cmc CM1 CM1B CM2 CM2B ota_cmfb
.ends ota
